#include "splits.hpp"
#include "util.hpp"

namespace ecmis {

std::vector<Split> base_splits()
{
    std::vector<Split> splits = {{"nominal", 0, 0}};
    for (int offset : {4, 8, 12}) {
        double half = offset / 200.0;
        std::string digits = (offset < 10 ? "0" : "") + std::to_string(offset);
        splits.push_back({"g1l_" + digits, +half, -half});
        splits.push_back({"g1s_" + digits, -half, +half});
    }
    return splits;
}

Split split_named(const std::string& name)
{
    for (const auto& split : base_splits())
        if (split.name == name)
            return split;
    throw Error("unknown split " + name);
}

std::map<std::string, double> split_lengths(const Split& split, const std::vector<DeviceGroup>& devices,
                                            double drawn_length)
{
    std::map<std::string, double> lengths;
    for (const auto& device : devices) {
        if (device.group != 1 && device.group != 2)
            throw Error("device " + device.device + " has group " + std::to_string(device.group));
        double fraction = device.group == 1 ? split.group1 : split.group2;
        lengths[device.device] = fraction * drawn_length;
    }
    return lengths;
}

}
