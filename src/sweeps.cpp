#include "sweeps.hpp"
#include "change_grid.hpp"
#include "fits.hpp"
#include "jobs.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <iostream>

namespace ecmis {

using json = nlohmann::json;

namespace {

constexpr double ps = 1e12, ff = 1e15;
// grid interval holding a value, the last interval for the last value
size_t interval_of(const std::vector<double>& axis, double value, const std::string& name)
{
    if (axis.size() < 2)
        throw Error("the characterisation's grid has fewer than two points of " + name);
    const double slack = 1e-9 * (axis.back() - axis.front());
    if (value < axis.front() - slack || value > axis.back() + slack)
        throw Error("a sweep point's " + name + " lies off the characterisation's grid");
    size_t at = 0;
    while (at + 2 < axis.size() && value > axis[at + 1])
        ++at;
    return at;
}

const json& written_state(const json& nominal, const Event& event)
{
    for (const auto& state : nominal.at("events"))
        if (state.at("id").get<std::string>() == event.id())
            return state;
    throw Error("the nominal characterisation holds no state " + event.id());
}

std::string percent(double value)
{
    return (value > 0 ? "+" : "") + format_number(value, 3);
}

Block split_block(const CellJob& job, const SweepSplit& split, const std::vector<Point>& points)
{
    Block block{split.name, {}, {}};
    for (const auto& device : job.devices)
        block.parameters["dl_" + device.device] = 0;
    for (const auto& [device, move] : split.moves) {
        if (!block.parameters.count("dl_" + device))
            throw Error(job.cell.name + ": split " + split.name + " moves " + device + ", which the cell does not hold");
        block.parameters["dl_" + device] = move * 1e-9;
    }
    block.points = points;
    return block;
}

// whole blocks packed in order into sessions under the count
std::vector<std::vector<Block>> sessions_of(const std::vector<Block>& blocks, const std::vector<std::string>& owners, size_t limit)
{
    std::vector<std::vector<Block>> sessions(1);
    size_t used = 0;
    for (size_t k = 0; k < blocks.size();) {
        size_t end = k, count = 0;
        while (end < blocks.size() && owners[end] == owners[k])
            count += blocks[end++].points.size();
        if (count > limit)
            throw Error("the sweep block " + owners[k] + " runs " + std::to_string(count) + " transients, more than the kit's " +
                        std::to_string(limit) + " a session");
        if (used + count > limit && !sessions.back().empty()) {
            sessions.emplace_back();
            used = 0;
        }
        sessions.back().insert(sessions.back().end(), blocks.begin() + long(k), blocks.begin() + long(end));
        used += count;
        k = end;
    }
    return sessions;
}

}

std::vector<Point> sweep_points(const SweepContext& context, const std::vector<SweepPoint>& points)
{
    std::vector<Point> built;
    for (const auto& point : points) {
        built.push_back(cell_point(context.job, point.event, point.slew, point.load, point.id, false));
        double edge = nominal_edge(context.nominal, point.event, point.slew, point.load);
        double transition = nominal_transition(context.nominal, point.event, point.slew, point.load);
        sensitivity_window(built.back(), context.job.thresholds, point.event, point.slew, edge, transition);
    }
    return built;
}

nlohmann::json table_json(const Eigen::MatrixXd& values)
{
    nlohmann::json rows = nlohmann::json::array();
    for (long r = 0; r < values.rows(); ++r) {
        nlohmann::json row = nlohmann::json::array();
        for (long c = 0; c < values.cols(); ++c)
            row.push_back(values(r, c));
        rows.push_back(row);
    }
    return rows;
}

Eigen::MatrixXd table_from_json(const nlohmann::json& rows, size_t row_count, size_t column_count, const std::string& where)
{
    if (!rows.is_array() || rows.size() != row_count)
        throw Error(where + ": a table does not have " + std::to_string(row_count) + " rows");
    Eigen::MatrixXd values(row_count, column_count);
    for (size_t r = 0; r < row_count; ++r) {
        if (!rows[r].is_array() || rows[r].size() != column_count)
            throw Error(where + ": a table row does not have " + std::to_string(column_count) + " values");
        for (size_t c = 0; c < column_count; ++c) {
            if (!rows[r][c].is_number() || !std::isfinite(rows[r][c].get<double>()))
                throw Error(where + ": a table holds a value that is not a finite number");
            values(r, c) = rows[r][c].get<double>();
        }
    }
    return values;
}

std::string ArcSweep::name() const
{
    return input + "-" + output + "/" + (output_rise ? "rise" : "fall");
}

std::string arc_name(const Event& event)
{
    return event.input + "-" + event.output + "/" + (event.output_rise ? "rise" : "fall");
}

SweepContext sweep_context(const CellWords& words, const std::string& folder)
{
    SweepContext context{cell_job(words.kit, words.cell, words.corner, words.build), {}, {}};
    context.job.refine = false;
    context.job.sessions = words.sessions;
    context.setup = cell_session(context.job);
    context.setup.run_folder = context.setup.run_folder / folder;
    context.nominal = nominal_run(context, words.build);
    return context;
}

namespace {

// delay and transition of the written state at the four grid points around a point
std::vector<std::pair<double, double>> nominal_corners(const json& nominal, const Event& event, double slew, double load)
{
    auto slews = nominal.at("slews").get<std::vector<double>>(), loads = nominal.at("loads").get<std::vector<double>>();
    size_t s = interval_of(slews, slew, "slew"), l = interval_of(loads, load, "load");
    const json& state = written_state(nominal, event);
    std::vector<std::pair<double, double>> corners;
    for (size_t row : {s, s + 1})
        for (size_t column : {l, l + 1}) {
            const auto& delay = state.at("delay").at(row).at(column);
            const auto& transition = state.at("transition").at(row).at(column);
            if (delay.is_null() || transition.is_null())
                throw Error("the nominal state " + event.id() + " has no value at slew " + std::to_string(row) + ", load " +
                            std::to_string(column));
            corners.emplace_back(delay.get<double>(), transition.get<double>());
        }
    return corners;
}

}

double nominal_edge(const json& nominal, const Event& event, double slew, double load)
{
    double edge = 0;
    for (const auto& [delay, transition] : nominal_corners(nominal, event, slew, load))
        edge = std::max(edge, std::fabs(delay) + transition);
    return edge;
}

double nominal_transition(const json& nominal, const Event& event, double slew, double load)
{
    double least = std::numeric_limits<double>::infinity();
    for (const auto& corner : nominal_corners(nominal, event, slew, load))
        least = std::min(least, corner.second);
    if (!(least > 0))
        throw Error("the nominal state " + event.id() + " has a transition that is not positive near slew " +
                    std::to_string(slew * 1e12) + " ps");
    return least;
}

void edge_window(Point& point, const Thresholds& thresholds, const Event& event, double slew, double edge)
{
    double stop = ramp_end(thresholds, event.input_rise, slew) + edge_tails * edge + edge_margin;
    point.stop = std::min(point.stop, stop);
    point.max_step = point.stop / window_steps;
}

void sensitivity_window(Point& point, const Thresholds& thresholds, const Event& event, double slew, double edge,
                        double transition)
{
    edge_window(point, thresholds, event, slew, edge);
    point.max_step = std::min(point.stop / sensitivity_steps, transition / transition_steps);
}

std::vector<Event> written_events(const json& nominal)
{
    std::map<std::string, std::vector<const json*>> arcs;
    std::vector<std::string> order;
    for (const auto& event : nominal.at("events")) {
        std::string name = event.at("input").get<std::string>() + "-" + event.at("output").get<std::string>() + "/" +
                           (event.at("output_rise").get<bool>() ? "rise" : "fall");
        if (!arcs.count(name))
            order.push_back(name);
        arcs[name].push_back(&event);
    }
    std::vector<Event> events;
    for (const auto& name : order) {
        const auto& states = arcs[name];
        std::vector<int> wins(states.size(), 0);
        size_t slews = states[0]->at("delay").size(), loads = states[0]->at("delay")[0].size();
        for (size_t s = 0; s < slews; ++s)
            for (size_t l = 0; l < loads; ++l) {
                size_t best = 0;
                for (size_t k = 0; k < states.size(); ++k) {
                    const auto& value = states[k]->at("delay")[s][l];
                    if (value.is_null())
                        throw Error("nominal run of " + name + " has no delay at slew " + std::to_string(s) + ", load " + std::to_string(l));
                    if (value.get<double>() > states[best]->at("delay")[s][l].get<double>())
                        best = k;
                }
                ++wins[best];
            }
        size_t chosen = 0;
        for (size_t k = 1; k < states.size(); ++k)
            if (wins[k] > wins[chosen])
                chosen = k;
        const auto& state = *states[chosen];
        events.push_back({state.at("input"), state.at("input_rise"), state.at("output"), state.at("output_rise"),
                          side_levels(state.at("side").get<std::string>())});
    }
    return events;
}

std::vector<double> sensitivity_slews(const std::vector<double>& slews)
{
    if (slews.size() < 2)
        throw Error("the library's grid has " + std::to_string(slews.size()) + " slews, fewer than two");
    return slews;
}

const std::vector<double>& device_steps()
{
    static const std::vector<double> steps = {-6, -4, -2, -1, 1, 2, 4, 6};
    return steps;
}

std::vector<SweepSplit> group_splits(const std::vector<DeviceGroup>& devices, double drawn_length)
{
    std::vector<SweepSplit> splits;
    auto moved = [&](const std::string& name, double group1, double group2) {
        SweepSplit split{name, {}, "groups"};
        for (const auto& device : devices)
            split.moves[device.device] = (device.group == 1 ? group1 : group2) * drawn_length;
        return split;
    };
    for (const auto& split : base_splits())
        splits.push_back(split.name == "nominal" ? SweepSplit{"nominal", {}, "groups"} : moved(split.name, split.group1, split.group2));
    for (int group : {1, 2})
        for (double share : {-6.0, 6.0})
            splits.push_back(moved("group" + std::to_string(group) + "_" + percent(share), group == 1 ? share / 100 : 0,
                                   group == 2 ? share / 100 : 0));
    return splits;
}

std::vector<SweepSplit> device_splits(const DeviceGroup& device, double drawn_length)
{
    std::vector<SweepSplit> splits;
    for (double share : device_steps())
        splits.push_back({device.device + "_" + percent(share), {{device.device, share / 100 * drawn_length}}, device.device});
    return splits;
}

std::vector<SweepSplit> sweep_splits(const std::vector<DeviceGroup>& devices, double drawn_length)
{
    auto splits = group_splits(devices, drawn_length);
    for (const auto& device : devices)
        for (const auto& split : device_splits(device, drawn_length))
            splits.push_back(split);
    return splits;
}

double change_floor(double move)
{
    return 0.02 * std::fabs(move);
}

bool past_floor(const Screening& screening, const std::string& device, double drawn_length)
{
    bool past = false;
    for (const auto* values : {&screening.delay, &screening.transition})
        for (double share : {-6.0, 6.0}) {
            std::string split = device + "_" + percent(share);
            if (!values->count(split) || !values->count("nominal"))
                throw Error("the screening holds no run of " + split);
            const auto& moved = values->at(split);
            const auto& nominal = values->at("nominal");
            if (moved.size() != screening.points.size() || nominal.size() != screening.points.size())
                throw Error("the screening run " + split + " does not hold every screening point");
            for (size_t k = 0; k < moved.size(); ++k)
                past = past || std::fabs(moved[k] - nominal[k]) > change_floor(share / 100 * drawn_length);
        }
    return past;
}

std::vector<std::pair<size_t, size_t>> screening_points(size_t slews, size_t loads)
{
    if (slews < 2 || loads < 2)
        throw Error("a screened table needs two slews and two loads at least");
    std::vector<std::pair<size_t, size_t>> points = {{0, 0}, {0, loads - 1}, {slews - 1, 0}, {slews - 1, loads - 1}};
    std::pair<size_t, size_t> middle = {(slews - 1) / 2, (loads - 1) / 2};
    if (std::find(points.begin(), points.end(), middle) == points.end())
        points.push_back(middle);
    return points;
}

SweepRuns run_split_points(const CellJob& job, const SessionSetup& setup, const std::vector<SweepSplit>& splits,
                           const std::vector<std::vector<Point>>& points, SessionCounts& counts)
{
    std::vector<Block> blocks;
    std::vector<std::string> owners;
    for (size_t k = 0; k < splits.size(); ++k)
        if (!points.at(k).empty()) {
            blocks.push_back(split_block(job, splits[k], points[k]));
            owners.push_back(splits[k].block);
        }
    SweepRuns found;
    std::vector<std::string> failures;
    for (const auto& session : sessions_of(blocks, owners, size_t(job.kit.session_transients))) {
        auto results = run_blocks(setup, session, counts);
        retry_windows(setup, session, results, counts);
        for (size_t k = 0; k < session.size(); ++k) {
            if (!results[k].ok)
                failures.push_back("split " + session[k].split + ": " + results[k].reason);
            for (const auto& [id, point] : results[k].points)
                if (!point.ok)
                    failures.push_back("split " + session[k].split + " point " + id + ": " + point.reason);
            found[session[k].split] = results[k].points;
        }
    }
    if (!failures.empty())
        throw Error(job.cell.name + " at " + job.corner.name + ": " + std::to_string(failures.size()) +
                    " sweep runs gave no value, the first " + failures.front());
    return found;
}

std::map<std::string, std::map<std::string, PointResult>> run_split_blocks(const CellJob& job, const SessionSetup& setup,
                                                                           const std::vector<SweepSplit>& splits,
                                                                           const std::vector<Point>& points, SessionCounts& counts)
{
    return run_split_points(job, setup, splits, std::vector<std::vector<Point>>(splits.size(), points), counts);
}

std::map<std::string, std::map<std::string, PointResult>> run_sweep(const SweepContext& context, const std::vector<SweepSplit>& splits,
                                                                    const std::vector<SweepPoint>& points, SessionCounts& counts)
{
    return run_split_blocks(context.job, context.setup, splits, sweep_points(context, points), counts);
}

double point_ps(const PointResult& point, bool transition, double derate)
{
    return transition ? point.values.at("t") / derate * ps : point.values.at("d") * ps;
}

namespace {

json arc_json(const ArcSweep& arc)
{
    json points = json::array();
    for (const auto& [slew, load] : arc.screening.points)
        points.push_back({slew, load});
    return {{"input", arc.input}, {"output", arc.output}, {"output_rise", arc.output_rise}, {"side", arc.side},
            {"slews_ps", arc.slews}, {"loads_ff", arc.loads}, {"stepped", arc.stepped}, {"rounds", arc.rounds},
            {"delay", split_tables_json(arc.delay)}, {"transition", split_tables_json(arc.transition)},
            {"centre_delay", split_tables_json(arc.centre_delay)}, {"centre_transition", split_tables_json(arc.centre_transition)},
            {"screening", {{"points", points}, {"delay", arc.screening.delay}, {"transition", arc.screening.transition}}}};
}

// every split an arc's fit needs: the group splits, and each stepped device at every step
void check_arc(const Sweep& sweep, const ArcSweep& arc, const std::string& where)
{
    auto needed = group_splits(sweep.devices, sweep.drawn_length);
    for (const auto& device : sweep.devices)
        if (std::find(arc.stepped.begin(), arc.stepped.end(), device.device) != arc.stepped.end())
            for (const auto& split : device_splits(device, sweep.drawn_length))
                needed.push_back(split);
    for (const auto& split : needed)
        if (!arc.delay.count(split.name) || !arc.transition.count(split.name))
            throw Error(where + ": arc " + arc.name() + " has no run of split " + split.name);
    std::vector<std::string> centres = centre_splits();
    centres.insert(centres.begin(), "nominal");
    for (const auto& split : centres)
        if (!arc.centre_delay.count(split) || !arc.centre_transition.count(split))
            throw Error(where + ": arc " + arc.name() + " has no centre run of split " + split);
    for (const auto& device : arc.stepped)
        if (std::none_of(sweep.devices.begin(), sweep.devices.end(), [&](const DeviceGroup& held) { return held.device == device; }))
            throw Error(where + ": arc " + arc.name() + " steps device " + device + ", which the sweep does not hold");
    for (const auto& [slew, load] : arc.screening.points)
        if (std::find(arc.slews.begin(), arc.slews.end(), slew) == arc.slews.end() ||
            std::find(arc.loads.begin(), arc.loads.end(), load) == arc.loads.end())
            throw Error(where + ": arc " + arc.name() + " has a screening point off its grid");
    // a stepped device under the floor only costs runs, but a device past it must be stepped
    for (const auto& device : sweep.devices) {
        bool past = false;
        try {
            past = past_floor(arc.screening, device.device, sweep.drawn_length);
        } catch (const Error& error) {
            throw Error(where + ": arc " + arc.name() + ": " + error.what());
        }
        if (past && std::find(arc.stepped.begin(), arc.stepped.end(), device.device) == arc.stepped.end())
            throw Error(where + ": arc " + arc.name() + ": device " + device.device +
                        " passes the change floor at its screening points but is not stepped");
    }
}

ArcSweep read_arc(const json& arc, const std::string& where)
{
    ArcSweep read{arc.at("input"), arc.at("output"), arc.at("output_rise"), arc.at("side"), arc.at("slews_ps"), arc.at("loads_ff"),
                  {}, {}, {}, arc.at("stepped"), {}, {}, arc.at("rounds")};
    size_t slews = read.slews.size(), loads = read.loads.size();
    if (slews < 2 || loads < 2)
        throw Error(where + ": arc " + read.name() + " has fewer than two points on an axis");
    read.delay = read_split_tables(arc.at("delay"), slews, loads, where);
    read.transition = read_split_tables(arc.at("transition"), slews, loads, where);
    read.centre_delay = read_split_tables(arc.at("centre_delay"), slews - 1, loads - 1, where);
    read.centre_transition = read_split_tables(arc.at("centre_transition"), slews - 1, loads - 1, where);
    for (const auto& point : arc.at("screening").at("points"))
        read.screening.points.push_back({point.at(0).get<double>(), point.at(1).get<double>()});
    read.screening.delay = arc.at("screening").at("delay").get<std::map<std::string, std::vector<double>>>();
    read.screening.transition = arc.at("screening").at("transition").get<std::map<std::string, std::vector<double>>>();
    for (const auto* values : {&read.screening.delay, &read.screening.transition})
        for (const auto& [split, found] : *values)
            for (double value : found)
                if (!std::isfinite(value))
                    throw Error(where + ": the screening run " + split + " holds a value that is not finite");
    return read;
}

}

json split_tables_json(const std::map<std::string, Eigen::MatrixXd>& tables)
{
    json data = json::object();
    for (const auto& [split, table] : tables)
        data[split] = table_json(table);
    return data;
}

std::map<std::string, Eigen::MatrixXd> read_split_tables(const json& data, size_t rows, size_t columns, const std::string& where)
{
    if (!data.is_object())
        throw Error(where + ": runs by split are not an object");
    std::map<std::string, Eigen::MatrixXd> tables;
    for (const auto& [split, table] : data.items())
        tables[split] = table_from_json(table, rows, columns, where + " (" + split + ")");
    return tables;
}

std::vector<std::string> repeated_option(const std::vector<std::string>& args, const std::string& option, std::vector<std::string>& rest)
{
    std::vector<std::string> values;
    for (size_t k = 0; k < args.size(); ++k)
        if (args[k] == option && k + 1 < args.size())
            values.push_back(args[++k]);
        else
            rest.push_back(args[k]);
    return values;
}

std::string sweep_json(const Sweep& sweep)
{
    json devices = json::array(), splits = json::array(), arcs = json::array();
    for (const auto& device : sweep.devices)
        devices.push_back({{"device", device.device}, {"type", std::string(1, device.type)}, {"gate", device.gate}, {"group", device.group}});
    for (const auto& split : sweep.splits)
        splits.push_back({{"name", split.name}, {"moves", split.moves}, {"block", split.block}});
    for (const auto& arc : sweep.arcs)
        arcs.push_back(arc_json(arc));
    json data = {{"generator", "ecmis sweep"}, {"kit", sweep.kit}, {"cell", sweep.cell}, {"corner", sweep.corner},
                 {"units", {{"slew", "ps"}, {"load", "fF"}, {"delay", "ps"}, {"transition", "ps"}, {"length", "nm"}}},
                 {"drawn_length_nm", sweep.drawn_length}, {"devices", devices}, {"splits", splits}, {"arcs", arcs}};
    return data.dump(1) + "\n";
}

Sweep read_sweep(const fs::path& file)
{
    if (!fs::exists(file))
        throw Error(file.string() + ": no sweep was written");
    std::string where = file.string();
    try {
        json data = json::parse(read_text(file));
        Sweep sweep{data.at("kit"), data.at("cell"), data.at("corner"), data.at("drawn_length_nm"), {}, {}, {}};
        for (const auto& device : data.at("devices"))
            sweep.devices.push_back({device.at("device"), device.at("type").get<std::string>().at(0), device.at("gate"), device.at("group")});
        for (const auto& split : data.at("splits"))
            sweep.splits.push_back({split.at("name"), split.at("moves").get<std::map<std::string, double>>(), split.at("block")});
        for (const auto& arc : data.at("arcs")) {
            sweep.arcs.push_back(read_arc(arc, where));
            check_arc(sweep, sweep.arcs.back(), where);
        }
        if (sweep.devices.empty() || sweep.arcs.empty())
            throw Error(where + ": the sweep holds no device or no arc");
        return sweep;
    } catch (const Error&) {
        throw;
    } catch (const std::exception& error) {
        throw Error(where + ": garbled sweep (" + error.what() + ")");
    }
}

CellWords cell_words(const std::vector<std::string>& args, const std::string& usage)
{
    CellWords words;
    std::vector<std::string> plain;
    for (size_t k = 0; k < args.size(); ++k)
        if (args[k] == "--build" && k + 1 < args.size())
            words.build = args[++k];
        else if (args[k] == "--sessions" && k + 1 < args.size())
            words.sessions = session_count(args[++k]);
        else
            plain.push_back(args[k]);
    if (plain.size() != 3)
        throw Error("usage: " + usage);
    words.kit = plain[0];
    words.cell = plain[1];
    words.corner = plain[2];
    return words;
}

json nominal_run(const SweepContext& context, const fs::path& build)
{
    const auto& job = context.job;
    fs::path file = build / "char" / job.kit.name / job.corner.name / job.cell.short_name / "nominal.json";
    if (!fs::exists(file))
        throw Error("no nominal characterisation of " + job.cell.name + " at " + job.corner.name + " (" + file.string() + ")");
    try {
        return json::parse(read_text(file));
    } catch (const json::exception& error) {
        throw Error(file.string() + ": garbled JSON (" + error.what() + ")");
    }
}

std::vector<Event> nominal_events(const SweepContext& context)
{
    return written_events(context.nominal);
}

namespace {

std::string point_id(const Event& event, double slew, double load)
{
    return event.id() + "_s" + std::to_string(std::llround(slew * 1000)) + "_l" + std::to_string(std::llround(load * 1000));
}

struct ArcState {
    Event event;
    ArcSweep arc;
};

// one sweep's runs so far: split -> point id -> delay and transition in ps
struct SweepStore {
    const SweepContext& context;
    Sweep sweep;
    std::map<std::string, std::map<std::string, std::pair<double, double>>> values;
    SessionCounts counts;
    size_t transients = 0;                     // behind the sweep, run or cached
};

using Wanted = std::map<std::string, std::vector<SweepPoint>>;

void want(Wanted& wanted, const std::string& split, const Event& event, double slew, double load)
{
    wanted[split].push_back({event, slew * 1e-12, load * 1e-15, point_id(event, slew, load)});
}

void want_grid(Wanted& wanted, const ArcState& state, const std::vector<std::string>& splits)
{
    for (const auto& split : splits)
        for (double slew : state.arc.slews)
            for (double load : state.arc.loads)
                want(wanted, split, state.event, slew, load);
}

void want_centres(Wanted& wanted, const ArcState& state)
{
    std::vector<std::string> splits = centre_splits();
    splits.insert(splits.begin(), "nominal");
    for (const auto& split : splits)
        for (double slew : centres_of(state.arc.slews))
            for (double load : centres_of(state.arc.loads))
                want(wanted, split, state.event, slew, load);
}

// every wanted point that the store lacks, run in one go
void run_wanted(SweepStore& store, const Wanted& wanted)
{
    std::vector<SweepSplit> splits;
    std::vector<std::vector<Point>> points;
    for (const auto& split : store.sweep.splits) {
        auto found = wanted.find(split.name);
        if (found == wanted.end())
            continue;
        std::vector<SweepPoint> missing;
        std::set<std::string> seen;
        for (const auto& point : found->second)
            if (!store.values[split.name].count(point.id) && seen.insert(point.id).second)
                missing.push_back(point);
        if (missing.empty())
            continue;
        store.transients += missing.size();
        splits.push_back(split);
        points.push_back(sweep_points(store.context, missing));
    }
    if (splits.empty())
        return;
    double derate = store.context.job.thresholds.derate;
    auto runs = run_split_points(store.context.job, store.context.setup, splits, points, store.counts);
    for (const auto& [split, results] : runs)
        for (const auto& [id, result] : results)
            store.values[split][id] = {point_ps(result, false, derate), point_ps(result, true, derate)};
}

double stored(const SweepStore& store, const std::string& split, const std::string& id, bool transition)
{
    auto found = store.values.find(split);
    if (found == store.values.end() || !found->second.count(id))
        throw Error(store.sweep.cell + ": the sweep has no run of " + split + " at " + id);
    const auto& value = found->second.at(id);
    return transition ? value.second : value.first;
}

Eigen::MatrixXd stored_table(const SweepStore& store, const ArcState& state, const std::string& split, bool transition,
                             const std::vector<double>& slews, const std::vector<double>& loads)
{
    Eigen::MatrixXd table(slews.size(), loads.size());
    for (size_t s = 0; s < slews.size(); ++s)
        for (size_t l = 0; l < loads.size(); ++l)
            table(long(s), long(l)) = stored(store, split, point_id(state.event, slews[s], loads[l]), transition);
    return table;
}

std::vector<std::string> grid_splits(const SweepStore& store, const ArcState& state)
{
    std::vector<std::string> names;
    for (const auto& split : group_splits(store.sweep.devices, store.sweep.drawn_length))
        names.push_back(split.name);
    for (const auto& device : store.sweep.devices)
        if (std::find(state.arc.stepped.begin(), state.arc.stepped.end(), device.device) != state.arc.stepped.end())
            for (const auto& split : device_splits(device, store.sweep.drawn_length))
                names.push_back(split.name);
    return names;
}

// the arc's tables on its current grid, from the store
void fill_arc(const SweepStore& store, ArcState& state)
{
    ArcSweep& arc = state.arc;
    arc.delay.clear();
    arc.transition.clear();
    for (const auto& split : grid_splits(store, state)) {
        arc.delay[split] = stored_table(store, state, split, false, arc.slews, arc.loads);
        arc.transition[split] = stored_table(store, state, split, true, arc.slews, arc.loads);
    }
    arc.centre_delay.clear();
    arc.centre_transition.clear();
    std::vector<std::string> centres = centre_splits();
    centres.insert(centres.begin(), "nominal");
    for (const auto& split : centres) {
        arc.centre_delay[split] = stored_table(store, state, split, false, centres_of(arc.slews), centres_of(arc.loads));
        arc.centre_transition[split] = stored_table(store, state, split, true, centres_of(arc.slews), centres_of(arc.loads));
    }
}

std::vector<std::string> screened_splits(const SweepStore& store)
{
    std::vector<std::string> names = {"nominal"};
    for (const auto& device : store.sweep.devices)
        for (double share : {-6.0, 6.0})
            names.push_back(device.device + "_" + percent(share));
    return names;
}

// every device at +-6% at the screening points, then the devices past the floor at every step on the whole grid
void screen_and_step(SweepStore& store, std::vector<ArcState>& states)
{
    Wanted wanted;
    std::vector<std::string> groups;
    for (const auto& split : group_splits(store.sweep.devices, store.sweep.drawn_length))
        groups.push_back(split.name);
    for (auto& state : states) {
        for (const auto& [s, l] : screening_points(state.arc.slews.size(), state.arc.loads.size()))
            state.arc.screening.points.push_back({state.arc.slews[s], state.arc.loads[l]});
        want_grid(wanted, state, groups);
        want_centres(wanted, state);
        for (const auto& split : screened_splits(store))
            for (const auto& [slew, load] : state.arc.screening.points)
                want(wanted, split, state.event, slew, load);
    }
    run_wanted(store, wanted);

    wanted.clear();
    for (auto& state : states) {
        for (const auto& split : screened_splits(store))
            for (const auto& [slew, load] : state.arc.screening.points) {
                std::string id = point_id(state.event, slew, load);
                state.arc.screening.delay[split].push_back(stored(store, split, id, false));
                state.arc.screening.transition[split].push_back(stored(store, split, id, true));
            }
        for (const auto& device : store.sweep.devices)
            if (past_floor(state.arc.screening, device.device, store.sweep.drawn_length))
                state.arc.stepped.push_back(device.device);
        want_grid(wanted, state, grid_splits(store, state));
    }
    run_wanted(store, wanted);
}

// rounds of the centre test: a cell whose centre misses splits both of its intervals
void grow_change_grid(SweepStore& store, std::vector<ArcState>& states)
{
    std::vector<bool> settled(states.size(), false);
    for (int round = 1;; ++round) {
        Wanted wanted;
        for (size_t k = 0; k < states.size(); ++k) {
            if (settled[k])
                continue;
            settled[k] = true;
            auto& state = states[k];
            fill_arc(store, state);
            auto misses = centre_misses(fit_arc(store.sweep, state.arc), state.arc, store.sweep.drawn_length);
            std::string label = "round " + std::to_string(round) + ": ";
            if (misses.empty()) {
                state.arc.rounds.push_back(label + "every centre within half the change bound");
                continue;
            }
            std::set<size_t> slews, loads;
            chosen_intervals(misses, slews, loads);
            if (round > change_rounds) {
                state.arc.rounds.push_back(label + "centre rows past half the change bound: " + std::to_string(misses.size()) +
                                           ", and the count of rounds is spent");
                continue;
            }
            settled[k] = false;
            state.arc.slews = split_intervals(state.arc.slews, slews);
            state.arc.loads = split_intervals(state.arc.loads, loads);
            state.arc.rounds.push_back(label + "centre rows past half the change bound: " + std::to_string(misses.size()) + "; added " +
                                       std::to_string(slews.size()) + " slews and " + std::to_string(loads.size()) + " loads");
            want_grid(wanted, state, grid_splits(store, state));
            want_centres(wanted, state);
        }
        if (wanted.empty())
            return;
        run_wanted(store, wanted);
    }
}

}

int command_sweep(const std::vector<std::string>& args)
{
    std::vector<std::string> rest;
    auto chosen = repeated_option(args, "--arc", rest);
    auto words = cell_words(rest, "ecmis sweep KIT CELL CORNER [--arc A1-Y/rise]... [--build DIR] [--sessions N]");
    auto context = sweep_context(words, "sweep");
    const auto& job = context.job;
    SweepStore store{context, {job.kit.name, job.cell.name, job.corner.name, job.kit.drawn_length * 1e9, job.devices, {}, {}}, {}, {}};
    store.sweep.splits = sweep_splits(job.devices, store.sweep.drawn_length);

    std::vector<double> slews, loads;
    for (double slew : sensitivity_slews(context.nominal.at("slews").get<std::vector<double>>()))
        slews.push_back(slew * ps);
    for (double load : context.nominal.at("loads").get<std::vector<double>>())
        loads.push_back(load * ff);
    std::vector<ArcState> states;
    for (const auto& event : chosen_events(written_events(context.nominal), chosen))
        states.push_back({event, {event.input, event.output, event.output_rise, event.side_text(), slews, loads, {}, {}, {}, {}, {}, {}, {}}});

    screen_and_step(store, states);
    grow_change_grid(store, states);
    size_t stepped = 0;
    for (auto& state : states) {
        fill_arc(store, state);
        stepped += state.arc.stepped.size();
        store.sweep.arcs.push_back(state.arc);
    }
    write_text(words.build / "sweep" / job.kit.name / job.corner.name / (job.cell.short_name + ".json"), sweep_json(store.sweep));
    std::cout << job.kit.name << " " << job.cell.name << " " << job.corner.name << " sweep: " << states.size() << " arcs, " << stepped
              << " of " << states.size() * job.devices.size() << " arc devices past the change floor, " << store.transients
              << " transients behind it, " << store.counts.sessions
              << " sessions, " << store.counts.transients << " transients run, " << store.counts.cached_blocks << " cached splits\n";
    return 0;
}

std::vector<Event> chosen_events(const std::vector<Event>& events, const std::vector<std::string>& names)
{
    if (names.empty())
        return events;
    std::vector<Event> chosen;
    for (const auto& name : names) {
        auto found = std::find_if(events.begin(), events.end(), [&](const Event& event) { return arc_name(event) == name; });
        if (found == events.end())
            throw Error("the cell has no written arc " + name);
        chosen.push_back(*found);
    }
    return chosen;
}

}
