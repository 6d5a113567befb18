#include "fits.hpp"
#include "interpolation.hpp"
#include "kit.hpp"
#include "response.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <iostream>

namespace ecmis {

using json = nlohmann::json;

namespace {

const char* const interaction_terms[] = {"a_longer", "a_shorter", "b_longer", "b_shorter", "c"};

Eigen::MatrixXd& term(InteractionFit& fit, size_t k)
{
    Eigen::MatrixXd* terms[] = {&fit.a_longer, &fit.a_shorter, &fit.b_longer, &fit.b_shorter, &fit.c};
    return *terms[k];
}

const Eigen::MatrixXd& term(const InteractionFit& fit, size_t k)
{
    return term(const_cast<InteractionFit&>(fit), k);
}

Response response_at(const std::vector<double>& steps, double drawn_length, const std::vector<double>& changes)
{
    std::vector<double> moves;
    for (double step : steps)
        moves.push_back(step / 100 * drawn_length);
    return Response(moves, changes);
}

// the device's runs at one table point, or interpolated between points
std::vector<double> changes_at(const DeviceFit& device, long s, long l)
{
    std::vector<double> changes;
    for (const auto& table : device.changes)
        changes.push_back(table(s, l));
    return changes;
}

std::vector<double> changes_at(const DeviceFit& device, const ArcFit& arc, double slew, double load)
{
    std::vector<double> changes;
    for (const auto& table : device.changes)
        changes.push_back(bilinear(arc.slews, arc.loads, table, slew, load));
    return changes;
}

double step_percent(double move, double drawn_length)
{
    return std::round(move / drawn_length * 100 * 1e6) / 1e6;
}

// a device's own runs among the tables, by step
std::map<double, Eigen::MatrixXd> own_runs(const std::string& device, double drawn_length, const std::vector<SweepSplit>& splits,
                                           const std::map<std::string, Eigen::MatrixXd>& tables)
{
    std::map<double, Eigen::MatrixXd> runs;
    const Eigen::MatrixXd& nominal = tables.at("nominal");
    for (const auto& split : splits)
        if (split.moves.size() == 1 && split.moves.begin()->first == device && tables.count(split.name))
            runs[step_percent(split.moves.begin()->second, drawn_length)] = tables.at(split.name) - nominal;
    return runs;
}

std::map<std::string, int> group_map(const std::vector<DeviceGroup>& devices)
{
    std::map<std::string, int> groups;
    for (const auto& device : devices)
        groups[device.device] = device.group;
    return groups;
}

struct GroupTable {
    double x = 0, y = 0;
    std::map<std::string, double> moves;
    Eigen::MatrixXd change;
};

std::vector<GroupTable> group_tables(const std::vector<DeviceGroup>& devices, const std::vector<SweepSplit>& splits,
                                     const std::map<std::string, Eigen::MatrixXd>& tables)
{
    auto groups = group_map(devices);
    std::vector<GroupTable> found;
    for (const auto& split : splits) {
        if (split.moves.size() < 2 || !tables.count(split.name))
            continue;
        GroupTable table;
        if (!group_moves(split.moves, groups, table.x, table.y))
            throw Error("split " + split.name + " moves several devices but not whole groups, so it has no place in the fit");
        table.moves = split.moves;
        table.change = tables.at(split.name) - tables.at("nominal");
        found.push_back(table);
    }
    return found;
}

void fit_interactions(QuantityFit& fit, double drawn_length, const std::vector<GroupTable>& runs)
{
    long slews = fit.nominal.rows(), loads = fit.nominal.cols();
    for (size_t k = 0; k < 5; ++k)
        term(fit.interaction, k) = Eigen::MatrixXd::Zero(slews, loads);
    fit.residual = Eigen::MatrixXd::Zero(slews, loads);
    for (long s = 0; s < slews; ++s)
        for (long l = 0; l < loads; ++l) {
            std::map<std::string, Response> responses;
            for (const auto& [name, device] : fit.devices)
                responses.emplace(name, response_at(device.steps, drawn_length, changes_at(device, s, l)));
            std::vector<GroupRun> residuals;
            for (const auto& run : runs) {
                double own = 0;
                for (const auto& [device, move] : run.moves)
                    own += responses.at(device).at(move);
                residuals.push_back({run.x, run.y, run.change(s, l) - own});
            }
            Interaction terms = fit_interaction(residuals, fit.residual(s, l));
            double values[] = {terms.a_longer, terms.a_shorter, terms.b_longer, terms.b_shorter, terms.c};
            for (size_t k = 0; k < 5; ++k)
                term(fit.interaction, k)(s, l) = values[k];
        }
}

json device_json(const DeviceFit& device)
{
    json changes = json::array();
    for (const auto& table : device.changes)
        changes.push_back(table_json(table));
    return {{"steps_percent", device.steps}, {"changes", changes}, {"screened_out", device.screened_out},
            {"sensitivity", table_json(device.sensitivity)}, {"slope_longer", table_json(device.slope_longer)},
            {"slope_shorter", table_json(device.slope_shorter)}};
}

bool same_table(const Eigen::MatrixXd& read, const Eigen::MatrixXd& made)
{
    double scale = std::max(1.0, made.cwiseAbs().maxCoeff());
    return (read - made).cwiseAbs().maxCoeff() <= 1e-9 * scale;
}

DeviceFit read_device(const json& data, size_t slews, size_t loads, double drawn_length, const std::string& name, const std::string& where)
{
    std::vector<double> steps = data.at("steps_percent").get<std::vector<double>>();
    std::vector<Eigen::MatrixXd> changes;
    for (const auto& table : data.at("changes"))
        changes.push_back(table_from_json(table, slews, loads, where));
    if (changes.size() != steps.size())
        throw Error(where + ": device " + name + " has " + std::to_string(changes.size()) + " change tables for " +
                    std::to_string(steps.size()) + " steps");
    bool screened = data.at("screened_out").get<bool>();
    if (screened != (steps == std::vector<double>{-6, 6}) || (!screened && steps != device_steps()))
        throw Error(where + ": device " + name + " has steps that are neither every step nor the screening's +-6%");
    DeviceFit device = device_from_runs(steps, changes, drawn_length, screened);
    const char* keys[] = {"sensitivity", "slope_longer", "slope_shorter"};
    const Eigen::MatrixXd* made[] = {&device.sensitivity, &device.slope_longer, &device.slope_shorter};
    for (size_t k = 0; k < 3; ++k)
        if (!same_table(table_from_json(data.at(keys[k]), slews, loads, where), *made[k]))
            throw Error(where + ": the " + keys[k] + " of device " + name + " is not the one of its runs");
    return device;
}

ArcFit read_arc(const json& arc, const Fit& fit, const std::string& where)
{
    ArcFit read;
    read.input = arc.at("input");
    read.output = arc.at("output");
    read.output_rise = arc.at("output_rise");
    read.side = arc.at("side");
    read.slews = arc.at("slews_ps").get<std::vector<double>>();
    read.loads = arc.at("loads_ff").get<std::vector<double>>();
    read.drawn_length = fit.drawn_length;
    read.groups = group_map(fit.devices);
    if (read.slews.size() < 2 || read.loads.size() < 2)
        throw Error(where + ": arc " + read.name() + " has fewer than two points on an axis");
    read.delay = read_quantity(arc.at("delay"), fit.devices, read.slews.size(), read.loads.size(), fit.drawn_length, where);
    read.transition = read_quantity(arc.at("transition"), fit.devices, read.slews.size(), read.loads.size(), fit.drawn_length, where);
    return read;
}


size_t grid_index(const std::vector<double>& axis, double value, const std::string& where)
{
    double slack = 1e-9 * std::max(1.0, std::fabs(axis.back() - axis.front()));
    for (size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis[k] - value) <= slack)
            return k;
    throw Error(where + ": a screening point lies off the arc's grid");
}

// a screened-out device's +-6% table: each grid point takes the change at its nearest screening point
Eigen::MatrixXd filled(const ArcSweep& arc, bool transition, const std::string& split)
{
    const Screening& screening = arc.screening;
    const auto& values = transition ? screening.transition : screening.delay;
    const auto& nominal = transition ? arc.transition.at("nominal") : arc.delay.at("nominal");
    if (!values.count(split) || !values.count("nominal") || values.at(split).size() != screening.points.size() ||
        values.at("nominal").size() != screening.points.size() || screening.points.empty())
        throw Error("arc " + arc.name() + ": the screening has no run of " + split + " at every screening point");
    std::vector<std::pair<double, double>> places;
    for (const auto& [slew, load] : screening.points)
        places.push_back({double(grid_index(arc.slews, slew, arc.name())) / double(arc.slews.size() - 1),
                          double(grid_index(arc.loads, load, arc.name())) / double(arc.loads.size() - 1)});
    Eigen::MatrixXd table = nominal;
    for (long s = 0; s < nominal.rows(); ++s)
        for (long l = 0; l < nominal.cols(); ++l) {
            double u = double(s) / double(nominal.rows() - 1), v = double(l) / double(nominal.cols() - 1);
            size_t nearest = 0;
            for (size_t k = 1; k < places.size(); ++k)
                if (std::hypot(places[k].first - u, places[k].second - v) <
                    std::hypot(places[nearest].first - u, places[nearest].second - v))
                    nearest = k;
            table(s, l) += values.at(split).at(nearest) - values.at("nominal").at(nearest);
        }
    return table;
}
}

