#include "jobs.hpp"
#include "characterise.hpp"
#include "fingers.hpp"
#include "golden.hpp"
#include "groups.hpp"
#include "kit.hpp"
#include "lef.hpp"
#include "liberty.hpp"
#include "report.hpp"

#include <nlohmann/json.hpp>

#include <chrono>
#include <sys/resource.h>
#include <iostream>
#include <set>
#include <sstream>

namespace ecmis {

using json = nlohmann::json;

namespace {

struct Options {
    std::vector<std::string> words;
    std::map<std::string, std::string> named;
};

Options parse_options(const std::vector<std::string>& args)
{
    Options options;
    for (size_t k = 0; k < args.size(); ++k) {
        if (starts_with(args[k], "--")) {
            if (k + 1 >= args.size())
                throw Error("option " + args[k] + " needs a value");
            options.named[args[k].substr(2)] = args[k + 1];
            ++k;
        } else {
            options.words.push_back(args[k]);
        }
    }
    return options;
}

fs::path build_folder(const Options& options)
{
    auto found = options.named.find("build");
    return found == options.named.end() ? fs::path("build") : fs::path(found->second);
}

std::vector<std::string> split_names()
{
    std::vector<std::string> names;
    for (const auto& split : base_splits())
        names.push_back(split.name);
    return names;
}

std::string corner_of(const std::string& base, const std::string& split)
{
    return split == "nominal" ? base : base + "_" + split;
}

}

int session_count(const std::string& text)
{
    size_t end = 0;
    int count = 0;
    try {
        count = std::stoi(text, &end);
    } catch (const std::exception&) {
        end = 0;
    }
    if (end != text.size() || count < 1 || count > 64)
        throw Error("--sessions takes a count from 1 to 64, not '" + text + "'");
    return count;
}

std::vector<std::string> keep_shared_arcs(CellTables& first, CellTables& second)
{
    std::set<std::tuple<std::string, std::string, bool>> kept[2];
    CellTables* variants[2] = {&first, &second};
    for (int v = 0; v < 2; ++v)
        for (const auto& arc : variants[v]->arcs)
            kept[v].insert({arc.input, arc.output, arc.output_rise});
    std::vector<std::string> gone;
    for (auto* variant : variants) {
        std::vector<ArcTables> arcs;
        for (const auto& arc : variant->arcs)
            if (kept[0].count({arc.input, arc.output, arc.output_rise}) && kept[1].count({arc.input, arc.output, arc.output_rise}))
                arcs.push_back(arc);
            else
                gone.push_back(variant->name + " " + arc.input + " to " + arc.output + " " + (arc.output_rise ? "rise" : "fall"));
        variant->arcs = arcs;
    }
    return gone;
}

std::string mirror_split(const std::string& split)
{
    if (split == "nominal")
        return split;
    if (split.size() != 6 || (split.substr(0, 3) != "g1l" && split.substr(0, 3) != "g1s"))
        throw Error("unknown split " + split);
    return (split[2] == 'l' ? "g1s" : "g1l") + split.substr(3);
}

fs::path characterised_netlist(const Kit& kit, const std::string& cell, const fs::path& build)
{
    if (kit.netlist == "extracted")
        return build / "extracted" / (kit.full_name(cell) + ".spice");
    return expand(kit.netlist);
}

std::vector<DeviceGroup> device_groups(const fs::path& groups_file)
{
    auto groups = read_groups(groups_file);
    std::vector<DeviceGroup> devices;
    for (const auto& row : groups.rows)
        devices.push_back({row.device, row.type, row.gate_net, row.group});
    return devices;
}

CellJob cell_job(const std::string& kit_name, const std::string& cell, const std::string& corner, const fs::path& build)
{
    CellJob job;
    job.kit = load_kit(kit_name);
    job.cell = job.kit.cell(cell);
    job.corner = job.kit.corner(corner);
    job.splits = split_names();
    job.netlist = characterised_netlist(job.kit, job.cell.name, build);
    std::vector<std::string> models;
    for (const auto& [model, kind] : job.kit.devices)
        models.push_back(model);
    job.devices = merged_devices(device_groups(build / "groups" / job.kit.name / (job.cell.short_name + ".groups")),
                                 read_subcircuit(job.netlist, job.cell.name, models));
    Header header = read_header(expand(job.kit.header_lib));
    job.thresholds = Thresholds::from(header);
    job.grid = read_kit_index(expand(job.kit.header_lib), job.cell.name, job.cell.functions.begin()->first);
    job.device_copies = build / "models" / job.kit.name / "ecmis_fets.spice";
    job.build = build;
    return job;
}

int command_characterise(const std::vector<std::string>& args)
{
    auto options = parse_options(args);
    if (options.words.size() != 3)
        throw Error("usage: ecmis characterise KIT CELL CORNER [--splits a,b] [--grid-from SPLIT] [--sessions N] [--build DIR]");
    fs::path build = build_folder(options);
    CellJob job = cell_job(options.words[0], options.words[1], options.words[2], build);
    if (options.named.count("sessions"))
        job.sessions = session_count(options.named["sessions"]);
    if (options.named.count("splits"))
        job.splits = comma_list(options.named["splits"]);
    // the grid of an earlier run, so that only the named splits are made again
    if (options.named.count("grid-from")) {
        auto earlier = nlohmann::json::parse(read_text(build / "char" / job.kit.name / job.corner.name / job.cell.short_name /
                                                       (options.named["grid-from"] + ".json")));
        job.grid.slews = earlier.at("slews").get<std::vector<double>>();
        job.grid.loads = earlier.at("loads").get<std::vector<double>>();
        job.refine = false;
    }
    auto outcome = characterise(job);

    json summary = {{"cell", job.cell.name}, {"corner", job.corner.name}, {"splits", job.splits},
                    {"sessions", outcome.counts.sessions}, {"transients", outcome.counts.transients}, {"table_transients", outcome.counts.table_transients},
                    {"cached_blocks", outcome.counts.cached_blocks}, {"failed_points", outcome.counts.failed_points},
                    {"points_per_split", outcome.grid.slews.size() * outcome.grid.loads.size() * sensitised_events(job.cell.inputs, job.cell.functions).size()},
                    {"slews", outcome.grid.slews.size()}, {"loads", outcome.grid.loads.size()}, {"notes", outcome.notes},
                    {"seconds", outcome.seconds}};
    write_text(build / "char" / job.kit.name / job.corner.name / job.cell.short_name / "summary.json", summary.dump(1));
    std::cout << job.kit.name << " " << job.cell.name << " " << job.corner.name << ": " << outcome.counts.sessions << " sessions, "
              << outcome.counts.transients << " transients, " << outcome.counts.cached_blocks << " cached splits, "
              << outcome.counts.failed_points << " failed points, " << format_number(outcome.seconds, 3) << " s\n";
    for (const auto& note : outcome.notes)
        std::cout << "  " << note << "\n";
    for (const auto& [split, data] : outcome.splits)
        if (!data.at("failed").get<std::string>().empty())
            std::cout << "  split " << split << " failed: " << data.at("failed").get<std::string>() << "\n";
    return 0;
}

int command_golden(const std::vector<std::string>& args)
{
    auto options = parse_options(args);
    if (options.words.size() != 3)
        throw Error("usage: ecmis golden KIT CELL CORNER [--build DIR]");
    fs::path build = build_folder(options);
    Kit kit = load_kit(options.words[0]);
    const auto& spec = kit.cell(options.words[1]);
    std::vector<std::string> models;
    for (const auto& [model, kind] : kit.devices)
        models.push_back(model);
    Subcircuit cell = read_subcircuit(characterised_netlist(kit, spec.name, build), spec.name, models);
    auto groups = read_groups(build / "groups" / kit.name / (spec.short_name + ".groups"));
    std::map<std::string, int> by_device;
    for (const auto& row : groups.rows)
        by_device[row.device] = row.group;
    for (const auto& split : split_names()) {
        std::string corner = corner_of(options.words[2], split);
        for (bool c21 : {false, true}) {
            fs::path file = build / "golden" / corner / (spec.name + (c21 ? "_c21" : "") + ".sp");
            write_text(file, golden_netlist(kit, cell, by_device, corner, c21));
        }
    }
    return 0;
}

int command_liberty(const std::vector<std::string>& args)
{
    auto options = parse_options(args);
    if (options.words.size() != 2 || !options.named.count("cells"))
        throw Error("usage: ecmis liberty KIT CORNER --cells a,b,c [--splits a,b] [--build DIR]");
    fs::path build = build_folder(options);
    Kit kit = load_kit(options.words[0]);
    std::string base = options.words[1];
    const Corner& corner = kit.corner(base);
    Header header = read_header(expand(kit.header_lib));
    auto cells = comma_list(options.named["cells"]);

    std::map<std::string, std::map<std::string, json>> results;
    std::map<std::string, std::vector<std::string>> pg_pins;
    std::map<std::string, double> areas;
    for (const auto& name : cells) {
        const auto& spec = kit.cell(name);
        auto pins = read_pg_pins(expand(kit.header_lib), expand(kit.lef), spec.name);
        add_pg_pins(header, pins);
        for (const auto& pin : pins)
            pg_pins[name].push_back(pin.name);
        areas[name] = lef_area(expand(kit.lef), spec.name);
        for (const auto& split : split_names()) {
            fs::path file = build / "char" / kit.name / base / spec.short_name / (split + ".json");
            if (!fs::exists(file))
                throw Error("no characterisation of " + spec.name + " split " + split + " at " + base + " (" + file.string() + ")");
            results[name][split] = json::parse(read_text(file));
        }
    }

    auto written_splits = options.named.count("splits") ? comma_list(options.named["splits"]) : split_names();
    for (const auto& split : written_splits) {
        std::string corner_name = corner_of(base, split);
        std::vector<CellTables> written;
        std::vector<std::string> missing;
        for (const auto& name : cells) {
            const auto& spec = kit.cell(name);
            std::vector<std::string> lost;
            std::vector<CellTables> variants;
            try {
                variants.push_back(cell_tables(results[name][split], spec.name, lost));
                variants.push_back(cell_tables(results[name][mirror_split(split)], spec.name + "_c21", lost));
            } catch (const Error& error) {
                missing.push_back(spec.name + ": left out of both libraries of the offset, " + error.what());
                continue;
            }
            for (const auto& line : lost)
                missing.push_back(line);

            // a cell is in both libraries of an offset in both colorings, or in neither
            bool complete = true;
            for (const auto& variant : variants)
                complete = complete && variant.capacitance.size() == spec.inputs.size();
            if (!complete) {
                missing.push_back(spec.name + ": left out of both libraries of the offset, an input has no capacitance");
                continue;
            }
            for (const auto& gone : keep_shared_arcs(variants[0], variants[1]))
                missing.push_back(gone + ": left out of both libraries of the offset");
            for (auto& variant : variants) {
                variant.area = areas[name];
                variant.pg_pins = pg_pins[name];
                written.push_back(variant);
            }
        }
        LibraryInfo info{"ecmis_" + kit.name + "__" + corner_name, corner_name, corner.vdd, corner.temp, corner.process};
        fs::path folder = build / "lib" / kit.name;
        if (written.empty()) {
            fs::remove(folder / (corner_name + ".lib"));
            missing.push_back(corner_name + ": no cell is left, so no library is written");
        } else {
            write_text(folder / (corner_name + ".lib"), write_library(header, info, written));
        }
        std::string listing;
        for (const auto& line : missing)
            listing += line + "\n";
        write_text(folder / (corner_name + ".missing"), listing);
        std::cout << kit.name << " " << corner_name << ": " << written.size() << " cells written, " << missing.size() << " items missing\n";
    }
    return 0;
}

namespace {

double children_core_seconds()
{
    rusage usage{};
    if (getrusage(RUSAGE_CHILDREN, &usage) != 0)
        throw Error("rates: getrusage failed");
    auto seconds = [](const timeval& value) { return double(value.tv_sec) + double(value.tv_usec) * 1e-6; };
    return seconds(usage.ru_utime) + seconds(usage.ru_stime);
}

}

int command_rates(const std::vector<std::string>& args)
{
    auto options = parse_options(args);
    if (options.words.size() != 3)
        throw Error("usage: ecmis rates KIT CELL CORNER [--build DIR] [--out FILE]");
    fs::path build = build_folder(options);
    CellJob job = cell_job(options.words[0], options.words[1], options.words[2], build);
    SessionSetup setup = cell_session(job);
    setup.run_folder = build / "rates" / "run";
    setup.cache_folder = build / "rates" / "cache";

    std::map<std::string, double> nominal, moved;
    for (const auto& [device, length] : split_lengths(split_named("nominal"), job.devices, job.kit.drawn_length))
        nominal["dl_" + device] = length;
    for (const auto& [device, length] : split_lengths(split_named("g1l_12"), job.devices, job.kit.drawn_length))
        moved["dl_" + device] = length;

    // wall time and the core time of the ngspice processes, which a busy machine stretches far less
    struct Spent {
        double wall = 0, core = 0;
    };
    auto timed = [&](const std::vector<Block>& blocks) {
        fs::remove_all(setup.cache_folder);
        SessionCounts counts;
        double core_before = children_core_seconds();
        auto started = std::chrono::steady_clock::now();
        auto results = run_blocks(setup, blocks, counts);
        for (const auto& result : results)
            if (!result.ok)
                throw Error("rates: split " + result.split + " failed: " + result.reason);
        return Spent{std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count(),
                     children_core_seconds() - core_before};
    };

    constexpr int resets = 40, transients = 200;
    Spent first = timed({{"nominal", nominal, {}}}), second = timed({{"nominal", nominal, {}}});
    Spent load{std::min(first.wall, second.wall), std::min(first.core, second.core)};
    std::vector<Block> many;
    for (int k = 0; k <= resets; ++k)
        many.push_back({"reset" + std::to_string(k), k % 2 ? moved : nominal, {}});
    Spent reset = timed(many);

    auto event = sensitised_events(job.cell.inputs, job.cell.functions).front();
    std::ostringstream table;
    ReportSetup where;
    where.build = build;
    table << "session rates of " << job.cell.name << " at " << job.corner.name << ", " << ngspice_version() << "\n";
    table << run_id(job.kit.name, where);
    table << "model load and first reset: " << format_number(load.wall, 3) << " s, " << format_number(load.core, 3) << " core s\n";
    table << "alterparam and reset: " << format_number((reset.wall - load.wall) / resets, 3) << " s, "
          << format_number((reset.core - load.core) / resets, 3) << " core s\n";
    table << "transient " << event.id() << " (slew ps, load fF, s each, core s each):\n";
    double core_sum = 0;
    for (double slew : {job.grid.slews.front(), job.grid.slews.back()})
        for (double load_f : {job.grid.loads.front(), job.grid.loads.back()}) {
            Block block{"nominal", nominal, {}};
            for (int k = 0; k < transients; ++k)
                block.points.push_back(cell_point(job, event, slew, load_f, "p" + std::to_string(k), false));
            Spent spent = timed({block});
            double core_each = (spent.core - load.core) / transients;
            core_sum += core_each;
            table << "  " << format_number(slew * 1e12, 4) << " " << format_number(load_f * 1e15, 4) << " "
                  << format_number((spent.wall - load.wall) / transients, 3) << " " << format_number(core_each, 3) << "\n";
        }
    table << "mean core s a transient over the four corners: " << format_number(core_sum / 4, 3) << "\n";
    std::cout << table.str();
    if (options.named.count("out"))
        write_text(options.named["out"], table.str());
    return 0;
}

}
