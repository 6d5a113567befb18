#pragma once

#include "splits.hpp"
#include "sweeps.hpp"
#include "util.hpp"

#include <Eigen/Dense>

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// units of the fit and sweep files: ps, fF and nm
struct QuantityFit {
    Eigen::MatrixXd nominal;                           // ps, slews x loads
    std::map<std::string, Eigen::MatrixXd> linear;     // device -> a_i, ps/nm
    std::map<std::string, Eigen::MatrixXd> quadratic;  // device -> b_i, ps/nm^2
    Eigen::MatrixXd residual;                          // rms residual of the least squares, ps
};

struct ArcFit {
    std::string input, output;
    bool output_rise = true;
    std::string side;                  // the side state the library writes, "A2=1 B1=0"
    std::vector<double> slews;         // ps
    std::vector<double> loads;         // fF
    QuantityFit delay, transition;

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

// interpolated a_i at a point; a device the fit does not hold or a point off the table is an Error
double sensitivity(const ArcFit& arc, bool transition, const std::string& device, double slew, double load);

// sum over the moved devices of a_i dL_i + b_i dL_i^2, each interpolated at the point; moves in nm
double predicted_change(const ArcFit& arc, bool transition, const std::map<std::string, double>& moves, double slew, double load);

// least squares at every point of every arc, over the single-device runs and the group splits together
Fit fit_sweep(const Sweep& sweep);

std::string fit_json(const Fit& fit);

// build/fit/KIT/CORNER/CELL.json, CELL in short
fs::path fit_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

// a missing or garbled file, a missing field, a table off its axes' size, a value that is not finite,
// or a device the file's device list does not hold is an Error that names the file
Fit read_fit(const fs::path& file);

int command_fit(const std::vector<std::string>& args);

}
