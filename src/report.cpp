#include "report.hpp"
#include "costs.hpp"
#include "checks.hpp"
#include "direction.hpp"
#include "fits.hpp"
#include "gate.hpp"
#include "skew_model.hpp"
#include "splits.hpp"
#include "sweeps.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <iostream>
#include <sched.h>
#include <set>
#include <sstream>
#include <thread>
#include <unistd.h>

namespace ecmis {

using json = nlohmann::json;

namespace {

const std::vector<std::string> delay_classes = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::vector<double> histogram_edges = {2, 5, 10, 25, 50};

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// aligned columns: 'l' or 'r' for each column, two spaces apart
std::string columns(const std::vector<std::vector<std::string>>& rows, const std::string& align, const std::string& indent = "  ")
{
    std::vector<size_t> widths;
    for (const auto& row : rows)
        for (size_t k = 0; k < row.size(); ++k) {
            if (widths.size() <= k)
                widths.push_back(0);
            widths[k] = std::max(widths[k], row[k].size());
        }
    std::string text;
    for (const auto& row : rows) {
        std::string line = indent;
        for (size_t k = 0; k < row.size(); ++k) {
            if (k)
                line += "  ";
            std::string pad(widths[k] - row[k].size(), ' ');
            bool right = k < align.size() && align[k] == 'r';
            line += right ? pad + row[k] : row[k] + (k + 1 < row.size() ? pad : "");
        }
        while (!line.empty() && line.back() == ' ')
            line.pop_back();
        text += line + "\n";
    }
    return text;
}

double parse_number(const std::string& text, const std::string& where)
{
    std::string word = trim(text);
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

json read_json(const fs::path& file)
{
    try {
        return json::parse(read_text(file));
    } catch (const json::exception& error) {
        throw Error(file.string() + ": garbled JSON (" + error.what() + ")");
    }
}

std::string short_cell(const std::string& name)
{
    for (const std::string prefix : {"sky130_fd_sc_hd__", "sg13g2_"})
        if (starts_with(name, prefix))
            return name.substr(prefix.size());
    return name;
}

std::string word_list(const std::vector<std::string>& words, const std::string& between = " ")
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : between) + word;
    return text;
}

// a file about another kit, cell or base corner than the report's is an Error
void check_subject(const fs::path& file, const std::string& what, const std::string& kit, const std::string& cell,
                   const std::string& base, const std::string& file_kit, const std::string& file_cell, const std::string& file_corner)
{
    if (file_kit != kit || short_cell(file_cell) != cell || file_corner != base)
        throw Error(file.string() + ": holds the " + what + " of " + file_kit + " " + file_cell + " at " + file_corner + ", not " + kit
                    + " " + cell + " at " + base);
}

// "4 of 6 devices stepped (X0 X2 X3 X4)"; a stepped device that the sweep does not hold is an Error
std::string stepped_text(const std::vector<std::string>& stepped, const std::vector<DeviceGroup>& devices, const std::string& where)
{
    for (const auto& device : stepped)
        if (std::none_of(devices.begin(), devices.end(), [&](const DeviceGroup& known) { return known.device == device; }))
            throw Error(where + ": stepped device " + device + " is not a device of the sweep");
    std::string text = std::to_string(stepped.size()) + " of " + std::to_string(devices.size()) + " devices stepped";
    return stepped.empty() ? text : text + " (" + word_list(stepped) + ")";
}

// one line a swept arc or pair table, its rounds of the change grid below it; an arc without a round is an Error
std::string grid_lines(const std::string& name, const std::string& stepped, const std::string& grid,
                       const std::vector<std::string>& rounds, const std::string& where)
{
    if (rounds.empty())
        throw Error(where + ": " + name + " holds no round of the change grid");
    std::string text = "    " + name + ": " + stepped + ", " + grid + "\n";
    for (const auto& round : rounds)
        text += "      " + round + "\n";
    return text;
}

std::vector<std::string> corners_of(const std::string& base)
{
    std::vector<std::string> corners;
    for (const auto& split : base_splits())
        corners.push_back(split.name == "nominal" ? base : base + "_" + split.name);
    return corners;
}

std::string utc_now()
{
    std::time_t now = std::time(nullptr);
    std::tm parts{};
    gmtime_r(&now, &parts);
    char text[64];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M UTC", &parts);
    return text;
}

int core_count()
{
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof set, &set) == 0)
        return CPU_COUNT(&set);
    return static_cast<int>(std::thread::hardware_concurrency());
}

std::string commit_of(const fs::path& root)
{
    auto head = run_command({"git", "rev-parse", "--short", "HEAD"}, root);
    // the reports themselves are left out, since a run rewrites them before it names its commit
    auto status = run_command({"git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports"}, root);
    if (head.status != 0 || trim(head.out).empty())
        throw Error("git rev-parse failed in " + root.string() + ": " + trim(head.err));
    if (status.status != 0)
        throw Error("git status failed in " + root.string() + ": " + trim(status.err));
    return trim(head.out) + (trim(status.out).empty() ? "" : "+changes");
}

std::string run_line(const std::string& kit, const ReportSetup& setup)
{
    std::vector<fs::path> files = {setup.root / "kits" / (kit + ".toml"), setup.root / "decks" / "session.sp"};
    for (const auto& folder : {setup.root / "signoff", setup.root / "signoff" / "cells"})
        for (const auto& entry : fs::directory_iterator(folder))
            if (starts_with(entry.path().filename().string(), kit) && entry.path().extension() == ".toml")
                files.push_back(entry.path());
    std::sort(files.begin() + 2, files.end());
    std::string configuration;
    for (const auto& file : files)
        configuration += read_text(file);
    return "run " + utc_now() + ", commit " + commit_of(setup.root) + ", configuration "
           + sha256_hex(configuration).substr(0, 12) + "\n";
}

// one row a bin, with a bar scaled to the fullest bin of the last column
std::vector<std::vector<std::string>> histogram_rows(const std::vector<std::string>& classes,
                                                     const std::vector<std::vector<size_t>>& counts)
{
    size_t peak = 1;
    for (const auto& row : counts)
        peak = std::max(peak, row.back());
    std::vector<std::vector<std::string>> rows = {{"error %"}};
    for (const auto& name : classes)
        rows[0].push_back(name);
    rows[0].push_back("all");
    rows[0].push_back("");
    const auto& labels = histogram_labels();
    for (size_t bin = 0; bin < labels.size(); ++bin) {
        std::vector<std::string> row = {labels[bin]};
        for (size_t count : counts[bin])
            row.push_back(std::to_string(count));
        size_t bar = counts[bin].back() ? std::max<size_t>(1, static_cast<size_t>(std::lround(40.0 * counts[bin].back() / peak))) : 0;
        row.push_back(std::string(bar, '#'));
        rows.push_back(row);
    }
    return rows;
}

struct Job {
    std::string cell;
    json summary;
};

std::vector<Job> read_jobs(const fs::path& folder)
{
    if (!fs::is_directory(folder))
        throw Error("no cell jobs under " + folder.string());
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (fs::exists(entry.path() / "summary.json"))
            files.push_back(entry.path() / "summary.json");
    if (files.empty())
        throw Error("no cell jobs under " + folder.string());
    std::sort(files.begin(), files.end());

    std::vector<Job> jobs;
    for (const auto& file : files) {
        Job job{"", read_json(file)};
        try {
            job.cell = job.summary.at("cell").get<std::string>();
            for (const char* key : {"sessions", "transients", "table_transients", "cached_blocks", "failed_points", "points_per_split",
                                    "slews", "loads", "seconds"})
                if (!job.summary.at(key).is_number())
                    throw Error(std::string(key) + " is not a number");
            job.summary.at("splits").get<std::vector<std::string>>();
            job.summary.at("notes").get<std::vector<std::string>>();
        } catch (const json::exception& error) {
            throw Error(file.string() + ": " + error.what());
        } catch (const Error& error) {
            throw Error(file.string() + ": " + error.what());
        }
        jobs.push_back(job);
    }
    return jobs;
}

