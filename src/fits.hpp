#pragma once

#include "interaction.hpp"
#include "splits.hpp"
#include "sweeps.hpp"
#include "util.hpp"

#include <Eigen/Dense>

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// units of the fit and sweep files: ps, fF and nm

// one device's own runs at every table point; its response at a point is the monotone piecewise cubic of
// each side through the origin and these runs
struct DeviceFit {
    std::vector<double> steps;                 // percent of the drawn length, ascending, without 0
    std::vector<Eigen::MatrixXd> changes;      // ps, one table a step: the device's run less the nominal
    bool screened_out = false;                 // below the change floor at its screening points, so only +-6%
    Eigen::MatrixXd sensitivity;               // ps/nm, (R(+1%) - R(-1%)) / 2h
    Eigen::MatrixXd slope_longer;              // ps/nm, R(+1%) / h
    Eigen::MatrixXd slope_shorter;             // ps/nm, -R(-1%) / h
};

// A x^2 + B y^2 + C x y of the group moves at every table point, ps/nm^2
struct InteractionFit {
    Eigen::MatrixXd a_longer, a_shorter, b_longer, b_shorter, c;

    Interaction at(double slew, double load, const std::vector<double>& slews, const std::vector<double>& loads) const;
};

struct QuantityFit {
    Eigen::MatrixXd nominal;                           // ps, slews x loads
    std::map<std::string, DeviceFit> devices;
    InteractionFit interaction;
    Eigen::MatrixXd residual;                          // rms residual of the interaction over the group runs, ps
};

// the half step of the published sensitivity, nm
double sensitivity_step(double drawn_length);

// a device with its runs at the given steps; for made-up fits and the screened-out fill
DeviceFit device_from_runs(const std::vector<double>& steps, const std::vector<Eigen::MatrixXd>& changes, double drawn_length,
                           bool screened_out);

struct ArcFit {
    std::string input, output;
    bool output_rise = true;
    std::string side;                  // the side state the library writes, "A2=1 B1=0"
    std::vector<double> slews;         // ps
    std::vector<double> loads;         // fF
    QuantityFit delay, transition;
    double drawn_length = 0;           // nm
    std::map<std::string, int> groups; // device -> exposure group

    std::string name() const;          // A1-Y/fall
    const QuantityFit& quantity(bool transition) const;
};

struct Fit {
    std::string kit, cell, corner;     // cell by its full name
    double drawn_length = 0;           // nm
    std::vector<DeviceGroup> devices;
    std::vector<ArcFit> arcs;

    const ArcFit& arc(const std::string& name) const;
};

// the fitted tables of one device; a device the fit does not hold is an Error
const DeviceFit& device_fit(const ArcFit& arc, bool transition, const std::string& device);

// interpolated sensitivity at a point; a device the fit does not hold or a point off the table is an Error
double sensitivity(const ArcFit& arc, bool transition, const std::string& device, double slew, double load);

// the device's own response to a move in nm, its runs interpolated at the point; a move past its runs is an Error
double device_change(const ArcFit& arc, bool transition, const std::string& device, double move, double slew, double load);

// the secant slope R(move) / move of one side, ps/nm
double side_slope(const ArcFit& arc, bool transition, const std::string& device, double move, double slew, double load);

// sum of the moved devices' own responses, plus the interaction of the two group moves when the moves are a
// group move (every device, each group as one); a move of one device has no interaction, and any other set
// of moves is an Error; moves in nm
double predicted_change(const ArcFit& arc, bool transition, const std::map<std::string, double>& moves, double slew, double load);

// the group moves (x, y) of a split that moves every device with each group as one; false for any other split
bool group_moves(const std::map<std::string, double>& moves, const std::map<std::string, int>& groups, double& x, double& y);

// both layers of one quantity: each device from its own runs, then the interaction from the residuals of the
// runs that move whole groups; tables by split name, where a split without a table did not run on this grid
QuantityFit fit_quantity(double drawn_length, const std::vector<DeviceGroup>& devices, const std::vector<SweepSplit>& splits,
                         const std::map<std::string, Eigen::MatrixXd>& tables);

// every arc of the sweep, a screened-out device filled from its nearest screening point
Fit fit_sweep(const Sweep& sweep);
ArcFit fit_arc(const Sweep& sweep, const ArcSweep& arc);

std::string fit_json(const Fit& fit);

nlohmann::json quantity_json(const QuantityFit& fit);

// a table off its axes, a value that is not finite, a device outside the list or without its runs, or a
// sensitivity or slope that is not the one of its runs is an Error naming where
QuantityFit read_quantity(const nlohmann::json& data, const std::vector<DeviceGroup>& devices, size_t slews, size_t loads,
                          double drawn_length, const std::string& where);

// build/fit/KIT/CORNER/CELL.json, CELL in short
fs::path fit_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

// a missing or garbled file, a missing field, a table off its axes' size, a value that is not finite,
// or a device the file's device list does not hold is an Error that names the file
Fit read_fit(const fs::path& file);

int command_fit(const std::vector<std::string>& args);

}
