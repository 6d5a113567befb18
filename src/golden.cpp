#include "golden.hpp"

#include <cmath>
#include <regex>

namespace ecmis {

GoldenLengths golden_lengths(const std::string& corner, double drawn_length)
{
    static const std::regex split(R"(^(.+)_g1([ls])_(\d\d)$)");
    std::smatch match;
    if (!std::regex_match(corner, match, split))
        return {drawn_length, drawn_length};
    int offset = std::stoi(match[3].str());
    if (offset != 4 && offset != 8 && offset != 12)
        throw Error("corner " + corner + " has an offset other than 04, 08 or 12");
    double longer = drawn_length * (1 + offset / 200.0), shorter = drawn_length * (1 - offset / 200.0);
    return match[2] == "l" ? GoldenLengths{longer, shorter} : GoldenLengths{shorter, longer};
}

std::string golden_netlist_at(const Kit& kit, const Subcircuit& cell, const std::map<std::string, int>& groups,
                              const GoldenLengths& lengths, const std::string& title, bool c21)
{
    bool nominal = lengths.group1 == kit.drawn_length && lengths.group2 == kit.drawn_length;
    Subcircuit written = cell;
    if (c21)
        written.name += "_c21";
    for (auto& device : written.transistors) {
        auto found = groups.find(device.name);
        if (found == groups.end())
            throw Error(cell.name + ": the groups file has no row for " + device.name);
        // values under 1e-3 are metres, larger ones microns (sky130 netlists run with scale=1u)
        double drawn = spice_number(device.param("l"));
        if (drawn >= 1e-3)
            drawn *= 1e-6;
        if (std::fabs(drawn - kit.drawn_length) > 1e-12)
            throw Error(cell.name + ": device " + device.name + " is drawn at l=" + device.param("l") + ", not at the kit's length");
        int group = found->second;
        if (group != 1 && group != 2)
            throw Error(cell.name + ": device " + device.name + " is in group " + std::to_string(group));
        if (c21)
            group = 3 - group;
        double length = group == 1 ? lengths.group1 : lengths.group2;
        if (nominal)
            continue;
        if (kit.length_mode == "xl") {
            device.model = kit.devices.at(device.model).copy;
            device.set_param("dl", format_number(length - kit.drawn_length, 9));
        } else {
            device.set_param("l", format_number(length, 9));
        }
    }
    if (groups.size() != cell.transistors.size())
        throw Error(cell.name + ": the groups file holds " + std::to_string(groups.size()) + " devices and the netlist " +
                    std::to_string(cell.transistors.size()));
    return write_subcircuit(written, title);
}

std::string golden_netlist(const Kit& kit, const Subcircuit& cell, const std::map<std::string, int>& groups, const std::string& corner,
                           bool c21)
{
    std::string name = cell.name + (c21 ? "_c21" : "");
    return golden_netlist_at(kit, cell, groups, golden_lengths(corner, kit.drawn_length),
                             name + " at " + corner + ", golden netlist written by ecmis golden", c21);
}

}