double sensitivity_step(double drawn_length)
{
    return 0.01 * drawn_length;
}

Interaction InteractionFit::at(double slew, double load, const std::vector<double>& slews, const std::vector<double>& loads) const
{
    double values[5];
    for (size_t k = 0; k < 5; ++k)
        values[k] = bilinear(slews, loads, term(*this, k), slew, load);
    return {values[0], values[1], values[2], values[3], values[4]};
}

DeviceFit device_from_runs(const std::vector<double>& steps, const std::vector<Eigen::MatrixXd>& changes, double drawn_length,
                           bool screened_out)
{
    if (steps.empty() || changes.size() != steps.size() || !std::is_sorted(steps.begin(), steps.end()))
        throw Error("a device's runs need ascending steps, one change table each");
    long slews = changes[0].rows(), loads = changes[0].cols();
    DeviceFit device{steps, changes, screened_out, Eigen::MatrixXd(slews, loads), Eigen::MatrixXd(slews, loads),
                     Eigen::MatrixXd(slews, loads)};
    double step = sensitivity_step(drawn_length);
    for (long s = 0; s < slews; ++s)
        for (long l = 0; l < loads; ++l) {
            Response response = response_at(steps, drawn_length, changes_at(device, s, l));
            double longer = response.at(step), shorter = response.at(-step);
            device.sensitivity(s, l) = (longer - shorter) / (2 * step);
            device.slope_longer(s, l) = longer / step;
            device.slope_shorter(s, l) = -shorter / step;
        }
    return device;
}

