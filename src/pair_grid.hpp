#pragma once

#include "change_grid.hpp"
#include "pairs.hpp"

#include <string>
#include <vector>

namespace ecmis {

// a pair table as the arc sweep's change grid sees it: slews are the relative skews
ArcSweep centre_view(const PairTable& table);

// every miss of the table's fit at its cell centres; a table without its runs is an Error
std::vector<CentreMiss> pair_centre_misses(const PairSweep& sweep, const PairTable& table);

// one round of the centre test on a table that holds its runs on its change axes: where a centre misses,
// both intervals of that cell are split while the round is within change_rounds, and the runs are cleared
// for the new axes; the round's note goes to the table's rounds, and true when the axes grew
bool change_round(const PairSweep& sweep, PairTable& table, int round);

}
