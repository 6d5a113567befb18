#pragma once

#include "characterise.hpp"
#include "logic.hpp"
#include "splits.hpp"
#include "sweeps.hpp"

#include <Eigen/Dense>

#include <functional>

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// two inputs that switch the same way and make one output edge; skew = t50(second) - t50(first)
struct Pair {
    std::string first, second;                 // declared order: the kit file's input order
    bool input_rise = true;
    std::string output;
    bool output_rise = true;
    std::map<std::string, bool> side;          // the other inputs
    std::string causing_negative;              // the input the delay is taken from at skew < 0
    std::string causing_positive;              // and at skew >= 0

    std::string name() const;                  // A1,B1-Y/fall@A2=1 (no @ part without other inputs)
    std::string id() const;                    // A1r_B1r_Yf_A21, for point names
    const std::string& causing(double skew) const;
    bool series() const;                       // the edge needs both inputs: the later one causes it
};

// every pair of every output, in the kit's input order; a pair needs a side state in which each input
// can switch the output alone, so mux2_1's A0 and A1 with S fixed are no pair
std::vector<Pair> input_pairs(const std::vector<std::string>& inputs, const std::map<std::string, std::string>& functions);

// the named pairs in the order of pairs, or every pair when no name is given; a name of no pair is an Error
std::vector<Pair> chosen_pairs(const std::vector<Pair>& pairs, const std::vector<std::string>& names);

// the causing input switching alone at one end of the axis, the other input at its level at that time
Event end_event(const Pair& pair, bool positive_end);

// the two ramps, the load and the measures of one pair point; the delay is measured from the causing input;
// slew, skew and load in SI, the window as a characterisation point's
Point pair_point(const CellJob& job, const Pair& pair, double slew, double skew, double load, const std::string& id);

// the window of a pair or end point: it ends three nominal edges after the later ramp, with the sweep's steps
void pair_window(Point& point, const CellJob& job, const Pair& pair, double slew, double skew, double edge);

// the skew axis of a pair table is relative: skew = u x scale. The scale is the input slew for a series edge,
// and for a parallel edge the larger of the slew and the single-input delay of that half's causing input,
// because the later input stops mattering once the output has crossed, so the knee sits near one u at every load
struct SkewScale {
    std::vector<double> loads;                 // fF, increasing
    std::vector<double> negative, positive;    // ps a unit of u, at each load, for u < 0 and u >= 0

    // linear in load between the scale's loads; a load outside them is an Error
    double at(double load, bool positive_half) const;
    double skew(double relative, double load) const;       // ps
    double relative(double skew, double load) const;       // u
};

// the axis ends: how far each end had to go and how close the pair came to the single-input arc there
struct AxisEnd {
    bool positive = true;
    double load = 0;                           // fF
    double skew = 0;                           // ps, the end of the axis at this load
    std::string causing;
    int doublings = 0;
    double pair_delay = 0, single_delay = 0;   // ps
    double pair_transition = 0, single_transition = 0;
    bool converged = false;
};

// units: ps, fF and nm; tables are relative skews (u) x loads. The nominal runs hold the searched axes refined
// where a straight line between points misses. The splits run on the change axes: the searched axes with the
// cells split where the fit missed the 12% splits at a centre
struct PairTable {
    Pair pair;
    std::vector<double> skews, loads;                            // the change axes, u and fF
    std::map<std::string, Eigen::MatrixXd> delay, transition;    // by split, on the change axes
    std::vector<std::string> stepped;                            // devices past the change floor here, run at every step
    std::map<std::string, Eigen::MatrixXd> centre_delay, centre_transition;   // nominal and the 12% splits at the cell centres
    std::vector<std::string> rounds;                             // what each round of the centre test found
    std::vector<AxisEnd> ends;
    std::vector<double> nominal_skews, nominal_loads;            // the refined axes
    Eigen::MatrixXd nominal_delay, nominal_transition;
    SkewScale scale;
};

// a pair left out of the model, with the measured gap at its worst end
struct PairLeftOut {
    std::string pair;
    std::string reason;
};

struct PairSweep {
    std::string kit, cell, corner;
    double drawn_length = 0;                   // nm
    double slew = 0;                           // ps, the kit grid's middle slew
    std::vector<DeviceGroup> devices;
    std::vector<SweepSplit> splits;            // every split that a table may run
    std::vector<PairTable> tables;
    std::vector<PairLeftOut> left_out;
};

// the splits of a pair table: the group splits, every device at -6 and +6%, and each stepped device at every step
std::vector<SweepSplit> table_splits(const std::vector<DeviceGroup>& devices, double drawn_length, const std::vector<std::string>& stepped);

// the devices whose -6 or +6% run moves the table's delay or transition past the change floor at any point,
// in the sweep's order; a missing run is an Error
std::vector<std::string> past_floor_devices(const PairSweep& sweep, const PairTable& table);

// a table without a run of one of its splits or with a run of another, a table off its axes, a stepped device
// the sweep does not hold, a device past the change floor that is not stepped, change axes past the nominal
// axes' ends, or centre tables off the cells of the change axes, is an Error naming the table
void check_pair_table(const PairSweep& sweep, const PairTable& table);

// an end matches when delay and transition are both within the playback bound of the single-input arc
bool end_matches(double pair_value, double single_value);

// the first relative skew axis of a pair, at least nine points from -3 to +3
std::vector<double> first_skews();

// the scale of one load: the slew for a series edge, else the larger of the slew and that half's single delay (ps)
double scale_of(const Pair& pair, double slew, double single_delay);

// the skew past an end that did not match: the end doubled
double doubled_end(double end);

// most doublings of one end at one load
constexpr int axis_doublings = 6;

// one round of the axis search: each end that misses the single-input arc at a load is doubled while that
// load's count of doublings allows; false when the axis did not grow
bool grow_axis(std::vector<double>& skews, const std::vector<double>& loads, std::map<std::pair<double, bool>, int>& doublings,
               const std::function<bool(double load, bool positive)>& matched);

// why a pair whose end never matched is left out, with its measured gap
std::string end_gap(const AxisEnd& end);

std::string pair_sweep_json(const PairSweep& sweep);
PairSweep read_pair_sweep(const fs::path& file);
fs::path pair_sweep_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

int command_pairs(const std::vector<std::string>& args);

}