QuantityFit fit_quantity(double drawn_length, const std::vector<DeviceGroup>& devices, const std::vector<SweepSplit>& splits,
                         const std::map<std::string, Eigen::MatrixXd>& tables)
{
    if (!tables.count("nominal"))
        throw Error("a fit needs the nominal table");
    QuantityFit fit;
    fit.nominal = tables.at("nominal");
    for (const auto& device : devices) {
        auto runs = own_runs(device.device, drawn_length, splits, tables);
        std::vector<double> steps;
        std::vector<Eigen::MatrixXd> changes;
        for (const auto& [step, change] : runs) {
            steps.push_back(step);
            changes.push_back(change);
        }
        if (runs.empty() || steps.front() >= 0 || steps.back() <= 0)
            throw Error("device " + device.device + " has no own run on one side of its drawn length");
        bool screened = steps == std::vector<double>{-6, 6};
        if (!screened && steps != device_steps())
            throw Error("device " + device.device + " has runs at some steps but not at all of -6, -4, -2, -1, +1, +2, +4 and +6%");
        fit.devices[device.device] = device_from_runs(steps, changes, drawn_length, screened);
    }
    fit_interactions(fit, drawn_length, group_tables(devices, splits, tables));
    return fit;
}

fs::path fit_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell)
{
    return build / "fit" / kit / corner / (cell + ".json");
}

std::string ArcFit::name() const
{
    return input + "-" + output + "/" + (output_rise ? "rise" : "fall");
}

const QuantityFit& ArcFit::quantity(bool transition_table) const
{
    return transition_table ? transition : delay;
}

const ArcFit& Fit::arc(const std::string& arc_name) const
{
    for (const auto& found : arcs)
        if (found.name() == arc_name)
            return found;
    throw Error("the fit of " + cell + " at " + corner + " has no arc " + arc_name);
}

const DeviceFit& device_fit(const ArcFit& arc, bool transition, const std::string& device)
{
    const auto& devices = arc.quantity(transition).devices;
    auto found = devices.find(device);
    if (found == devices.end())
        throw Error("arc " + arc.name() + " has no sensitivity to device " + device);
    return found->second;
}

double sensitivity(const ArcFit& arc, bool transition, const std::string& device, double slew, double load)
{
    return bilinear(arc.slews, arc.loads, device_fit(arc, transition, device).sensitivity, slew, load);
}

