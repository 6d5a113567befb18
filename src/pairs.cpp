#include "pairs.hpp"
#include "change_grid.hpp"
#include "jobs.hpp"
#include "unseen.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <functional>
#include <cmath>
#include <iostream>
#include <set>

namespace ecmis {

using json = nlohmann::json;

namespace {

std::map<std::string, bool> levels_of(const Pair& pair, bool first, bool second)
{
    auto levels = pair.side;
    levels[pair.first] = first;
    levels[pair.second] = second;
    return levels;
}

// the input after whose arrival the output has moved, when leading arrives first
std::string caused_by(const Function& function, const Pair& pair, bool first_leads)
{
    bool from = !pair.input_rise, to = pair.input_rise;
    bool before = function.evaluate(levels_of(pair, from, from));
    auto after_lead = first_leads ? levels_of(pair, to, from) : levels_of(pair, from, to);
    bool moved = function.evaluate(after_lead) != before;
    if (first_leads)
        return moved ? pair.first : pair.second;
    return moved ? pair.second : pair.first;
}

// the input moves the output alone at one level of the other input at least
bool alone_switches(const Function& function, const Pair& pair, bool of_first)
{
    for (bool other : {false, true}) {
        auto low = of_first ? levels_of(pair, false, other) : levels_of(pair, other, false);
        auto high = of_first ? levels_of(pair, true, other) : levels_of(pair, other, true);
        if (function.evaluate(low) != function.evaluate(high))
            return true;
    }
    return false;
}

std::string volts(double value)
{
    return format_number(value, 9);
}

std::string ramp_text(double start, double ramp, double from, double to)
{
    return "0 " + volts(from) + " " + format_number(start, 12) + " " + volts(from) + " " + format_number(start + ramp, 12) + " " +
           volts(to);
}

}

std::string Pair::name() const
{
    std::string text = first + "," + second + "-" + output + "/" + (output_rise ? "rise" : "fall");
    std::string levels;
    for (const auto& [pin, level] : side)
        levels += (levels.empty() ? "" : ",") + pin + "=" + (level ? "1" : "0");
    return levels.empty() ? text : text + "@" + levels;
}

std::string Pair::id() const
{
    std::string edge = input_rise ? "r" : "f";
    std::string text = first + edge + "_" + second + edge + "_" + output + (output_rise ? "r" : "f");
    for (const auto& [pin, level] : side)
        text += "_" + pin + (level ? "1" : "0");
    return text;
}

const std::string& Pair::causing(double skew) const
{
    return skew < 0 ? causing_negative : causing_positive;
}

bool Pair::series() const
{
    // the later input causes the edge: at positive skew that is the second
    return causing_positive == second;
}

std::vector<Pair> input_pairs(const std::vector<std::string>& inputs, const std::map<std::string, std::string>& functions)
{
    std::vector<Pair> pairs;
    for (const auto& [output, text] : functions) {
        Function function(text);
        for (size_t i = 0; i < inputs.size(); ++i)
            for (size_t j = i + 1; j < inputs.size(); ++j) {
                std::vector<std::string> others;
                for (const auto& input : inputs)
                    if (input != inputs[i] && input != inputs[j])
                        others.push_back(input);
                for (int rise = 1; rise >= 0; --rise)
                    for (unsigned code = 0; code < (1u << others.size()); ++code) {
                        Pair pair{inputs[i], inputs[j], bool(rise), output, false, {}, "", ""};
                        for (size_t k = 0; k < others.size(); ++k)
                            pair.side[others[k]] = (code >> (others.size() - 1 - k)) & 1u;
                        bool before = function.evaluate(levels_of(pair, !rise, !rise));
                        bool after = function.evaluate(levels_of(pair, rise, rise));
                        if (before == after || !alone_switches(function, pair, true) || !alone_switches(function, pair, false))
                            continue;
                        pair.output_rise = after;
                        pair.causing_positive = caused_by(function, pair, true);
                        pair.causing_negative = caused_by(function, pair, false);
                        pairs.push_back(pair);
                    }
            }
    }
    return pairs;
}

std::vector<Pair> chosen_pairs(const std::vector<Pair>& pairs, const std::vector<std::string>& names)
{
    if (names.empty())
        return pairs;
    std::string known;
    for (const auto& pair : pairs)
        known += (known.empty() ? "" : " ") + pair.name();
    for (const auto& name : names)
        if (std::none_of(pairs.begin(), pairs.end(), [&](const Pair& pair) { return pair.name() == name; }))
            throw Error("no pair " + name + "; the cell's pairs are " + known);
    std::vector<Pair> chosen;
    for (const auto& pair : pairs)
        if (std::find(names.begin(), names.end(), pair.name()) != names.end())
            chosen.push_back(pair);
    return chosen;
}

Event end_event(const Pair& pair, bool positive_end)
{
    const std::string& causing = positive_end ? pair.causing_positive : pair.causing_negative;
    const std::string& other = causing == pair.first ? pair.second : pair.first;
    // the other input has arrived already when it leads at this end
    bool other_leads = (other == pair.first) == positive_end;
    Event event{causing, pair.input_rise, pair.output, pair.output_rise, pair.side};
    event.side[other] = other_leads ? pair.input_rise : !pair.input_rise;
    return event;
}

Point pair_point(const CellJob& job, const Pair& pair, double slew, double skew, double load, const std::string& id)
{
    const std::string& causing = pair.causing(skew);
    const std::string& other = causing == pair.first ? pair.second : pair.first;
    Event event{causing, pair.input_rise, pair.output, pair.output_rise, pair.side};
    event.side[other] = !pair.input_rise;
    Point point = cell_point(job, event, slew, load, id, false);

    double start = ramp_end(job.thresholds, pair.input_rise, 0);
    double ramp = ramp_end(job.thresholds, pair.input_rise, slew) - start;
    double from = pair.input_rise ? 0 : job.corner.vdd, to = pair.input_rise ? job.corner.vdd : 0;
    point.sources["vin_" + lower(pair.first)] = ramp_text(start + std::max(0.0, -skew), ramp, from, to);
    point.sources["vin_" + lower(pair.second)] = ramp_text(start + std::max(0.0, skew), ramp, from, to);
    point.stop += std::fabs(skew);
    point.max_step = point.stop / window_steps;
    return point;
}

void pair_window(Point& point, const CellJob& job, const Pair& pair, double slew, double skew, double edge)
{
    double single = ramp_end(job.thresholds, pair.input_rise, slew) + edge_tails * edge + edge_margin;
    point.stop = std::min(point.stop, single + std::fabs(skew));
    // the step follows the edge, not the quiet time between the two ramps
    point.max_step = std::min(point.stop, single) / window_steps;
}

bool end_matches(double pair_value, double single_value)
{
    return std::fabs(pair_value - single_value) <= allowed_value(single_value);
}

std::vector<double> first_skews()
{
    return {-3.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 3.0};
}

double scale_of(const Pair& pair, double slew, double single_delay)
{
    return pair.series() ? slew : std::max(slew, single_delay);
}

double SkewScale::at(double load, bool positive_half) const
{
    const auto& scales = positive_half ? positive : negative;
    if (loads.size() < 2 || scales.size() != loads.size())
        throw Error("a skew scale needs two loads at least and one scale a load");
    const double slack = 1e-9 * (loads.back() - loads.front());
    if (load < loads.front() - slack || load > loads.back() + slack)
        throw Error("load " + format_number(load, 4) + " fF lies off the skew scale's loads");
    size_t at = 0;
    while (at + 2 < loads.size() && load > loads[at + 1])
        ++at;
    double share = (load - loads[at]) / (loads[at + 1] - loads[at]);
    return scales[at] + share * (scales[at + 1] - scales[at]);
}

double SkewScale::skew(double relative_skew, double load) const
{
    return relative_skew * at(load, relative_skew >= 0);
}

double SkewScale::relative(double skew_ps, double load) const
{
    return skew_ps / at(load, skew_ps >= 0);
}

double doubled_end(double end)
{
    if (end == 0)
        throw Error("a skew axis cannot end at zero skew");
    return 2 * end;
}

bool grow_axis(std::vector<double>& skews, const std::vector<double>& loads, std::map<std::pair<double, bool>, int>& doublings,
               const std::function<bool(double, bool)>& matched)
{
    bool grow[2] = {false, false};
    for (double load : loads)
        for (bool positive : {false, true}) {
            if (matched(load, positive))
                continue;
            int& count = doublings[{load, positive}];
            if (count >= axis_doublings)
                continue;
            ++count;
            grow[positive] = true;
        }
    if (grow[0])
        skews.insert(skews.begin(), doubled_end(skews.front()));
    if (grow[1])
        skews.push_back(doubled_end(skews.back()));
    return grow[0] || grow[1];
}

std::string end_gap(const AxisEnd& end)
{
    return std::string(end.positive ? "positive" : "negative") + " end at " + format_number(end.load, 4) + " fF did not reach " +
           end.causing + "'s single-input arc after " + std::to_string(end.doublings) + " doublings to " + format_number(end.skew, 5) +
           " ps: delay " + format_number(end.pair_delay, 5) + " against " + format_number(end.single_delay, 5) + " ps, transition " +
           format_number(end.pair_transition, 5) + " against " + format_number(end.single_transition, 5) + " ps";
}

std::vector<SweepSplit> table_splits(const std::vector<DeviceGroup>& devices, double drawn_length, const std::vector<std::string>& stepped)
{
    auto splits = group_splits(devices, drawn_length);
    double outer = 0.06 * drawn_length;
    for (const auto& device : devices) {
        bool every = std::find(stepped.begin(), stepped.end(), device.device) != stepped.end();
        for (const auto& split : device_splits(device, drawn_length))
            if (every || std::fabs(std::fabs(split.moves.begin()->second) - outer) <= 1e-9 * outer)
                splits.push_back(split);
    }
    return splits;
}

std::vector<std::string> past_floor_devices(const PairSweep& sweep, const PairTable& table)
{
    Screening screening;
    for (double skew : table.skews)
        for (double load : table.loads)
            screening.points.push_back({skew, load});
    for (const auto& split : table_splits(sweep.devices, sweep.drawn_length, {}))
        for (bool transition : {false, true}) {
            const auto& tables = transition ? table.transition : table.delay;
            auto found = tables.find(split.name);
            if (found == tables.end())
                continue;
            auto& values = (transition ? screening.transition : screening.delay)[split.name];
            for (long s = 0; s < found->second.rows(); ++s)
                for (long l = 0; l < found->second.cols(); ++l)
                    values.push_back(found->second(s, l));
        }

    std::vector<std::string> past;
    for (const auto& device : sweep.devices)
        try {
            if (past_floor(screening, device.device, sweep.drawn_length))
                past.push_back(device.device);
        } catch (const Error& error) {
            throw Error("pair table " + table.pair.name() + ": " + error.what());
        }
    return past;
}

fs::path pair_sweep_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell)
{
    return build / "pairs" / kit / corner / (cell + ".json");
}

