#pragma once

#include "characterise.hpp"
#include "splits.hpp"

#include <Eigen/Dense>

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// steps a window of the pair runs, within the edge window below: 2.5 times the library runs' steps
constexpr double window_steps = 500;
// steps a window of the runs that sensitivities are taken from (sweep, unseen splits, finite differences): at 500 the
// step noise of the slowest slews outgrew the change of a 1% move (SG13G2 a21oi_1 B1-Y/fall at 2507 ps and 300 fF,
// 0.0615 against 0.0246 ps/nm)
constexpr double sensitivity_steps = 1000;
// and steps of the least nominal transition around the point: where the window is mostly the input ramp, 1000 steps
// of it were still too coarse for a fast edge (sky130 mux2_1 A1-X/rise at 1500 ps and 0.5 fF, 0.0224 against
// 0.0022 ps/nm)
constexpr double transition_steps = 50;
// the characterisation's window suits the weakest cell at the largest load; a sweep point ends three
// nominal edges after its ramp, so that the step follows the edge (SG13G2 nand2_2 at 504 fF and 2134 ps:
// a 34 ns window gave 0.26 ps of step noise on a transition change that is 0.01 ps)
constexpr double edge_tails = 3;
constexpr double edge_margin = 50e-12;

// one length vector of a sweep; moves in nm, devices not named stay at their drawn length
struct SweepSplit {
    std::string name;                          // nominal, g1l_12, group1_+6, X3_-6 (device X3 at -6%)
    std::map<std::string, double> moves;
    std::string block;                         // splits of one block share a session: a device, or "groups"
};

// the +-6% runs of every device at the screening points of one arc's table
struct Screening {
    std::vector<std::pair<double, double>> points;                 // slew ps, load fF, on the arc's grid
    std::map<std::string, std::vector<double>> delay, transition;  // split -> ps at each point, nominal included
};

struct ArcSweep {
    std::string input, output;
    bool output_rise = true;
    std::string side;                          // the side state the library writes
    std::vector<double> slews, loads;          // the arc's sensitivity grid, ps and fF
    std::map<std::string, Eigen::MatrixXd> delay, transition;    // split -> ps on the grid, splits run on the whole grid
    Screening screening;
    std::vector<std::string> stepped;          // devices past the change floor, run at every step on the whole grid
    std::map<std::string, Eigen::MatrixXd> centre_delay, centre_transition;   // nominal and the 12% splits at the cell centres
    std::vector<std::string> rounds;           // what each round of the change grid found

    std::string name() const;                  // A1-Y/fall
};

// units: ps, fF and nm
struct Sweep {
    std::string kit, cell, corner;
    double drawn_length = 0;
    std::vector<DeviceGroup> devices;
    std::vector<SweepSplit> splits;            // every split that any arc ran
    std::vector<ArcSweep> arcs;
};

nlohmann::json table_json(const Eigen::MatrixXd& values);

// a table of other size, or a value that is not a finite number, is an Error naming where
Eigen::MatrixXd table_from_json(const nlohmann::json& rows, size_t row_count, size_t column_count, const std::string& where);

// runs by split name; a value that is not an object or a table off its size is an Error naming where
nlohmann::json split_tables_json(const std::map<std::string, Eigen::MatrixXd>& tables);
std::map<std::string, Eigen::MatrixXd> read_split_tables(const nlohmann::json& data, size_t rows, size_t columns, const std::string& where);

// the values of an option that may be given several times (--arc A1-Y/rise); the other words go to rest
std::vector<std::string> repeated_option(const std::vector<std::string>& args, const std::string& option, std::vector<std::string>& rest);

std::string sweep_json(const Sweep& sweep);
Sweep read_sweep(const fs::path& file);

// one transient of a sweep, slew and load in SI
struct SweepPoint {
    Event event;
    double slew = 0, load = 0;
    std::string id;
};

// KIT CELL CORNER [--build DIR] [--sessions N]
struct CellWords {
    std::string kit, cell, corner;
    fs::path build = "build";
    int sessions = 1;
};
struct SweepContext {
    CellJob job;
    SessionSetup setup;
    nlohmann::json nominal;            // the cell's nominal characterisation at the corner
};

