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

// one side of a device's response: change = a dL + b dL^2 on that side of the drawn length
struct SideFit {
    Eigen::MatrixXd a;                 // ps/nm, slews x loads
    Eigen::MatrixXd b;                 // ps/nm^2
};

struct DeviceFit {
    SideFit longer;                    // dL >= 0
    SideFit shorter;                   // dL < 0
    Eigen::MatrixXd sensitivity;       // central difference of the fitted change at +-1% of L0, ps/nm
};

struct QuantityFit {
    Eigen::MatrixXd nominal;                           // ps, slews x loads
    std::map<std::string, DeviceFit> devices;
    Eigen::MatrixXd residual;                          // rms residual of the least squares, ps
};

// the half step of the published sensitivity, nm
double sensitivity_step(double drawn_length);

// the published sensitivity of one device from its two sides, at the half step h: (f(h) - f(-h)) / 2h
Eigen::MatrixXd central_difference(const SideFit& longer, const SideFit& shorter, double step);

// a device whose two sides share a and b, for made-up fits
DeviceFit symmetric_device(const Eigen::MatrixXd& a, const Eigen::MatrixXd& b);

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

// the fitted tables of one device; a device the fit does not hold is an Error
const DeviceFit& device_fit(const ArcFit& arc, bool transition, const std::string& device);

// interpolated sensitivity at a point; a device the fit does not hold or a point off the table is an Error
double sensitivity(const ArcFit& arc, bool transition, const std::string& device, double slew, double load);

// sum over the moved devices of a dL + b dL^2 of the side each move takes, each interpolated at the point; moves in nm
double predicted_change(const ArcFit& arc, bool transition, const std::map<std::string, double>& moves, double slew, double load);

// the fit of one quantity's tables (split -> slews x loads, or any two axes of the sweep's sizes)
QuantityFit fit_quantity(const Sweep& sweep, const std::map<std::string, Eigen::MatrixXd>& tables);

// least squares at every point of every arc, over the single-device runs and the group splits together,
// with each device's longer and shorter side fitted apart
Fit fit_sweep(const Sweep& sweep);

std::string fit_json(const Fit& fit);

// one quantity's nominal, sensitivity, longer, shorter and residual tables, as the fit file holds them
nlohmann::json quantity_json(const QuantityFit& fit);

// a table off its axes, a value that is not finite, a device outside the list or without its tables, or a
// sensitivity that is not the central difference of its sides at the step is an Error naming where
QuantityFit read_quantity(const nlohmann::json& data, const std::vector<DeviceGroup>& devices, size_t slews, size_t loads, double step,
                          const std::string& where);

// build/fit/KIT/CORNER/CELL.json, CELL in short
fs::path fit_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

// a missing or garbled file, a missing field, a table off its axes' size, a value that is not finite,
// or a device the file's device list does not hold is an Error that names the file
Fit read_fit(const fs::path& file);

int command_fit(const std::vector<std::string>& args);

}