namespace {

json pair_json(const Pair& pair)
{
    json side = json::object();
    for (const auto& [pin, level] : pair.side)
        side[pin] = level;
    return {{"name", pair.name()}, {"first", pair.first}, {"second", pair.second}, {"input_rise", pair.input_rise},
            {"output", pair.output}, {"output_rise", pair.output_rise}, {"side", side},
            {"causing", {{"negative", pair.causing_negative}, {"positive", pair.causing_positive}}}};
}

Pair read_pair(const json& data)
{
    Pair pair{data.at("first"), data.at("second"), data.at("input_rise"), data.at("output"), data.at("output_rise"), {},
              data.at("causing").at("negative"), data.at("causing").at("positive")};
    for (const auto& [pin, level] : data.at("side").items())
        pair.side[pin] = level.get<bool>();
    for (const auto& causing : {pair.causing_negative, pair.causing_positive})
        if (causing != pair.first && causing != pair.second)
            throw Error("pair " + pair.name() + " names causing input " + causing + ", which is not one of its inputs");
    return pair;
}

json end_json(const AxisEnd& end)
{
    return {{"positive", end.positive}, {"load_ff", end.load}, {"skew_ps", end.skew}, {"causing", end.causing},
            {"doublings", end.doublings}, {"pair_delay_ps", end.pair_delay}, {"single_delay_ps", end.single_delay},
            {"pair_transition_ps", end.pair_transition}, {"single_transition_ps", end.single_transition},
            {"converged", end.converged}};
}

AxisEnd read_end(const json& data)
{
    return {data.at("positive"), data.at("load_ff"), data.at("skew_ps"), data.at("causing"), data.at("doublings"),
            data.at("pair_delay_ps"), data.at("single_delay_ps"), data.at("pair_transition_ps"), data.at("single_transition_ps"),
            data.at("converged")};
}

void check_axis(const std::vector<double>& axis, const std::string& what, const std::string& where)
{
    if (axis.size() < 2)
        throw Error(where + ": a " + what + " axis has fewer than two points");
    for (size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw Error(where + ": a " + what + " axis does not increase");
}

void check_size(const Eigen::MatrixXd& values, size_t rows, size_t columns, const std::string& what, const std::string& where)
{
    if (values.rows() != long(rows) || values.cols() != long(columns))
        throw Error(where + ": " + what + " is not " + std::to_string(rows) + " x " + std::to_string(columns));
}

void check_runs(const PairSweep& sweep, const PairTable& table, const std::string& where)
{
    std::set<std::string> known, own;
    for (const auto& split : sweep.splits)
        known.insert(split.name);
    for (const auto& split : table_splits(sweep.devices, sweep.drawn_length, table.stepped)) {
        own.insert(split.name);
        if (!known.count(split.name))
            throw Error(where + ": the sweep's splits lack " + split.name);
        for (const auto* tables : {&table.delay, &table.transition}) {
            auto found = tables->find(split.name);
            if (found == tables->end())
                throw Error(where + ": no run of split " + split.name);
            check_size(found->second, table.skews.size(), table.loads.size(), "the run of " + split.name, where);
        }
    }
    for (const auto* tables : {&table.delay, &table.transition})
        for (const auto& [split, values] : *tables)
            if (!own.count(split))
                throw Error(where + ": a run of split " + split + ", which is none of the table's splits");
}

void check_centres(const PairTable& table, const std::string& where)
{
    std::vector<std::string> splits = centre_splits();
    splits.insert(splits.begin(), "nominal");
    for (const auto* tables : {&table.centre_delay, &table.centre_transition}) {
        for (const auto& split : splits) {
            auto found = tables->find(split);
            if (found == tables->end())
                throw Error(where + ": no centre run of split " + split);
            check_size(found->second, table.skews.size() - 1, table.loads.size() - 1, "the centre run of " + split, where);
        }
        if (tables->size() != splits.size())
            throw Error(where + ": a centre run of a split other than nominal and the 12% splits");
    }
}

}

void check_pair_table(const PairSweep& sweep, const PairTable& table)
{
    std::string where = sweep.cell + " pair table " + table.pair.name();
    check_axis(table.skews, "change skew", where);
    check_axis(table.loads, "change load", where);
    if (!table.nominal_skews.empty() && !table.nominal_loads.empty()) {
        double skew_slack = 1e-9 * (table.nominal_skews.back() - table.nominal_skews.front());
        double load_slack = 1e-9 * (table.nominal_loads.back() - table.nominal_loads.front());
        if (table.skews.front() < table.nominal_skews.front() - skew_slack || table.skews.back() > table.nominal_skews.back() + skew_slack ||
            table.loads.front() < table.nominal_loads.front() - load_slack || table.loads.back() > table.nominal_loads.back() + load_slack)
            throw Error(where + ": the change axes pass the ends of the nominal axes");
    }
    std::set<std::string> devices, stepped;
    for (const auto& device : sweep.devices)
        devices.insert(device.device);
    for (const auto& device : table.stepped)
        if (!devices.count(device) || !stepped.insert(device).second)
            throw Error(where + ": stepped device " + device + " is not a device of the sweep, or is given twice");
    check_runs(sweep, table, where);
    check_centres(table, where);
    for (const auto& device : past_floor_devices(sweep, table))
        if (!stepped.count(device))
            throw Error(where + ": device " + device + " moves the table past the change floor but was not stepped");
}

std::string pair_sweep_json(const PairSweep& sweep)
{
    json devices = json::array(), splits = json::array(), tables = json::array(), left_out = json::array();
    for (const auto& device : sweep.devices)
        devices.push_back({{"device", device.device}, {"type", std::string(1, device.type)}, {"gate", device.gate}, {"group", device.group}});
    for (const auto& split : sweep.splits)
        splits.push_back({{"name", split.name}, {"moves", split.moves}, {"block", split.block}});
    for (const auto& table : sweep.tables) {
        json ends = json::array();
        for (const auto& end : table.ends)
            ends.push_back(end_json(end));
        json nominal = {{"relative_skews", table.nominal_skews}, {"loads_ff", table.nominal_loads},
                        {"delay", table_json(table.nominal_delay)}, {"transition", table_json(table.nominal_transition)}};
        json scale = {{"loads_ff", table.scale.loads}, {"negative_ps", table.scale.negative}, {"positive_ps", table.scale.positive}};
        tables.push_back({{"pair", pair_json(table.pair)}, {"relative_skews", table.skews}, {"loads_ff", table.loads},
                          {"stepped", table.stepped}, {"rounds", table.rounds}, {"delay", split_tables_json(table.delay)},
                          {"transition", split_tables_json(table.transition)}, {"centre_delay", split_tables_json(table.centre_delay)},
                          {"centre_transition", split_tables_json(table.centre_transition)}, {"ends", ends}, {"nominal", nominal},
                          {"scale", scale}});
    }
    for (const auto& out : sweep.left_out)
        left_out.push_back({{"pair", out.pair}, {"reason", out.reason}});
    json data = {{"generator", "ecmis pairs"}, {"kit", sweep.kit}, {"cell", sweep.cell}, {"corner", sweep.corner},
                 {"units", {{"relative_skews", "skew over the table's scale"}, {"skew", "ps"}, {"slew", "ps"}, {"load", "fF"}, {"delay", "ps"}, {"transition", "ps"}, {"length", "nm"}}},
                 {"drawn_length_nm", sweep.drawn_length}, {"slew_ps", sweep.slew}, {"devices", devices}, {"splits", splits},
                 {"tables", tables}, {"left_out", left_out}};
    return data.dump(1) + "\n";
}

PairSweep read_pair_sweep(const fs::path& file)
{
    if (!fs::exists(file))
        throw Error(file.string() + ": no pair sweep was written");
    std::string where = file.string();
    try {
        json data = json::parse(read_text(file));
        PairSweep sweep{data.at("kit"), data.at("cell"), data.at("corner"), data.at("drawn_length_nm"), data.at("slew_ps"), {}, {}, {}, {}};
        for (const auto& device : data.at("devices"))
            sweep.devices.push_back({device.at("device"), device.at("type").get<std::string>().at(0), device.at("gate"), device.at("group")});
        for (const auto& split : data.at("splits"))
            sweep.splits.push_back({split.at("name"), split.at("moves").get<std::map<std::string, double>>(), split.at("block")});
        for (const auto& entry : data.at("tables")) {
            const json& nominal = entry.at("nominal");
            const json& scale = entry.at("scale");
            PairTable table{read_pair(entry.at("pair")), entry.at("relative_skews"), entry.at("loads_ff"), {}, {}, entry.at("stepped"),
                            {}, {}, entry.at("rounds"), {}, nominal.at("relative_skews"), nominal.at("loads_ff"), {}, {},
                            {scale.at("loads_ff"), scale.at("negative_ps"), scale.at("positive_ps")}};
            check_axis(table.scale.loads, "scale load", where);
            table.scale.at(table.scale.loads.front(), false);
            check_axis(table.skews, "skew", where);
            check_axis(table.loads, "load", where);
            check_axis(table.nominal_skews, "refined skew", where);
            check_axis(table.nominal_loads, "refined load", where);
            table.nominal_delay = table_from_json(nominal.at("delay"), table.nominal_skews.size(), table.nominal_loads.size(), where);
            table.nominal_transition =
                table_from_json(nominal.at("transition"), table.nominal_skews.size(), table.nominal_loads.size(), where);
            size_t skews = table.skews.size(), loads = table.loads.size();
            table.delay = read_split_tables(entry.at("delay"), skews, loads, where);
            table.transition = read_split_tables(entry.at("transition"), skews, loads, where);
            table.centre_delay = read_split_tables(entry.at("centre_delay"), skews - 1, loads - 1, where);
            table.centre_transition = read_split_tables(entry.at("centre_transition"), skews - 1, loads - 1, where);
            for (const auto& end : entry.at("ends"))
                table.ends.push_back(read_end(end));
            check_pair_table(sweep, table);
            sweep.tables.push_back(table);
        }
        for (const auto& out : data.at("left_out"))
            sweep.left_out.push_back({out.at("pair"), out.at("reason")});
        return sweep;
    } catch (const Error& error) {
        throw Error(std::string(error.what()).find(where) == 0 ? std::string(error.what()) : where + ": " + error.what());
    } catch (const std::exception& error) {
        throw Error(where + ": garbled pair sweep (" + error.what() + ")");
    }
}

}
