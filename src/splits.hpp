#pragma once

#include <map>
#include <string>
#include <vector>

namespace ecmis {

struct Split {
    std::string name;          // nominal, g1l_04, g1s_12
    double group1 = 0;         // length change of each group, as a fraction of the drawn length
    double group2 = 0;
};

// nominal and G1L-G2S and G1S-G2L at offsets 4, 8 and 12 percent
std::vector<Split> base_splits();
Split split_named(const std::string& name);

struct DeviceGroup {
    std::string device;
    char type = 'n';
    std::string gate;
    int group = 1;
};

// the session's assignment: device -> length change in metres
std::map<std::string, double> split_lengths(const Split& split, const std::vector<DeviceGroup>& devices,
                                            double drawn_length);

}