std::string built_section(const std::string& kit, const std::string& base, const std::vector<Job>& jobs, const fs::path& build)
{
    std::string text = "Built\n";
    std::string cells;
    for (const auto& job : jobs)
        cells += (cells.empty() ? "" : ", ") + job.cell;
    text += "  cells: " + cells + "\n";
    auto corners = corners_of(base);
    std::string names;
    for (const auto& corner : corners)
        names += (names.empty() ? "" : ", ") + corner;
    text += "  corners: " + names + "\n";

    int written = 0;
    std::vector<std::string> left_out;
    for (const auto& corner : corners) {
        fs::path lib = build / "lib" / kit / (corner + ".lib");
        fs::path missing = build / "lib" / kit / (corner + ".missing");
        if (!fs::exists(lib)) {
            left_out.push_back(corner + ": no library written");
            continue;
        }
        ++written;
        if (!fs::exists(missing))
            throw Error("no list of left-out items beside " + lib.string());
        for (const auto& line : split_lines(read_text(missing)))
            if (!trim(line).empty())
                left_out.push_back(corner + ": " + trim(line));
    }
    text += "  libraries written: " + std::to_string(written) + " of " + std::to_string(corners.size()) + " (" + (build / "lib" / kit).string() + ")\n";
    if (left_out.empty())
        text += "  left out: none\n";
    else {
        text += "  left out:\n";
        for (const auto& line : left_out)
            text += "    " + line + "\n";
    }
    return text;
}

std::string jobs_section(const std::vector<Job>& jobs)
{
    std::vector<std::vector<std::string>> rows = {
        {"cell", "sessions", "splits", "points/split", "transients run", "behind tables", "cached blocks", "failed points", "grid", "wall s"}};
    std::vector<std::string> notes;
    for (const auto& job : jobs) {
        const auto& s = job.summary;
        auto count = [&](const char* key) { return std::to_string(s.at(key).get<long long>()); };
        rows.push_back({short_cell(job.cell), count("sessions"), std::to_string(s.at("splits").size()), count("points_per_split"),
                        count("transients"), count("table_transients"), count("cached_blocks"), count("failed_points"),
                        count("slews") + " x " + count("loads"), fixed(s.at("seconds").get<double>(), 0)});
        for (const auto& note : s.at("notes"))
            notes.push_back(short_cell(job.cell) + ": " + note.get<std::string>());
    }
    std::string text = "Cell jobs (grid is slews x loads)\n" + columns(rows, "lrrrrrrrr");
    for (const auto& note : notes)
        text += "  " + note + "\n";
    return text;
}

// signoff's libraries that differ from the ones in the build folder now
std::vector<std::string> changed_inputs(const std::string& kit, const SignoffReport& report, const fs::path& build)
{
    std::vector<std::string> changed;
    std::string prefix = "build/lib/" + kit + "/";
    for (const auto& [path, hash] : report.inputs) {
        if (!starts_with(path, prefix))
            continue;
        fs::path file = build / path.substr(6);
        if (!fs::exists(file) || sha256_hex(read_text(file)) != hash)
            changed.push_back(path);
    }
    return changed;
}

std::string reference_section(const std::string& kit, const std::string& base, const SignoffReport& report, const fs::path& build)
{
    std::string text = "Against the kit's tables (error = |own - kit| / kit, from signoff's reference tables)\n";
    if (std::find(report.not_run.begin(), report.not_run.end(), "reference") != report.not_run.end())
        return text + "  signoff's last run left its reference check out, so there is no comparison.\n";
    std::vector<std::vector<std::string>> rows = {{"corner", "class", "entries", "median %", "worst %", "signoff median %"}};
    std::vector<std::string> absent;
    std::vector<ReferenceEntry> everything;
    for (const auto& corner : corners_of(base)) {
        fs::path csv = build / "signoff" / kit / "models" / ("reference." + corner + ".csv");
        auto figure = median_figure(report, corner);
        if (!fs::exists(csv)) {
            if (figure)
                throw Error("signoff's report has " + figure->first + " but no " + csv.string());
            std::string line = corner + ": no comparison, signoff wrote no reference table for it";
            for (const auto& note : report.reference_notes)
                if (starts_with(note, "corner " + corner + ":") || starts_with(note, "corner " + corner + " was not compared:"))
                    line += " (signoff: " + note.substr(note.find(':') + 2) + ")";
            absent.push_back(line);
            continue;
        }
        auto entries = read_reference(csv, corner);
        auto classes = summarise_classes(entries);
        if (!figure)
            throw Error("signoff's report has no kit_median_error figure for " + corner + " beside " + csv.string());
        check_median(corner, classes.back().median_pct, figure->first, figure->second);
        bool first = true;
        for (const auto& summary : classes) {
            bool all = summary.table == "all";
            rows.push_back({first ? corner : "", summary.table, std::to_string(summary.entries),
                            summary.entries ? fixed(summary.median_pct, 2) : "-", summary.entries ? fixed(summary.worst_pct, 2) : "-",
                            all ? fixed(figure->second, 2) : ""});
            first = false;
        }
        everything.insert(everything.end(), entries.begin(), entries.end());
    }
    if (rows.size() > 1)
        text += columns(rows, "llrrrr");
    for (const auto& line : absent)
        text += "  " + line + "\n";
    if (rows.size() > 1)
        text += "  Each \"all\" median covers the delays and slews of the corner and agrees with signoff's figure within "
                + fixed(median_tolerance_pct, 2) + " points.\n";
    if (everything.empty())
        return text + "  No table of this base corner was compared with the kit's, so only signoff's direct ngspice runs (its arcs "
                      "check) judge these libraries.\n";

    // histogram over every corner of the report
    std::vector<std::string> kinds = delay_classes;
    std::vector<std::pair<std::string, double>> errors;
    for (const auto& entry : everything) {
        if (std::find(kinds.begin(), kinds.end(), entry.table) == kinds.end())
            kinds.push_back(entry.table);
        errors.push_back({entry.table, entry.error_pct});
    }
    auto histogram = histogram_rows(kinds, histogram_counts(errors, kinds));
    size_t compared = corners_of(base).size() - absent.size();
    text += "\nError histogram over all " + std::to_string(everything.size()) + " entries of " + std::to_string(compared)
            + (compared == 1 ? " compared corner" : " compared corners") + " (each bin holds its upper edge)\n";
    text += columns(histogram, "l" + std::string(kinds.size() + 1, 'r') + "l");

    std::stable_sort(everything.begin(), everything.end(),
                     [](const ReferenceEntry& a, const ReferenceEntry& b) { return a.error_pct > b.error_pct; });
    std::vector<std::vector<std::string>> worst = {{"corner", "cell", "arc", "table", "index", "own ps", "kit ps", "error %"}};
    for (size_t k = 0; k < std::min<size_t>(5, everything.size()); ++k) {
        const auto& entry = everything[k];
        worst.push_back({entry.corner, entry.cell, entry.arc, entry.table, entry.index, fixed(entry.own_ps, 2),
                         fixed(entry.kit_ps, 2), fixed(entry.error_pct, 2)});
    }
    text += "\nFive worst entries\n" + columns(worst, "lllllrrr");
    return text;
}

