#pragma once

#include "util.hpp"

#include <string>
#include <vector>

namespace ecmis {

struct LefPin {
    std::string name;
    std::string direction;     // INPUT, OUTPUT, INOUT, or empty
    std::string use;           // SIGNAL, POWER, GROUND, or empty
};

// SIZE w BY h of the macro, in um2
double lef_area(const fs::path& lef, const std::string& macro);

std::vector<LefPin> lef_pins(const fs::path& lef, const std::string& macro);

}
