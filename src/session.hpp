#pragma once

#include "util.hpp"

#include <map>
#include <string>
#include <vector>

namespace ecmis {

struct Measure {
    std::string name;       // lower case, as ngspice prints it
    std::string text;       // what follows "meas tran NAME"
};

struct Point {
    std::string id;
    std::map<std::string, std::string> sources;   // source name -> pwl text
    std::map<std::string, double> capacitors;     // capacitor name -> farads
    double stop = 0;
    double max_step = 0;
    std::vector<Measure> measures;
};

struct Block {
    std::string split;
    std::map<std::string, double> parameters;     // length parameter -> metres
    std::vector<Point> points;
};

struct PointResult {
    bool ok = false;
    std::map<std::string, double> values;
    std::string reason;
};

struct BlockResult {
    std::string split;
    bool ok = false;              // false: the whole split failed, no point has a value
    std::string reason;
    bool cached = false;
    std::map<std::string, PointResult> points;
};

struct SessionSetup {
    std::string cell;
    std::string corner;
    std::string shared;                           // the deck up to .control, filled
    std::vector<std::string> spiceinit;
    std::vector<fs::path> included;               // files whose text keys the cache
    std::vector<std::string> readbacks;           // parameter per read-back source, in order
    fs::path run_folder;
    fs::path cache_folder;
    int restarts = 2;                             // sessions started again after a failed reset or crash
    int parallel = 1;                             // sessions that may run at once, each with its own folder
};

struct SessionCounts {
    int sessions = 0;
    int transients = 0;                 // run in this invocation
    int table_transients = 0;           // behind the results, cached or run
    int cached_blocks = 0;
    int failed_points = 0;
};

// adds part's counts to total
void add_counts(SessionCounts& total, const SessionCounts& part);

// control text of one split block, as it is keyed and run
std::string block_control(const Block& block, const std::vector<std::string>& readbacks);

std::string cache_key(const SessionSetup& setup, const Block& block, const std::string& simulator_version);

// parse one session's merged output (stream tag 'o' or 'e' per line) into block results
std::vector<BlockResult> parse_session(const std::vector<std::pair<char, std::string>>& lines, const std::vector<Block>& blocks,
                                       const std::vector<std::string>& readbacks);

// with setup.parallel above 1, the blocks are dealt in turn to that many sessions, which run at once in
// folders part0, part1 and so on under the run folder
std::vector<BlockResult> run_blocks(const SessionSetup& setup, const std::vector<Block>& blocks, SessionCounts& counts);

std::string ngspice_version();

}