// the lines of a caught fault's command log that hold what signoff found printed, so that the report names
// the catch; a fault caught by a check's item, or one whose log is absent, says so
std::string fault_catch_lines(const std::string& kit, const SignoffItem& item, const fs::path& build)
{
    const std::string marker = "printed '";
    size_t at = item.text.find(marker), end = item.text.rfind('\'');
    if (item.status != "pass" || at == std::string::npos || end <= at + marker.size())
        return "";
    std::string said = item.text.substr(at + marker.size(), end - at - marker.size());
    fs::path log = build / "signoff" / kit / "faults" / item.name / "command.log";
    if (!fs::exists(log))
        return "      no command log at " + log.string() + "\n";
    std::string text;
    for (const auto& line : split_lines(read_text(log)))
        if (line.find(said) != std::string::npos)
            text += "      " + trim(line) + "\n";
    return text.empty() ? "      " + log.string() + " does not hold '" + said + "'\n" : text;
}

std::string signoff_section(const std::string& kit, const SignoffReport& report, const fs::path& build)
{
    std::string text = "signoff\n";
    std::string verdict = "SIGNOFF " + report.verdict;
    fs::path printed = build / ("signoff-" + kit + ".txt");
    if (fs::exists(printed)) {
        std::string last;
        for (const auto& line : split_lines(read_text(printed)))
            if (!trim(line).empty())
                last = trim(line);
        if (starts_with(last, verdict + " ") || last == verdict)
            verdict = last;
        else
            text += "  " + printed.string() + " ends with \"" + last + "\", from another run than report.json\n";
    }
    text += "  verdict: " + verdict + "\n";
    if (!report.not_run.empty()) {
        std::string names;
        for (const auto& name : report.not_run)
            names += (names.empty() ? "" : ", ") + name;
        text += "  not run: " + names + "\n";
    }
    if (report.failing.empty() && report.failed_checks.empty())
        text += "  failing items: none\n";
    else {
        text += "  failing items:\n";
        std::vector<std::vector<std::string>> rows;
        for (const auto& item : report.failed_checks)
            rows.push_back({item.check, item.status, item.text});
        for (const auto& item : report.failing)
            rows.push_back({item.check, item.status, item.name});
        text += columns(rows, "lll", "    ");
    }
    if (!report.faults.empty()) {
        text += "  planted faults:\n";
        std::vector<std::vector<std::string>> rows;
        for (const auto& item : report.faults)
            rows.push_back({item.name, item.status, item.text});
        text += columns(rows, "lll", "    ");
        for (const auto& item : report.faults)
            text += fault_catch_lines(kit, item, build);
    }
    return text;
}

struct FittedCell {
    std::string cell;                                  // the folder's name, in short
    std::map<std::string, CheckResult> results;        // by check
    std::vector<fs::path> files;
    fs::path sweep_file;
    Sweep sweep;
};

const std::map<std::string, std::vector<std::string>>& check_kinds()
{
    static const std::map<std::string, std::vector<std::string>> kinds = {
        {"unseen", {"value", "change"}}, {"differences", {"sensitivity", "corner"}}, {"direction", {"order", "other", "sign"}}};
    return kinds;
}

// a direction row's signed step in percent of the drawn length: + longer, - shorter
double direction_step(const CheckRow& row)
{
    return row.extra.at("step_percent");
}

CheckResult read_own_check(const fs::path& file, const std::string& check, const std::string& kit, const std::string& cell,
                           const std::string& base)
{
    CheckResult result = read_check(file, check);
    check_subject(file, check + " check", kit, cell, base, result.kit, result.cell, result.corner);
    const auto& kinds = check_kinds().at(check);
    for (const auto& row : result.rows) {
        try {
            parse_arc(row.arc);
        } catch (const Error& error) {
            throw Error(file.string() + ": " + error.what());
        }
        if (std::find(delay_classes.begin(), delay_classes.end(), row.table) == delay_classes.end())
            throw Error(file.string() + ": a row of " + row.arc + " has the table '" + row.table + "'");
        if (std::find(kinds.begin(), kinds.end(), row.kind) == kinds.end())
            throw Error(file.string() + ": a row of " + row.arc + " has the kind '" + row.kind + "'");
        // each verdict is reported with its step, so a row without one cannot be counted
        if (check == "direction" && (!row.extra.count("step_percent") || direction_step(row) == 0))
            throw Error(file.string() + ": the " + row.kind + " row '" + row.item + "' of " + row.arc + " has no step_percent");
    }
    return result;
}

// one folder per fitted cell under build/checks/KIT/CORNER, sorted
std::vector<fs::path> fitted_cell_folders(const fs::path& folder)
{
    std::vector<fs::path> cells;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.is_directory())
                cells.push_back(entry.path());
    std::sort(cells.begin(), cells.end());
    return cells;
}

std::vector<FittedCell> read_fitted_cells(const fs::path& build, const std::string& kit, const std::string& base)
{
    std::vector<FittedCell> fitted;
    auto folders = fitted_cell_folders(build / "checks" / kit / base);
    if (folders.empty())
        return fitted;
    Kit read_kit = load_kit(kit);
    for (const auto& path : folders) {
        FittedCell cell{path.filename().string(), {}, {}, build / "sweep" / kit / base / (path.filename().string() + ".json"), {}};
        const CellSpec* spec = nullptr;
        try {
            spec = &read_kit.cell(cell.cell);
        } catch (const Error& error) {
            throw Error(path.string() + ": " + error.what());
        }
        for (const auto& check : gate_checks()) {
            fs::path file = path / (check + ".json");
            cell.results[check] = read_own_check(file, check, kit, cell.cell, base);
            cell.files.push_back(file);
        }
        check_applies(cell.results.at("direction"), *spec, path / "direction.json");
        cell.sweep = read_sweep(cell.sweep_file);
        check_subject(cell.sweep_file, "sweep", kit, cell.cell, base, cell.sweep.kit, cell.sweep.cell, cell.sweep.corner);
        fitted.push_back(cell);
    }
    return fitted;
}

std::string kind_histogram(const std::vector<FittedCell>& fitted, const std::string& check, const std::string& kind,
                           const std::string& title)
{
    std::vector<std::pair<std::string, double>> errors;
    std::vector<ReferenceEntry> entries;
    for (const auto& cell : fitted)
        for (const auto& row : cell.results.at(check).rows)
            if (row.kind == kind) {
                errors.push_back({row.table, error_pct(row)});
                entries.push_back({"", cell.cell, row.arc, "", row.table, "", 0, 0, error_pct(row)});
            }
    std::string text = title + ", |model - measured| / |measured| (kind " + kind + ", each bin holds its upper edge)\n";
    if (errors.empty())
        return text + "  no rows of this kind\n";

    auto rows = histogram_rows(delay_classes, histogram_counts(errors, delay_classes));
    std::vector<std::string> counted = {"rows"}, middle = {"median %"}, worst = {"worst %"};
    for (const auto& summary : summarise_classes(entries)) {
        counted.push_back(std::to_string(summary.entries));
        middle.push_back(summary.entries ? fixed(summary.median_pct, 2) : "-");
        worst.push_back(summary.entries ? fixed(summary.worst_pct, 2) : "-");
    }
    rows.insert(rows.end(), {counted, middle, worst});
    return text + columns(rows, "lrrrrrl");
}

std::string signed_step(double step)
{
    return (step > 0 ? "+" : "") + format_number(step);
}

// every judged step on both sides, and any other step a row holds, shorter side first
std::vector<double> direction_steps(const std::vector<FittedCell>& fitted)
{
    std::set<double> steps;
    for (double step : judged_steps())
        steps.insert({-step, step});
    for (const auto& cell : fitted)
        for (const auto& row : cell.results.at("direction").rows)
            steps.insert(direction_step(row));
    return {steps.begin(), steps.end()};
}

// passed and missed rows by step
using StepCounts = std::map<double, std::pair<size_t, size_t>>;

