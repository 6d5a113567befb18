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
// device alone at +3, -3, +5 and -5%; moves in nm
std::vector<SweepSplit> unseen_splits(const std::vector<DeviceGroup>& devices, double drawn_length);

// points between grid points, slew and load in the axes' unit: the last interval of both axes, and the
// first and a middle interval of each
std::vector<std::pair<double, double>> unseen_points(const std::vector<double>& slews, const std::vector<double>& loads);

// a value row and a change row; nominal and simulated are direct runs at the point, in ps
std::vector<CheckRow> judge_unseen(const ArcFit& arc, bool transition, const SweepSplit& split, double slew, double load, double nominal,
                                   double simulated);

// value and change rows of the 12% splits at every cell centre of each arc's final grid, from the sweep's centre runs,
// which the fit never takes in; the rows' items end in _centre; an arc without its centre runs is an Error
void add_centre_rows(CheckResult& result, const Fit& fit, const Sweep& sweep);

// a fitted cell's session, its fit, and the characterisation's written events of the arcs that the fit holds,
// each checked against the side state that the fit holds
struct FittedRun {
    SweepContext context;
    Fit fit;
    std::vector<Event> events;
};
FittedRun fitted_run(const CellWords& words, const std::string& folder);

// adds the run's counts to the notes, writes the check file and prints its line
void close_check(CheckResult& result, const FittedRun& run, const CellWords& words, const SessionCounts& counts, const std::string& title);

// table name of an arc's delay or transition: cell_rise, cell_fall, rise_transition, fall_transition
std::string table_name(bool output_rise, bool transition);

int command_unseen(const std::vector<std::string>& args);

}
