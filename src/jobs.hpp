#pragma once

#include "splits.hpp"
#include "util.hpp"

#include <string>
#include <vector>

namespace ecmis {

struct Kit;
struct CellTables;

// an arc missing from either split of an offset leaves both libraries of that offset
std::vector<std::string> keep_shared_arcs(CellTables& first, CellTables& second);  // names of the arcs removed

// the split whose lengths the C21 variant has in this split's corner
std::string mirror_split(const std::string& split);

// the characterised netlist of a cell: sky130's from signoff extract, SG13G2's from the kit
fs::path characterised_netlist(const Kit& kit, const std::string& cell, const fs::path& build);

std::vector<DeviceGroup> device_groups(const fs::path& groups_file);

struct CellJob;

// the value of --sessions
int session_count(const std::string& text);
CellJob cell_job(const std::string& kit_name, const std::string& cell, const std::string& corner, const fs::path& build);

int command_characterise(const std::vector<std::string>& args);
int command_golden(const std::vector<std::string>& args);
int command_liberty(const std::vector<std::string>& args);
int command_rates(const std::vector<std::string>& args);

}
