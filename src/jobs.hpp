#pragma once

#include "splits.hpp"
#include "util.hpp"

#include <string>
#include <vector>

namespace ecmis {

struct Kit;

// the characterised netlist of a cell: sky130's from signoff extract, SG13G2's from the kit
fs::path characterised_netlist(const Kit& kit, const std::string& cell, const fs::path& build);

std::vector<DeviceGroup> device_groups(const fs::path& groups_file);

int command_characterise(const std::vector<std::string>& args);
int command_golden(const std::vector<std::string>& args);
int command_liberty(const std::vector<std::string>& args);

}
