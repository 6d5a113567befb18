#pragma once

#include "kit.hpp"
#include "util.hpp"

#include <string>
#include <vector>

namespace ecmis {

struct GroupRow {
    std::string device;        // the characterised netlist's name (X0, XN1)
    char type = 'n';
    std::string gate_net;      // as the characterised netlist names it
    double gate_x = 0;         // leftmost gate edge of the device's fingers, um
    int unit = 0;              // first poly shape of the device's coloring unit
    int rank = 0;              // the unit's rank by leftmost gate edge
    int group = 1;             // in coloring C12
};

struct Groups {
    std::string cell;
    std::vector<GroupRow> rows;
    std::vector<std::string> notes;

    int group_of(const std::string& device) const;
};

// a connected poly shape's place in x, in layout units
struct ShapeKey {
    long gate_x = 0;           // leftmost gate edge
    long poly_x = 0;           // leftmost poly edge, contact pads included
    long gate_y = 0;           // lower edge of that leftmost gate
    int id = 0;
};

// ids by rank: leftmost gate edge, then leftmost poly edge, then lowest gate, then id
std::vector<int> shape_order(std::vector<ShapeKey> keys);

// runs magic/groups.tcl and netgen in run_folder; a device that cannot be paired stops the cell
Groups assign_groups(const Kit& kit, const std::string& cell, const fs::path& netlist, const fs::path& run_folder);

void write_groups(const Groups& groups, const fs::path& file);
Groups read_groups(const fs::path& file);

// KIT CELL NETLIST OUTFILE RUNFOLDER
int command_groups(const std::vector<std::string>& args);

}