// where the verdict turns, walking out from the drawn length on each side: "+4 to +6"
std::string verdict_changes(const StepCounts& counts)
{
    std::vector<std::string> changes;
    for (int sign : {-1, 1}) {
        std::vector<double> side;
        for (const auto& [step, count] : counts)
            if (step * sign > 0)
                side.push_back(step);
        std::sort(side.begin(), side.end(), [](double a, double b) { return std::fabs(a) < std::fabs(b); });
        for (size_t k = 1; k < side.size(); ++k)
            if ((counts.at(side[k - 1]).second > 0) != (counts.at(side[k]).second > 0))
                changes.push_back(signed_step(side[k - 1]) + " to " + signed_step(side[k]));
    }
    return changes.empty() ? "none" : word_list(changes, ", ");
}

// one line a cell without a NAND-type input, whose direction file holds no rows
std::string not_applying_lines(const std::vector<FittedCell>& fitted)
{
    std::string text;
    for (const auto& cell : fitted) {
        const CheckResult& direction = cell.results.at("direction");
        if (!direction.applies)
            text += "  " + cell.cell + ": the direction check does not apply (" + direction.notes.front() + ")\n";
    }
    return text;
}

std::string direction_table(const std::vector<FittedCell>& fitted)
{
    const std::vector<std::string>& rules = check_kinds().at("direction");
    auto steps = direction_steps(fitted);
    std::vector<std::vector<std::string>> rows = {{"cell", "input", "rule"}};
    for (double step : steps)
        rows[0].push_back(signed_step(step));
    rows[0].insert(rows[0].end(), {"rows", "misses", "verdict changes"});

    for (const auto& cell : fitted) {
        std::map<std::string, std::map<std::string, StepCounts>> counts;
        for (const auto& row : cell.results.at("direction").rows) {
            auto& count = counts[parse_arc(row.arc).input][row.kind][direction_step(row)];
            ++(row.pass ? count.first : count.second);
        }
        for (const auto& [input, by_rule] : counts)
            for (const auto& rule : rules) {
                auto found = by_rule.find(rule);
                if (found == by_rule.end())
                    continue;
                std::vector<std::string> line = {cell.cell, input, rule};
                size_t total = 0, missed = 0;
                for (double step : steps) {
                    auto at = found->second.find(step);
                    if (at == found->second.end()) {
                        line.push_back("-");
                        continue;
                    }
                    line.push_back(std::to_string(at->second.first) + "/" + std::to_string(at->second.second));
                    total += at->second.first + at->second.second;
                    missed += at->second.second;
                }
                line.insert(line.end(), {std::to_string(total), std::to_string(missed), verdict_changes(found->second)});
                rows.push_back(line);
            }
    }
    return "NAND direction by step, rows passed/missed of each rule by cell, NAND-type input and step in % of the drawn length "
           "(negative on the shorter side; a dash where no row was judged)\n" + columns(rows, "lll" + std::string(steps.size() + 2, 'r') + "l")
           + not_applying_lines(fitted);
}

// each swept arc's grid, stepped devices and rounds of the change grid
std::string sweep_section(const std::vector<FittedCell>& fitted)
{
    std::string text = "Sweeps of the fitted arcs (grid is slews x loads; a device that is not stepped was screened out and is straight "
                       "through its +-6% runs)\n";
    for (const auto& cell : fitted) {
        text += "  " + cell.cell + ", " + cell.sweep_file.string() + "\n";
        for (const auto& arc : cell.sweep.arcs) {
            std::string where = cell.sweep_file.string() + ": arc " + arc.name();
            text += grid_lines(arc.name(), stepped_text(arc.stepped, cell.sweep.devices, where),
                               "grid " + std::to_string(arc.slews.size()) + " x " + std::to_string(arc.loads.size()), arc.rounds,
                               cell.sweep_file.string());
        }
    }
    return text;
}

std::string misses_table(const std::vector<FittedCell>& fitted)
{
    std::vector<std::vector<std::string>> rows = {
        {"cell", "check", "arc", "table", "kind", "item", "slew ps", "load fF", "measured", "model", "allowed"}};
    for (const auto& cell : fitted)
        for (const auto& check : gate_checks())
            for (const auto& row : cell.results.at(check).rows)
                if (!row.pass)
                    rows.push_back({cell.cell, check, row.arc, row.table, row.kind, row.item, fixed(row.slew, 2), fixed(row.load, 3),
                                    fixed(row.measured, 4), fixed(row.model, 4), fixed(row.allowed, 4)});
    if (rows.size() == 1)
        return "Misses: none\n";
    return "Misses, " + std::to_string(rows.size() - 1) + " rows (unseen splits in ps, finite differences and direction in ps/nm)\n"
           + columns(rows, "llllllrrrrr");
}

std::string files_read(const std::vector<FittedCell>& fitted)
{
    std::string text = "  files read:\n";
    for (const auto& cell : fitted) {
        for (size_t k = 0; k < cell.files.size(); ++k) {
            const CheckResult& result = cell.results.at(gate_checks()[k]);
            std::string held = result.applies ? std::to_string(result.rows.size()) + " rows" : "does not apply";
            text += "    " + cell.files[k].string() + " (" + result.generator + ", " + held + ")\n";
        }
        text += "    " + cell.sweep_file.string() + " (" + std::to_string(cell.sweep.arcs.size()) + " swept arcs)\n";
    }
    return text;
}


struct PairCell {
    std::string cell;                                  // in short, from the model file's name
    fs::path model_file;
    SkewModel model;
    std::map<std::string, CheckResult> results;        // by check
    std::vector<fs::path> files;
    fs::path sweep_file;
    PairSweep sweep;
};

const std::vector<std::string> pair_classes = {"series rise", "series fall", "parallel rise", "parallel fall"};

const std::map<std::string, std::vector<std::string>>& pair_check_kinds()
{
    static const std::map<std::string, std::vector<std::string>> kinds = {{"playback", {"value", "change"}},
                                                                          {"pair_differences", {"sensitivity"}}};
    return kinds;
}

std::string pair_class(const Pair& pair)
{
    return std::string(pair.series() ? "series " : "parallel ") + (pair.output_rise ? "rise" : "fall");
}

// one candidate skew model per pair cell under build/pairs/KIT/CORNER, sorted
std::vector<fs::path> pair_model_files(const fs::path& folder)
{
    const std::string suffix = ".model.json";
    std::vector<fs::path> files;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder)) {
            std::string name = entry.path().filename().string();
            if (entry.is_regular_file() && name.size() > suffix.size() && name.substr(name.size() - suffix.size()) == suffix)
                files.push_back(entry.path());
        }
    std::sort(files.begin(), files.end());
    return files;
}

CheckResult read_pair_check(const fs::path& file, const std::string& check, const PairCell& cell, const std::string& kit,
                            const std::string& base)
{
    CheckResult result = read_check(file, check);
    check_subject(file, check + " check", kit, cell.cell, base, result.kit, result.cell, result.corner);
    const auto& kinds = pair_check_kinds().at(check);
    for (const auto& row : result.rows) {
        try {
            cell.model.table(row.arc);
        } catch (const Error& error) {
            throw Error(file.string() + ": " + error.what());
        }
        if (std::find(delay_classes.begin(), delay_classes.end(), row.table) == delay_classes.end())
            throw Error(file.string() + ": a row of " + row.arc + " has the table '" + row.table + "'");
        if (std::find(kinds.begin(), kinds.end(), row.kind) == kinds.end())
            throw Error(file.string() + ": a row of " + row.arc + " has the kind '" + row.kind + "'");
    }
    return result;
}

std::set<std::string> table_names(const PairSweep& sweep)
{
    std::set<std::string> names;
    for (const auto& table : sweep.tables)
        names.insert(table.pair.name());
    return names;
}

std::set<std::string> table_names(const SkewModel& model)
{
    std::set<std::string> names;
    for (const auto& table : model.tables)
        names.insert(table.name());
    return names;
}

