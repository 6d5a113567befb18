#pragma once

#include "characterise.hpp"
#include "splits.hpp"

#include <Eigen/Dense>

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// 2.5 times the library runs' steps a window, within the edge window below: a change of a few tenths of a ps
// must not drown in the step noise of a slow edge (SG13G2 nand2_2 at 504 fF moved 2.4 ps between 165 ps and 17 ps steps)
constexpr double sweep_steps = 500;
// the characterisation's window suits the weakest cell at the largest load; a sweep point ends three
// nominal edges after its ramp, so that the step follows the edge (SG13G2 nand2_2 at 504 fF and 2134 ps:
// a 34 ns window gave 0.26 ps of step noise on a transition change that is 0.01 ps)
constexpr double edge_tails = 3;
constexpr double edge_margin = 50e-12;

// one length vector of a sweep; moves in nm, devices not named stay at their drawn length
struct SweepSplit {
    std::string name;                          // nominal, g1l_12, X3_-6 (device X3 at -6%)
    std::map<std::string, double> moves;
    std::string block;                         // splits of one block share a session: a device, or "groups"
};

struct ArcSweep {
    std::string input, output;
    bool output_rise = true;
    std::string side;                          // the side state the library writes
    std::map<std::string, Eigen::MatrixXd> delay, transition;    // split -> ps, slews x loads

    std::string name() const;                  // A1-Y/fall
};

// units: ps, fF and nm
struct Sweep {
    std::string kit, cell, corner;
    double drawn_length = 0;
    std::vector<DeviceGroup> devices;
    std::vector<double> slews, loads;
    std::vector<SweepSplit> splits;
    std::vector<ArcSweep> arcs;
};

nlohmann::json table_json(const Eigen::MatrixXd& values);

// a table of other size, or a value that is not a finite number, is an Error naming where
Eigen::MatrixXd table_from_json(const nlohmann::json& rows, size_t row_count, size_t column_count, const std::string& where);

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

// the window of a sweep point: it ends three nominal edges after the input ramp, never later than the
// characterisation's, with sweep_steps steps
void edge_window(Point& point, const Thresholds& thresholds, const Event& event, double slew, double edge);

// one event per arc: the side state whose nominal delay is the largest at the most grid points, the
// first on a tie, since the library writes the largest over the side states
std::vector<Event> written_events(const nlohmann::json& nominal);

std::string arc_name(const Event& event);

// written_events of the cell's nominal characterisation at the context's corner
std::vector<Event> nominal_events(const SweepContext& context);

CellWords cell_words(const std::vector<std::string>& args, const std::string& usage);

// the sensitivity grid's slews: every slew of the library's grid, so that the change is never interpolated
// across a slew that the library's refinement placed
std::vector<double> sensitivity_slews(const std::vector<double>& slews);

// nominal, the six group splits, and every device alone at -6, -2, +2 and +6% of the drawn length
std::vector<SweepSplit> sweep_splits(const std::vector<DeviceGroup>& devices, double drawn_length);

// blocks in sessions of at most the kit's count of transients, a block never cut; a point without a
// value after the window retries is an Error that names it
std::map<std::string, std::map<std::string, PointResult>> run_sweep(const SweepContext& context, const std::vector<SweepSplit>& splits,
                                                                    const std::vector<SweepPoint>& points, SessionCounts& counts);

// run_sweep on points already built, for sweeps that are not tied to the nominal characterisation
std::map<std::string, std::map<std::string, PointResult>> run_split_blocks(const CellJob& job, const SessionSetup& setup,
                                                                           const std::vector<SweepSplit>& splits,
                                                                           const std::vector<Point>& points, SessionCounts& counts);

// a point's delay or transition in ps, the transition divided by the library's slew derate
double point_ps(const PointResult& point, bool transition, double derate);

int command_sweep(const std::vector<std::string>& args);

}
