#pragma once

#include "checks.hpp"
#include "fits.hpp"
#include "sweeps.hpp"

#include <string>
#include <utility>
#include <vector>

namespace ecmis {

// the requirements' bounds: a value within 5% or 2 ps, the larger; its change within 10% of the
// simulated change or 0.02 ps per nm of the split's largest device move, the larger
double allowed_value(double simulated);
double allowed_change(double simulated_change, double largest_move);

// group moves (+1,-1), (+3,-3), (+5,-5), (-5,+5), (+5,+1) and (-3,+5)% of the drawn length, then every
// device alone at +4 and -4%; moves in nm
std::vector<SweepSplit> unseen_splits(const std::vector<DeviceGroup>& devices, double drawn_length);

// points between grid points, slew and load in the axes' unit: the last interval of both axes, and the
// first and a middle interval of each
std::vector<std::pair<double, double>> unseen_points(const std::vector<double>& slews, const std::vector<double>& loads);

// a value row and a change row; nominal and simulated are direct runs at the point, in ps
std::vector<CheckRow> judge_unseen(const ArcFit& arc, bool transition, const SweepSplit& split, double slew, double load, double nominal,
                                   double simulated);

// the characterisation's written events, each checked against the side state that the fit holds
std::vector<Event> fitted_events(const SweepContext& context, const Fit& fit, const fs::path& build);

// table name of an arc's delay or transition: cell_rise, cell_fall, rise_transition, fall_transition
std::string table_name(bool output_rise, bool transition);

int command_unseen(const std::vector<std::string>& args);

}