// a cell with a candidate model must have both pair checks and the pair sweep it was fitted from beside it
std::vector<PairCell> read_pair_cells(const fs::path& build, const std::string& kit, const std::string& base)
{
    std::vector<PairCell> cells;
    for (const auto& file : pair_model_files(build / "pairs" / kit / base)) {
        std::string name = file.filename().string();
        PairCell cell{name.substr(0, name.size() - std::string(".model.json").size()), file, read_skew_model(file), {}, {}, {}, {}};
        const SkewModel& model = cell.model;
        check_subject(file, "skew model", kit, cell.cell, base, model.kit, model.cell, model.corner);
        for (const auto& [check, kinds] : pair_check_kinds()) {
            fs::path checked = check_file(build, kit, base, cell.cell, check);
            cell.results[check] = read_pair_check(checked, check, cell, kit, base);
            cell.files.push_back(checked);
        }
        cell.sweep_file = pair_sweep_file(build, kit, base, cell.cell);
        cell.sweep = read_pair_sweep(cell.sweep_file);
        check_subject(cell.sweep_file, "pair sweep", kit, cell.cell, base, cell.sweep.kit, cell.sweep.cell, cell.sweep.corner);
        if (table_names(cell.sweep) != table_names(model))
            throw Error(file.string() + ": the candidate model holds other pair tables than its pair sweep " + cell.sweep_file.string()
                        + " (" + std::to_string(model.tables.size()) + " against " + std::to_string(cell.sweep.tables.size()) + ")");
        cells.push_back(cell);
    }
    return cells;
}

// each pair table's change axes, stepped devices and rounds of the change grid
std::string pair_sweep_section(const std::vector<PairCell>& cells)
{
    std::string text = "Pair sweeps (change axes are relative skews x loads; a device that is not stepped is straight through its "
                       "+-6% runs)\n";
    for (const auto& cell : cells) {
        text += "  " + cell.cell + ", " + cell.sweep_file.string() + "\n";
        for (const auto& table : cell.sweep.tables) {
            std::string where = cell.sweep_file.string() + ": pair table " + table.pair.name();
            text += grid_lines(table.pair.name(), stepped_text(table.stepped, cell.sweep.devices, where),
                               "change axes " + std::to_string(table.skews.size()) + " x " + std::to_string(table.loads.size()),
                               table.rounds, cell.sweep_file.string());
        }
    }
    return text;
}

std::string pair_histogram(const std::vector<PairCell>& cells, const std::string& check, const std::string& kind, const std::string& title)
{
    std::vector<std::pair<std::string, double>> errors;
    for (const auto& cell : cells)
        for (const auto& row : cell.results.at(check).rows)
            if (row.kind == kind)
                errors.push_back({pair_class(cell.model.table(row.arc).pair), error_pct(row)});
    std::string text = title + ", |model - measured| / |measured| by pair class (kind " + kind + ", each bin holds its upper edge)\n";
    if (errors.empty())
        return text + "  no rows of this kind\n";

    auto rows = histogram_rows(pair_classes, histogram_counts(errors, pair_classes));
    std::vector<std::string> counted = {"rows"}, middle = {"median %"}, worst = {"worst %"};
    for (size_t k = 0; k <= pair_classes.size(); ++k) {
        std::vector<double> values;
        for (const auto& [name, error] : errors)
            if (k == pair_classes.size() || name == pair_classes[k])
                values.push_back(error);
        counted.push_back(std::to_string(values.size()));
        middle.push_back(values.empty() ? "-" : fixed(median(values), 2));
        worst.push_back(values.empty() ? "-" : fixed(*std::max_element(values.begin(), values.end()), 2));
    }
    rows.insert(rows.end(), {counted, middle, worst});
    return text + columns(rows, "lrrrrrl");
}

std::string axis_ends_table(const std::vector<PairCell>& cells)
{
    std::vector<std::vector<std::string>> rows = {{"cell", "pair", "end", "load fF", "skew ps", "causing", "doublings", "pair delay",
                                                   "single delay", "pair slew", "single slew", "converged"}};
    std::vector<std::string> left_out;
    for (const auto& cell : cells) {
        for (const auto& table : cell.model.tables)
            for (const auto& end : table.ends)
                rows.push_back({cell.cell, table.name(), end.positive ? "positive" : "negative", fixed(end.load, 3), fixed(end.skew, 1),
                                end.causing, std::to_string(end.doublings), fixed(end.pair_delay, 2), fixed(end.single_delay, 2),
                                fixed(end.pair_transition, 2), fixed(end.single_transition, 2), end.converged ? "yes" : "no"});
        for (const auto& out : cell.model.left_out)
            left_out.push_back(cell.cell + " " + out.pair + ": " + out.reason);
    }
    std::string text = "Skew axis ends against the causing input's single-input arc (delays and slews in ps)\n" + columns(rows, "lllrrlrrrrrl");
    if (left_out.empty())
        return text + "  left out by the sweep: none\n";
    text += "  left out by the sweep:\n";
    for (const auto& line : left_out)
        text += "    " + line + "\n";
    return text;
}

// one line a missed table and check: its failing rows and the row farthest past its allowance
std::string pair_misses(const std::vector<PairCell>& cells)
{
    std::vector<std::vector<std::string>> rows = {{"cell", "check", "pair", "class", "failing", "worst table", "kind", "item", "skew ps",
                                                   "load fF", "measured", "model", "allowed", "times"}};
    for (const auto& cell : cells)
        for (const auto& [check, result] : cell.results)
            for (const auto& miss : arc_misses(result)) {
                size_t failing = 0, total = 0;
                for (const auto& row : result.rows)
                    if (row.arc == miss.arc) {
                        ++total;
                        failing += row.pass ? 0 : 1;
                    }
                const CheckRow& row = miss.worst;
                rows.push_back({cell.cell, check, row.arc, pair_class(cell.model.table(row.arc).pair),
                                std::to_string(failing) + " of " + std::to_string(total), row.table, row.kind, row.item, fixed(row.slew, 2),
                                fixed(row.load, 3), fixed(row.measured, 4), fixed(row.model, 4), fixed(row.allowed, 4), fixed(excess(row), 2)});
            }
    if (rows.size() == 1)
        return "Pair misses: none\n";
    return "Pair misses, " + std::to_string(rows.size() - 1) + " tables and checks, each with its worst row (playback in ps, pair finite "
           "differences in ps/nm)\n" + columns(rows, "llllrlllrrrrrr");
}

std::string pair_files_read(const std::vector<PairCell>& cells)
{
    std::string text = "  files read:\n";
    for (const auto& cell : cells) {
        text += "    " + cell.model_file.string() + " (" + std::to_string(cell.model.tables.size()) + " pair tables, "
                + std::to_string(cell.model.left_out.size()) + " left out by the sweep)\n";
        text += "    " + cell.sweep_file.string() + " (" + std::to_string(cell.sweep.tables.size()) + " swept pair tables)\n";
        for (const auto& file : cell.files) {
            const CheckResult& result = cell.results.at(file.stem().string());
            text += "    " + file.string() + " (" + result.generator + ", " + std::to_string(result.rows.size()) + " rows)\n";
        }
    }
    return text;
}

const std::vector<std::string> published_models = {"sensitivities", "skew_model"};

// one model's published share at one kit and corner; a fitted cell without its published file leaves the figure open
struct ModelShare {
    size_t fitted = 0, published = 0;
    size_t cells = 0;
    std::vector<std::string> unpublished;
    std::vector<std::vector<std::string>> rows;        // cell, model, share, what was left out
    std::vector<std::string> files;                    // each file read, with what it held
};

std::string share_text(size_t published, size_t fitted, const std::string& unit)
{
    return std::to_string(published) + " of " + std::to_string(fitted) + " " + unit;
}

