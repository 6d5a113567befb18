#include "gate.hpp"
#include "direction.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

namespace ecmis {

using json = nlohmann::json;

namespace {

std::string check_title(const std::string& check)
{
    if (check == "unseen")
        return "unseen-split";
    if (check == "differences")
        return "finite-difference";
    return "NAND direction";
}

std::string miss_text(const ArcMiss& miss)
{
    const CheckRow& row = miss.worst;
    return "worst " + format_number(error_pct(row), 3) + "% (" + row.kind + " " + row.item + " at slew " + format_number(row.slew, 4)
           + " ps, load " + format_number(row.load, 4) + " fF: model " + format_number(row.model, 4) + ", measured "
           + format_number(row.measured, 4) + ", allowed " + format_number(row.allowed, 4) + ")";
}

// the file must be about this kit, corner and cell, and name only arcs the cell has
void check_subject(const CheckResult& result, const Kit& kit, const std::string& corner, const CellSpec& cell, const fs::path& file)
{
    bool kit_ok = result.kit == kit.name || result.kit == kit.library;
    bool cell_ok = result.cell == cell.name || result.cell == cell.short_name;
    if (!kit_ok || !cell_ok || result.corner != corner)
        throw Error(file.string() + ": holds " + result.kit + " " + result.corner + " " + result.cell + ", not " + kit.name + " "
                    + corner + " " + cell.name);
    for (const auto& row : result.rows) {
        ArcName arc = parse_arc(row.arc);
        bool input = std::find(cell.inputs.begin(), cell.inputs.end(), arc.input) != cell.inputs.end();
        if (!input || !cell.functions.count(arc.output))
            throw Error(file.string() + ": " + cell.name + " has no arc " + row.arc);
    }
}

void check_fit_subject(const Fit& fit, const Kit& kit, const std::string& corner, const CellSpec& cell, const fs::path& file)
{
    bool kit_ok = fit.kit == kit.name || fit.kit == kit.library;
    if (!kit_ok || fit.cell != cell.name || fit.corner != corner)
        throw Error(file.string() + ": holds the fit of " + fit.kit + " " + fit.corner + " " + fit.cell + ", not " + kit.name + " "
                    + corner + " " + cell.name);
}

// a reader's own exception, such as std::out_of_range from an empty field, is recorded like its Error
template <typename Read>
void read_or_record(GatedCell& gated, const fs::path& file, Read read)
{
    try {
        read();
    } catch (const Error& error) {
        gated.unread.push_back(error.what());
    } catch (const std::exception& error) {
        gated.unread.push_back(file.string() + ": garbled (" + error.what() + ")");
    }
}

struct GateKey {
    std::string check, kit, corner, cell, arc;
};

// nothing for a row of another kind; a row of a gated check that does not parse is an Error
std::optional<GateKey> gate_key(const std::string& key)
{
    for (const auto& check : gate_checks()) {
        std::string prefix = "ecmis:" + check + ":";
        if (!starts_with(key, prefix))
            continue;
        std::vector<std::string> parts;
        size_t from = prefix.size();
        for (int k = 0; k < 3; ++k) {
            size_t slash = key.find('/', from);
            if (slash == std::string::npos || slash == from)
                throw Error(key + ": expected " + prefix + "KIT/CORNER/CELL/ARC");
            parts.push_back(key.substr(from, slash - from));
            from = slash + 1;
        }
        std::string arc = key.substr(from);
        parse_arc(arc);
        return GateKey{check, parts[0], parts[1], parts[2], arc};
    }
    return std::nullopt;
}

std::vector<std::string> missed_row_faults(const GateInputs& inputs, const std::map<std::string, std::string>& listed)
{
    std::vector<std::string> faults;
    for (const auto& gated : inputs.cells)
        for (const auto& [check, result] : gated.results)
            for (const auto& miss : arc_misses(result)) {
                std::string key = pending_key(check, inputs.kit, inputs.corner, gated.cell, miss.arc);
                auto row = listed.find(key);
                if (row == listed.end())
                    faults.push_back(key + ": missed the " + check_title(check) + " check, " + miss_text(miss)
                                     + ", but the pending list has no such row");
                else if (row->second.empty())
                    faults.push_back(key + ": the pending row gives no reason");
            }
    return faults;
}

// pending rows of the named cells under which nothing fails any more, or whose check does not apply
std::vector<std::string> stale_row_faults(const GateInputs& inputs, const std::vector<GateKey>& keys)
{
    std::vector<std::string> faults;
    for (const auto& key : keys) {
        if (key.kit != inputs.kit || key.corner != inputs.corner)
            continue;
        for (const auto& gated : inputs.cells) {
            auto result = gated.results.find(key.check);
            if (gated.cell != key.cell || result == gated.results.end())
                continue;
            if (!result->second.applies) {
                faults.push_back(pending_key(key.check, key.kit, key.corner, key.cell, key.arc) + ": the " + check_title(key.check)
                                 + " check does not apply to " + key.cell + ", so the row must be removed");
                continue;
            }
            // an arc that the check did not judge (CI sweeps a subset of arcs) leaves its row unjudged
            bool judged = std::any_of(result->second.rows.begin(), result->second.rows.end(),
                                      [&](const CheckRow& row) { return row.arc == key.arc; });
            auto missed = result->second.missed_arcs();
            if (judged && std::find(missed.begin(), missed.end(), key.arc) == missed.end())
                faults.push_back(pending_key(key.check, key.kit, key.corner, key.cell, key.arc)
                                 + ": nothing under the pending row fails, so the row must be removed");
        }
    }
    return faults;
}

// rows that do not parse, rows given twice, and rows that put the unseen-split check itself on the list
std::vector<std::string> row_faults(const std::vector<PendingRow>& rows, std::vector<GateKey>& keys)
{
    std::vector<std::string> faults;
    std::set<std::string> seen;
    for (const auto& row : rows) {
        std::optional<GateKey> key;
        try {
            key = gate_key(row.key);
        } catch (const Error& error) {
            faults.push_back(std::string(error.what()) + ", so the pending row does not parse");
            continue;
        }
        if (key) {
            keys.push_back(*key);
            if (!seen.insert(row.key).second)
                faults.push_back(row.key + ": the pending list holds the row twice");
            continue;
        }
        std::string name = lower(row.key);
        if (name.find("unseen") != std::string::npos || name.find("predicted_change") != std::string::npos)
            faults.push_back(row.key + ": the unseen-split check is an accuracy gate and never stands in the pending list");
    }
    return faults;
}

}

ArcName parse_arc(const std::string& arc)
{
    size_t dash = arc.find('-');
    size_t slash = arc.find('/');
    if (dash == std::string::npos || slash == std::string::npos || dash == 0 || slash < dash + 2
        || arc.find_first_of("-/ \t", dash + 1) != slash)
        throw Error("'" + arc + "' is not an arc of the form INPUT-OUTPUT/rise");
    std::string edge = arc.substr(slash + 1);
    if (edge != "rise" && edge != "fall")
        throw Error("'" + arc + "' ends neither in /rise nor in /fall");
    std::string input = arc.substr(0, dash);
    if (input.find_first_of(" \t") != std::string::npos)
        throw Error("'" + arc + "' is not an arc of the form INPUT-OUTPUT/rise");
    return {input, arc.substr(dash + 1, slash - dash - 1), edge == "rise"};
}

std::vector<ArcMiss> arc_misses(const CheckResult& result)
{
    std::map<std::string, ArcMiss> misses;
    for (const auto& row : result.rows) {
        if (row.pass)
            continue;
        auto found = misses.find(row.arc);
        if (found == misses.end())
            misses[row.arc] = {row.arc, row};
        else if (excess(row) > excess(found->second.worst))
            found->second.worst = row;
    }
    std::vector<ArcMiss> listed;
    for (const auto& [arc, miss] : misses)
        listed.push_back(miss);
    return listed;
}

const std::vector<std::string>& gate_checks()
{
    static const std::vector<std::string> checks = {"unseen", "differences", "direction"};
    return checks;
}

std::string pending_key(const std::string& check, const std::string& kit, const std::string& corner, const std::string& cell,
                        const std::string& arc)
{
    return "ecmis:" + check + ":" + kit + "/" + corner + "/" + cell + "/" + arc;
}

double excess(const CheckRow& row)
{
    double off = std::fabs(row.model - row.measured);
    return row.allowed > 0 ? off / row.allowed : (off > 0 ? INFINITY : 0);
}

std::vector<PendingRow> pending_rows(const std::string& text)
{
    std::vector<PendingRow> rows;
    for (const auto& line : split_lines(text)) {
        std::string row = trim(line);
        if (row.empty() || row[0] == '#')
            continue;
        size_t gap = row.find_first_of(" \t");
        if (gap == std::string::npos)
            rows.push_back({row, ""});
        else
            rows.push_back({row.substr(0, gap), trim(row.substr(gap))});
    }
    return rows;
}

const std::vector<std::string>& accuracy_checks()
{
    static const std::vector<std::string> checks = {"unseen", "differences"};
    return checks;
}

namespace {

// the percent error of a row measured at zero is written as null, as JSON has no infinity
json row_json(const std::string& check, const CheckRow& row)
{
    double error = error_pct(row);
    return {{"check", check}, {"table", row.table}, {"kind", row.kind}, {"item", row.item}, {"slew_ps", row.slew},
            {"load_ff", row.load}, {"measured", row.measured}, {"model", row.model}, {"allowed", row.allowed},
            {"error_pct", std::isfinite(error) ? json(error) : json(nullptr)}};
}

std::set<std::string> fit_arcs(const Fit& fit)
{
    std::set<std::string> arcs;
    for (const auto& arc : fit.arcs)
        arcs.insert(arc.name());
    return arcs;
}

// every arc of the fit has rows in each accuracy check, and every row is about an arc of the fit
std::vector<std::string> coverage_faults(const Fit& fit, const std::map<std::string, CheckResult>& results)
{
    std::vector<std::string> faults;
    auto held = fit_arcs(fit);
    for (const auto& check : accuracy_checks()) {
        auto result = results.find(check);
        if (result == results.end()) {
            faults.push_back(fit.cell + ": no " + check_title(check) + " check was read, so no sensitivities are published");
            continue;
        }
        std::set<std::string> judged;
        for (const auto& row : result->second.rows)
            judged.insert(row.arc);
        for (const auto& arc : held)
            if (!judged.count(arc))
                faults.push_back(fit.cell + " " + arc + ": the " + check_title(check) + " check has no row of this arc of the fit");
        for (const auto& arc : judged)
            if (!held.count(arc))
                faults.push_back(fit.cell + " " + arc + ": the " + check_title(check) + " check judges an arc that the fit does not hold");
    }
    return faults;
}

struct PublishedArcs {
    std::set<std::string> kept, left_out;
};

PublishedArcs published_arcs(const std::string& text)
{
    PublishedArcs arcs;
    try {
        json data = json::parse(text);
        for (const auto& arc : data.at("arcs")) {
            std::string edge = arc.at("output_rise").get<bool>() ? "rise" : "fall";
            arcs.kept.insert(arc.at("input").get<std::string>() + "-" + arc.at("output").get<std::string>() + "/" + edge);
        }
        for (const auto& entry : data.at("left_out"))
            arcs.left_out.insert(entry.at("arc").get<std::string>());
    } catch (const json::exception& error) {
        throw Error(std::string("the published sensitivities are garbled (") + error.what() + ")");
    }
    return arcs;
}

std::string missed_checks(const LeftOut& out)
{
    std::string text;
    for (const auto& [check, row] : out.worst)
        text += (text.empty() ? "the " : " and the ") + check_title(check) + " check, " + miss_text({out.arc, row});
    return text;
}

// the left-out arcs are left out and named, and every other arc of the fit is kept
std::vector<std::string> arc_faults(const Fit& fit, const std::vector<LeftOut>& left_out, const PublishedArcs& published)
{
    std::vector<std::string> faults;
    std::set<std::string> missed;
    for (const auto& out : left_out) {
        missed.insert(out.arc);
        std::string arc = fit.cell + " " + out.arc;
        if (published.kept.count(out.arc))
            faults.push_back(arc + ": the published sensitivities would hold the arc, which missed " + missed_checks(out));
        if (!published.left_out.count(out.arc))
            faults.push_back(arc + ": the published left_out list does not name the arc, which missed " + missed_checks(out));
    }
    auto held = fit_arcs(fit);
    for (const auto& arc : held)
        if (!missed.count(arc) && !published.kept.count(arc))
            faults.push_back(fit.cell + " " + arc + ": the arc passed, but the published sensitivities lack it");
    for (const auto& arc : published.kept)
        if (!held.count(arc))
            faults.push_back(fit.cell + " " + arc + ": the published sensitivities hold an arc that the fit does not hold");
    for (const auto& arc : published.left_out)
        if (!missed.count(arc))
            faults.push_back(fit.cell + " " + arc + ": the published left_out list names an arc that missed no accuracy check");
    return faults;
}

}

std::vector<LeftOut> left_out_arcs(const std::map<std::string, CheckResult>& results)
{
    std::map<std::string, LeftOut> found;
    for (const auto& check : accuracy_checks()) {
        auto result = results.find(check);
        if (result == results.end())
            throw Error("no " + check_title(check) + " check to judge the fit by");
        for (const auto& miss : arc_misses(result->second)) {
            found[miss.arc].arc = miss.arc;
            found[miss.arc].worst[check] = miss.worst;
        }
    }
    std::vector<LeftOut> listed;
    for (const auto& [arc, out] : found)
        listed.push_back(out);
    return listed;
}

std::string published_json(const Fit& fit, const std::map<std::string, CheckResult>& results)
{
    auto left_out = left_out_arcs(results);
    std::set<std::string> missed;
    json listed = json::array();
    for (const auto& out : left_out) {
        missed.insert(out.arc);
        json rows = json::array();
        for (const auto& [check, row] : out.worst)
            rows.push_back(row_json(check, row));
        listed.push_back({{"arc", out.arc}, {"missed", rows}});
    }

    Fit kept = fit;
    kept.arcs.clear();
    for (const auto& arc : fit.arcs)
        if (!missed.count(arc.name()))
            kept.arcs.push_back(arc);
    json data = json::parse(fit_json(kept));
    data["generator"] = "ecmis gate, from the fit and its unseen-split and finite-difference check files";
    data["left_out"] = listed;
    return data.dump(1) + "\n";
}

std::vector<std::string> published_faults(const Fit& fit, const std::map<std::string, CheckResult>& results, const std::string& text)
{
    auto faults = coverage_faults(fit, results);
    if (!faults.empty())
        return faults;
    try {
        return arc_faults(fit, left_out_arcs(results), published_arcs(text));
    } catch (const Error& error) {
        return {fit.cell + ": " + error.what()};
    }
}

fs::path sensitivity_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell)
{
    return build / "sensitivities" / kit / corner / (cell + ".json");
}

