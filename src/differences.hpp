#pragma once

#include "checks.hpp"
#include "fits.hpp"
#include "sweeps.hpp"

#include <string>
#include <utility>
#include <vector>

namespace ecmis {

// the fitted sensitivity within 10% of the central difference or 0.02 ps/nm, the larger
double allowed_sensitivity(double difference);

// (longer - shorter) / 2 step: runs at +step and -step nm in ps, ps/nm
double central_difference(double longer, double shorter, double step);

// every device alone at +1 and -1% of the drawn length; moves in nm
std::vector<SweepSplit> difference_splits(const std::vector<DeviceGroup>& devices, double drawn_length);

// one point between grid points in a middle interval of both axes
std::pair<double, double> difference_point(const std::vector<double>& slews, const std::vector<double>& loads);

// longer and shorter are direct runs at +step and -step nm, in ps
CheckRow judge_difference(const ArcFit& arc, bool transition, const std::string& device, double slew, double load, double longer,
                          double shorter, double step);

int command_differences(const std::vector<std::string>& args);

}
