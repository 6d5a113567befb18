#include "skew_model.hpp"
#include "interpolation.hpp"
#include "kit.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <iostream>
#include <set>

namespace ecmis {

using json = nlohmann::json;

namespace {

std::string side_text(const std::map<std::string, bool>& side)
{
    std::string text;
    for (const auto& [pin, level] : side)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text;
}

json end_json(const AxisEnd& end)
{
    return {{"positive", end.positive},
            {"load_ff", end.load},
            {"skew_ps", end.skew},
            {"causing", end.causing},
            {"doublings", end.doublings},
            {"pair_delay_ps", end.pair_delay},
            {"single_delay_ps", end.single_delay},
            {"pair_transition_ps", end.pair_transition},
            {"single_transition_ps", end.single_transition},
            {"converged", end.converged}};
}

json table_json_of(const SkewTable& table)
{
    const Pair& pair = table.pair;
    json ends = json::array();
    for (const auto& end : table.ends)
        ends.push_back(end_json(end));
    return {{"name", pair.name()},
            {"first", pair.first},
            {"second", pair.second},
            {"input_rise", pair.input_rise},
            {"output", pair.output},
            {"output_rise", pair.output_rise},
            {"side", side_text(pair.side)},
            {"causing", {{"negative", pair.causing_negative}, {"positive", pair.causing_positive}}},
            {"relative_skews", table.fit.slews},
            {"loads_ff", table.fit.loads},
            {"delay", quantity_json(table.fit.delay)},
            {"transition", quantity_json(table.fit.transition)},
            {"ends", ends},
            {"nominal", {{"relative_skews", table.skews}, {"loads_ff", table.loads}, {"delay", ecmis::table_json(table.delay)},
                         {"transition", ecmis::table_json(table.transition)}}},
            {"scale", {{"loads_ff", table.scale.loads}, {"negative_ps", table.scale.negative}, {"positive_ps", table.scale.positive}}}};
}

double finite(const json& value, const std::string& where, const std::string& what)
{
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw Error(where + ": " + what + " is not a finite number");
    return value.get<double>();
}

std::vector<double> read_axis(const json& values, const std::string& where, const std::string& what)
{
    std::vector<double> axis;
    for (const auto& value : values)
        axis.push_back(finite(value, where, what));
    if (axis.size() < 2)
        throw Error(where + ": the " + what + " have fewer than two points");
    for (size_t k = 0; k + 1 < axis.size(); ++k)
        if (!(axis[k] < axis[k + 1]))
            throw Error(where + ": the " + what + " do not increase");
    return axis;
}

void check_input(const Pair& pair, const std::string& input, const std::string& what, const std::string& where)
{
    if (input != pair.first && input != pair.second)
        throw Error(where + ": pair table " + pair.name() + " gives " + input + " as " + what + ", which is neither " + pair.first + " nor " +
                    pair.second);
}

Pair read_pair(const json& data, const std::string& where)
{
    Pair pair;
    pair.first = data.at("first");
    pair.second = data.at("second");
    pair.input_rise = data.at("input_rise");
    pair.output = data.at("output");
    pair.output_rise = data.at("output_rise");
    pair.side = side_levels(data.at("side").get<std::string>());
    pair.causing_negative = data.at("causing").at("negative");
    pair.causing_positive = data.at("causing").at("positive");
    std::string name = data.at("name");
    if (pair.first.empty() || pair.first == pair.second || pair.side.count(pair.first) || pair.side.count(pair.second))
        throw Error(where + ": pair table " + name + " does not name two inputs apart from its side state");
    if (name != pair.name())
        throw Error(where + ": pair table " + name + " holds the fields of " + pair.name());
    check_input(pair, pair.causing_negative, "the causing input at negative skew", where);
    check_input(pair, pair.causing_positive, "the causing input at positive skew", where);
    return pair;
}

AxisEnd read_end(const json& data, const Pair& pair, const std::string& where)
{
    AxisEnd end;
    std::string what = "an end of pair table " + pair.name();
    end.positive = data.at("positive");
    end.load = finite(data.at("load_ff"), where, what + ": its load");
    end.skew = finite(data.at("skew_ps"), where, what + ": its skew");
    end.causing = data.at("causing");
    end.doublings = data.at("doublings");
    end.pair_delay = finite(data.at("pair_delay_ps"), where, what + ": its pair delay");
    end.single_delay = finite(data.at("single_delay_ps"), where, what + ": its single-input delay");
    end.pair_transition = finite(data.at("pair_transition_ps"), where, what + ": its pair transition");
    end.single_transition = finite(data.at("single_transition_ps"), where, what + ": its single-input transition");
    end.converged = data.at("converged");
    check_input(pair, end.causing, "the causing input of an end", where);
    return end;
}

SkewTable read_table(const json& data, const std::vector<DeviceGroup>& devices, double drawn_length, const std::string& where)
{
    SkewTable table;
    table.pair = read_pair(data, where);
    const Pair& pair = table.pair;
    auto skews = read_axis(data.at("relative_skews"), where, "relative skews of pair table " + pair.name());
    auto loads = read_axis(data.at("loads_ff"), where, "loads of pair table " + pair.name());
    table.fit = {pair.causing_positive, pair.output, pair.output_rise, side_text(pair.side), skews, loads, {}, {}, drawn_length, {}};
    for (const auto& device : devices)
        table.fit.groups[device.device] = device.group;
    table.fit.delay = read_quantity(data.at("delay"), devices, skews.size(), loads.size(), drawn_length, where);
    table.fit.transition = read_quantity(data.at("transition"), devices, skews.size(), loads.size(), drawn_length, where);
    for (const auto& end : data.at("ends"))
        table.ends.push_back(read_end(end, pair, where));
    const json& nominal = data.at("nominal");
    table.skews = read_axis(nominal.at("relative_skews"), where, "refined skews of pair table " + pair.name());
    table.loads = read_axis(nominal.at("loads_ff"), where, "refined loads of pair table " + pair.name());
    table.delay = table_from_json(nominal.at("delay"), table.skews.size(), table.loads.size(), where);
    table.transition = table_from_json(nominal.at("transition"), table.skews.size(), table.loads.size(), where);
    if (table.skews.front() != skews.front() || table.skews.back() != skews.back() || table.loads.front() != loads.front() ||
        table.loads.back() != loads.back())
        throw Error(where + ": pair table " + pair.name() + " has refined axes that do not span its change axes");
    const json& scale = data.at("scale");
    table.scale = {read_axis(scale.at("loads_ff"), where, "scale loads of pair table " + pair.name()),
                   scale.at("negative_ps").get<std::vector<double>>(), scale.at("positive_ps").get<std::vector<double>>()};
    for (const auto* scales : {&table.scale.negative, &table.scale.positive})
        for (double value : *scales)
            if (!std::isfinite(value) || value <= 0)
                throw Error(where + ": pair table " + pair.name() + " has a skew scale that is not a positive number");
    if (table.scale.loads.front() > loads.front() || table.scale.loads.back() < loads.back())
        throw Error(where + ": pair table " + pair.name() + " has a skew scale that does not span its loads");
    table.scale.at(loads.front(), false);
    return table;
}

SkewModel read_model_data(const json& data, const std::string& where)
{
    SkewModel model;
    model.kit = data.at("kit");
    model.cell = data.at("cell");
    model.corner = data.at("corner");
    model.drawn_length = finite(data.at("drawn_length_nm"), where, "the drawn length");
    model.slew = finite(data.at("slew_ps"), where, "the slew");
    for (const auto& device : data.at("devices"))
        model.devices.push_back({device.at("device"), device.at("type").get<std::string>().at(0), device.at("gate"), device.at("group")});
    if (model.devices.empty())
        throw Error(where + ": the model holds no device");
    std::set<std::string> names;
    for (const auto& table : data.at("tables")) {
        model.tables.push_back(read_table(table, model.devices, model.drawn_length, where));
        if (!names.insert(model.tables.back().name()).second)
            throw Error(where + ": pair table " + model.tables.back().name() + " is given twice");
    }
    for (const auto& left : data.at("left_out"))
        model.left_out.push_back({left.at("pair"), left.at("reason")});
    return model;
}

}

const Eigen::MatrixXd& SkewTable::nominal(bool transition_table) const
{
    return transition_table ? transition : delay;
}

std::string SkewTable::name() const
{
    return pair.name();
}

const SkewTable& SkewModel::table(const std::string& table_name) const
{
    for (const auto& found : tables)
        if (found.name() == table_name)
            return found;
    throw Error("the skew model of " + cell + " at " + corner + " has no pair table " + table_name);
}

ArcFit fit_table(const PairSweep& sweep, const PairTable& table)
{
    check_pair_table(sweep, table);
    const Pair& pair = table.pair;
    ArcFit fit{pair.causing_positive, pair.output, pair.output_rise, side_text(pair.side), table.skews, table.loads, {}, {},
               sweep.drawn_length, {}};
    for (const auto& device : sweep.devices)
        fit.groups[device.device] = device.group;
    try {
        fit.delay = fit_quantity(sweep.drawn_length, sweep.devices, sweep.splits, table.delay);
        fit.transition = fit_quantity(sweep.drawn_length, sweep.devices, sweep.splits, table.transition);
    } catch (const Error& error) {
        throw Error(sweep.cell + " pair table " + pair.name() + ": " + error.what());
    }
    return fit;
}

SkewModel fit_pairs(const PairSweep& sweep)
{
    SkewModel model{sweep.kit, sweep.cell, sweep.corner, sweep.drawn_length, sweep.slew, sweep.devices, {}, sweep.left_out};
    std::set<std::string> left_out;
    for (const auto& left : sweep.left_out)
        left_out.insert(left.pair);
    for (const auto& table : sweep.tables) {
        if (left_out.count(table.pair.name()))
            continue;
        for (const auto& end : table.ends)
            if (!end.converged)
                throw Error(sweep.cell + ": pair table " + table.pair.name() + " has an end that did not converge, and the sweep does not leave it out");
        model.tables.push_back({table.pair, fit_table(sweep, table), table.ends, table.nominal_skews, table.nominal_loads,
                                table.nominal_delay, table.nominal_transition, table.scale});
    }
    return model;
}

double model_value(const SkewTable& table, bool transition, const std::map<std::string, double>& moves, double skew, double load)
{
    const ArcFit& fit = table.fit;
    try {
        double relative = table.scale.relative(skew, load);
        // a skew made from an axis end comes back a rounding away from it
        const auto& axis = table.fit.slews;
        double slack = 1e-9 * (axis.back() - axis.front());
        for (double end : {axis.front(), axis.back()})
            if (std::fabs(relative - end) <= slack)
                relative = end;
        double nominal = bilinear(table.skews, table.loads, table.nominal(transition), relative, load);
        return moves.empty() ? nominal : nominal + predicted_change(fit, transition, moves, relative, load);
    } catch (const Error& error) {
        throw Error("pair table " + table.name() + ": " + error.what());
    }
}

std::string skew_model_json(const SkewModel& model)
{
    json devices = json::array(), tables = json::array(), left_out = json::array();
    for (const auto& device : model.devices)
        devices.push_back({{"device", device.device}, {"type", std::string(1, device.type)}, {"gate", device.gate}, {"group", device.group}});
    for (const auto& table : model.tables)
        tables.push_back(table_json_of(table));
    for (const auto& left : model.left_out)
        left_out.push_back({{"pair", left.pair}, {"reason", left.reason}});
    json data = {{"generator", "ecmis skew, from the pair sweep build/pairs/KIT/CORNER/CELL.json"},
                 {"kit", model.kit}, {"cell", model.cell}, {"corner", model.corner},
                 {"units", {{"relative_skews", "skew over the table's scale"}, {"skew", "ps"}, {"load", "fF"}, {"delay", "ps"}, {"transition", "ps"}, {"length", "nm"}, {"sensitivity", "ps/nm"},
                            {"changes", "ps"}, {"slope", "ps/nm"}, {"interaction", "ps/nm^2"}, {"residual", "ps"}}},
                 {"skew", "t50(second) - t50(first); the delay is taken from causing.negative where skew < 0 and from causing.positive "
                          "where skew >= 0, and is added to that input's arrival"},
                 {"value", "nominal + the fitted change, both bilinear in relative skew and load and never extrapolated: the sum over the "
                           "moved devices of each device's response R(dL), monotone piecewise cubic on each side through the origin and its "
                           "own runs at steps_percent of the drawn length, plus A x^2 + B y^2 + C x y of the group moves for a move of whole "
                           "groups; dL, x and y in nm"},
                 {"relative_skew", "skew / scale, the scale interpolated linearly in load from scale.negative_ps where skew < 0 and "
                                   "from scale.positive_ps where skew >= 0"},
                 {"drawn_length_nm", model.drawn_length}, {"slew_ps", model.slew}, {"devices", devices}, {"tables", tables},
                 {"left_out", left_out}};
    return data.dump(1) + "\n";
}

SkewModel read_skew_model(const fs::path& file)
{
    std::string where = file.string();
    if (!fs::exists(file))
        throw Error(where + ": no skew model was written");
    try {
        return read_model_data(json::parse(read_text(file)), where);
    } catch (const Error& error) {
        if (starts_with(error.what(), where))
            throw;
        throw Error(where + ": " + error.what());
    } catch (const std::exception& error) {
        throw Error(where + ": garbled skew model (" + error.what() + ")");
    }
}

fs::path candidate_model_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell)
{
    return build / "pairs" / kit / corner / (cell + ".model.json");
}

fs::path skew_model_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell)
{
    return build / "skew" / kit / corner / (cell + ".json");
}

int command_skew(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis skew KIT CELL CORNER [--build DIR]");
    std::string cell = load_kit(words.kit).cell(words.cell).short_name;
    SkewModel model = fit_pairs(read_pair_sweep(pair_sweep_file(words.build, words.kit, words.corner, cell)));
    fs::path file = candidate_model_file(words.build, words.kit, words.corner, cell);
    write_text(file, skew_model_json(model));
    std::cout << words.kit << " " << model.cell << " " << words.corner << " skew model: " << model.tables.size() << " pair tables, "
              << model.left_out.size() << " left out, " << file.string() << "\n";
    return 0;
}

}