double device_change(const ArcFit& arc, bool transition, const std::string& device, double move, double slew, double load)
{
    const DeviceFit& fitted = device_fit(arc, transition, device);
    if (!(arc.drawn_length > 0))
        throw Error("arc " + arc.name() + " has no drawn length, so its steps have no length");
    return response_at(fitted.steps, arc.drawn_length, changes_at(fitted, arc, slew, load)).at(move);
}

double side_slope(const ArcFit& arc, bool transition, const std::string& device, double move, double slew, double load)
{
    if (move == 0)
        throw Error("a side slope needs a move off the drawn length");
    return device_change(arc, transition, device, move, slew, load) / move;
}

bool group_moves(const std::map<std::string, double>& moves, const std::map<std::string, int>& groups, double& x, double& y)
{
    if (moves.size() != groups.size() || groups.empty())
        return false;
    bool seen[2] = {false, false};
    double group_move[2] = {0, 0};
    for (const auto& [device, group] : groups) {
        auto found = moves.find(device);
        if (found == moves.end() || (group != 1 && group != 2))
            return false;
        size_t k = size_t(group - 1);
        if (seen[k] && std::fabs(group_move[k] - found->second) > 1e-9)
            return false;
        seen[k] = true;
        group_move[k] = found->second;
    }
    x = group_move[0];
    y = group_move[1];
    return true;
}

double predicted_change(const ArcFit& arc, bool transition, const std::map<std::string, double>& moves, double slew, double load)
{
    double change = 0;
    size_t moved = 0;
    for (const auto& [device, move] : moves)
        if (move != 0) {
            change += device_change(arc, transition, device, move, slew, load);
            ++moved;
        }
    if (moved <= 1)
        return change;
    double x = 0, y = 0;
    if (!group_moves(moves, arc.groups, x, y))
        throw Error("arc " + arc.name() + ": a move of several devices that is not a move of whole groups has no fitted interaction");
    return change + arc.quantity(transition).interaction.at(slew, load, arc.slews, arc.loads).value(x, y);
}

json quantity_json(const QuantityFit& fit)
{
    json devices = json::object(), interaction = json::object();
    for (const auto& [name, device] : fit.devices)
        devices[name] = device_json(device);
    for (size_t k = 0; k < 5; ++k)
        interaction[interaction_terms[k]] = table_json(term(fit.interaction, k));
    return {{"nominal", table_json(fit.nominal)}, {"devices", devices}, {"interaction", interaction}, {"residual", table_json(fit.residual)}};
}

QuantityFit read_quantity(const json& data, const std::vector<DeviceGroup>& devices, size_t slews, size_t loads, double drawn_length,
                          const std::string& where)
{
    QuantityFit fit;
    fit.nominal = table_from_json(data.at("nominal"), slews, loads, where);
    fit.residual = table_from_json(data.at("residual"), slews, loads, where);
    for (size_t k = 0; k < 5; ++k)
        term(fit.interaction, k) = table_from_json(data.at("interaction").at(interaction_terms[k]), slews, loads, where);
    auto groups = group_map(devices);
    for (const auto& [device, table] : data.at("devices").items())
        if (!groups.count(device))
            throw Error(where + ": the fit names device " + device + ", which its device list does not hold");
    for (const auto& device : devices) {
        if (!data.at("devices").contains(device.device))
            throw Error(where + ": the fit has no runs of device " + device.device);
        fit.devices[device.device] = read_device(data.at("devices").at(device.device), slews, loads, drawn_length, device.device, where);
    }
    return fit;
}

ArcFit fit_arc(const Sweep& sweep, const ArcSweep& arc)
{
    auto delay = arc.delay, transition = arc.transition;
    for (const auto& device : sweep.devices) {
        if (std::find(arc.stepped.begin(), arc.stepped.end(), device.device) != arc.stepped.end())
            continue;
        for (const auto& split : device_splits(device, sweep.drawn_length))
            if (std::fabs(std::fabs(step_percent(split.moves.begin()->second, sweep.drawn_length)) - 6) < 1e-9) {
                delay[split.name] = filled(arc, false, split.name);
                transition[split.name] = filled(arc, true, split.name);
            }
    }
    ArcFit fitted{arc.input, arc.output, arc.output_rise, arc.side, arc.slews, arc.loads, {}, {}, sweep.drawn_length,
                  group_map(sweep.devices)};
    try {
        fitted.delay = fit_quantity(sweep.drawn_length, sweep.devices, sweep.splits, delay);
        fitted.transition = fit_quantity(sweep.drawn_length, sweep.devices, sweep.splits, transition);
    } catch (const Error& error) {
        throw Error(sweep.cell + " " + arc.name() + ": " + error.what());
    }
    return fitted;
}

