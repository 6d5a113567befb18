#include "fingers.hpp"

#include <algorithm>
#include <set>

namespace ecmis {

namespace {

const std::set<std::string> diffusion = {"ad", "as", "pd", "ps", "nrd", "nrs"};

// parameters by lower-case name, values as numbers where they read as one, so order and spelling do not split a device
std::string finger_key(const Transistor& device)
{
    std::map<std::string, std::string> params;
    for (const auto& [name, value] : device.params) {
        if (diffusion.count(lower(name)))
            continue;
        std::string text = value;
        try {
            text = format_number(spice_number(value), 12);
        } catch (const Error&) {
        }
        params[lower(name)] = text;
    }
    std::string key = device.model + " " + device.gate + " " + device.bulk + " " + std::min(device.drain, device.source) + " " +
                      std::max(device.drain, device.source);
    for (const auto& [name, value] : params)
        key += " " + name + "=" + value;
    return key;
}

}

std::map<std::string, std::string> finger_owners(const Subcircuit& cell)
{
    std::map<std::string, std::string> first, owners;
    for (const auto& device : cell.transistors)
        owners[device.name] = first.emplace(finger_key(device), device.name).first->second;
    return owners;
}

std::vector<std::string> owner_names(const Subcircuit& cell)
{
    auto owners = finger_owners(cell);
    std::vector<std::string> names;
    for (const auto& device : cell.transistors)
        if (owners.at(device.name) == device.name)
            names.push_back(device.name);
    return names;
}

std::vector<std::string> owners_of(const std::vector<std::string>& fingers, const std::map<std::string, std::string>& owners)
{
    std::vector<std::string> devices;
    for (const auto& finger : fingers) {
        auto found = owners.find(finger);
        if (found == owners.end())
            throw Error("transistor " + finger + " is not in the netlist");
        if (std::find(devices.begin(), devices.end(), found->second) == devices.end())
            devices.push_back(found->second);
    }
    return devices;
}

std::vector<DeviceGroup> merged_devices(const std::vector<DeviceGroup>& fingers, const Subcircuit& cell)
{
    auto owners = finger_owners(cell);
    std::map<std::string, const DeviceGroup*> rows;
    for (const auto& row : fingers) {
        if (!owners.count(row.device))
            throw Error(cell.name + ": the groups file names " + row.device + ", which the netlist does not hold");
        rows[row.device] = &row;
    }
    std::vector<DeviceGroup> devices;
    for (const auto& name : owner_names(cell)) {
        if (!rows.count(name))
            throw Error(cell.name + ": device " + name + " has no exposure group");
        devices.push_back(*rows.at(name));
    }
    for (const auto& device : cell.transistors) {
        auto row = rows.find(device.name);
        if (row == rows.end())
            throw Error(cell.name + ": device " + device.name + " has no exposure group");
        const DeviceGroup& owner = *rows.at(owners.at(device.name));
        if (row->second->group != owner.group)
            throw Error(cell.name + ": " + device.name + " is a finger of " + owner.device + " but lies in group " +
                        std::to_string(row->second->group) + ", not " + std::to_string(owner.group));
    }
    return devices;
}

}
