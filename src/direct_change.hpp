#pragma once

#include "fits.hpp"
#include "logic.hpp"

#include <nlohmann/json.hpp>

#include <string>

namespace ecmis {

// the delay of one event in a split's characterisation (build/char/KIT/CORNER/CELL/SPLIT.json), ps, interpolated
// bilinearly at slew (ps) and load (fF); no such event, an event with a missing point, a failed split or a point
// off the grid is an Error
double split_delay(const nlohmann::json& split, const Event& event, double slew, double load);

// the direct change of an arc between the two 8% split corners: its delay at G1L-G2S (g1l_08) minus its delay at
// G1S-G2L (g1s_08), in coloring C12 at the fit's middle slew and load, ps; no fit enters it
double direct_change(const nlohmann::json& longer, const nlohmann::json& shorter, const Event& event, const ArcFit& arc);

// the fit's prediction of the same change, its two-layer model at the two splits' group moves, ps
double fitted_direct_change(const ArcFit& arc);

// a cost is -1 for a device of group 1 and +1 for one of group 2, so a positive cost slows the arc when group 2
// grows longer and group 1 shorter; the direct change grows when group 1 does, so its sign as a cost is the
// opposite of its own
double direct_as_cost(double direct);

// the cost, of the rule or of the fit, has a sign (it is not 0) and the direct change, read as a cost, does not share it
bool direct_disagrees(double cost, double direct);

}
