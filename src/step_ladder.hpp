#pragma once

#include "checks.hpp"
#include "fits.hpp"
#include "session.hpp"
#include "unseen.hpp"

#include <string>
#include <utility>
#include <vector>

namespace ecmis {

// runs of one point: the sweep's own largest step, then each halving of it, at most this many in all
constexpr int ladder_runs = 5;

// the slowest slew of an arc's grid at its smallest and at its largest load
std::vector<std::pair<double, double>> corner_points(const std::vector<double>& slews, const std::vector<double>& loads);

// halving the step moved the central difference by less than a tenth of its bound
bool converged(double coarse, double fine);

// the first run whose halving of the step converged, indexed from 1 (the halved one), or 0 where none did
size_t converged_run(const std::vector<double>& differences);

// the point with its largest step halved level times, and its id marked with the level
Point halved(const Point& point, int level);

// differences are ps/nm at the sweep's step and at each halving of it, the coarsest first; the row compares the
// published sensitivity with the finer difference of the first converged halving, and fails with no allowance where
// none converged
CheckRow judge_corner(const ArcFit& arc, bool transition, const std::string& device, double slew, double load,
                      const std::vector<double>& differences, const std::vector<double>& steps_ps, double step);

// the rows of every device at the slowest-slew grid corners of every arc, from runs down the ladder of steps
void add_corner_rows(CheckResult& result, const FittedRun& run, SessionCounts& counts);

}