void add_fitted(ModelShare& share, size_t fitted, const fs::path& fitted_file, const std::string& unit)
{
    share.cells++;
    share.fitted += fitted;
    share.files.push_back(fitted_file.string() + " (" + unit + ": " + std::to_string(fitted) + " fitted)");
}

void add_published(ModelShare& share, const std::string& cell, const std::string& model, size_t fitted,
                   const std::vector<std::string>& left_out, const fs::path& file, const std::string& unit)
{
    size_t kept = fitted - left_out.size();
    share.published += kept;
    share.rows.push_back({cell, model, share_text(kept, fitted, unit), "left out: " + (left_out.empty() ? "none" : word_list(left_out))});
    share.files.push_back(file.string() + " (" + unit + ": " + std::to_string(kept) + " published, " + std::to_string(left_out.size())
                          + " left out)");
}

void add_unpublished(ModelShare& share, const std::string& cell, const std::string& model, const fs::path& file)
{
    share.unpublished.push_back(cell);
    share.rows.push_back({cell, model, "not published", "no " + file.string() + ": the gate did not publish it or has not run"});
}

// the arcs that build/sensitivities/KIT/CORNER/CELL.json leaves out; its kept and left-out arcs must be the fit's
std::vector<std::string> published_left_out_arcs(const fs::path& file, const Fit& fit, const fs::path& fit_path, const std::string& kit,
                                                 const std::string& cell, const std::string& base)
{
    json data = read_json(file);
    std::set<std::string> kept, left_out, fitted;
    try {
        check_subject(file, "published sensitivities", kit, cell, base, data.at("kit").get<std::string>(), data.at("cell").get<std::string>(),
                      data.at("corner").get<std::string>());
        for (const auto& arc : data.at("arcs"))
            kept.insert(arc.at("input").get<std::string>() + "-" + arc.at("output").get<std::string>() + "/"
                        + (arc.at("output_rise").get<bool>() ? "rise" : "fall"));
        for (const auto& out : data.at("left_out"))
            if (!left_out.insert(out.at("arc").get<std::string>()).second || kept.count(out.at("arc").get<std::string>()))
                throw Error("the arc " + out.at("arc").get<std::string>() + " is left out twice or kept as well");
    } catch (const json::exception& error) {
        throw Error(file.string() + ": garbled published sensitivities (" + error.what() + ")");
    } catch (const Error& error) {
        throw Error(starts_with(error.what(), file.string()) ? error.what() : file.string() + ": " + error.what());
    }
    for (const auto& arc : fit.arcs)
        fitted.insert(arc.name());
    std::set<std::string> both = kept;
    both.insert(left_out.begin(), left_out.end());
    if (both != fitted)
        throw Error(file.string() + ": publishes " + std::to_string(kept.size()) + " arcs and leaves out " + std::to_string(left_out.size())
                    + ", which are not the " + std::to_string(fitted.size()) + " arcs of the fit " + fit_path.string());
    return {left_out.begin(), left_out.end()};
}

ModelShare sensitivities_now(const std::string& kit, const std::string& base, const fs::path& build)
{
    ModelShare share;
    for (const auto& folder : fitted_cell_folders(build / "checks" / kit / base)) {
        std::string cell = folder.filename().string();
        fs::path fit_path = fit_file(build, kit, base, cell), file = sensitivity_file(build, kit, base, cell);
        Fit fit = read_fit(fit_path);
        check_subject(fit_path, "fit", kit, cell, base, fit.kit, fit.cell, fit.corner);
        add_fitted(share, fit.arcs.size(), fit_path, "arcs");
        if (fs::exists(file))
            add_published(share, cell, "sensitivities", fit.arcs.size(), published_left_out_arcs(file, fit, fit_path, kit, cell, base), file,
                          "arcs");
        else
            add_unpublished(share, cell, "sensitivities", file);
    }
    return share;
}

// the candidate's tables that build/skew leaves out, each named in its left_out list
std::vector<std::string> published_left_out_tables(const fs::path& file, const SkewModel& candidate, const fs::path& candidate_file,
                                                   const std::string& kit, const std::string& cell, const std::string& base)
{
    SkewModel published = read_skew_model(file);
    check_subject(file, "published skew model", kit, cell, base, published.kit, published.cell, published.corner);
    auto held = table_names(candidate), kept = table_names(published);
    std::set<std::string> named;
    for (const auto& out : published.left_out)
        named.insert(out.pair);
    std::vector<std::string> left_out;
    for (const auto& table : kept)
        if (!held.count(table))
            throw Error(file.string() + ": publishes the pair table " + table + ", which the candidate " + candidate_file.string()
                        + " does not hold");
    for (const auto& table : held)
        if (!kept.count(table)) {
            if (!named.count(table))
                throw Error(file.string() + ": leaves out the pair table " + table + " without naming it in its left_out list");
            left_out.push_back(table);
        }
    return left_out;
}

ModelShare skew_now(const std::string& kit, const std::string& base, const fs::path& build)
{
    ModelShare share;
    for (const auto& candidate_file : pair_model_files(build / "pairs" / kit / base)) {
        std::string name = candidate_file.filename().string();
        std::string cell = name.substr(0, name.size() - std::string(".model.json").size());
        SkewModel candidate = read_skew_model(candidate_file);
        check_subject(candidate_file, "skew model", kit, cell, base, candidate.kit, candidate.cell, candidate.corner);
        fs::path file = skew_model_file(build, kit, base, cell);
        add_fitted(share, candidate.tables.size(), candidate_file, "pair tables");
        if (fs::exists(file))
            add_published(share, cell, "skew model", candidate.tables.size(),
                          published_left_out_tables(file, candidate, candidate_file, kit, cell, base), file, "pair tables");
        else
            add_unpublished(share, cell, "skew model", file);
    }
    return share;
}

std::string now_text(const ModelShare& share, const std::string& unit, const std::string& none)
{
    if (share.cells == 0)
        return none;
    if (!share.unpublished.empty())
        return "no figure, " + word_list(share.unpublished, ", ") + " not published";
    return share_text(share.published, share.fitted, unit);
}

// a file of the tree by its path in the tree
std::string shown_path(const fs::path& file)
{
    fs::path inside = file.lexically_relative(project_root());
    return inside.empty() || starts_with(inside.string(), "..") ? file.string() : inside.string();
}

const PublishedCount& before_row(const PublishedBefore& before, const fs::path& file, const std::string& kit, const std::string& base,
                                 const std::string& model)
{
    for (const auto& row : before.rows)
        if (row.kit == kit && row.corner == base && row.model == model)
            return row;
    throw Error(file.string() + ": no row of " + kit + " " + base + " " + model + ", so the published models before are not known");
}

size_t whole_count(const std::string& text, const std::string& where)
{
    if (text.empty() || text.size() > 9 || text.find_first_not_of("0123456789") != std::string::npos)
        throw Error(where + ": '" + text + "' is not a whole count");
    return std::stoul(text);
}

}

std::string run_id(const std::string& kit, const ReportSetup& setup)
{
    return run_line(kit, setup);
}