// build/char/KIT/CORNER/CELL/nominal.json of the context's cell; a missing or garbled file is an Error
nlohmann::json nominal_run(const SweepContext& context, const fs::path& build);

// the cell's job, session and nominal characterisation, run in build/run/KIT/CORNER/CELL/FOLDER
SweepContext sweep_context(const CellWords& words, const std::string& folder);

// the written state's nominal |delay| + transition in seconds, the largest at the grid points around the point;
// a state the characterisation does not hold or a point off its grid is an Error
double nominal_edge(const nlohmann::json& nominal, const Event& event, double slew, double load);
// the least nominal transition of the written state at the grid points around a point
double nominal_transition(const nlohmann::json& nominal, const Event& event, double slew, double load);

// the window of a sweep point: it ends three nominal edges after the input ramp, never later than the
// characterisation's, with window_steps steps (the pair runs' step)
void edge_window(Point& point, const Thresholds& thresholds, const Event& event, double slew, double edge);

// the edge window of a sensitivity run, at sensitivity_steps steps of it and no coarser than transition_steps steps of
// the transition; a window retry keeps the ratio
void sensitivity_window(Point& point, const Thresholds& thresholds, const Event& event, double slew, double edge,
                        double transition);

// one event per arc: the side state whose nominal delay is the largest at the most grid points, the
// first on a tie, since the library writes the largest over the side states
std::vector<Event> written_events(const nlohmann::json& nominal);

std::string arc_name(const Event& event);

// each point with its sensitivity window
std::vector<Point> sweep_points(const SweepContext& context, const std::vector<SweepPoint>& points);

// written_events of the cell's nominal characterisation at the context's corner
std::vector<Event> nominal_events(const SweepContext& context);

CellWords cell_words(const std::vector<std::string>& args, const std::string& usage);

// the sensitivity grid's slews: every slew of the library's grid, so that the change is never interpolated
// across a slew that the library's refinement placed
std::vector<double> sensitivity_slews(const std::vector<double>& slews);

// the steps of a device's own runs, percent of the drawn length
const std::vector<double>& device_steps();

// nominal, the six group splits and each group alone at -6 and +6%, all in the block "groups"
std::vector<SweepSplit> group_splits(const std::vector<DeviceGroup>& devices, double drawn_length);

// one device alone at each step of device_steps, in the device's block
std::vector<SweepSplit> device_splits(const DeviceGroup& device, double drawn_length);

// group_splits, then every device at every step
std::vector<SweepSplit> sweep_splits(const std::vector<DeviceGroup>& devices, double drawn_length);

// the change floor of a move: 0.02 ps per nm of it
double change_floor(double move);

// whether a device's +-6% runs move any screening point by more than the change floor, on delay or transition;
// a split or value the screening lacks is an Error
bool past_floor(const Screening& screening, const std::string& device, double drawn_length);

// the screening points of a grid: its four corners and its middle point
std::vector<std::pair<size_t, size_t>> screening_points(size_t slews, size_t loads);

// blocks in sessions of at most the kit's count of transients, a block never cut; a point without a
// value after the window retries is an Error that names it
std::map<std::string, std::map<std::string, PointResult>> run_sweep(const SweepContext& context, const std::vector<SweepSplit>& splits,
                                                                    const std::vector<SweepPoint>& points, SessionCounts& counts);

// run_sweep on points already built, for sweeps that are not tied to the nominal characterisation
std::map<std::string, std::map<std::string, PointResult>> run_split_blocks(const CellJob& job, const SessionSetup& setup,
                                                                           const std::vector<SweepSplit>& splits,
                                                                           const std::vector<Point>& points, SessionCounts& counts);

// each split on its own points; a split with no point is not run
using SweepRuns = std::map<std::string, std::map<std::string, PointResult>>;
SweepRuns run_split_points(const CellJob& job, const SessionSetup& setup, const std::vector<SweepSplit>& splits,
                           const std::vector<std::vector<Point>>& points, SessionCounts& counts);

// a point's delay or transition in ps, the transition divided by the library's slew derate
double point_ps(const PointResult& point, bool transition, double derate);

// the written arcs named (A1-Y/rise), in the order named, or every one where none is named; an unknown name is an Error
std::vector<Event> chosen_events(const std::vector<Event>& events, const std::vector<std::string>& names);

int command_sweep(const std::vector<std::string>& args);

}
