#include "playback.hpp"
#include "differences.hpp"
#include "fingers.hpp"
#include "jobs.hpp"
#include "kit.hpp"
#include "unseen.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <iostream>
#include <set>
#include <thread>

namespace ecmis {

namespace {

// off-grid points sit this far into their interval, so that no point lies at a centre
constexpr double near_share = 0.4, far_share = 0.6;
// the difference point's place in its intervals, as the single-input differences take it
constexpr double difference_skew = 0.55, difference_load = 0.45;
constexpr double step_percent = 1;

double within(const std::vector<double>& axis, size_t interval, double share)
{
    return axis[interval] + share * (axis[interval + 1] - axis[interval]);
}

double largest_move(const std::map<std::string, double>& moves)
{
    double largest = 0;
    for (const auto& [device, move] : moves)
        largest = std::max(largest, std::fabs(move));
    return largest;
}

// the skew intervals wholly below zero are 0 .. negative - 1, those wholly above start at positive
struct SkewHalves {
    size_t negative = 0, positive = 0, intervals = 0;
};

SkewHalves skew_halves(const std::vector<double>& skews)
{
    if (skews.size() < 2)
        throw Error("a skew axis needs two skews at least");
    for (size_t k = 0; k + 1 < skews.size(); ++k)
        if (!(skews[k] < skews[k + 1]))
            throw Error("the skew axis does not increase at skew " + format_number(skews[k + 1]) + " ps");
    SkewHalves halves{0, 0, skews.size() - 1};
    while (halves.negative < halves.intervals && skews[halves.negative + 1] <= 0)
        ++halves.negative;
    halves.positive = halves.negative;
    while (halves.positive < halves.intervals && skews[halves.positive] < 0)
        ++halves.positive;
    if (halves.negative == 0 || halves.positive == halves.intervals)
        throw Error("the skew axis from " + format_number(skews.front()) + " to " + format_number(skews.back()) +
                    " ps has no interval on one half");
    return halves;
}

size_t middle_positive(const SkewHalves& halves)
{
    return halves.positive + (halves.intervals - halves.positive - 1) / 2;
}

// the job and the candidate model, checked against the kit, the corner and the groups file
struct PairRun {
    CellJob job;
    SkewModel model;
    Subcircuit cell;
};

void check_devices(const PairRun& run)
{
    std::map<std::string, int> groups;
    for (const auto& device : run.job.devices)
        groups[device.device] = device.group;
    for (const auto& device : run.model.devices) {
        auto found = groups.find(device.device);
        if (found == groups.end() || found->second != device.group)
            throw Error(run.job.cell.name + ": the skew model puts " + device.device + " in group " + std::to_string(device.group) +
                        ", the groups file does not");
    }
    if (groups.size() != run.model.devices.size())
        throw Error(run.job.cell.name + ": the skew model and the groups file hold different devices");
}

PairRun pair_run(const CellWords& words)
{
    Kit kit = load_kit(words.kit);
    const CellSpec& spec = kit.cell(words.cell);
    kit.corner(words.corner);
    fs::path file = candidate_model_file(words.build, kit.name, words.corner, spec.short_name);
    PairRun run{{}, read_skew_model(file), {}};
    const SkewModel& model = run.model;
    if (model.tables.empty())
        throw Error(file.string() + ": the model holds no pair table");
    if (model.kit != kit.name || model.corner != words.corner || (model.cell != spec.name && model.cell != spec.short_name))
        throw Error(file.string() + ": the model is of " + model.kit + " " + model.cell + " " + model.corner);
    if (std::fabs(model.drawn_length - kit.drawn_length * 1e9) > 1e-6)
        throw Error(file.string() + ": the model's drawn length is not the kit's");

    run.job = cell_job(words.kit, words.cell, words.corner, words.build);
    run.job.sessions = words.sessions;
    std::vector<std::string> models;
    for (const auto& [name, kind] : kit.devices)
        models.push_back(name);
    run.cell = read_subcircuit(run.job.netlist, run.job.cell.name, models);
    check_devices(run);
    return run;
}

// a pair point with the window of the model's nominal edge at that point; skew in ps, load in fF
Point table_point(const PairRun& run, const SkewTable& table, double skew, double load, const std::string& id)
{
    double slew = run.model.slew * 1e-12;
    Point point = pair_point(run.job, table.pair, slew, skew * 1e-12, load * 1e-15, id);
    double edge = std::fabs(model_value(table, false, {}, skew, load)) + model_value(table, true, {}, skew, load);
    pair_window(point, run.job, table.pair, slew, skew * 1e-12, edge * 1e-12);
    return point;
}

struct SessionRun {
    SessionSetup setup;
    std::vector<Block> blocks;
};

using Found = std::map<std::string, std::map<std::string, PointResult>>;

std::vector<std::string> failures_of(const std::vector<Block>& blocks, const std::vector<BlockResult>& results)
{
    std::vector<std::string> failures;
    for (size_t k = 0; k < blocks.size(); ++k) {
        if (!results[k].ok)
            failures.push_back("split " + blocks[k].split + ": " + results[k].reason);
        for (const auto& point : blocks[k].points) {
            auto found = results[k].points.find(point.id);
            if (results[k].ok && found == results[k].points.end())
                failures.push_back("split " + blocks[k].split + " point " + point.id + ": no result");
            else if (results[k].ok && !found->second.ok)
                failures.push_back("split " + blocks[k].split + " point " + point.id + ": " + found->second.reason);
        }
    }
    return failures;
}

// up to parallel runs at once, each in its own folder; a point without a value is an Error naming it
Found run_sessions(const std::vector<SessionRun>& runs, int parallel, SessionCounts& counts, const std::string& cell)
{
    std::vector<std::vector<BlockResult>> results(runs.size());
    std::vector<SessionCounts> run_counts(runs.size());
    std::vector<std::string> errors(runs.size());
    std::atomic<size_t> next{0};
    auto work = [&] {
        for (size_t k = next++; k < runs.size(); k = next++)
            try {
                results[k] = run_blocks(runs[k].setup, runs[k].blocks, run_counts[k]);
                retry_windows(runs[k].setup, runs[k].blocks, results[k], run_counts[k]);
            } catch (const std::exception& error) {
                errors[k] = error.what();
            }
    };
    ngspice_version();
    std::vector<std::thread> workers;
    for (int w = 0; w < std::max(parallel, 1); ++w)
        workers.emplace_back(work);
    for (auto& worker : workers)
        worker.join();

    Found found;
    std::vector<std::string> failures;
    for (size_t k = 0; k < runs.size(); ++k) {
        add_counts(counts, run_counts[k]);
        if (!errors[k].empty()) {
            failures.push_back(runs[k].setup.run_folder.string() + ": " + errors[k]);
            continue;
        }
        for (const auto& failure : failures_of(runs[k].blocks, results[k]))
            failures.push_back(failure);
        for (size_t b = 0; b < runs[k].blocks.size(); ++b)
            found[runs[k].blocks[b].split].insert(results[k][b].points.begin(), results[k][b].points.end());
    }
    if (!failures.empty())
        throw Error(cell + ": " + std::to_string(failures.size()) + " runs gave no value, the first " + failures.front());
    return found;
}

double found_ps(const Found& found, const std::string& split, const std::string& id, bool transition, double derate)
{
    auto block = found.find(split);
    if (block == found.end() || !block->second.count(id))
        throw Error("split " + split + " point " + id + ": no result");
    const auto& point = block->second.at(id);
    if (!point.ok || !point.values.count("d") || !point.values.count("t"))
        throw Error("split " + split + " point " + id + ": no delay or transition");
    return point_ps(point, transition, derate);
}

std::vector<std::vector<Block>> packed(const std::vector<Block>& blocks, int limit, const std::string& cell)
{
    std::vector<std::vector<Block>> sessions(1);
    size_t used = 0;
    for (const auto& block : blocks) {
        if (block.points.size() > size_t(limit))
            throw Error(cell + ": split " + block.split + " runs " + std::to_string(block.points.size()) + " transients, more than the kit's " +
                        std::to_string(limit) + " a session");
        if (used + block.points.size() > size_t(limit) && !sessions.back().empty()) {
            sessions.emplace_back();
            used = 0;
        }
        sessions.back().push_back(block);
        used += block.points.size();
    }
    return sessions;
}

void close_pair_check(CheckResult& result, const PairRun& run, const CellWords& words, const SessionCounts& counts, const std::string& title,
                      const fs::path& out = {})
{
    const auto& job = run.job;
    result.notes.push_back("input slew " + format_number(run.model.slew) + " ps, causing inputs read from " +
                           candidate_model_file(words.build, job.kit.name, job.corner.name, job.cell.short_name).string());
    result.notes.push_back(std::to_string(counts.transients) + " transients run, " + std::to_string(counts.cached_blocks) + " splits cached");
    write_check(result, out.empty() ? check_file(words.build, job.kit.name, job.corner.name, job.cell.short_name, result.check) : out);
    std::cout << job.kit.name << " " << job.cell.name << " " << job.corner.name << " " << title << ": " << result.rows.size() << " rows, "
              << result.missed_arcs().size() << " tables missed\n";
}

// the file after --out, or empty; the other words go to rest
fs::path out_option(const std::vector<std::string>& args, std::vector<std::string>& rest)
{
    fs::path out;
    for (size_t k = 0; k < args.size(); ++k)
        if (args[k] == "--out" && k + 1 < args.size())
            out = args[++k];
        else
            rest.push_back(args[k]);
    return out;
}

std::string signed_percent(double value)
{
    return (value > 0 ? "+" : "") + format_number(value);
}

// a table's run point, skew in ps and load in fF
struct Placed {
    const SkewTable* table = nullptr;
    double skew = 0, load = 0;
    std::string id;
    bool devices = false;          // the single-device splits run here too
};

// the golden netlist of a split; a device that moves alone is written as the only device of group 1
std::string split_netlist(const PairRun& run, const PlaybackSplit& split, const std::string& title)
{
    const auto& job = run.job;
    double drawn = job.kit.drawn_length;
    std::map<std::string, int> by_owner, groups;
    for (const auto& device : job.devices)
        by_owner[device.device] = split.device.empty() ? device.group : (device.device == split.device ? 1 : 2);
    for (const auto& [finger, owner] : finger_owners(run.cell))
        groups[finger] = by_owner.at(owner);
    GoldenLengths lengths = split.name == "nominal" ? GoldenLengths{drawn, drawn} : playback_lengths(split, drawn);
    return golden_netlist_at(job.kit, run.cell, groups, lengths, title, false);
}

// one session of each split, each with the golden netlist of its lengths in place of the session netlist; the
// single devices run the points marked for them
std::vector<SessionRun> golden_runs(const PairRun& run, const std::vector<Point>& points, const std::vector<bool>& devices)
{
    const auto& job = run.job;
    SessionSetup base = cell_session(job);
    std::string session_text = session_netlist(job.kit, run.cell);
    if (base.shared.find(session_text) == std::string::npos)
        throw Error(job.cell.name + ": the session deck does not hold the session netlist");
    base.readbacks.clear();
    base.parallel = 1;

    std::vector<PlaybackSplit> splits = {{"nominal", 0, 0, false, ""}};
    for (const auto& list : {playback_splits(), playback_device_splits(run.model.devices)})
        splits.insert(splits.end(), list.begin(), list.end());
    std::vector<Point> marked;
    for (size_t k = 0; k < points.size(); ++k)
        if (devices[k])
            marked.push_back(points[k]);
    std::vector<SessionRun> runs;
    for (const auto& split : splits) {
        SessionRun session{base, {{split.name, {}, split.device.empty() ? points : marked}}};
        std::string title = job.cell.name + " at " + job.corner.name + " split " + split.name + ", golden netlist written by ecmis playback";
        session.setup.shared = replace_all(base.shared, session_text, split_netlist(run, split, title));
        session.setup.run_folder = base.run_folder / "playback" / split.name;
        // a split's points must fit in one session
        packed(session.blocks, job.kit.session_transients, job.cell.name);
        runs.push_back(session);
    }
    return runs;
}

Block moved_block(const CellJob& job, const SweepSplit& split, const std::vector<Point>& points)
{
    Block block{split.name, {}, points};
    for (const auto& device : job.devices)
        block.parameters["dl_" + device.device] = 0;
    for (const auto& [device, move] : split.moves)
        block.parameters.at("dl_" + device) = move * 1e-9;
    return block;
}

// every device alone at +1 and -1% of the drawn length, packed into sessions under the kit's count
std::vector<SessionRun> difference_runs(const PairRun& run, const std::vector<Point>& points, int parallel)
{
    const auto& job = run.job;
    std::vector<Block> blocks;
    for (const auto& device : run.model.devices)
        for (double sign : {1.0, -1.0}) {
            SweepSplit split{device.device + (sign > 0 ? "_+1" : "_-1"), {{device.device, sign * step_percent / 100 * run.model.drawn_length}},
                             device.device};
            blocks.push_back(moved_block(job, split, points));
        }
    SessionSetup setup = cell_session(job);
    setup.run_folder = setup.run_folder / "pair_differences";
    setup.parallel = parallel;
    auto sessions = packed(blocks, job.kit.session_transients, job.cell.name);
    std::vector<SessionRun> runs;
    for (size_t k = 0; k < sessions.size(); ++k) {
        runs.push_back({setup, sessions[k]});
        if (sessions.size() > 1)
            runs.back().setup.run_folder = setup.run_folder / ("session" + std::to_string(k));
    }
    return runs;
}

// a middle interval of the positive half of the relative skew axis and a middle load interval
std::pair<double, double> difference_place(const SkewTable& table)
{
    auto skews = playback_axis(table.skews, table.fit.slews), loads = playback_axis(table.loads, table.fit.loads);
    if (loads.size() < 2)
        throw Error("pair table " + table.name() + " has fewer than two loads");
    return {within(skews, middle_positive(skew_halves(skews)), difference_skew), within(loads, (loads.size() - 1) / 2, difference_load)};
}

}

std::vector<PlaybackSplit> playback_splits()
{
    std::vector<PlaybackSplit> splits;
    for (int offset : {4, 8, 12})
        for (bool longer : {true, false}) {
            double half = offset / 2.0;
            std::string name = std::string(longer ? "g1l_" : "g1s_") + (offset < 10 ? "0" : "") + std::to_string(offset);
            splits.push_back({name, longer ? half : -half, longer ? -half : half, false, ""});
        }
    for (const auto& [first, second] : std::vector<std::pair<double, double>>{{3, -3}, {-5, 5}, {5, 1}, {-3, 5}})
        splits.push_back({"held_" + signed_percent(first) + "_" + signed_percent(second), first, second, true, ""});
    return splits;
}

std::vector<PlaybackSplit> playback_device_splits(const std::vector<DeviceGroup>& devices)
{
    std::vector<PlaybackSplit> splits;
    for (const auto& device : devices)
        for (double percent : {4.0, -4.0})
            splits.push_back({device.device + "_" + signed_percent(percent), percent, 0, false, device.device});
    return splits;
}

GoldenLengths playback_lengths(const PlaybackSplit& split, double drawn_length)
{
    return {drawn_length * (1 + split.group1 / 100), drawn_length * (1 + split.group2 / 100)};
}

std::map<std::string, double> playback_moves(const PlaybackSplit& split, const std::vector<DeviceGroup>& devices, double drawn_length)
{
    std::map<std::string, double> moves;
    if (!split.device.empty()) {
        bool known = std::any_of(devices.begin(), devices.end(), [&](const DeviceGroup& device) { return device.device == split.device; });
        if (!known)
            throw Error("split " + split.name + " moves device " + split.device + ", which the model does not hold");
        return {{split.device, split.group1 / 100 * drawn_length}};
    }
    for (const auto& device : devices) {
        if (device.group != 1 && device.group != 2)
            throw Error("device " + device.device + " is in group " + std::to_string(device.group));
        moves[device.device] = (device.group == 1 ? split.group1 : split.group2) / 100 * drawn_length;
    }
    return moves;
}

std::vector<double> playback_axis(const std::vector<double>& refined, const std::vector<double>& change)
{
    std::vector<double> axis = refined;
    axis.insert(axis.end(), change.begin(), change.end());
    std::sort(axis.begin(), axis.end());
    double slack = axis.empty() ? 0 : 1e-9 * (axis.back() - axis.front());
    axis.erase(std::unique(axis.begin(), axis.end(), [&](double a, double b) { return b - a <= slack; }), axis.end());
    return axis;
}

std::vector<std::pair<double, double>> playback_points(const std::vector<double>& skews, const std::vector<double>& loads)
{
    if (loads.size() < 2)
        throw Error("playback points need two loads at least");
    SkewHalves halves = skew_halves(skews);
    std::set<double> placed = {skews.front(), within(skews, 0, near_share), within(skews, halves.negative / 2, far_share),
                               within(skews, middle_positive(halves), near_share), within(skews, halves.intervals - 1, far_share),
                               skews.back()};
    size_t last_load = loads.size() - 2;
    std::vector<std::pair<double, double>> points;
    for (double load : {within(loads, last_load / 2, near_share), within(loads, last_load, far_share)})
        for (double skew : placed)
            points.push_back({skew, load});
    return points;
}

std::vector<std::pair<double, double>> interval_points(const std::vector<double>& skews, const std::vector<double>& loads)
{
    if (loads.size() < 2)
        throw Error("playback points need two loads at least");
    skew_halves(skews);
    std::vector<double> placed_skews = {skews.front()}, placed_loads;
    for (size_t k = 0; k + 1 < skews.size(); ++k)
        placed_skews.push_back(within(skews, k, k % 2 ? far_share : near_share));
    placed_skews.push_back(skews.back());
    for (size_t k = 0; k + 1 < loads.size(); ++k)
        placed_loads.push_back(within(loads, k, k % 2 ? near_share : far_share));
    std::vector<std::pair<double, double>> points;
    for (double load : placed_loads)
        for (double skew : placed_skews)
            points.push_back({skew, load});
    return points;
}

std::vector<CheckRow> judge_playback(const SkewTable& table, bool transition, const PlaybackSplit& split,
                                     const std::map<std::string, double>& moves, double skew, double load, double nominal,
                                     double simulated)
{
    double value = model_value(table, transition, moves, skew, load);
    double change = value - model_value(table, transition, {}, skew, load);
    std::string item = split.name + " from " + table.pair.causing(skew);
    std::string name = table_name(table.pair.output_rise, transition);
    double move = largest_move(moves);
    std::map<std::string, double> extra = {{"nominal_ps", nominal}, {"largest_move_nm", move}, {"held_out", split.held_out ? 1 : 0}};

    CheckRow valued{table.name(), name, "value", item, skew, load, simulated, value, allowed_value(simulated), false, extra};
    valued.pass = std::fabs(valued.model - valued.measured) <= valued.allowed;
    CheckRow moved{table.name(), name, "change", item, skew, load, simulated - nominal, change, allowed_change(simulated - nominal, move),
                   false, extra};
    moved.pass = std::fabs(moved.model - moved.measured) <= moved.allowed;
    return {valued, moved};
}

int command_playback(const std::vector<std::string>& args)
{
    std::vector<std::string> rest;
    fs::path out = out_option(args, rest);
    auto words = cell_words(rest, "ecmis playback KIT CELL CORNER [--build DIR] [--sessions N] [--out FILE]");
    PairRun run = pair_run(words);
    const auto& job = run.job;

    std::vector<Placed> placed;
    std::vector<Point> points;
    std::vector<bool> devices;
    for (const auto& table : run.model.tables) {
        auto sparse = playback_points(playback_axis(table.skews, table.fit.slews), playback_axis(table.loads, table.fit.loads));
        auto dense = interval_points(table.fit.slews, table.fit.loads);
        for (const auto& [at, marked] : {std::make_pair(&sparse, true), std::make_pair(&dense, false)})
            for (const auto& [relative, load] : *at) {
                double skew = table.scale.skew(relative, load);
                placed.push_back({&table, skew, load, table.pair.id() + "_p" + std::to_string(placed.size()), marked});
                points.push_back(table_point(run, table, skew, load, placed.back().id));
                devices.push_back(marked);
            }
    }
    SessionCounts counts;
    auto found = run_sessions(golden_runs(run, points, devices), words.sessions, counts, job.cell.name);
    auto device_splits = playback_device_splits(run.model.devices);

    CheckResult result{"playback", job.kit.name, job.cell.name, job.corner.name, "ecmis playback", {}, {}};
    double derate = job.thresholds.derate;
    for (const auto& point : placed)
        for (bool transition : {false, true}) {
            double nominal = found_ps(found, "nominal", point.id, transition, derate);
            for (const auto& list : {playback_splits(), point.devices ? device_splits : std::vector<PlaybackSplit>{}})
                for (const auto& split : list) {
                    auto moves = playback_moves(split, run.model.devices, run.model.drawn_length);
                    double simulated = found_ps(found, split.name, point.id, transition, derate);
                    for (const auto& row : judge_playback(*point.table, transition, split, moves, point.skew, point.load, nominal, simulated))
                        result.rows.push_back(row);
                }
        }
    close_pair_check(result, run, words, counts, "playback", out);
    return 0;
}

int command_pair_differences(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis pair-differences KIT CELL CORNER [--build DIR] [--sessions N]");
    PairRun run = pair_run(words);
    const auto& job = run.job;

    std::vector<Placed> placed;
    std::vector<Point> points;
    for (const auto& table : run.model.tables) {
        auto [relative, load] = difference_place(table);
        placed.push_back({&table, table.scale.skew(relative, load), load, table.pair.id() + "_fd"});
        points.push_back(table_point(run, table, placed.back().skew, load, placed.back().id));
    }
    SessionCounts counts;
    auto found = run_sessions(difference_runs(run, points, words.sessions), 1, counts, job.cell.name);

    CheckResult result{"pair_differences", job.kit.name, job.cell.name, job.corner.name, "ecmis pair-differences", {}, {}};
    double step = step_percent / 100 * run.model.drawn_length, derate = job.thresholds.derate;
    for (const auto& point : placed)
        for (bool transition : {false, true})
            for (const auto& device : run.model.devices) {
                double longer = found_ps(found, device.device + "_+1", point.id, transition, derate);
                double shorter = found_ps(found, device.device + "_-1", point.id, transition, derate);
                double relative = point.table->scale.relative(point.skew, point.load);
                CheckRow row = judge_difference(point.table->fit, transition, device.device, relative, point.load, longer, shorter, step);
                row.slew = point.skew;
                row.arc = point.table->name();
                row.table = table_name(point.table->pair.output_rise, transition);
                result.rows.push_back(row);
            }
    close_pair_check(result, run, words, counts, "pair differences");
    return 0;
}

}
