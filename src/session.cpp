#include "session.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

namespace ecmis {

using json = nlohmann::json;

namespace {

std::string number(double value)
{
    return format_number(value, 12);
}

bool same_length(double read, double wanted)
{
    return std::fabs(read - wanted) <= 1e-6 * std::fabs(wanted) + 1e-15;
}

json to_json(const BlockResult& result)
{
    json points = json::object();
    for (const auto& [id, point] : result.points)
        points[id] = {{"ok", point.ok}, {"values", point.values}, {"reason", point.reason}};
    return {{"split", result.split}, {"ok", result.ok}, {"reason", result.reason}, {"points", points}};
}

BlockResult from_json(const json& data)
{
    BlockResult result;
    result.split = data.at("split").get<std::string>();
    result.ok = data.at("ok").get<bool>();
    result.reason = data.at("reason").get<std::string>();
    for (const auto& [id, point] : data.at("points").items()) {
        PointResult found;
        found.ok = point.at("ok").get<bool>();
        found.values = point.at("values").get<std::map<std::string, double>>();
        found.reason = point.at("reason").get<std::string>();
        result.points[id] = found;
    }
    return result;
}

void gather_includes(const fs::path& file, std::set<fs::path>& seen, std::string& text)
{
    fs::path canonical = fs::weakly_canonical(file);
    if (seen.count(canonical))
        return;
    seen.insert(canonical);
    std::string content = read_text(canonical);
    text += canonical.string() + "\n" + sha256_hex(content) + "\n";
    // ".lib NAME" opens a section, ".lib FILE SECTION" reads one
    static const std::regex reference(R"(^\s*\.(?:include|inc)\s+['"]?([^'"\s]+)['"]?|^\s*\.lib\s+['"]?([^'"\s]+)['"]?\s+\S+)",
                                      std::regex::icase);
    for (const auto& line : split_lines(content)) {
        std::smatch match;
        if (!std::regex_search(line, match, reference))
            continue;
        fs::path next = match[1].matched ? match[1].str() : match[2].str();
        if (next.is_relative())
            next = canonical.parent_path() / next;
        if (!fs::exists(next))
            throw Error(canonical.string() + " includes " + next.string() + ", which does not exist");
        gather_includes(next, seen, text);
    }
}

std::string included_text(const std::vector<fs::path>& files)
{
    std::set<fs::path> seen;
    std::string text;
    for (const auto& file : files)
        gather_includes(file, seen, text);
    return text;
}

}

constexpr const char* session_rules = "ecmis session rules 3";

std::string block_control(const Block& block, const std::vector<std::string>& readbacks)
{
    std::ostringstream text;
    text << "echo @@split " << block.split << "\n";
    text << "shell sh mark.sh @@split " << block.split << "\n";
    for (const auto& name : readbacks) {
        auto found = block.parameters.find(name);
        if (found == block.parameters.end())
            throw Error("split " + block.split + " gives no value for " + name);
        text << "alterparam " << name << " = " << number(found->second) << "\n";
    }
    text << "reset\n";
    for (const auto& point : block.points) {
        text << "echo @@point " << point.id << "\n";
        for (const auto& [source, pwl] : point.sources)
            text << "alter @" << source << "[pwl] = [ " << pwl << " ]\n";
        for (const auto& [capacitor, farads] : point.capacitors)
            text << "alter " << capacitor << " = " << number(farads) << "\n";
        text << "tran " << number(point.max_step) << " " << number(point.stop) << " 0 " << number(point.max_step) << "\n";
        for (const auto& measure : point.measures)
            text << "meas tran " << measure.name << " " << measure.text << "\n";
        for (size_t k = 0; k < readbacks.size(); ++k)
            text << "meas tran rb" << k << " find v(rb" << k << ") at=0\n";
        text << "destroy all\n";
        text << "echo @@end " << point.id << "\n";
    }
    text << "shell sh mark.sh @@done " << block.split << "\n";
    text << "echo @@done " << block.split << "\n";
    return text.str();
}

std::string ngspice_version()
{
    static std::string version;
    if (!version.empty())
        return version;
    int status = 0;
    auto lines = run_tagged({"ngspice", "-v"}, fs::temp_directory_path(), status);
    for (const auto& [stream, line] : lines)
        if (line.find("ngspice-") != std::string::npos) {
            version = trim(line);
            return version;
        }
    throw Error("cannot read ngspice's version (is ngspice installed?)");
}

std::string cache_key(const SessionSetup& setup, const Block& block, const std::string& simulator_version)
{
    // results are cached already judged, so a change of these rules must change every key
    std::string text = std::string(session_rules) + "\n" + simulator_version + "\n";
    for (const auto& line : setup.spiceinit) {
        text += line + "\n";
        auto words = split_words(line);
        if (words.size() == 2 && lower(words[0]) == "osdi") {
            std::string path = words[1];
            if (path.size() >= 2 && (path.front() == '\'' || path.front() == '"'))
                path = path.substr(1, path.size() - 2);
            text += sha256_hex(read_text(path)) + "\n";
        }
    }
    text += setup.shared + "\n" + included_text(setup.included) + "\n" + block_control(block, setup.readbacks);
    return sha256_hex(text);
}

std::vector<BlockResult> parse_session(const std::vector<std::pair<char, std::string>>& lines, const std::vector<Block>& blocks,
                                       const std::vector<std::string>& readbacks)
{
    static const std::regex value_line(R"(^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$))");
    static const std::regex stdout_failure(R"(^\s*meas\S*\s+\S+\s+(\S+).*failed!)", std::regex::icase);
    static const std::regex stderr_measure(R"(^error:\s*measure\s+\S+)", std::regex::icase);

    std::vector<BlockResult> results(blocks.size());
    std::map<std::string, size_t> index;
    for (size_t k = 0; k < blocks.size(); ++k) {
        results[k].split = blocks[k].split;
        results[k].reason = "the session ended before this split";
        index[blocks[k].split] = k;
    }

    // stdout: markers, values and failed measurements, placed by point
    std::vector<bool> done(blocks.size(), false);
    std::map<size_t, std::map<std::string, std::map<std::string, std::vector<double>>>> found;
    std::map<size_t, std::map<std::string, std::string>> point_errors;
    std::map<size_t, int> failed_measures;
    long current = -1;
    std::string point;
    for (const auto& [stream, raw] : lines) {
        if (stream != 'o')
            continue;
        std::string line = trim(raw);
        std::smatch match;
        if (starts_with(line, "@@split ")) {
            auto name = line.substr(8);
            if (!index.count(name))
                throw Error("the session printed an unknown split " + name);
            current = long(index[name]);
            point.clear();
        } else if (starts_with(line, "@@point ") && current >= 0) {
            point = line.substr(8);
            found[current][point];
        } else if (starts_with(line, "@@end ")) {
            point.clear();
        } else if (starts_with(line, "@@done ") && current >= 0) {
            done[current] = true;
        } else if (current >= 0 && !point.empty() && std::regex_search(line, match, stdout_failure)) {
            point_errors[current][point] = "measurement " + lower(match[1].str()) + " failed";
            ++failed_measures[current];
        } else if (current >= 0 && !point.empty() && std::regex_search(line, match, value_line)) {
            found[current][point][match[1].str()].push_back(std::stod(match[2].str()));
        }
    }

    // stderr: placed by split only, between the markers that mark.sh writes there, since the two streams
    // reach the reader in no fixed order
    std::string setup_error;
    std::map<size_t, std::vector<std::string>> errors;
    long split = -1;
    bool outside = true;
    for (const auto& [stream, raw] : lines) {
        if (stream != 'e')
            continue;
        std::string line = trim(raw);
        if (starts_with(line, "@@split ")) {
            auto name = line.substr(8);
            if (!index.count(name))
                throw Error("the session printed an unknown split " + name);
            split = long(index[name]);
            outside = false;
        } else if (starts_with(line, "@@done ")) {
            outside = true;
        } else if (line.empty()) {
            continue;
        } else if (split < 0) {
            if (setup_error.empty())
                setup_error = "before the first split: " + line;
        } else {
            errors[split].push_back(outside ? "after the split: " + line : line);
        }
    }
    std::map<size_t, std::string> block_errors;
    for (auto& [k, found_errors] : errors) {
        std::vector<std::string> left;
        int measures = 0;
        for (size_t at = 0; at < found_errors.size(); ++at) {
            // gmin stepping that ngspice reports as completed found the operating point, so the pair is no failure
            if (at + 1 < found_errors.size() && found_errors[at] == "Note: Starting dynamic gmin stepping" &&
                found_errors[at + 1] == "Note: Dynamic gmin stepping completed") {
                ++at;
                continue;
            }
            if (std::regex_search(found_errors[at], stderr_measure) && measures < failed_measures[k]) {
                ++measures;
                continue;
            }
            left.push_back(found_errors[at]);
        }
        if (!left.empty())
            block_errors[k] = "stderr: " + left.front() + (left.size() > 1 ? " (and " + std::to_string(left.size() - 1) + " more lines)" : "");
    }

    bool session_broken = !setup_error.empty();
    for (size_t k = 0; k < blocks.size(); ++k) {
        auto& result = results[k];
        if (session_broken) {
            result.ok = false;
            result.reason = setup_error.empty() ? "an earlier split broke the session" : setup_error;
            continue;
        }
        if (!done[k]) {
            session_broken = true;
            continue;
        }
        if (block_errors.count(k)) {
            result.ok = false;
            result.reason = block_errors[k];
            continue;
        }
        result.ok = true;
        result.reason.clear();
        const auto& block = blocks[k];
        for (const auto& wanted : block.points) {
            PointResult outcome;
            auto values = found[k].find(wanted.id);
            if (point_errors[k].count(wanted.id)) {
                outcome.reason = point_errors[k][wanted.id];
            } else if (values == found[k].end()) {
                outcome.reason = "the point was not run";
            } else {
                outcome.ok = true;
                for (const auto& measure : wanted.measures) {
                    auto value = values->second.find(measure.name);
                    if (value == values->second.end() || value->second.size() != 1) {
                        outcome.ok = false;
                        outcome.reason = "measurement " + measure.name + " appears " +
                                         std::to_string(value == values->second.end() ? 0 : value->second.size()) + " times";
                        break;
                    }
                    outcome.values[measure.name] = value->second[0];
                }
                for (size_t r = 0; outcome.ok && r < readbacks.size(); ++r) {
                    auto value = values->second.find("rb" + std::to_string(r));
                    double wanted_length = block.parameters.at(readbacks[r]);
                    if (value == values->second.end() || value->second.size() != 1) {
                        outcome.ok = false;
                        outcome.reason = "read-back of " + readbacks[r] + " missing";
                    } else if (!same_length(value->second[0], wanted_length)) {
                        outcome.ok = false;
                        outcome.reason = "read-back of " + readbacks[r] + " is " + number(value->second[0]) + ", not " + number(wanted_length);
                    }
                }
                if (!outcome.ok)
                    outcome.values.clear();
            }
            result.points[wanted.id] = outcome;
        }
    }
    return results;
}

namespace {

std::vector<BlockResult> run_serial(const SessionSetup& setup, const std::vector<Block>& blocks, SessionCounts& counts);

}

void add_counts(SessionCounts& total, const SessionCounts& part)
{
    total.sessions += part.sessions;
    total.transients += part.transients;
    total.table_transients += part.table_transients;
    total.cached_blocks += part.cached_blocks;
    total.failed_points += part.failed_points;
}

std::vector<BlockResult> run_blocks(const SessionSetup& setup, const std::vector<Block>& blocks, SessionCounts& counts)
{
    size_t parts = std::min(size_t(std::max(setup.parallel, 1)), blocks.size());
    if (parts <= 1)
        return run_serial(setup, blocks, counts);
    ngspice_version();

    std::vector<std::vector<Block>> dealt(parts);
    for (size_t k = 0; k < blocks.size(); ++k)
        dealt[k % parts].push_back(blocks[k]);
    std::vector<std::vector<BlockResult>> found(parts);
    std::vector<SessionCounts> part_counts(parts);
    std::vector<std::string> errors(parts);
    std::vector<std::thread> threads;
    for (size_t p = 0; p < parts; ++p)
        threads.emplace_back([&, p] {
            SessionSetup part = setup;
            part.parallel = 1;
            part.run_folder = setup.run_folder / ("part" + std::to_string(p));
            try {
                found[p] = run_serial(part, dealt[p], part_counts[p]);
            } catch (const std::exception& error) {
                errors[p] = error.what();
            }
        });
    for (auto& thread : threads)
        thread.join();
    for (const auto& error : errors)
        if (!error.empty())
            throw Error(error);

    std::vector<BlockResult> results(blocks.size());
    for (size_t k = 0; k < blocks.size(); ++k)
        results[k] = found[k % parts][k / parts];
    for (const auto& part : part_counts)
        add_counts(counts, part);
    return results;
}

namespace {

std::vector<BlockResult> run_serial(const SessionSetup& setup, const std::vector<Block>& blocks, SessionCounts& counts)
{
    std::string version = ngspice_version();
    std::vector<BlockResult> results(blocks.size());
    std::vector<std::string> keys(blocks.size());
    std::vector<size_t> pending;
    fs::create_directories(setup.cache_folder);
    for (size_t k = 0; k < blocks.size(); ++k) {
        keys[k] = cache_key(setup, blocks[k], version);
        fs::path cached = setup.cache_folder / (keys[k] + ".json");
        if (fs::exists(cached)) {
            try {
                results[k] = from_json(json::parse(read_text(cached)));
                results[k].cached = true;
                ++counts.cached_blocks;
                counts.table_transients += int(blocks[k].points.size());
                continue;
            } catch (const std::exception&) {
                fs::remove(cached);
            }
        }
        pending.push_back(k);
    }

    int starts = 0;
    while (!pending.empty()) {
        if (starts > setup.restarts) {
            for (size_t k : pending) {
                results[k].split = blocks[k].split;
                results[k].ok = false;
                results[k].reason = "no session left after " + std::to_string(setup.restarts) + " restarts";
            }
            break;
        }
        std::vector<Block> batch;
        for (size_t k : pending)
            batch.push_back(blocks[k]);
        std::string control;
        for (const auto& block : batch)
            control += block_control(block, setup.readbacks);
        std::string deck = replace_all(setup.shared, "{control}", control);
        fs::path folder = setup.run_folder;
        fs::create_directories(folder);
        std::string init;
        for (const auto& line : setup.spiceinit)
            init += line + "\n";
        write_text(folder / ".spiceinit", init);
        write_text(folder / "mark.sh", "echo \"$*\" >&2\n");
        std::string deck_name = "session" + std::to_string(starts) + ".sp";
        write_text(folder / deck_name, deck);
        int status = 0;
        auto lines = run_tagged({"stdbuf", "-o0", "-e0", "ngspice", "-b", deck_name}, folder, status);
        ++counts.sessions;
        ++starts;
        std::string log;
        for (const auto& [stream, line] : lines)
            log += std::string(1, stream) + " " + line + "\n";
        write_text(folder / ("session" + std::to_string(starts - 1) + ".log"), log);

        auto parsed = parse_session(lines, batch, setup.readbacks);
        // a session that exits with an error may have printed anything, so its first split fails and the rest run again
        if (status != 0 && parsed[0].ok)
            parsed[0] = {batch[0].split, false, "ngspice exited with status " + std::to_string(status), false, {}};
        std::vector<size_t> again;
        bool broken = false;
        for (size_t b = 0; b < batch.size(); ++b) {
            size_t k = pending[b];
            if (broken) {
                again.push_back(k);
                continue;
            }
            results[k] = parsed[b];
            if (parsed[b].reason == "the session ended before this split") {
                results[k].reason = "the session ended in this split (exit status " + std::to_string(status) + ")";
                broken = true;
                continue;
            }
            counts.transients += int(blocks[k].points.size());
            counts.table_transients += int(blocks[k].points.size());
            if (parsed[b].ok) {
                for (const auto& [id, point] : parsed[b].points)
                    counts.failed_points += !point.ok;
                write_text(setup.cache_folder / (keys[k] + ".json"), to_json(parsed[b]).dump(1));
            } else {
                // a failed reset leaves the session running the old circuit, and stderr cannot tell when
                broken = true;
            }
        }
        pending = again;
    }
    return results;
}

}

}