std::vector<ReferenceEntry> read_reference(const fs::path& file, const std::string& corner)
{
    auto lines = split_lines(read_text(file));
    const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
    if (lines.empty() || trim(lines[0]) != header)
        throw Error(file.string() + ":1: expected the header " + header);
    std::vector<ReferenceEntry> entries;
    for (size_t number = 1; number < lines.size(); ++number) {
        std::string line = trim(lines[number]);
        if (line.empty())
            continue;
        std::string where = file.string() + ":" + std::to_string(number + 1);
        std::vector<std::string> fields;
        std::stringstream stream(line);
        for (std::string field; std::getline(stream, field, ',');)
            fields.push_back(trim(field));
        if (line.back() == ',')
            fields.push_back("");
        if (fields.size() != 7)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected 7");
        for (size_t k = 0; k < 5; ++k)
            if (fields[k].empty())
                throw Error(where + ": empty field " + std::to_string(k + 1));
        ReferenceEntry entry{corner, fields[0], fields[1], fields[2], fields[3], fields[4],
                             parse_number(fields[5], where), parse_number(fields[6], where), 0};
        if (entry.kit_ps == 0)
            throw Error(where + ": the kit's value is zero, so no relative error can be formed");
        entry.error_pct = std::fabs(entry.own_ps - entry.kit_ps) / std::fabs(entry.kit_ps) * 100;
        entries.push_back(entry);
    }
    return entries;
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no values");
    std::sort(values.begin(), values.end());
    size_t half = values.size() / 2;
    return values.size() % 2 ? values[half] : (values[half - 1] + values[half]) / 2;
}

std::vector<ClassSummary> summarise_classes(const std::vector<ReferenceEntry>& entries)
{
    std::vector<std::string> kinds = delay_classes;
    std::vector<std::string> others;
    for (const auto& entry : entries)
        if (std::find(kinds.begin(), kinds.end(), entry.table) == kinds.end()
            && std::find(others.begin(), others.end(), entry.table) == others.end())
            others.push_back(entry.table);
    std::sort(others.begin(), others.end());
    kinds.insert(kinds.end(), others.begin(), others.end());

    std::vector<ClassSummary> summaries;
    std::vector<double> all;
    for (const auto& kind : kinds) {
        std::vector<double> errors;
        for (const auto& entry : entries)
            if (entry.table == kind)
                errors.push_back(entry.error_pct);
        bool delay = std::find(delay_classes.begin(), delay_classes.end(), kind) != delay_classes.end();
        if (delay)
            all.insert(all.end(), errors.begin(), errors.end());
        ClassSummary summary{kind, errors.size(), 0, 0};
        if (!errors.empty()) {
            summary.median_pct = median(errors);
            summary.worst_pct = *std::max_element(errors.begin(), errors.end());
        }
        summaries.push_back(summary);
    }
    ClassSummary total{"all", all.size(), 0, 0};
    if (!all.empty()) {
        total.median_pct = median(all);
        total.worst_pct = *std::max_element(all.begin(), all.end());
    }
    summaries.push_back(total);
    return summaries;
}

const std::vector<std::string>& histogram_labels()
{
    static const std::vector<std::string> labels = {"0-2", "2-5", "5-10", "10-25", "25-50", ">50"};
    return labels;
}

size_t histogram_bin(double error_pct)
{
    size_t bin = 0;
    while (bin < histogram_edges.size() && error_pct > histogram_edges[bin])
        ++bin;
    return bin;
}

std::vector<std::vector<size_t>> histogram_counts(const std::vector<std::pair<std::string, double>>& errors,
                                                  const std::vector<std::string>& classes)
{
    std::vector<std::vector<size_t>> counts(histogram_labels().size(), std::vector<size_t>(classes.size() + 1, 0));
    for (const auto& [name, error] : errors) {
        size_t column = std::find(classes.begin(), classes.end(), name) - classes.begin();
        if (column == classes.size())
            throw Error("an error of class " + name + ", which the histogram does not have");
        size_t bin = histogram_bin(error);
        counts[bin][column]++;
        counts[bin][classes.size()]++;
    }
    return counts;
}

std::optional<SignoffReport> read_signoff_report(const fs::path& file)
{
    if (!fs::exists(file))
        return std::nullopt;
    json data = read_json(file);
    SignoffReport report;
    try {
        report.verdict = data.at("verdict").get<std::string>();
        if (report.verdict.empty())
            throw Error("empty verdict");
        if (data.contains("not_run"))
            for (const auto& name : data.at("not_run"))
                report.not_run.push_back(name.is_string() ? name.get<std::string>() : name.dump());
        for (const auto& [key, value] : data.at("figures").items()) {
            if (!value.is_number())
                throw Error("figure " + key + " is not a number");
            report.figures.push_back({key, value.get<double>()});
        }
        for (const auto& [check, body] : data.at("checks").items()) {
            std::string status = body.at("status").get<std::string>();
            size_t failing_before = report.failing.size();
            for (const auto& item : body.at("items")) {
                SignoffItem entry{check, item.at("name").get<std::string>(), item.at("status").get<std::string>(),
                                  item.contains("text") ? item.at("text").get<std::string>() : ""};
                if (check == "faults")
                    report.faults.push_back(entry);
                if (entry.status != "pass" && entry.status != "n/a")
                    report.failing.push_back(entry);
            }
            if (check == "reference" && body.contains("notes"))
                for (const auto& note : body.at("notes"))
                    report.reference_notes.push_back(note.get<std::string>());
            if (status != "pass" && status != "n/a" && report.failing.size() == failing_before) {
                std::string note;
                if (body.contains("notes") && !body.at("notes").empty())
                    note = body.at("notes")[0].get<std::string>();
                report.failed_checks.push_back({check, check, status, note.empty() ? "(no item named)" : note});
            }
        }
        if (data.contains("inputs"))
            for (const auto& [path, hash] : data.at("inputs").items())
                report.inputs.push_back({path, hash.get<std::string>()});
    } catch (const json::exception& error) {
        throw Error(file.string() + ": garbled report (" + error.what() + ")");
    } catch (const Error& error) {
        throw Error(file.string() + ": garbled report (" + error.what() + ")");
    }
    return report;
}

std::optional<std::pair<std::string, double>> median_figure(const SignoffReport& report, const std::string& corner)
{
    std::string prefix = "kit_median_error_" + corner + "_";
    for (const auto& [key, value] : report.figures) {
        if (!starts_with(key, prefix) || key.size() <= prefix.size() + 4 || key.substr(key.size() - 4) != "_pct")
            continue;
        std::string kind = key.substr(prefix.size(), key.size() - prefix.size() - 4);
        if (kind.find('_') == std::string::npos && kind != "constraints")
            return std::make_pair(key, value);
    }
    return std::nullopt;
}

void check_median(const std::string& corner, double own_pct, const std::string& figure, double figure_pct)
{
    if (!(std::fabs(own_pct - figure_pct) <= median_tolerance_pct))
        throw Error("median error at " + corner + " is " + fixed(own_pct, 4) + "% from the reference table but "
                    + fixed(figure_pct, 4) + "% in signoff's " + figure + ", so the table was read wrong");
}

std::string own_checks_section(const std::string& kit, const std::string& base, const fs::path& build)
{
    fs::path folder = build / "checks" / kit / base;
    std::string text = "Own checks of the fitted cells, " + kit + " " + base + "\n";
    auto fitted = read_fitted_cells(build, kit, base);
    if (fitted.empty())
        return text + "  No cell is fitted at " + base + " (no cell folder under " + folder.string() + "), so there is nothing to show.\n";
    text += files_read(fitted) + "\n";
    text += sweep_section(fitted) + "\n";
    text += kind_histogram(fitted, "unseen", "value", "Unseen splits, prediction against direct ngspice") + "\n";
    text += kind_histogram(fitted, "unseen", "change", "Unseen splits, predicted change against the simulated change") + "\n";
    text += kind_histogram(fitted, "differences", "sensitivity", "Finite differences, fitted sensitivity against the central difference") + "\n";
    text += kind_histogram(fitted, "differences", "corner",
                           "Finite differences at the slowest-slew grid corners, published sensitivity against the settled difference") + "\n";
    text += direction_table(fitted) + "\n";
    return text + misses_table(fitted);
}

