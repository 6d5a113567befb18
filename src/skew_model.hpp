#pragma once

#include "fits.hpp"
#include "pairs.hpp"

#include <string>
#include <vector>

namespace ecmis {

// one pair table of the model: the nominal tables on the refined axes, and the fit on the change axes,
// whose fit.slews holds the relative skews and fit.loads the loads (fF), so the fit's interpolation and
// predicted change serve the pair tables as they are
struct SkewTable {
    Pair pair;
    ArcFit fit;
    std::vector<AxisEnd> ends;
    std::vector<double> skews, loads;          // the nominal tables' axes, relative skew and fF
    Eigen::MatrixXd delay, transition;         // nominal, ps
    SkewScale scale;                           // skew in ps = relative skew x scale at the load

    const Eigen::MatrixXd& nominal(bool transition_table) const;

    std::string name() const;                  // pair.name()
};

struct SkewModel {
    std::string kit, cell, corner;
    double drawn_length = 0;                   // nm
    double slew = 0;                           // ps
    std::vector<DeviceGroup> devices;
    std::vector<SkewTable> tables;
    std::vector<PairLeftOut> left_out;

    const SkewTable& table(const std::string& name) const;
};

// the fit of one pair table from the runs it holds, on its change axes; a table that check_pair_table
// refuses is an Error
ArcFit fit_table(const PairSweep& sweep, const PairTable& table);

// the fit of every pair table of the sweep, with the sweep's left-out pairs carried over
SkewModel fit_pairs(const PairSweep& sweep);

// the model's value at a point: its nominal table plus the fitted change, each interpolated on its own axes at
// the relative skew of the point; moves in nm, none for the nominal value, skew in ps, load in fF; a point off
// the axes is an Error
double model_value(const SkewTable& table, bool transition, const std::map<std::string, double>& moves, double skew, double load);

std::string skew_model_json(const SkewModel& model);

// a missing or garbled file, a missing field, a table off its axes, an unknown device or a causing input
// that is not one of the pair's inputs is an Error naming the file
SkewModel read_skew_model(const fs::path& file);

// the model as written by ecmis skew, before its checks: build/pairs/KIT/CORNER/CELL.model.json
fs::path candidate_model_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

// the published model, tables that missed a check left out: build/skew/KIT/CORNER/CELL.json
fs::path skew_model_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

// ecmis skew KIT CELL CORNER [--build DIR]
int command_skew(const std::vector<std::string>& args);

}
