#include "pair_gate.hpp"
#include "gate.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <iostream>
#include <set>

namespace ecmis {

using ordered_json = nlohmann::ordered_json;

namespace {

const std::vector<std::string> quantity_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string check_title(const std::string& check)
{
    if (check == "playback")
        return "playback";
    if (check == "pair_differences")
        return "pair finite-difference";
    return "skew axis end";
}

std::string miss_text(const CheckRow& row)
{
    return "worst " + format_number(error_pct(row), 3) + "% (" + row.kind + " " + row.item + " " + row.table + " at skew "
           + format_number(row.slew, 4) + " ps, load " + format_number(row.load, 4) + " fF: model " + format_number(row.model, 4)
           + ", measured " + format_number(row.measured, 4) + ", allowed " + format_number(row.allowed, 4) + ", "
           + format_number(excess(row), 3) + " times its allowance)";
}

std::set<std::string> table_names(const SkewModel& model)
{
    std::set<std::string> names;
    for (const auto& table : model.tables)
        names.insert(table.name());
    return names;
}

std::map<std::string, std::string> left_out_names(const SkewModel& model)
{
    std::map<std::string, std::string> names;
    for (const auto& out : model.left_out)
        names[out.pair] = out.reason;
    return names;
}

void check_model_subject(const SkewModel& model, const Kit& kit, const std::string& corner, const CellSpec& cell, const fs::path& file)
{
    bool kit_ok = model.kit == kit.name || model.kit == kit.library;
    bool cell_ok = model.cell == cell.name || model.cell == cell.short_name;
    if (!kit_ok || !cell_ok || model.corner != corner)
        throw Error(file.string() + ": holds the skew model of " + model.kit + " " + model.corner + " " + model.cell + ", not " + kit.name
                    + " " + corner + " " + cell.name);
}

// the file must be about this kit, corner and cell, and name only tables of the candidate model when it read
void check_subject(const CheckResult& result, const Kit& kit, const std::string& corner, const CellSpec& cell,
                   const std::optional<SkewModel>& model, const fs::path& file)
{
    bool kit_ok = result.kit == kit.name || result.kit == kit.library;
    bool cell_ok = result.cell == cell.name || result.cell == cell.short_name;
    if (!kit_ok || !cell_ok || result.corner != corner)
        throw Error(file.string() + ": holds " + result.kit + " " + result.corner + " " + result.cell + ", not " + kit.name + " "
                    + corner + " " + cell.name);
    auto held = model ? table_names(*model) : std::set<std::string>();
    for (const auto& row : result.rows) {
        try {
            check_pair_name(row.arc);
        } catch (const Error& error) {
            throw Error(file.string() + ": " + error.what());
        }
        if (std::find(quantity_tables.begin(), quantity_tables.end(), row.table) == quantity_tables.end())
            throw Error(file.string() + ": a row of " + row.arc + " has the table '" + row.table + "'");
        if (model && !held.count(row.arc))
            throw Error(file.string() + ": the skew model of " + cell.name + " holds no table " + row.arc);
    }
}

// a reader's own exception, such as std::out_of_range from an empty field, is recorded like its Error
template <typename Read>
void read_or_record(PairGatedCell& gated, const fs::path& file, Read read)
{
    try {
        read();
    } catch (const Error& error) {
        gated.unread.push_back(error.what());
    } catch (const std::exception& error) {
        gated.unread.push_back(file.string() + ": garbled (" + error.what() + ")");
    }
}

struct PairKey {
    std::string check, kit, corner, cell, table;
};

// nothing for a row of another kind, such as ecmis:checks:skew_playback; a pair row that does not parse is an Error
std::optional<PairKey> pair_key(const std::string& key)
{
    for (const auto& check : pair_pending_checks()) {
        std::string prefix = "ecmis:" + check + ":";
        if (!starts_with(key, prefix))
            continue;
        std::vector<std::string> parts;
        size_t from = prefix.size();
        for (int k = 0; k < 3; ++k) {
            size_t slash = key.find('/', from);
            if (slash == std::string::npos || slash == from)
                throw Error(key + ": expected " + prefix + "KIT/CORNER/CELL/PAIR");
            parts.push_back(key.substr(from, slash - from));
            from = slash + 1;
        }
        std::string table = key.substr(from);
        try {
            check_pair_name(table);
        } catch (const Error& error) {
            throw Error(key + ": " + error.what());
        }
        return PairKey{check, parts[0], parts[1], parts[2], table};
    }
    return std::nullopt;
}

// rows of the pair kinds that do not parse, and rows given twice
std::vector<std::string> row_faults(const std::vector<PendingRow>& rows, std::vector<PairKey>& keys)
{
    std::vector<std::string> faults;
    std::set<std::string> seen;
    for (const auto& row : rows) {
        std::optional<PairKey> key;
        try {
            key = pair_key(row.key);
        } catch (const Error& error) {
            faults.push_back(std::string(error.what()) + ", so the pending row does not parse");
            continue;
        }
        if (!key)
            continue;
        keys.push_back(*key);
        if (!seen.insert(row.key).second)
            faults.push_back(row.key + ": the pending list holds the row twice");
    }
    return faults;
}

// a row the pending list must hold, and why
struct NeededRow {
    std::string key, why;
};

// the misses of both checks, and the tables the sweep left out
std::vector<NeededRow> needed_rows(const PairGateInputs& inputs)
{
    std::vector<NeededRow> needed;
    for (const auto& gated : inputs.cells) {
        for (const auto& [check, result] : gated.results)
            for (const auto& miss : arc_misses(result))
                needed.push_back({pending_key(check, inputs.kit, inputs.corner, gated.cell, miss.arc),
                                  "missed the " + check_title(check) + " check, " + miss_text(miss.worst)});
        if (gated.model)
            for (const auto& out : gated.model->left_out)
                needed.push_back({pending_key("skew_axis_ends", inputs.kit, inputs.corner, gated.cell, out.pair),
                                  "the sweep left the table out (" + out.reason + ")"});
    }
    return needed;
}

std::vector<std::string> missed_row_faults(const PairGateInputs& inputs, const std::map<std::string, std::string>& listed)
{
    std::vector<std::string> faults;
    for (const auto& needed : needed_rows(inputs)) {
        auto row = listed.find(needed.key);
        if (row == listed.end())
            faults.push_back(needed.key + ": " + needed.why + ", but the pending list has no such row");
        else if (row->second.empty())
            faults.push_back(needed.key + ": the pending row gives no reason");
    }
    return faults;
}

// whether anything under a pending row of a gated cell still fails; nothing is known when its file did not read
// nothing when the row cannot be judged here: a check that did not read, or a table this build does not sweep
std::optional<bool> still_failing(const PairGatedCell& gated, const PairKey& key)
{
    if (gated.model) {
        const auto& tables = gated.model->tables;
        bool swept = left_out_names(*gated.model).count(key.table) > 0 ||
                     std::any_of(tables.begin(), tables.end(), [&](const SkewTable& table) { return table.name() == key.table; });
        if (!swept)
            return std::nullopt;
    }
    if (key.check == "skew_axis_ends") {
        if (!gated.model)
            return std::nullopt;
        return left_out_names(*gated.model).count(key.table) > 0;
    }
    auto result = gated.results.find(key.check);
    if (result == gated.results.end())
        return std::nullopt;
    auto missed = result->second.missed_arcs();
    return std::find(missed.begin(), missed.end(), key.table) != missed.end();
}

// pending rows of the gated cells under which nothing fails any more
std::vector<std::string> stale_row_faults(const PairGateInputs& inputs, const std::vector<PairKey>& keys)
{
    std::vector<std::string> faults;
    for (const auto& key : keys) {
        if (key.kit != inputs.kit || key.corner != inputs.corner)
            continue;
        for (const auto& gated : inputs.cells) {
            if (gated.cell != key.cell)
                continue;
            auto failing = still_failing(gated, key);
            if (failing && !*failing)
                faults.push_back(pending_key(key.check, key.kit, key.corner, key.cell, key.table)
                                 + ": nothing under the pending row fails, so the row must be removed");
        }
    }
    return faults;
}

bool publishable(const PairGatedCell& gated)
{
    if (!gated.model)
        return false;
    for (const auto& check : pair_checks())
        if (!gated.results.count(check))
            return false;
    return true;
}

}

const std::vector<std::string>& pair_checks()
{
    static const std::vector<std::string> checks = {"playback", "pair_differences"};
    return checks;
}

const std::vector<std::string>& pair_pending_checks()
{
    static const std::vector<std::string> checks = {"playback", "pair_differences", "skew_axis_ends"};
    return checks;
}

void check_pair_name(const std::string& name)
{
    auto refuse = [&](const std::string& why) { throw Error("'" + name + "' is not a pair table name (" + why + ")"); };
    if (name.find_first_of(": \t") != std::string::npos)
        refuse("a colon or a space");
    size_t comma = name.find(','), dash = name.find('-'), slash = name.find('/');
    if (comma == std::string::npos || dash == std::string::npos || slash == std::string::npos || comma == 0 || dash < comma + 2
        || slash < dash + 2 || name.find_first_of(",/@", comma + 1) < dash || name.find_first_of(",@", dash + 1) < slash)
        refuse("expected FIRST,SECOND-OUTPUT/EDGE");
    size_t at = name.find('@', slash);
    std::string edge = name.substr(slash + 1, at == std::string::npos ? std::string::npos : at - slash - 1);
    if (edge != "rise" && edge != "fall")
        refuse("the edge is neither rise nor fall");
    if (at != std::string::npos && (at + 1 == name.size() || name.find('=', at) == std::string::npos))
        refuse("the side state after @ holds no INPUT=LEVEL");
}

PairGatedCell read_pair_gated_cell(const fs::path& build, const Kit& kit, const std::string& corner, const CellSpec& cell)
{
    PairGatedCell gated{cell.name, cell.short_name, {}, std::nullopt, {}};
    fs::path model_file = candidate_model_file(build, kit.name, corner, cell.short_name);
    read_or_record(gated, model_file, [&] {
        SkewModel model = read_skew_model(model_file);
        check_model_subject(model, kit, corner, cell, model_file);
        gated.model = model;
    });
    for (const auto& check : pair_checks()) {
        fs::path file = check_file(build, kit.name, corner, cell.short_name, check);
        read_or_record(gated, file, [&] {
            CheckResult result = read_check(file, check);
            check_subject(result, kit, corner, cell, gated.model, file);
            gated.results[check] = result;
        });
    }
    return gated;
}

std::vector<LeftOutTable> left_out_tables(const std::map<std::string, CheckResult>& results)
{
    std::map<std::string, LeftOutTable> found;
    for (const auto& check : pair_checks()) {
        auto result = results.find(check);
        if (result == results.end())
            throw Error("no " + check_title(check) + " check to judge the skew model by");
        for (const auto& miss : arc_misses(result->second)) {
            found[miss.arc].table = miss.arc;
            found[miss.arc].worst[check] = miss.worst;
        }
    }
    std::vector<LeftOutTable> listed;
    for (const auto& [table, out] : found)
        listed.push_back(out);
    return listed;
}

std::string left_out_reason(const LeftOutTable& out)
{
    std::string text;
    for (const auto& [check, row] : out.worst)
        text += (text.empty() ? "missed the " : " and the ") + check_title(check) + " check, " + miss_text(row);
    return text;
}

SkewModel published_model(const SkewModel& candidate, const std::map<std::string, CheckResult>& results)
{
    auto left_out = left_out_tables(results);
    std::set<std::string> missed;
    for (const auto& out : left_out)
        missed.insert(out.table);

    SkewModel kept = candidate;
    kept.tables.clear();
    for (const auto& table : candidate.tables)
        if (!missed.count(table.name()))
            kept.tables.push_back(table);
    for (const auto& out : left_out)
        kept.left_out.push_back({out.table, left_out_reason(out)});
    return kept;
}

std::string published_skew_json(const SkewModel& candidate, const std::map<std::string, CheckResult>& results)
{
    ordered_json data = ordered_json::parse(skew_model_json(published_model(candidate, results)));
    if (!data.contains("generator") || !data.at("generator").is_string())
        throw Error("skew_model_json wrote no generator field for " + candidate.cell);
    data["generator"] = data.at("generator").get<std::string>()
                        + ", published by ecmis pair-gate without the tables that missed playback or the pair finite differences";
    return data.dump(1) + "\n";
}

std::vector<std::string> pair_coverage_faults(const SkewModel& candidate, const std::map<std::string, CheckResult>& results)
{
    std::vector<std::string> faults;
    auto held = table_names(candidate);
    for (const auto& check : pair_checks()) {
        auto result = results.find(check);
        if (result == results.end()) {
            faults.push_back(candidate.cell + ": no " + check_title(check) + " check was read, so no skew model is published");
            continue;
        }
        std::set<std::string> judged;
        for (const auto& row : result->second.rows)
            judged.insert(row.arc);
        for (const auto& table : held)
            if (!judged.count(table))
                faults.push_back(candidate.cell + " " + table + ": the " + check_title(check) + " check has no row of this table of the model");
        for (const auto& table : judged)
            if (!held.count(table))
                faults.push_back(candidate.cell + " " + table + ": the " + check_title(check)
                                 + " check judges a table that the model does not hold");
    }
    return faults;
}

std::vector<std::string> published_model_faults(const SkewModel& candidate, const std::map<std::string, CheckResult>& results,
                                                const SkewModel& published)
{
    std::vector<std::string> faults;
    auto held = table_names(candidate), kept = table_names(published);
    auto swept = left_out_names(candidate), named = left_out_names(published);
    std::set<std::string> missed;
    for (const auto& out : left_out_tables(results)) {
        missed.insert(out.table);
        std::string table = candidate.cell + " " + out.table;
        if (kept.count(out.table))
            faults.push_back(table + ": the published model would hold the table, which " + left_out_reason(out));
        if (!named.count(out.table))
            faults.push_back(table + ": the published left_out list does not name the table, which " + left_out_reason(out));
    }
    for (const auto& [pair, reason] : swept)
        if (!named.count(pair))
            faults.push_back(candidate.cell + " " + pair + ": the published left_out list drops the table the sweep left out (" + reason + ")");

    for (const auto& table : held)
        if (!missed.count(table) && !kept.count(table))
            faults.push_back(candidate.cell + " " + table + ": the table passed, but the published model lacks it");
    for (const auto& table : kept)
        if (!held.count(table))
            faults.push_back(candidate.cell + " " + table + ": the published model holds a table that the candidate does not hold");
    for (const auto& [pair, reason] : named) {
        if (!missed.count(pair) && !swept.count(pair))
            faults.push_back(candidate.cell + " " + pair + ": the published left_out list names a table that missed no check");
        else if (trim(reason).empty())
            faults.push_back(candidate.cell + " " + pair + ": the published left_out list gives no reason for the table");
    }
    return faults;
}

std::vector<std::string> published_file_faults(const SkewModel& candidate, const std::map<std::string, CheckResult>& results,
                                               const fs::path& file)
{
    SkewModel published;
    try {
        published = read_skew_model(file);
    } catch (const Error& error) {
        return {candidate.cell + ": the published skew model does not read back (" + error.what() + ")"};
    } catch (const std::exception& error) {
        return {candidate.cell + ": the published skew model " + file.string() + " is garbled (" + error.what() + ")"};
    }
    return published_model_faults(candidate, results, published);
}

std::vector<std::string> pair_gate_faults(const PairGateInputs& inputs)
{
    std::vector<std::string> faults;
    for (const auto& gated : inputs.cells)
        faults.insert(faults.end(), gated.unread.begin(), gated.unread.end());

    auto rows = pending_rows(inputs.pending);
    std::vector<PairKey> keys;
    auto parsed = row_faults(rows, keys);
    faults.insert(faults.end(), parsed.begin(), parsed.end());

    std::map<std::string, std::string> listed;
    for (const auto& row : rows)
        listed.emplace(row.key, row.reason);
    auto missed = missed_row_faults(inputs, listed);
    faults.insert(faults.end(), missed.begin(), missed.end());
    auto stale = stale_row_faults(inputs, keys);
    faults.insert(faults.end(), stale.begin(), stale.end());

    for (const auto& gated : inputs.cells) {
        if (!publishable(gated))
            continue;
        auto published = pair_coverage_faults(*gated.model, gated.results);
        if (published.empty())
            published = published_model_faults(*gated.model, gated.results, published_model(*gated.model, gated.results));
        faults.insert(faults.end(), published.begin(), published.end());
    }
    return faults;
}

namespace {

std::string summary_line(const PairGateInputs& inputs, const PairGatedCell& gated, const std::string& check)
{
    std::string line = inputs.kit + " " + inputs.corner + " " + gated.cell + " " + check + ": ";
    auto found = gated.results.find(check);
    if (found == gated.results.end())
        return line + "not read";
    const CheckResult& result = found->second;
    size_t failing = 0;
    double worst = 0, farthest = 0;
    for (const auto& row : result.rows) {
        failing += !row.pass;
        worst = std::max(worst, error_pct(row));
        farthest = std::max(farthest, excess(row));
    }
    size_t missed = arc_misses(result).size();
    return line + std::to_string(result.rows.size()) + " rows, " + std::to_string(failing) + " failing, " + std::to_string(missed)
           + (missed == 1 ? " table" : " tables") + " missed, worst |error| " + format_number(worst, 3) + "%, largest |model - measured| "
           + format_number(farthest, 3) + " times its allowance";
}

// the published file is read back with the model's own reader; a file that does not stand is removed
std::string publish(const fs::path& build, const PairGateInputs& inputs, const PairGatedCell& gated, std::vector<std::string>& faults)
{
    fs::path file = skew_model_file(build, inputs.kit, inputs.corner, gated.short_name);
    std::string line = inputs.kit + " " + inputs.corner + " " + gated.cell + " skew model: ";
    if (!publishable(gated) || !pair_coverage_faults(*gated.model, gated.results).empty()) {
        // a file of an earlier run would stand for a model that this run could not judge
        fs::remove(file);
        return line + "not published";
    }
    write_text(file, published_skew_json(*gated.model, gated.results));
    auto read_back = published_file_faults(*gated.model, gated.results, file);
    if (!read_back.empty()) {
        fs::remove(file);
        faults.insert(faults.end(), read_back.begin(), read_back.end());
        return line + "not published, the written file does not hold the published tables";
    }
    size_t swept = gated.model->left_out.size(), missed = left_out_tables(gated.results).size();
    size_t kept = gated.model->tables.size() - missed;
    return line + std::to_string(kept) + (kept == 1 ? " table" : " tables") + " published, " + std::to_string(missed)
           + " left out by the checks and " + std::to_string(swept) + " by the sweep, in " + file.string();
}

PairGateInputs pair_gate_inputs(const Kit& kit, const std::string& corner, const std::string& cells, const fs::path& build,
                                const fs::path& pending)
{
    PairGateInputs inputs{kit.name, kit.corner(corner).name, {}, ""};
    for (const auto& cell : comma_list(cells))
        inputs.cells.push_back(read_pair_gated_cell(build, kit, inputs.corner, kit.cell(cell)));
    if (inputs.cells.empty())
        throw Error("ecmis pair-gate: no cell named");
    if (!fs::exists(pending))
        throw Error("no pending list " + pending.string());
    inputs.pending = read_text(pending);
    return inputs;
}

}

int command_pair_gate(const std::vector<std::string>& args)
{
    auto named = gate_words(args, "usage: ecmis pair-gate KIT CORNER --cells a,b [--build DIR] [--pending FILE]");
    Kit kit = load_kit(named.kit);
    PairGateInputs inputs = pair_gate_inputs(kit, named.corner, named.cells, named.build, named.pending);
    auto faults = pair_gate_faults(inputs);
    for (const auto& gated : inputs.cells) {
        for (const auto& check : pair_checks())
            std::cout << summary_line(inputs, gated, check) << "\n";
        if (gated.model)
            std::cout << inputs.kit << " " << inputs.corner << " " << gated.cell << " skew_axis_ends: " << gated.model->left_out.size()
                      << (gated.model->left_out.size() == 1 ? " table" : " tables") << " left out by the sweep\n";
    }
    for (const auto& gated : inputs.cells)
        std::cout << publish(named.build, inputs, gated, faults) << "\n";
    for (const auto& fault : faults)
        std::cout << "FAIL " << fault << "\n";
    std::cout << "pair-gate " << kit.name << " " << inputs.corner << ": " << (faults.empty() ? "PASS" : "FAIL") << ", " << faults.size()
              << (faults.size() == 1 ? " fault" : " faults") << "\n";
    return faults.empty() ? 0 : 1;
}

}
