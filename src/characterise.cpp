#include "characterise.hpp"
#include "fingers.hpp"

#include <chrono>
#include <cmath>
#include <limits>
#include <iostream>
#include <set>
#include <sstream>

namespace ecmis {

using json = nlohmann::json;

namespace {

constexpr double ramp_start = 50e-12;
constexpr double base_tail = 0.5e-9;
constexpr double tail_per_farad = 6e4;
constexpr double steps_per_window = 200;
constexpr int window_retries = 2;
constexpr double window_growth = 4;
// a grid interval is split where linear interpolation misses a direct run by half the arc bound of signoff
constexpr double refine_share = 0.025;
constexpr double refine_floor = 1e-12;
constexpr int refine_rounds = 4;

std::string volts(double value)
{
    return format_number(value, 9);
}

std::string node_of(const Kit& kit, const CellSpec& cell, const std::string& port)
{
    auto supply = kit.supplies.find(port);
    if (supply != kit.supplies.end())
        return supply->second == "vdd" ? "vdd" : "0";
    for (const auto& input : cell.inputs)
        if (input == port)
            return lower(port);
    if (cell.functions.count(port))
        return lower(port);
    throw Error(cell.name + ": port " + port + " is neither a supply nor a pin of the kit file");
}

double ramp_time(const Thresholds& thresholds, bool rise, double slew)
{
    double span = rise ? thresholds.upper_rise - thresholds.lower_rise : thresholds.upper_fall - thresholds.lower_fall;
    return slew * thresholds.derate / span;
}

size_t capacitance_slew(const KitIndex& grid)
{
    size_t best = 0;
    for (size_t k = 0; k < grid.slews.size(); ++k)
        if (std::fabs(std::log(grid.slews[k] / 50e-12)) < std::fabs(std::log(grid.slews[best] / 50e-12)))
            best = k;
    return best;
}

std::string point_id(const Event& event, size_t slew, size_t load)
{
    return event.id() + "_s" + std::to_string(slew) + "_l" + std::to_string(load);
}

std::string edge(bool rise)
{
    return rise ? "rise" : "fall";
}

}

Thresholds Thresholds::from(const Header& header)
{
    Thresholds thresholds;
    thresholds.input_rise = header.input_threshold_rise / 100;
    thresholds.input_fall = header.input_threshold_fall / 100;
    thresholds.output_rise = header.output_threshold_rise / 100;
    thresholds.output_fall = header.output_threshold_fall / 100;
    thresholds.lower_rise = header.slew_lower_rise / 100;
    thresholds.upper_rise = header.slew_upper_rise / 100;
    thresholds.lower_fall = header.slew_lower_fall / 100;
    thresholds.upper_fall = header.slew_upper_fall / 100;
    thresholds.derate = header.slew_derate;
    return thresholds;
}

std::string session_netlist(const Kit& kit, const Subcircuit& cell)
{
    Subcircuit copy = cell;
    auto owners = finger_owners(cell);
    for (auto& device : copy.transistors) {
        std::string parameter = "dl_" + owners.at(device.name);
        if (kit.length_mode == "xl") {
            device.model = kit.devices.at(device.model).copy;
            device.set_param("dl", "{" + parameter + "}");
        } else {
            double drawn = spice_number(device.param("l"));
            device.set_param("l", "{" + format_number(drawn, 9) + "+" + parameter + "}");
        }
    }
    return write_subcircuit(copy);
}

double ramp_end(const Thresholds& thresholds, bool rise, double slew)
{
    return ramp_start + ramp_time(thresholds, rise, slew);
}

Point cell_point(const CellJob& job, const Event& event, double slew, double load, const std::string& id, bool charge)
{
    const auto& t = job.thresholds;
    double vdd = job.corner.vdd;
    double ramp = ramp_time(t, event.input_rise, slew);
    Point point;
    point.id = id;
    for (const auto& input : job.cell.inputs) {
        std::string source = "vin_" + lower(input);
        if (input == event.input) {
            double from = event.input_rise ? 0 : vdd, to = event.input_rise ? vdd : 0;
            point.sources[source] = "0 " + volts(from) + " " + format_number(ramp_start, 12) + " " + volts(from) + " " +
                                    format_number(ramp_start + ramp, 12) + " " + volts(to);
        } else {
            double level = event.side.at(input) ? vdd : 0;
            point.sources[source] = "0 " + volts(level) + " 1 " + volts(level);
        }
    }
    for (const auto& [output, function] : job.cell.functions)
        point.capacitors["cload_" + lower(output)] = load;
    point.stop = ramp_start + ramp + base_tail + tail_per_farad * load;
    point.max_step = point.stop / steps_per_window;

    std::string in = "v(" + lower(event.input) + ")", out = "v(" + lower(event.output) + ")";
    double in_level = (event.input_rise ? t.input_rise : t.input_fall) * vdd;
    double out_level = (event.output_rise ? t.output_rise : t.output_fall) * vdd;
    point.measures.push_back({"d", "trig " + in + " val=" + volts(in_level) + " " + edge(event.input_rise) + "=1 targ " + out +
                                       " val=" + volts(out_level) + " " + edge(event.output_rise) + "=1"});
    double first = event.output_rise ? t.lower_rise * vdd : t.upper_fall * vdd;
    double second = event.output_rise ? t.upper_rise * vdd : t.lower_fall * vdd;
    std::string way = edge(event.output_rise);
    point.measures.push_back({"t", "trig " + out + " val=" + volts(first) + " " + way + "=1 targ " + out + " val=" + volts(second) +
                                       " " + way + "=1"});
    if (charge)
        point.measures.push_back({"q", "integ i(vin_" + lower(event.input) + ") from=0 to=" + format_number(point.stop, 12)});
    return point;
}

std::vector<Point> cell_points(const CellJob& job, const KitIndex& grid)
{
    size_t cap_slew = capacitance_slew(grid);
    std::vector<Point> points;
    for (const auto& event : sensitised_events(job.cell.inputs, job.cell.functions))
        for (size_t s = 0; s < grid.slews.size(); ++s)
            for (size_t l = 0; l < grid.loads.size(); ++l)
                points.push_back(cell_point(job, event, grid.slews[s], grid.loads[l], point_id(event, s, l), s == cap_slew && l == 0));
    return points;
}

void find_gaps(const GridSamples& samples, std::set<size_t>& slew_gaps, std::set<size_t>& load_gaps, const GridSamples* shape)
{
    if (samples.mid_slew.size() == 0 && !shape)
        throw Error("grid refinement: no runs along the axes to choose from");
    // miss ratio: interpolation error over the refinement bound, infinite where a run failed
    auto ratio = [](double interpolated, double middle) {
        if (std::isnan(interpolated) || std::isnan(middle))
            return std::numeric_limits<double>::infinity();
        return std::fabs(interpolated - middle) / std::max(refine_share * std::fabs(middle), refine_floor);
    };
    const auto& grid = samples.on_grid;
    long slews = grid.rows(), loads = grid.cols();
    Eigen::MatrixXd along_slew = Eigen::MatrixXd::Zero(slews, loads), along_load = along_slew;
    const GridSamples& axes = samples.mid_slew.size() ? samples : *shape;
    for (long s = 0; s + 1 < slews; ++s)
        for (long l = 0; l < loads; ++l) {
            along_slew(s, l) = ratio((axes.on_grid(s, l) + axes.on_grid(s + 1, l)) / 2, axes.mid_slew(s, l));
            if (along_slew(s, l) > 1)
                slew_gaps.insert(s);
        }
    for (long s = 0; s < slews; ++s)
        for (long l = 0; l + 1 < loads; ++l) {
            along_load(s, l) = ratio((axes.on_grid(s, l) + axes.on_grid(s, l + 1)) / 2, axes.mid_load(s, l));
            if (along_load(s, l) > 1)
                load_gaps.insert(l);
        }

    // at a centre that misses, the axis that bends more is split
    for (long s = 0; s + 1 < slews; ++s)
        for (long l = 0; l + 1 < loads; ++l) {
            double corners = (grid(s, l) + grid(s + 1, l) + grid(s, l + 1) + grid(s + 1, l + 1)) / 4;
            if (ratio(corners, samples.centre(s, l)) <= 1)
                continue;
            double slew_bend = std::max(along_slew(s, l), along_slew(s, l + 1));
            double load_bend = std::max(along_load(s, l), along_load(s + 1, l));
            if (slew_bend >= load_bend)
                slew_gaps.insert(s);
            if (load_bend >= slew_bend)
                load_gaps.insert(l);
        }
}

KitIndex refine_grid(const CellJob& job, const SessionSetup& setup, KitIndex grid, SessionCounts& counts, std::vector<std::string>& notes)
{
    auto events = sensitised_events(job.cell.inputs, job.cell.functions);
    auto lengths = [&](const std::string& split) {
        std::map<std::string, double> parameters;
        for (const auto& [device, length] : split_lengths(split_named(split), job.devices, job.kit.drawn_length))
            parameters["dl_" + device] = length;
        return parameters;
    };
    // the nominal split is checked along each axis and at the centres, the 12% splits at the centres
    const std::vector<std::string> checked = {"nominal", "g1l_12", "g1s_12"};

    for (int round = 1; round <= refine_rounds + 1; ++round) {
        size_t slews = grid.slews.size(), loads = grid.loads.size();
        auto mid_slew = [&](size_t s) { return (grid.slews[s] + grid.slews[s + 1]) / 2; };
        auto mid_load = [&](size_t l) { return (grid.loads[l] + grid.loads[l + 1]) / 2; };
        auto id = [](const Event& event, const char* slew_axis, size_t s, const char* load_axis, size_t l) {
            return event.id() + "_" + slew_axis + std::to_string(s) + "_" + load_axis + std::to_string(l);
        };
        std::vector<Block> blocks;
        for (const auto& split : checked) {
            Block on_grid{split, lengths(split), cell_points(job, grid)};
            Block between{split + "_between" + std::to_string(round), on_grid.parameters, {}};
            for (const auto& event : events) {
                for (size_t s = 0; split == "nominal" && s + 1 < slews; ++s)
                    for (size_t l = 0; l < loads; ++l)
                        between.points.push_back(cell_point(job, event, mid_slew(s), grid.loads[l], id(event, "ms", s, "l", l), false));
                for (size_t s = 0; split == "nominal" && s < slews; ++s)
                    for (size_t l = 0; l + 1 < loads; ++l)
                        between.points.push_back(cell_point(job, event, grid.slews[s], mid_load(l), id(event, "s", s, "ml", l), false));
                for (size_t s = 0; s + 1 < slews; ++s)
                    for (size_t l = 0; l + 1 < loads; ++l)
                        between.points.push_back(cell_point(job, event, mid_slew(s), mid_load(l), id(event, "ms", s, "ml", l), false));
            }
            blocks.push_back(on_grid);
            blocks.push_back(between);
        }
        auto results = run_blocks(setup, blocks, counts);
        for (const auto& result : results)
            if (!result.ok) {
                notes.push_back("grid refinement round " + std::to_string(round) + " failed in " + result.split + ": " + result.reason);
                return grid;
            }

        std::set<size_t> slew_gaps, load_gaps;
        for (const auto& event : events) {
            for (const char* name : {"d", "t"}) {
                GridSamples shape;
                for (size_t c = 0; c < checked.size(); ++c) {
                    const auto& on_grid = results[2 * c];
                    const auto& between = results[2 * c + 1];
                    auto get = [&](const BlockResult& result, const std::string& point) {
                        auto found = result.points.find(point);
                        return found == result.points.end() || !found->second.ok ? std::nan("") : found->second.values.at(name);
                    };
                    GridSamples samples;
                    samples.on_grid.resize(slews, loads);
                    samples.centre.resize(slews - 1, loads - 1);
                    if (c == 0) {
                        samples.mid_slew.resize(slews - 1, loads);
                        samples.mid_load.resize(slews, loads - 1);
                    }
                    for (size_t s = 0; s < slews; ++s)
                        for (size_t l = 0; l < loads; ++l) {
                            samples.on_grid(s, l) = get(on_grid, id(event, "s", s, "l", l));
                            if (c == 0 && s + 1 < slews)
                                samples.mid_slew(s, l) = get(between, id(event, "ms", s, "l", l));
                            if (c == 0 && l + 1 < loads)
                                samples.mid_load(s, l) = get(between, id(event, "s", s, "ml", l));
                            if (s + 1 < slews && l + 1 < loads)
                                samples.centre(s, l) = get(between, id(event, "ms", s, "ml", l));
                        }
                    if (c == 0)
                        shape = samples;
                    find_gaps(samples, slew_gaps, load_gaps, c == 0 ? nullptr : &shape);
                }
            }
        }
        if (slew_gaps.empty() && load_gaps.empty()) {
            notes.push_back("refinement round " + std::to_string(round) + " found every interval within the bound");
            break;
        }
        if (round > refine_rounds) {
            notes.push_back("refinement stopped after " + std::to_string(refine_rounds) + " rounds with " + std::to_string(slew_gaps.size()) +
                            " slew and " + std::to_string(load_gaps.size()) + " load intervals still missing the bound");
            break;
        }
        KitIndex finer;
        for (size_t s = 0; s < slews; ++s) {
            finer.slews.push_back(grid.slews[s]);
            if (slew_gaps.count(s))
                finer.slews.push_back(mid_slew(s));
        }
        for (size_t l = 0; l < loads; ++l) {
            finer.loads.push_back(grid.loads[l]);
            if (load_gaps.count(l))
                finer.loads.push_back(mid_load(l));
        }
        notes.push_back("refinement round " + std::to_string(round) + " added " + std::to_string(slew_gaps.size()) + " slews and " +
                        std::to_string(load_gaps.size()) + " loads");
        grid = finer;
    }
    return grid;
}

SessionSetup cell_session(const CellJob& job)
{
    std::vector<std::string> models;
    for (const auto& [model, kind] : job.kit.devices)
        models.push_back(model);
    Subcircuit cell = read_subcircuit(job.netlist, job.cell.name, models);

    std::set<std::string> groups;
    for (const auto& device : job.devices)
        groups.insert(device.device);
    auto owners = owner_names(cell);
    for (const auto& owner : owners)
        if (!groups.count(owner))
            throw Error(job.cell.name + ": device " + owner + " has no exposure group");
    if (groups.size() != owners.size())
        throw Error(job.cell.name + ": the groups file and the netlist hold different devices");

    std::vector<std::string> readbacks, ports;
    std::string parameters, readback_sources;
    for (size_t k = 0; k < owners.size(); ++k) {
        readbacks.push_back("dl_" + owners[k]);
        parameters += readbacks.back() + "=0 ";
        readback_sources += "vrb" + std::to_string(k) + " rb" + std::to_string(k) + " 0 dc {" + readbacks.back() + "}\n";
    }
    for (const auto& port : cell.ports)
        ports.push_back(node_of(job.kit, job.cell, port));
    std::string inputs, loads;
    for (const auto& input : job.cell.inputs)
        inputs += "vin_" + lower(input) + " " + lower(input) + " 0 pwl(0 0 1 0)\n";
    for (const auto& [output, function] : job.cell.functions)
        loads += "cload_" + lower(output) + " " + lower(output) + " 0 1f\n";

    std::string deck = read_text(project_root() / "decks/session.sp");
    std::string model_line = expand(replace_all(job.kit.models, "{process}", job.corner.process));
    std::string includes;
    std::vector<fs::path> included = {split_words(model_line)[1]};
    if (job.kit.length_mode == "xl") {
        includes += ".include " + fs::absolute(job.device_copies).string() + "\n";
        included.push_back(job.device_copies);
    }
    for (const auto& extra : job.kit.model_includes) {
        includes += ".include " + expand(extra) + "\n";
        included.push_back(expand(extra));
    }
    // abstol as signoff's decks set it for a 2 fF load switched in 2 ns
    double abstol = 2e-15 * job.corner.vdd / 2e-9 / 1000;
    std::map<std::string, std::string> fields = {
        {"{cell}", job.cell.name},
        {"{corner}", job.corner.name},
        {"{models}", model_line},
        {"{includes}", includes},
        {"{parameters}", parameters},
        {"{temp}", format_number(job.corner.temp)},
        {"{options}", "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=" + format_number(abstol, 4)},
        {"{netlist}", session_netlist(job.kit, cell)},
        {"{ports}", [&] { std::string text; for (const auto& p : ports) text += (text.empty() ? "" : " ") + p; return text; }()},
        {"{supplies}", "vsupply vdd 0 " + volts(job.corner.vdd)},
        {"{inputs}", inputs},
        {"{loads}", loads},
        {"{readbacks}", readback_sources},
    };
    for (const auto& [key, value] : fields)
        deck = replace_all(deck, key, value);

    SessionSetup setup;
    setup.cell = job.cell.name;
    setup.corner = job.corner.name;
    setup.shared = deck;
    setup.spiceinit = {"set num_threads=1", "set norefvalue", "set numdgt=10"};
    for (const auto& line : job.kit.spiceinit)
        setup.spiceinit.push_back(expand(line));
    setup.included = included;
    setup.readbacks = readbacks;
    setup.run_folder = job.build / "run" / job.kit.name / job.corner.name / job.cell.short_name;
    setup.cache_folder = job.build / "cache";
    setup.parallel = job.sessions;
    return setup;
}

Point longer_window(const Point& point, int round)
{
    Point longer = point;
    double growth = std::pow(window_growth, round);
    longer.stop = (point.stop - ramp_start) * growth + ramp_start;
    longer.max_step = point.max_step * (longer.stop / point.stop);
    for (auto& measure : longer.measures)
        if (measure.name == "q")
            measure.text = replace_all(measure.text, "to=" + format_number(point.stop, 12), "to=" + format_number(longer.stop, 12));
    return longer;
}

void retry_windows(const SessionSetup& setup, const std::vector<Block>& blocks, std::vector<BlockResult>& results, SessionCounts& counts)
{
    for (int round = 1; round <= window_retries; ++round) {
        std::vector<Block> retries;
        std::vector<size_t> owners;
        for (size_t k = 0; k < blocks.size(); ++k) {
            if (!results[k].ok)
                continue;
            Block retry{blocks[k].split + "_window" + std::to_string(round), blocks[k].parameters, {}};
            for (const auto& point : blocks[k].points) {
                const auto& found = results[k].points[point.id];
                if (found.ok || !starts_with(found.reason, "measurement"))
                    continue;
                retry.points.push_back(longer_window(point, round));
            }
            if (!retry.points.empty()) {
                retries.push_back(retry);
                owners.push_back(k);
            }
        }
        if (retries.empty())
            break;
        auto again = run_blocks(setup, retries, counts);
        for (size_t r = 0; r < retries.size(); ++r) {
            if (!again[r].ok)
                continue;
            for (const auto& [id, point] : again[r].points)
                if (point.ok)
                    results[owners[r]].points[id] = point;
                else
                    results[owners[r]].points[id].reason = point.reason + " (window " + std::to_string(round) + ")";
        }
    }
}

CellOutcome characterise(const CellJob& job)
{
    auto started = std::chrono::steady_clock::now();
    SessionSetup setup = cell_session(job);

    CellOutcome outcome;
    KitIndex grid = job.refine ? refine_grid(job, setup, job.grid, outcome.counts, outcome.notes) : job.grid;
    outcome.grid = grid;
    auto points = cell_points(job, grid);
    std::vector<Block> blocks;
    for (const auto& name : job.splits) {
        auto lengths = split_lengths(split_named(name), job.devices, job.kit.drawn_length);
        Block block{name, {}, points};
        for (const auto& [device, length] : lengths)
            block.parameters["dl_" + device] = length;
        blocks.push_back(block);
    }

    auto results = run_blocks(setup, blocks, outcome.counts);

    retry_windows(setup, blocks, results, outcome.counts);

    auto events = sensitised_events(job.cell.inputs, job.cell.functions);
    for (size_t k = 0; k < blocks.size(); ++k) {
        json data;
        data["kit"] = job.kit.name;
        data["cell"] = job.cell.name;
        data["corner"] = job.corner.name;
        data["split"] = blocks[k].split;
        data["vdd"] = job.corner.vdd;
        data["lengths"] = blocks[k].parameters;
        data["slews"] = grid.slews;
        data["loads"] = grid.loads;
        data["inputs"] = job.cell.inputs;
        data["functions"] = job.cell.functions;
        data["failed"] = results[k].ok ? "" : results[k].reason;
        json event_list = json::array();
        for (const auto& event : events) {
            json entry = {{"id", event.id()}, {"input", event.input}, {"input_rise", event.input_rise}, {"output", event.output},
                          {"output_rise", event.output_rise}, {"side", event.side_text()}};
            json delay = json::array(), transition = json::array(), missing = json::array();
            json charge = nullptr;
            for (size_t s = 0; s < grid.slews.size(); ++s) {
                json delay_row = json::array(), transition_row = json::array();
                for (size_t l = 0; l < grid.loads.size(); ++l) {
                    std::string id = point_id(event, s, l);
                    auto found = results[k].points.find(id);
                    if (!results[k].ok || found == results[k].points.end() || !found->second.ok) {
                        delay_row.push_back(nullptr);
                        transition_row.push_back(nullptr);
                        missing.push_back(id + ": " + (results[k].ok ? (found == results[k].points.end() ? "not run" : found->second.reason)
                                                                     : results[k].reason));
                        continue;
                    }
                    delay_row.push_back(found->second.values.at("d"));
                    transition_row.push_back(found->second.values.at("t") / job.thresholds.derate);
                    if (found->second.values.count("q"))
                        charge = found->second.values.at("q");
                }
                delay.push_back(delay_row);
                transition.push_back(transition_row);
            }
            entry["delay"] = delay;
            entry["transition"] = transition;
            entry["missing"] = missing;
            entry["charge"] = charge;
            event_list.push_back(entry);
        }
        data["events"] = event_list;
        fs::path file = job.build / "char" / job.kit.name / job.corner.name / job.cell.short_name / (blocks[k].split + ".json");
        write_text(file, data.dump(1));
        outcome.splits[blocks[k].split] = data;
    }
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return outcome;
}

CellTables cell_tables(const json& split, const std::string& name, std::vector<std::string>& missing)
{
    CellTables cell;
    cell.name = name;
    cell.inputs = split.at("inputs").get<std::vector<std::string>>();
    cell.functions = split.at("functions").get<std::map<std::string, std::string>>();
    std::vector<double> slews = split.at("slews").get<std::vector<double>>(), loads = split.at("loads").get<std::vector<double>>();
    double vdd = split.at("vdd").get<double>();
    if (!split.at("failed").get<std::string>().empty())
        throw Error(name + " split " + split.at("split").get<std::string>() + " failed: " + split.at("failed").get<std::string>());

    std::map<std::string, std::vector<double>> rise_charge, fall_charge;
    std::set<std::string> rise_lost, fall_lost;
    std::map<std::pair<std::string, std::string>, std::set<std::string>> senses;
    std::map<std::tuple<std::string, std::string, bool>, ArcTables> arcs;
    std::map<std::tuple<std::string, std::string, bool>, std::string> broken;
    for (const auto& event : split.at("events")) {
        std::string input = event.at("input"), output = event.at("output");
        bool input_rise = event.at("input_rise"), output_rise = event.at("output_rise");
        senses[{input, output}].insert(input_rise == output_rise ? "positive_unate" : "negative_unate");
        auto key = std::make_tuple(input, output, output_rise);
        if (event.at("charge").is_null())
            (input_rise ? rise_lost : fall_lost).insert(input);
        else
            (input_rise ? rise_charge : fall_charge)[input].push_back(std::fabs(event.at("charge").get<double>()));
        if (!event.at("missing").empty()) {
            broken[key] = event.at("missing")[0].get<std::string>() + (event.at("missing").size() > 1 ? " and " + std::to_string(event.at("missing").size() - 1) + " more" : "");
            continue;
        }
        if (event.at("charge").is_null())
            throw Error(name + ": no input charge measured for " + event.at("id").get<std::string>());
        StateTable state;
        state.side_state = event.at("side");
        state.sense = input_rise == output_rise ? "positive_unate" : "negative_unate";
        for (Table* table : {&state.delay, &state.transition}) {
            table->slews = slews;
            table->loads = loads;
            table->values.resize(slews.size(), loads.size());
        }
        for (size_t s = 0; s < slews.size(); ++s)
            for (size_t l = 0; l < loads.size(); ++l) {
                state.delay.values(s, l) = event.at("delay")[s][l].get<double>();
                state.transition.values(s, l) = event.at("transition")[s][l].get<double>();
            }
        auto& arc = arcs[key];
        arc.input = input;
        arc.output = output;
        arc.output_rise = output_rise;
        arc.states.push_back(state);
    }
    for (const auto& [key, reason] : broken) {
        missing.push_back(name + " " + std::get<0>(key) + " to " + std::get<1>(key) + " " + (std::get<2>(key) ? "rise" : "fall") + ": " + reason);
        arcs.erase(key);
    }
    for (auto& [key, arc] : arcs) {
        const auto& found = senses[{arc.input, arc.output}];
        arc.sense = found.size() == 1 ? *found.begin() : "non_unate";
        cell.arcs.push_back(arc);
    }
    for (const auto& input : cell.inputs) {
        if (rise_charge[input].empty() || fall_charge[input].empty() || rise_lost.count(input) || fall_lost.count(input)) {
            missing.push_back(name + " " + input + ": no capacitance, since its charge point failed");
            continue;
        }
        double rise = 0, fall = 0;
        for (double q : rise_charge[input])
            rise += q / vdd / rise_charge[input].size();
        for (double q : fall_charge[input])
            fall += q / vdd / fall_charge[input].size();
        cell.capacitance[input] = {rise, fall};
    }
    return cell;
}

}
