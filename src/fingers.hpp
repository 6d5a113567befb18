#pragma once

#include "netlist.hpp"
#include "splits.hpp"

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// the device that each transistor is a finger of: the first transistor in netlist order with the same model, gate,
// bulk, unordered drain and source, and the same parameters apart from the diffusion areas and perimeters
std::map<std::string, std::string> finger_owners(const Subcircuit& cell);

// the owners in netlist order
std::vector<std::string> owner_names(const Subcircuit& cell);

// the devices of a list of fingers, each once, in the order of their first finger
std::vector<std::string> owners_of(const std::vector<std::string>& fingers, const std::map<std::string, std::string>& owners);

// one row a device from the groups file's rows of every finger; fingers of one device in two groups are an Error
std::vector<DeviceGroup> merged_devices(const std::vector<DeviceGroup>& fingers, const Subcircuit& cell);

}
