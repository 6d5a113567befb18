#pragma once

#include "fits.hpp"
#include "sweeps.hpp"

#include <set>
#include <string>
#include <vector>

namespace ecmis {

// rounds of the change grid after the library's grid, and the intervals of each axis that one round may split
constexpr int change_rounds = 2;
constexpr size_t change_splits = 3;

// the 12% splits whose change is tested at the cell centres, where they ran beside the nominal
const std::vector<std::string>& centre_splits();

// one cell centre where the predicted change of a 12% split misses the direct change by more than half the change bound
struct CentreMiss {
    size_t slew = 0, load = 0;         // the cell, by its lower grid index on each axis
    std::string split;
    bool transition = false;
    double simulated = 0, predicted = 0, allowed = 0;     // ps; allowed is half the change bound
};

// every miss of the fit at the arc's centres; a centre table that is missing or off the grid's size is an Error
std::vector<CentreMiss> centre_misses(const ArcFit& fit, const ArcSweep& arc, double drawn_length);

// the intervals to split: the cells of the misses taken by how far past their allowance they are, the
// farthest first, while each axis has fewer than change_splits intervals; a ridge that no grid resolves
// would otherwise draw every round's points after it
void chosen_intervals(const std::vector<CentreMiss>& misses, std::set<size_t>& slews, std::set<size_t>& loads);

// the axis with the midpoint of every listed interval added
std::vector<double> split_intervals(const std::vector<double>& axis, const std::set<size_t>& intervals);

// the midpoints of an axis' intervals
std::vector<double> centres_of(const std::vector<double>& axis);

}
