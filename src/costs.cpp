#include "costs.hpp"
#include "checks.hpp"
#include "direct_change.hpp"
#include "fingers.hpp"
#include "groups.hpp"
#include "jobs.hpp"
#include "kit.hpp"

#include <cmath>
#include <iostream>
#include <set>
#include <sstream>

namespace ecmis {

namespace {

constexpr double cost_limit = 0.5;
// slide 15: one timing path over 1,300 colorings
constexpr double documents_correlation = 0.902;
constexpr const char* csv_header = "cell,coloring,arc,edge,side,stages,rule_cost,fitted_cost,rule,devices,kind,direct_ps,fit_change_ps";

// the input edge that moves the output the fit's way, read from the cell's function
Event fit_event(const ArcFit& arc, const std::map<std::string, std::string>& functions)
{
    auto found = functions.find(arc.output);
    if (found == functions.end())
        throw Error("arc " + arc.name() + ": the kit file gives no function of " + arc.output);
    Function function(found->second);
    auto levels = side_levels(arc.side);
    levels[arc.input] = true;
    bool high = function.evaluate(levels);
    levels[arc.input] = false;
    if (high == function.evaluate(levels))
        throw Error("arc " + arc.name() + " does not move its output in side state " + arc.side);
    Event event{arc.input, high == arc.output_rise, arc.output, arc.output_rise, side_levels(arc.side)};
    return event;
}

std::string stage_devices(const ArcRuleCost& rule)
{
    std::string text;
    for (const auto& stage : rule.stages) {
        if (!text.empty())
            text += "|";
        for (size_t k = 0; k < stage.devices.size(); ++k)
            text += (k ? " " : "") + stage.devices[k];
    }
    return text;
}

std::vector<std::string> csv_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::stringstream stream(line);
    for (std::string field; std::getline(stream, field, ',');)
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

}

bool cost_misses(double rule, double fitted)
{
    return rule * fitted < 0 || std::fabs(rule - fitted) > cost_limit;
}

double pearson(const std::vector<double>& first, const std::vector<double>& second)
{
    if (first.size() != second.size())
        throw Error("a correlation of " + std::to_string(first.size()) + " and " + std::to_string(second.size()) + " values");
    if (first.size() < 2)
        throw Error("a correlation needs two pairs at least");
    double n = double(first.size()), mean_first = 0, mean_second = 0;
    for (size_t k = 0; k < first.size(); ++k) {
        mean_first += first[k] / n;
        mean_second += second[k] / n;
    }
    double cross = 0, spread_first = 0, spread_second = 0;
    for (size_t k = 0; k < first.size(); ++k) {
        cross += (first[k] - mean_first) * (second[k] - mean_second);
        spread_first += (first[k] - mean_first) * (first[k] - mean_first);
        spread_second += (second[k] - mean_second) * (second[k] - mean_second);
    }
    if (spread_first <= 0 || spread_second <= 0)
        throw Error("a correlation of a constant series is not defined");
    return cross / std::sqrt(spread_first * spread_second);
}

double fitted_cost(const ArcFit& arc, const ArcRuleCost& rule, const std::map<std::string, int>& groups, bool c21)
{
    long slew = long(arc.slews.size() - 1) / 2, load = long(arc.loads.size() - 1) / 2;
    double total = 0;
    for (const auto& stage : rule.stages) {
        double weighted = 0, magnitude = 0;
        for (const auto& device : stage.devices) {
            auto group = groups.find(device);
            if (group == groups.end())
                throw Error("arc " + arc.name() + ": device " + device + " has no group");
            double a = device_fit(arc, false, device).sensitivity(slew, load);
            weighted += a * device_cost(group->second, c21);
            magnitude += std::fabs(a);
        }
        if (magnitude <= 0)
            throw Error("arc " + arc.name() + ": every device of the stage driving " + stage.output + " has a zero sensitivity");
        total += weighted / magnitude;
    }
    return total;
}

std::string cost_kind(const ArcRuleCost& rule, const std::map<std::string, int>& groups)
{
    for (const auto& stage : rule.stages) {
        std::set<int> seen;
        for (const auto& device : stage.devices) {
            auto group = groups.find(device);
            if (group == groups.end())
                throw Error("device " + device + " has no group");
            seen.insert(group->second);
        }
        if (seen.size() > 1)
            return "both_groups";
    }
    return "one_group";
}

std::vector<CostRow> cell_costs(const Subcircuit& netlist, const CostRails& rails, const std::map<std::string, int>& groups,
                                const Fit& fit, const std::map<std::string, std::string>& functions, const SplitRuns& runs)
{
    std::vector<CostRow> rows;
    auto owners = finger_owners(netlist);
    for (const auto& arc : fit.arcs) {
        Event event = fit_event(arc, functions);
        auto rule = rule_cost(netlist, rails, groups, event);
        // the fit moves the fingers of one device together, so a device weighs once by its own sensitivity
        ArcRuleCost by_device = rule;
        for (auto& stage : by_device.stages)
            stage.devices = owners_of(stage.devices, owners);
        double direct = direct_change(runs.longer, runs.shorter, event, arc), fit_change = fitted_direct_change(arc);
        for (bool c21 : {false, true}) {
            double sign = c21 ? -1 : 1;
            CostRow row{fit.cell, c21 ? "C21" : "C12", arc.input + "-" + arc.output, arc.output_rise ? "rise" : "fall", arc.side,
                        int(rule.stages.size()), sign * rule.cost + 0.0, fitted_cost(arc, by_device, groups, c21) + 0.0, rule.rule,
                        stage_devices(by_device), cost_kind(rule, groups), sign * direct + 0.0, sign * fit_change + 0.0};
            rows.push_back(row);
        }
    }
    return rows;
}

std::string costs_csv(const std::vector<CostRow>& rows)
{
    std::string text = std::string(csv_header) + "\n";
    for (const auto& row : rows)
        text += row.cell + "," + row.coloring + "," + row.arc + "," + row.edge + "," + row.side + "," + std::to_string(row.stages) + ","
                + format_number(row.rule, 6) + "," + format_number(row.fitted, 6) + "," + row.decided + "," + row.devices + "," + row.kind
                + "," + format_number(row.direct, 6) + "," + format_number(row.fit_change, 6) + "\n";
    return text;
}

std::vector<CostRow> read_costs(const fs::path& file)
{
    if (!fs::exists(file))
        throw Error(file.string() + ": no cost rows were written");
    std::stringstream stream(read_text(file));
    std::string line;
    if (!std::getline(stream, line) || line != csv_header)
        throw Error(file.string() + ": the first line is not the cost rows' header");
    std::vector<CostRow> rows;
    for (int number = 2; std::getline(stream, line); ++number) {
        auto fields = csv_fields(line);
        std::string where = file.string() + " line " + std::to_string(number);
        if (fields.size() != 13 || (fields[1] != "C12" && fields[1] != "C21") || (fields[3] != "rise" && fields[3] != "fall")
            || (fields[10] != "one_group" && fields[10] != "both_groups"))
            throw Error(where + ": not a cost row");
        try {
            rows.push_back({fields[0], fields[1], fields[2], fields[3], fields[4], std::stoi(fields[5]), spice_number(fields[6]),
                            spice_number(fields[7]), fields[8], fields[9], fields[10], spice_number(fields[11]), spice_number(fields[12])});
        } catch (const std::exception&) {
            throw Error(where + ": a number does not parse");
        }
    }
    if (rows.empty())
        throw Error(file.string() + ": no cost rows");
    return rows;
}

std::string correlation_text(const std::vector<double>& rule, const std::vector<double>& fitted)
{
    if (rule.size() != fitted.size())
        throw Error("a correlation of " + std::to_string(rule.size()) + " and " + std::to_string(fitted.size()) + " values");
    auto constant = [](const std::vector<double>& values) {
        return std::all_of(values.begin(), values.end(), [&](double value) { return value == values.front(); });
    };
    if (rule.size() < 3)
        return "undefined: fewer than three arcs";
    if (constant(rule))
        return "undefined: every rule cost is " + format_number(rule.front() + 0.0, 3);
    if (constant(fitted))
        return "undefined: every fitted cost is " + format_number(fitted.front() + 0.0, 3);
    return format_number(pearson(rule, fitted), 3);
}

namespace {

std::string correlation_of(const std::vector<const CostRow*>& rows)
{
    std::vector<double> rule, fitted;
    for (const auto* row : rows) {
        rule.push_back(row->rule);
        fitted.push_back(row->fitted);
    }
    return correlation_text(rule, fitted);
}

// each arc and side state once: the C12 rows, since C21's are the same negated
std::vector<const CostRow*> arcs_once(const std::vector<CostRow>& rows)
{
    std::vector<const CostRow*> once;
    for (const auto& row : rows)
        if (row.coloring == "C12")
            once.push_back(&row);
    return once;
}

// per class, the arcs that test the rule with their correlation, and the arcs of one group a stage apart
std::string class_lines(const std::vector<const CostRow*>& rows)
{
    std::vector<std::pair<std::string, std::vector<const CostRow*>>> classes = {
        {"all arcs", {}}, {"rise, one stage", {}}, {"fall, one stage", {}}, {"rise, several stages", {}}, {"fall, several stages", {}}};
    for (const auto* row : rows) {
        classes[0].second.push_back(row);
        classes[1 + (row->edge == "fall" ? 1 : 0) + (row->stages > 1 ? 2 : 0)].second.push_back(row);
    }
    std::string text;
    for (const auto& [name, members] : classes) {
        std::vector<const CostRow*> tested;
        size_t alike = 0, same_sign = 0;
        for (const auto* row : members) {
            bool one_group = row->kind == "one_group";
            alike += one_group;
            same_sign += one_group && row->rule * row->fitted > 0;
            if (!one_group)
                tested.push_back(row);
        }
        std::string label = name + ":";
        label.resize(24, ' ');
        text += "  " + label + std::to_string(tested.size()) + " testing the rule, correlation " + correlation_of(tested) + "; "
                + std::to_string(alike) + " of one group a stage, " + std::to_string(same_sign) + " of them of the rule's sign\n";
    }
    return text;
}

std::string signed_ps(double value)
{
    return (value > 0 ? "+" : "") + format_number(value + 0.0, 4) + " ps";
}

// each arc's direct change beside its costs, then the arcs whose direct change disagrees with the sign of the
// rule and of the fitted cost
std::string direct_lines(const std::vector<const CostRow*>& rows, const Kit& kit)
{
    std::string text, against_rule, against_fit;
    size_t signed_rules = 0;
    for (const auto* row : rows) {
        std::string name = kit.cell(row->cell).short_name + " " + row->arc + "/" + row->edge + " (" + row->side + ")";
        std::string costs = "rule " + format_number(row->rule, 3) + ", fitted " + format_number(row->fitted, 3) + ", direct "
                            + signed_ps(row->direct);
        text += "    " + name + ": " + costs + ", the fit's " + signed_ps(row->fit_change) + "\n";
        signed_rules += row->rule != 0;
        if (direct_disagrees(row->rule, row->direct))
            against_rule += "    " + name + ": " + costs + "\n";
        if (direct_disagrees(row->fitted, row->direct))
            against_fit += "    " + name + ": " + costs + "\n";
    }
    text += "  Arcs whose direct change disagrees with the rule's sign, of " + std::to_string(signed_rules)
            + " whose rule cost is not 0 (a rule cost of 0 has no sign):\n" + (against_rule.empty() ? "    none\n" : against_rule);
    text += "  Arcs whose direct change disagrees with the fitted cost's sign, of " + std::to_string(rows.size()) + ":\n";
    return text + (against_fit.empty() ? "    none\n" : against_fit);
}

// the DC sign runs of the arc's devices, which the NAND direction check writes among its notes
std::string direction_notes(const fs::path& build, const Kit& kit, const std::string& corner, const CostRow& row)
{
    fs::path file = build / "checks" / kit.name / corner / kit.cell(row.cell).short_name / "direction.json";
    if (!fs::exists(file))
        return "no DC sign run, since " + file.string() + " was not written";
    CheckResult direction = read_check(file, "direction");
    if (!direction.applies)
        return "no DC sign run, since the direction check does not apply (" + direction.notes.front() + ")";
    const auto& notes = direction.notes;
    std::string text;
    for (const auto& device : split_words(replace_all(row.devices, "|", " "))) {
        std::string found = "no DC sign run of " + device + " in " + file.string();
        for (const auto& note : notes)
            if (starts_with(note, device + " ("))
                found = "DC sign run " + note;
        text += (text.empty() ? "" : "; ") + found;
    }
    return text;
}

std::string miss_lines(const std::vector<CostRow>& rows, const fs::path& build, const Kit& kit, const std::string& corner)
{
    std::string text;
    for (const auto& row : rows) {
        if (row.coloring != "C12" || !cost_misses(row.rule, row.fitted))
            continue;
        std::string reason = row.rule * row.fitted < 0 ? "the signs differ" : "off by " + format_number(std::fabs(row.rule - row.fitted), 3);
        reason += "; " + direction_notes(build, kit, corner, row);
        text += "  " + kit.cell(row.cell).short_name + " " + row.arc + "/" + row.edge + " (" + row.side + ", " + row.decided + " of " + row.devices
                + "): rule " + format_number(row.rule, 3) + ", fitted " + format_number(row.fitted, 3) + ", " + reason + "\n";
    }
    return text.empty() ? "  none\n" : text;
}

}

SplitRuns split_runs(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell)
{
    SplitRuns runs;
    for (auto [split, json_of] : {std::make_pair("g1l_08", &runs.longer), std::make_pair("g1s_08", &runs.shorter)}) {
        fs::path file = build / "char" / kit / corner / cell / (std::string(split) + ".json");
        if (!fs::exists(file))
            throw Error(file.string() + ": no split characterisation for the direct change");
        try {
            *json_of = nlohmann::json::parse(read_text(file));
        } catch (const nlohmann::json::exception& error) {
            throw Error(file.string() + ": garbled JSON (" + error.what() + ")");
        }
    }
    return runs;
}

std::string costs_section(const std::string& kit, const std::string& corner, const fs::path& build, bool fitted)
{
    std::string text = "Cost rules against the fitted sensitivities, " + kit + " " + corner + "\n";
    if (!fitted)
        return text + "  No cell is fitted at " + corner + ", so there is no fitted cost to compare.\n";
    fs::path file = build / "costs" / kit / (corner + ".csv");
    auto rows = read_costs(file);
    auto once = arcs_once(rows);
    Kit read_kit = load_kit(kit);
    text += "  Read " + file.string() + ". The rule's cost follows ICCAD 2009, slides 13 and 14. The fitted cost weighs each conducting "
            "device's cost by its delay sensitivity at the fit's middle slew and load, the central difference at +-1% of L0. Each arc "
            "and side state counts once, in coloring C12; C21's rows are the same negated. Where every stage's conducting devices lie "
            "in one group, the rule gives +-1 a stage and the fitted cost has the same size whenever their sensitivities share a sign, "
            "so those arcs agree in size by construction and are counted apart. Only an arc with a stage of devices of both groups tests "
            "the rule, and the correlation is taken over those arcs, three at least, since two always correlate by +-1.\n";
    text += class_lines(once);
    text += "  The documents give " + format_number(documents_correlation, 3) + " over 1,300 colorings of one timing path (slide 15), "
            "quoted for comparison only: the comparable figure is over colorings of a timed path, which is not built yet "
            "(ecmis:checks:cost_correlation_paths in signoff/pending).\n";
    text += "  Misses, where the costs differ in sign or by more than " + format_number(cost_limit, 2) + ":\n";
    text += miss_lines(rows, build, read_kit, corner);
    text += "  Direct change between the two 8% split libraries: the delay at G1L-G2S minus the delay at G1S-G2L, coloring C12, at the "
            "fit's middle slew and load, read from the split characterisations g1l_08 and g1s_08 that the libraries are written from, "
            "so no fit enters it; the fit's prediction of the same change stands beside it. A cost of +1 slows an arc when group 2 "
            "grows longer, so a direct change agrees with a rule's sign when the two signs are opposite.\n";
    return text + direct_lines(once, read_kit);
}

int command_costs(const std::vector<std::string>& args)
{
    const std::string usage = "usage: ecmis costs KIT CORNER --cells a,b [--build DIR]";
    std::vector<std::string> words;
    std::map<std::string, std::string> named = {{"build", "build"}};
    for (size_t k = 0; k < args.size(); ++k) {
        if (starts_with(args[k], "--")) {
            std::string key = args[k].substr(2);
            if ((key != "build" && key != "cells") || k + 1 >= args.size())
                throw Error(usage);
            named[key] = args[++k];
        } else {
            words.push_back(args[k]);
        }
    }
    if (words.size() != 2 || !named.count("cells"))
        throw Error(usage);
    Kit kit = load_kit(words[0]);
    kit.corner(words[1]);
    fs::path build = named["build"];

    CostRails rails;
    for (const auto& [port, level] : kit.supplies)
        (level == "0" ? rails.low : rails.high).insert(port);
    std::vector<std::string> models;
    for (const auto& [model, kind] : kit.devices) {
        rails.polarity[model] = kind.polarity;
        models.push_back(model);
    }
    std::vector<CostRow> rows;
    auto cells = comma_list(named["cells"]);
    if (cells.empty())
        throw Error(usage);
    for (const auto& name : cells) {
        const auto& spec = kit.cell(name);
        Fit fit = read_fit(fit_file(build, kit.name, words[1], spec.short_name));
        fs::path groups_file = build / "groups" / kit.name / (spec.short_name + ".groups");
        std::map<std::string, int> groups;
        for (const auto& row : read_groups(groups_file).rows)
            groups[row.device] = row.group;
        fs::path netlist_file = characterised_netlist(kit, spec.name, build);
        Subcircuit netlist = read_subcircuit(netlist_file, spec.name, models);
        for (const auto& device : fit.devices)
            if (!groups.count(device.device))
                throw Error(fit_file(build, kit.name, words[1], spec.short_name).string() + ": device " + device.device + " is not in "
                            + groups_file.string());
        auto cell_rows = cell_costs(netlist, rails, groups, fit, spec.functions, split_runs(build, kit.name, words[1], spec.short_name));
        rows.insert(rows.end(), cell_rows.begin(), cell_rows.end());
    }
    fs::path out = build / "costs" / kit.name / (words[1] + ".csv");
    write_text(out, costs_csv(rows));
    size_t missed = 0;
    for (const auto& row : rows)
        missed += row.coloring == "C12" && cost_misses(row.rule, row.fitted);
    std::cout << kit.name << " " << words[1] << " costs: " << rows.size() / 2 << " arcs, " << missed << " rule misses, " << out.string() << "\n";
    return 0;
}

}
