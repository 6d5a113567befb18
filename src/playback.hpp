#pragma once

#include "checks.hpp"
#include "golden.hpp"
#include "skew_model.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace ecmis {

// a split of the playback, by the percent each group moves, or one device alone by group1's percent
struct PlaybackSplit {
    std::string name;          // g1l_04 .. g1s_12, held_+3_-3, X3_-4
    double group1 = 0;         // percent of the drawn length
    double group2 = 0;
    bool held_out = false;
    std::string device;        // the device that moves alone, or empty for a group split
};

// the six written split corners and four held out: (+3,-3), (-5,+5), (+5,+1) and (-3,+5)%
std::vector<PlaybackSplit> playback_splits();

// every device alone at +4 and -4%; a stepped device of a pair table ran at these steps on the table's own points,
// so these splits are not held out in length, only in skew and load
std::vector<PlaybackSplit> playback_device_splits(const std::vector<DeviceGroup>& devices);

// the group lengths of a split's golden netlist, metres
GoldenLengths playback_lengths(const PlaybackSplit& split, double drawn_length);

// each device's move in nm by its group, or the one device's move; a device in another group than 1 or 2 is an Error
std::map<std::string, double> playback_moves(const PlaybackSplit& split, const std::vector<DeviceGroup>& devices, double drawn_length);

// the values of a table's refined nominal axis and of its fit's axis together, values closer than 1e-9 of the span
// taken once, so that playback points land on neither grid
std::vector<double> playback_axis(const std::vector<double>& refined, const std::vector<double>& change);

// off-grid points of a pair table (ps, fF): on both halves of the skew axis, in the first and the last
// skew interval, and at both ends of the axis, each at a load in the middle and in the last load interval
std::vector<std::pair<double, double>> playback_points(const std::vector<double>& skews, const std::vector<double>& loads);

// a point inside every interval of the change axes (0.4 and 0.6 of the way in turn) and both ends of the skew
// axis, at a load inside every load interval; the group splits run here, the single devices at playback_points
std::vector<std::pair<double, double>> interval_points(const std::vector<double>& skews, const std::vector<double>& loads);

// value and change rows of one quantity at one point and split; the bounds of the unseen splits
std::vector<CheckRow> judge_playback(const SkewTable& table, bool transition, const PlaybackSplit& split,
                                     const std::map<std::string, double>& moves, double skew, double load, double nominal,
                                     double simulated);

// ecmis playback KIT CELL CORNER [--build DIR] [--sessions N] [--out FILE]: the candidate model against ngspice
// on golden split netlists, the causing input read from the model; writes build/checks/KIT/CORNER/CELL/playback.json
// or FILE
int command_playback(const std::vector<std::string>& args);

// ecmis pair-differences KIT CELL CORNER [--build DIR] [--sessions N]: every device's pair sensitivity
// against a central difference at +-1% at one off-grid point of each table; writes pair_differences.json
int command_pair_differences(const std::vector<std::string>& args);

}
