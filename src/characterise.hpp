#pragma once

#include "kit.hpp"
#include "liberty.hpp"
#include "logic.hpp"
#include "netlist.hpp"
#include "session.hpp"
#include "splits.hpp"

#include <nlohmann/json.hpp>

#include <set>

namespace ecmis {

struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5, output_rise = 0.5, output_fall = 0.5;
    double lower_rise = 0.2, upper_rise = 0.8, lower_fall = 0.2, upper_fall = 0.8;
    double derate = 1;

    static Thresholds from(const Header& header);
};

struct CellJob {
    Kit kit;
    CellSpec cell;
    Corner corner;
    std::vector<std::string> splits;
    fs::path netlist;                    // the characterised netlist holding the cell's subcircuit
    std::vector<DeviceGroup> devices;
    Thresholds thresholds;
    KitIndex grid;
    fs::path device_copies;              // sky130 only
    fs::path build;                      // the build folder
    bool refine = true;                  // split grid intervals where interpolation misses
    int sessions = 1;                    // ngspice sessions that may run at once
};

// the session's netlist: every device gets its own length parameter dl_NAME
std::string session_netlist(const Kit& kit, const Subcircuit& cell);

// the points of one split: every event at every slew and load of the grid
std::vector<Point> cell_points(const CellJob& job, const KitIndex& grid);
Point cell_point(const CellJob& job, const Event& event, double slew, double load, const std::string& id, bool charge);

// the time at which a point's input ramp ends, s
double ramp_end(const Thresholds& thresholds, bool rise, double slew);

// the shared deck, read-backs and folders of the cell's session
SessionSetup cell_session(const CellJob& job);

// one measurement on the grid and between its points; NaN where a run failed
struct GridSamples {
    Eigen::MatrixXd on_grid;       // slews x loads
    Eigen::MatrixXd mid_slew;      // (slews - 1) x loads
    Eigen::MatrixXd mid_load;      // slews x (loads - 1)
    Eigen::MatrixXd centre;        // (slews - 1) x (loads - 1)
};

// grid intervals whose linear interpolation misses the run between its points by more than max(2.5%, 1 ps);
// samples with centres only take the axis to split at a missing centre from shape's runs along the axes
void find_gaps(const GridSamples& samples, std::set<size_t>& slew_gaps, std::set<size_t>& load_gaps,
               const GridSamples* shape = nullptr);

// per split: nominal result tables as JSON, written to build/char/KIT/CORNER/CELL/SPLIT.json
struct CellOutcome {
    SessionCounts counts;
    std::map<std::string, nlohmann::json> splits;
    std::vector<std::string> notes;
    KitIndex grid;
    double seconds = 0;
};
CellOutcome characterise(const CellJob& job);

// points whose edge fell outside the window run again in a window four and then sixteen times longer
void retry_windows(const SessionSetup& setup, const std::vector<Block>& blocks, std::vector<BlockResult>& results, SessionCounts& counts);

// the tables of one coloring from a split's JSON; arcs with a missing point are left out and named in missing
CellTables cell_tables(const nlohmann::json& split, const std::string& name, std::vector<std::string>& missing);

int command_characterise(const std::vector<std::string>& args);

}