GatedCell read_gated_cell(const fs::path& build, const Kit& kit, const std::string& corner, const CellSpec& cell)
{
    GatedCell gated{cell.name, cell.short_name, {}, std::nullopt, {}};
    for (const auto& check : gate_checks()) {
        fs::path file = check_file(build, kit.name, corner, cell.short_name, check);
        read_or_record(gated, file, [&] {
            CheckResult result = read_check(file, check);
            check_subject(result, kit, corner, cell, file);
            if (check == "direction")
                check_applies(result, cell, file);
            gated.results[check] = result;
        });
    }
    fs::path file = fit_file(build, kit.name, corner, cell.short_name);
    read_or_record(gated, file, [&] {
        Fit fit = read_fit(file);
        check_fit_subject(fit, kit, corner, cell, file);
        gated.fit = fit;
    });
    return gated;
}

namespace {

// the published text of a cell, or nothing when its fit or an accuracy check did not read
std::optional<std::string> publication(const GatedCell& gated)
{
    if (!gated.fit)
        return std::nullopt;
    for (const auto& check : accuracy_checks())
        if (!gated.results.count(check))
            return std::nullopt;
    return published_json(*gated.fit, gated.results);
}

}

std::vector<std::string> gate_faults(const GateInputs& inputs)
{
    std::vector<std::string> faults;
    for (const auto& gated : inputs.cells)
        faults.insert(faults.end(), gated.unread.begin(), gated.unread.end());

    auto rows = pending_rows(inputs.pending);
    std::vector<GateKey> keys;
    auto parsed = row_faults(rows, keys);
    faults.insert(faults.end(), parsed.begin(), parsed.end());

    std::map<std::string, std::string> listed;
    for (const auto& row : rows)
        listed.emplace(row.key, row.reason);
    auto missed = missed_row_faults(inputs, listed);
    faults.insert(faults.end(), missed.begin(), missed.end());
    auto stale = stale_row_faults(inputs, keys);
    faults.insert(faults.end(), stale.begin(), stale.end());

    for (const auto& gated : inputs.cells)
        if (auto text = publication(gated)) {
            auto published = published_faults(*gated.fit, gated.results, *text);
            faults.insert(faults.end(), published.begin(), published.end());
        }
    return faults;
}