Fit fit_sweep(const Sweep& sweep)
{
    Fit fit{sweep.kit, sweep.cell, sweep.corner, sweep.drawn_length, sweep.devices, {}};
    for (const auto& arc : sweep.arcs)
        fit.arcs.push_back(fit_arc(sweep, arc));
    return fit;
}

std::string fit_json(const Fit& fit)
{
    json devices = json::array(), arcs = json::array();
    for (const auto& device : fit.devices)
        devices.push_back({{"device", device.device}, {"type", std::string(1, device.type)}, {"gate", device.gate}, {"group", device.group}});
    for (const auto& arc : fit.arcs)
        arcs.push_back({{"input", arc.input}, {"output", arc.output}, {"output_rise", arc.output_rise}, {"side", arc.side},
                        {"slews_ps", arc.slews}, {"loads_ff", arc.loads}, {"delay", quantity_json(arc.delay)},
                        {"transition", quantity_json(arc.transition)}});
    json data = {{"generator", "ecmis fit, from the per-transistor sweep"}, {"kit", fit.kit}, {"cell", fit.cell}, {"corner", fit.corner},
                 {"units", {{"slew", "ps"}, {"load", "fF"}, {"nominal", "ps"}, {"changes", "ps"}, {"sensitivity", "ps/nm"},
                            {"slope", "ps/nm"}, {"interaction", "ps/nm^2"}, {"residual", "ps"}, {"length", "nm"}}},
                 {"model", "change = sum over the moved devices of R(dL), each side of R a monotone piecewise cubic through the origin "
                           "and the device's own runs at steps_percent of the drawn length, plus for a move of whole groups "
                           "A x^2 + B y^2 + C x y of the group 1 and group 2 moves x and y in nm, A and B of the side of their own move"},
                 {"sensitivity", "(R(h) - R(-h)) / 2h at h = 1% of the drawn length, from two direct runs; slope_longer R(h) / h, "
                                 "slope_shorter -R(-h) / h"},
                 {"drawn_length_nm", fit.drawn_length}, {"devices", devices}, {"arcs", arcs}};
    return data.dump(1) + "\n";
}

Fit read_fit(const fs::path& file)
{
    std::string where = file.string();
    if (!fs::exists(file))
        throw Error(where + ": no fit was written");
    try {
        json data = json::parse(read_text(file));
        Fit fit{data.at("kit"), data.at("cell"), data.at("corner"), data.at("drawn_length_nm"), {}, {}};
        for (const auto& device : data.at("devices"))
            fit.devices.push_back({device.at("device"), device.at("type").get<std::string>().at(0), device.at("gate"), device.at("group")});
        if (fit.devices.empty() || data.at("arcs").empty())
            throw Error(where + ": the fit holds no device or no arc");
        for (const auto& arc : data.at("arcs"))
            fit.arcs.push_back(read_arc(arc, fit, where));
        return fit;
    } catch (const Error&) {
        throw;
    } catch (const std::exception& error) {
        throw Error(where + ": garbled fit (" + error.what() + ")");
    }
}

int command_fit(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis fit KIT CELL CORNER [--build DIR]");
    std::string cell = load_kit(words.kit).cell(words.cell).short_name;
    Sweep sweep = read_sweep(words.build / "sweep" / words.kit / words.corner / (cell + ".json"));
    Fit fit = fit_sweep(sweep);
    write_text(fit_file(words.build, words.kit, words.corner, cell), fit_json(fit));
    double worst = 0;
    size_t screened = 0, held = 0;
    for (const auto& arc : fit.arcs) {
        worst = std::max({worst, arc.delay.residual.maxCoeff(), arc.transition.residual.maxCoeff()});
        for (const auto& [name, device] : arc.delay.devices) {
            screened += device.screened_out;
            ++held;
        }
    }
    std::cout << words.kit << " " << fit.cell << " " << words.corner << " fit: " << fit.arcs.size() << " arcs, " << fit.devices.size()
              << " devices, " << screened << " of " << held << " arc devices screened out, largest rms interaction residual "
              << format_number(worst, 3) << " ps\n";
    return 0;
}

}