std::string pair_checks_section(const std::string& kit, const std::string& base, const fs::path& build)
{
    fs::path folder = build / "pairs" / kit / base;
    std::string text = "Pairs, playback of the skew model and the pair finite differences, " + kit + " " + base + "\n";
    auto cells = read_pair_cells(build, kit, base);
    if (cells.empty())
        return text + "  No pairs were run for " + kit + " at " + base + " (no candidate skew model under " + folder.string() + ").\n";
    text += pair_files_read(cells) + "\n";
    text += pair_sweep_section(cells) + "\n";
    text += pair_histogram(cells, "playback", "value", "Playback, the skew model's value against direct ngspice") + "\n";
    text += pair_histogram(cells, "playback", "change", "Playback, predicted change against the simulated change") + "\n";
    text += pair_histogram(cells, "pair_differences", "sensitivity", "Pair finite differences, fitted sensitivity against the central difference")
            + "\n";
    text += axis_ends_table(cells) + "\n";
    return text + pair_misses(cells);
}

PublishedBefore read_published_before(const fs::path& file)
{
    if (!fs::exists(file))
        throw Error("no " + file.string() + ", so the published models before are not known; write it with scripts/published-before.sh COMMIT");
    auto lines = split_lines(read_text(file));
    const std::string mark = "# generated by scripts/published-before.sh ";
    if (lines.empty() || !starts_with(lines[0], mark) || split_words(lines[0].substr(mark.size())).empty())
        throw Error(file.string() + ":1: expected \"" + mark + "COMMIT\"");
    PublishedBefore before{split_words(lines[0].substr(mark.size()))[0], {}};

    std::set<std::string> seen;
    for (size_t number = 1; number < lines.size(); ++number) {
        std::string line = trim(lines[number]);
        if (line.empty() || line[0] == '#')
            continue;
        std::string where = file.string() + ":" + std::to_string(number + 1);
        auto fields = split_words(line);
        if (fields.size() != 6)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected kit, corner, model, fitted, left out and published");
        if (std::find(published_models.begin(), published_models.end(), fields[2]) == published_models.end())
            throw Error(where + ": the model '" + fields[2] + "' is neither sensitivities nor skew_model");
        PublishedCount row{fields[0], fields[1], fields[2], whole_count(fields[3], where), whole_count(fields[4], where),
                           whole_count(fields[5], where)};
        if (row.left_out + row.published != row.fitted)
            throw Error(where + ": " + fields[4] + " left out and " + fields[5] + " published do not add up to " + fields[3] + " fitted");
        if (!seen.insert(row.kit + " " + row.corner + " " + row.model).second)
            throw Error(where + ": a second row of " + row.kit + " " + row.corner + " " + row.model);
        before.rows.push_back(row);
    }
    if (before.rows.empty())
        throw Error(file.string() + ": no rows");
    return before;
}

std::string published_section(const std::string& kit, const std::string& base, const fs::path& build, const fs::path& before_file)
{
    PublishedBefore before = read_published_before(before_file);
    const PublishedCount& arcs_before = before_row(before, before_file, kit, base, "sensitivities");
    const PublishedCount& tables_before = before_row(before, before_file, kit, base, "skew_model");
    ModelShare arcs = sensitivities_now(kit, base, build), tables = skew_now(kit, base, build);

    std::vector<std::vector<std::string>> rows = {
        {"model", "now, this run", "before, at " + before.commit},
        {"sensitivities", now_text(arcs, "arcs", "no cell fitted"), share_text(arcs_before.published, arcs_before.fitted, "arcs")},
        {"skew model", now_text(tables, "pair tables", "no pairs run"),
         share_text(tables_before.published, tables_before.fitted, "pair tables")}};
    std::string text = "Published models, " + kit + " " + base + ", published out of fitted\n" + columns(rows, "lll");
    auto cells = arcs.rows;
    cells.insert(cells.end(), tables.rows.begin(), tables.rows.end());
    if (!cells.empty())
        text += "  now by cell:\n" + columns(cells, "llll", "    ");
    text += "  files read:\n";
    for (const auto* share : {&arcs, &tables})
        for (const auto& file : share->files)
            text += "    " + file + "\n";
    return text + "    " + shown_path(before_file) + " (before, written by scripts/published-before.sh " + before.commit
           + " from that commit's reports, kit files and pending list)\n";
}

std::string corner_report(const std::string& kit, const std::string& base, const ReportSetup& setup)
{
    std::string text = "Ecmis report, " + kit + " " + base + "\n";
    text += run_line(kit, setup) + "\n";

    auto jobs = read_jobs(setup.build / "char" / kit / base);
    text += built_section(kit, base, jobs, setup.build) + "\n";
    text += jobs_section(jobs) + "\n";

    // the tt_025C configuration carries the kit's name, the others the base corner's too
    std::string name = base == "tt_025C" ? kit : kit + "_" + base;
    fs::path report_file = setup.build / "signoff" / name / "report.json";
    auto report = read_signoff_report(report_file);
    std::string verdict;
    if (!report) {
        text += "signoff has not run for " + name + " (no " + report_file.string() + "), so there is no comparison with the kit's tables and no verdict.\n\n";
    } else {
        auto changed = changed_inputs(kit, *report, setup.build);
        if (!changed.empty()) {
            text += "signoff's report for " + kit + " was made from other libraries than these (" + std::to_string(changed.size())
                    + " changed since, such as " + changed[0] + "), so it is left out until signoff runs again.\n\n";
        } else {
            text += reference_section(name, base, *report, setup.build) + "\n";
            verdict = signoff_section(name, *report, setup.build);
        }
    }
    text += own_checks_section(kit, base, setup.build) + "\n";
    text += pair_checks_section(kit, base, setup.build) + "\n";
    text += published_section(kit, base, setup.build, setup.published_before) + "\n";
    bool fitted = !fitted_cell_folders(setup.build / "checks" / kit / base).empty();
    text += costs_section(kit, base, setup.build, fitted);
    if (!verdict.empty())
        text += "\n" + verdict;

    if (setup.ci_seconds) {
        double seconds = parse_number(*setup.ci_seconds, "ECMIS_CI_SECONDS");
        text += "\nCI wall time: " + fixed(seconds, 0) + " s on this machine (" + std::to_string(core_count()) + " cores)\n";
    }
    return text;
}

int command_report(const std::vector<std::string>& args)
{
    std::map<std::string, std::string> named = {{"build", "build"}, {"out", "reports"}};
    std::set<std::string> given;
    for (size_t k = 0; k < args.size(); k += 2) {
        std::string key = starts_with(args[k], "--") ? args[k].substr(2) : "";
        if (!named.count(key) && key != "kits" && key != "corners")
            throw Error("usage: ecmis report --kits a,b --corners c [--build DIR] [--out DIR]");
        if (k + 1 >= args.size())
            throw Error("option " + args[k] + " needs a value");
        named[key] = args[k + 1];
    }
    auto kits = comma_list(named["kits"]), corners = comma_list(named["corners"]);
    if (kits.empty() || corners.empty())
        throw Error("usage: ecmis report --kits a,b --corners c [--build DIR] [--out DIR]");

    ReportSetup setup;
    setup.build = named["build"];
    if (const char* seconds = std::getenv("ECMIS_CI_SECONDS"))
        setup.ci_seconds = seconds;
    fs::path out = named["out"];
    for (const auto& kit : kits)
        for (const auto& corner : corners) {
            std::string text = corner_report(kit, corner, setup);
            fs::path file = out / (kit + "_" + corner + ".txt");
            write_text(file, text);
            std::cout << file.string() << "\n" << run_line(kit, setup) << own_checks_section(kit, corner, setup.build) << "\n"
                      << pair_checks_section(kit, corner, setup.build) << "\n"
                      << published_section(kit, corner, setup.build, setup.published_before) << "\n";
        }
    return 0;
}

}