namespace {

std::string summary_line(const GateInputs& inputs, const GatedCell& gated, const std::string& check)
{
    std::string line = inputs.kit + " " + inputs.corner + " " + gated.cell + " " + check + ": ";
    auto found = gated.results.find(check);
    if (found == gated.results.end())
        return line + "not read";
    const CheckResult& result = found->second;
    if (!result.applies)
        return line + "does not apply (" + result.notes.front() + ")";
    size_t failing = 0;
    double worst = 0, farthest = 0;
    for (const auto& row : result.rows) {
        failing += !row.pass;
        worst = std::max(worst, error_pct(row));
        farthest = std::max(farthest, excess(row));
    }
    size_t missed = arc_misses(result).size();
    line += std::to_string(result.rows.size()) + " rows, " + std::to_string(failing) + " failing, " + std::to_string(missed)
            + (missed == 1 ? " arc" : " arcs") + " missed";
    // a direction row compares two different sensitivities, so its percent error means nothing
    if (check != "direction")
        line += ", worst |error| " + format_number(worst, 3) + "%";
    line += ", largest |model - measured| " + format_number(farthest, 3) + " times its allowance";
    return line;
}

std::string publish(const fs::path& build, const GateInputs& inputs, const GatedCell& gated)
{
    fs::path file = sensitivity_file(build, inputs.kit, inputs.corner, gated.short_name);
    std::string line = inputs.kit + " " + inputs.corner + " " + gated.cell + " sensitivities: ";
    auto text = publication(gated);
    if (!text || !published_faults(*gated.fit, gated.results, *text).empty()) {
        // a file of an earlier run would stand for a fit that this run could not judge
        fs::remove(file);
        return line + "not published";
    }
    write_text(file, *text);
    size_t left = left_out_arcs(gated.results).size(), kept = gated.fit->arcs.size() - left;
    return line + std::to_string(kept) + (kept == 1 ? " arc" : " arcs") + " published, " + std::to_string(left) + " left out, in "
           + file.string();
}

GateInputs gate_inputs(const Kit& kit, const std::string& corner, const std::string& cells, const fs::path& build,
                       const fs::path& pending)
{
    GateInputs inputs{kit.name, kit.corner(corner).name, {}, ""};
    for (const auto& cell : comma_list(cells))
        inputs.cells.push_back(read_gated_cell(build, kit, inputs.corner, kit.cell(cell)));
    if (inputs.cells.empty())
        throw Error("ecmis gate: no cell named");
    if (!fs::exists(pending))
        throw Error("no pending list " + pending.string());
    inputs.pending = read_text(pending);
    return inputs;
}

}

