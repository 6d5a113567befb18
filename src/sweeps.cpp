#include "sweeps.hpp"
#include "jobs.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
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

std::vector<SweepPoint> arc_points(const std::vector<Event>& events, const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::vector<SweepPoint> points;
    for (const auto& event : events)
        for (size_t s = 0; s < slews.size(); ++s)
            for (size_t l = 0; l < loads.size(); ++l)
                points.push_back({event, slews[s], loads[l], event.id() + "_s" + std::to_string(s) + "_l" + std::to_string(l)});
    return points;
}

// the points of every split, each with its edge window
std::vector<Point> sweep_points(const SweepContext& context, const std::vector<SweepPoint>& points)
{
    std::vector<Point> built;
    for (const auto& point : points) {
        built.push_back(cell_point(context.job, point.event, point.slew, point.load, point.id, false));
        double edge = nominal_edge(context.nominal, point.event, point.slew, point.load);
        edge_window(built.back(), context.job.thresholds, point.event, point.slew, edge);
    }
    return built;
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

double nominal_edge(const json& nominal, const Event& event, double slew, double load)
{
    auto slews = nominal.at("slews").get<std::vector<double>>(), loads = nominal.at("loads").get<std::vector<double>>();
    size_t s = interval_of(slews, slew, "slew"), l = interval_of(loads, load, "load");
    const json& state = written_state(nominal, event);
    double edge = 0;
    for (size_t row : {s, s + 1})
        for (size_t column : {l, l + 1}) {
            const auto& delay = state.at("delay").at(row).at(column);
            const auto& transition = state.at("transition").at(row).at(column);
            if (delay.is_null() || transition.is_null())
                throw Error("the nominal state " + event.id() + " has no value at slew " + std::to_string(row) + ", load " +
                            std::to_string(column));
            edge = std::max(edge, std::fabs(delay.get<double>()) + transition.get<double>());
        }
    return edge;
}

void edge_window(Point& point, const Thresholds& thresholds, const Event& event, double slew, double edge)
{
    double stop = ramp_end(thresholds, event.input_rise, slew) + edge_tails * edge + edge_margin;
    point.stop = std::min(point.stop, stop);
    point.max_step = point.stop / sweep_steps;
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

std::vector<SweepSplit> sweep_splits(const std::vector<DeviceGroup>& devices, double drawn_length)
{
    std::vector<SweepSplit> splits;
    for (const auto& split : base_splits()) {
        SweepSplit moved{split.name, {}, "groups"};
        for (const auto& device : devices)
            if (split.name != "nominal")
                moved.moves[device.device] = (device.group == 1 ? split.group1 : split.group2) * drawn_length;
        splits.push_back(moved);
    }
    for (const auto& device : devices)
        for (double share : {-6.0, -2.0, 2.0, 6.0})
            splits.push_back({device.device + "_" + percent(share), {{device.device, share / 100 * drawn_length}}, device.device});
    return splits;
}

std::map<std::string, std::map<std::string, PointResult>> run_split_blocks(const CellJob& job, const SessionSetup& setup,
                                                                           const std::vector<SweepSplit>& splits,
                                                                           const std::vector<Point>& points, SessionCounts& counts)
{
    std::vector<Block> blocks;
    std::vector<std::string> owners;
    for (const auto& split : splits) {
        blocks.push_back(split_block(job, split, points));
        owners.push_back(split.block);
    }
    std::map<std::string, std::map<std::string, PointResult>> found;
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

std::map<std::string, std::map<std::string, PointResult>> run_sweep(const SweepContext& context, const std::vector<SweepSplit>& splits,
                                                                    const std::vector<SweepPoint>& points, SessionCounts& counts)
{
    return run_split_blocks(context.job, context.setup, splits, sweep_points(context, points), counts);
}

double point_ps(const PointResult& point, bool transition, double derate)
{
    return transition ? point.values.at("t") / derate * ps : point.values.at("d") * ps;
}

std::string sweep_json(const Sweep& sweep)
{
    json devices = json::array(), splits = json::array(), arcs = json::array();
    for (const auto& device : sweep.devices)
        devices.push_back({{"device", device.device}, {"type", std::string(1, device.type)}, {"gate", device.gate}, {"group", device.group}});
    for (const auto& split : sweep.splits)
        splits.push_back({{"name", split.name}, {"moves", split.moves}, {"block", split.block}});
    for (const auto& arc : sweep.arcs) {
        json delay = json::object(), transition = json::object();
        for (const auto& [split, table] : arc.delay)
            delay[split] = table_json(table);
        for (const auto& [split, table] : arc.transition)
            transition[split] = table_json(table);
        arcs.push_back({{"input", arc.input}, {"output", arc.output}, {"output_rise", arc.output_rise}, {"side", arc.side},
                        {"delay", delay}, {"transition", transition}});
    }
    json data = {{"generator", "ecmis sweep"}, {"kit", sweep.kit}, {"cell", sweep.cell}, {"corner", sweep.corner},
                 {"units", {{"slew", "ps"}, {"load", "fF"}, {"delay", "ps"}, {"transition", "ps"}, {"length", "nm"}}},
                 {"drawn_length_nm", sweep.drawn_length}, {"devices", devices}, {"slews_ps", sweep.slews}, {"loads_ff", sweep.loads},
                 {"splits", splits}, {"arcs", arcs}};
    return data.dump(1) + "\n";
}

Sweep read_sweep(const fs::path& file)
{
    if (!fs::exists(file))
        throw Error(file.string() + ": no sweep was written");
    std::string where = file.string();
    try {
        json data = json::parse(read_text(file));
        Sweep sweep{data.at("kit"), data.at("cell"), data.at("corner"), data.at("drawn_length_nm"), {}, data.at("slews_ps"),
                    data.at("loads_ff"), {}, {}};
        for (const auto& device : data.at("devices"))
            sweep.devices.push_back({device.at("device"), device.at("type").get<std::string>().at(0), device.at("gate"), device.at("group")});
        for (const auto& split : data.at("splits"))
            sweep.splits.push_back({split.at("name"), split.at("moves").get<std::map<std::string, double>>(), split.at("block")});
        for (const auto& arc : data.at("arcs")) {
            ArcSweep read{arc.at("input"), arc.at("output"), arc.at("output_rise"), arc.at("side"), {}, {}};
            for (const auto& split : sweep.splits) {
                read.delay[split.name] = table_from_json(arc.at("delay").at(split.name), sweep.slews.size(), sweep.loads.size(), where);
                read.transition[split.name] = table_from_json(arc.at("transition").at(split.name), sweep.slews.size(), sweep.loads.size(), where);
            }
            sweep.arcs.push_back(read);
        }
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

int command_sweep(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis sweep KIT CELL CORNER [--build DIR] [--sessions N]");
    fs::path build = words.build;
    auto context = sweep_context(words, "sweep");
    const auto& job = context.job;
    const json& nominal = context.nominal;

    Sweep sweep{job.kit.name, job.cell.name, job.corner.name, job.kit.drawn_length * 1e9, job.devices, {}, {}, {}, {}};
    std::vector<double> slews = sensitivity_slews(nominal.at("slews").get<std::vector<double>>());
    std::vector<double> loads = nominal.at("loads").get<std::vector<double>>();
    for (double slew : slews)
        sweep.slews.push_back(slew * ps);
    for (double load : loads)
        sweep.loads.push_back(load * ff);
    sweep.splits = sweep_splits(job.devices, sweep.drawn_length);

    auto events = written_events(nominal);
    SessionCounts counts;
    auto found = run_sweep(context, sweep.splits, arc_points(events, slews, loads), counts);
    for (const auto& event : events) {
        ArcSweep arc{event.input, event.output, event.output_rise, event.side_text(), {}, {}};
        for (const auto& split : sweep.splits) {
            Eigen::MatrixXd delay(slews.size(), loads.size()), transition(slews.size(), loads.size());
            for (size_t s = 0; s < slews.size(); ++s)
                for (size_t l = 0; l < loads.size(); ++l) {
                    const auto& point = found[split.name].at(event.id() + "_s" + std::to_string(s) + "_l" + std::to_string(l));
                    delay(s, l) = point_ps(point, false, job.thresholds.derate);
                    transition(s, l) = point_ps(point, true, job.thresholds.derate);
                }
            arc.delay[split.name] = delay;
            arc.transition[split.name] = transition;
        }
        sweep.arcs.push_back(arc);
    }
    write_text(build / "sweep" / job.kit.name / job.corner.name / (job.cell.short_name + ".json"), sweep_json(sweep));
    std::cout << job.kit.name << " " << job.cell.name << " " << job.corner.name << " sweep: " << sweep.splits.size() << " splits, "
              << events.size() << " arcs, " << counts.sessions << " sessions, " << counts.transients << " transients run, "
              << counts.cached_blocks << " cached splits\n";
    return 0;
}

}
