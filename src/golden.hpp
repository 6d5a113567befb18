#pragma once

#include "kit.hpp"
#include "netlist.hpp"

#include <map>
#include <string>

namespace ecmis {

// the golden netlists of a corner for signoff, apart from the session's own split assignment:
// CELL.sp in coloring C12 and CELL_c21.sp in C21, each device at its printed length
struct GoldenLengths {
    double group1 = 0;         // metres
    double group2 = 0;
};

GoldenLengths golden_lengths(const std::string& corner, double drawn_length);

// the golden netlist at any group lengths, the corner-named splits and playback's held-out splits alike
std::string golden_netlist_at(const Kit& kit, const Subcircuit& cell, const std::map<std::string, int>& groups,
                              const GoldenLengths& lengths, const std::string& title, bool c21);

std::string golden_netlist(const Kit& kit, const Subcircuit& cell, const std::map<std::string, int>& groups, const std::string& corner,
                           bool c21);

int command_golden(const std::vector<std::string>& args);

}