GateWords gate_words(const std::vector<std::string>& args, const std::string& usage)
{
    std::vector<std::string> words;
    std::map<std::string, std::string> named = {{"build", "build"}, {"pending", "signoff/pending"}};
    for (size_t k = 0; k < args.size(); ++k) {
        if (!starts_with(args[k], "--")) {
            words.push_back(args[k]);
            continue;
        }
        std::string key = args[k].substr(2);
        if ((key != "cells" && !named.count(key)) || k + 1 >= args.size())
            throw Error(usage);
        named[key] = args[++k];
    }
    if (words.size() != 2 || !named.count("cells"))
        throw Error(usage);
    return {words[0], words[1], named["cells"], named["build"], named["pending"]};
}

int command_gate(const std::vector<std::string>& args)
{
    auto named = gate_words(args, "usage: ecmis gate KIT CORNER --cells a,b [--build DIR] [--pending FILE]");
    Kit kit = load_kit(named.kit);
    GateInputs inputs = gate_inputs(kit, named.corner, named.cells, named.build, named.pending);
    auto faults = gate_faults(inputs);
    for (const auto& gated : inputs.cells)
        for (const auto& check : gate_checks())
            std::cout << summary_line(inputs, gated, check) << "\n";
    for (const auto& gated : inputs.cells)
        std::cout << publish(named.build, inputs, gated) << "\n";
    for (const auto& fault : faults)
        std::cout << "FAIL " << fault << "\n";
    std::cout << "gate " << kit.name << " " << inputs.corner << ": " << (faults.empty() ? "PASS" : "FAIL") << ", " << faults.size()
              << (faults.size() == 1 ? " fault" : " faults") << "\n";
    return faults.empty() ? 0 : 1;
}

}
