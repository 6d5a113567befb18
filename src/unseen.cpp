#include "unseen.hpp"
#include "change_grid.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>

namespace ecmis {

namespace {

constexpr double value_share = 0.05, value_floor = 2;           // ps
constexpr double change_share = 0.10;
// off-grid points sit this far into their interval, so that no point lies at a centre
constexpr double slew_position = 0.4, load_position = 0.6;

double within(const std::vector<double>& axis, size_t interval, double share)
{
    return axis[interval] + share * (axis[interval + 1] - axis[interval]);
}

double largest_move(const SweepSplit& split)
{
    double largest = 0;
    for (const auto& [device, move] : split.moves)
        largest = std::max(largest, std::fabs(move));
    return largest;
}

std::string signed_percent(int value)
{
    return (value > 0 ? "+" : "") + std::to_string(value);
}

}

double allowed_value(double simulated)
{
    return std::max(value_share * std::fabs(simulated), value_floor);
}

double allowed_change(double simulated_change, double move)
{
    return std::max(change_share * std::fabs(simulated_change), change_floor(move));
}

std::string table_name(bool output_rise, bool transition)
{
    if (transition)
        return output_rise ? "rise_transition" : "fall_transition";
    return output_rise ? "cell_rise" : "cell_fall";
}

std::vector<SweepSplit> unseen_splits(const std::vector<DeviceGroup>& devices, double drawn_length)
{
    const std::vector<std::pair<int, int>> groups = {{1, -1}, {3, -3}, {5, -5}, {-5, 5}, {5, 1}, {-3, 5}};
    std::vector<SweepSplit> splits = {{"nominal", {}, "groups"}};
    for (const auto& [first, second] : groups) {
        SweepSplit split{"groups_" + signed_percent(first) + "_" + signed_percent(second), {}, "groups"};
        for (const auto& device : devices)
            split.moves[device.device] = (device.group == 1 ? first : second) / 100.0 * drawn_length;
        splits.push_back(split);
    }
    for (const auto& device : devices)
        for (int share : {3, -3, 5, -5})
            splits.push_back({device.device + "_" + signed_percent(share), {{device.device, share / 100.0 * drawn_length}}, device.device});
    return splits;
}

std::vector<std::pair<double, double>> unseen_points(const std::vector<double>& slews, const std::vector<double>& loads)
{
    if (slews.size() < 2 || loads.size() < 2)
        throw Error("unseen points need two slews and two loads at least");
    size_t last_slew = slews.size() - 2, last_load = loads.size() - 2;
    size_t middle_slew = last_slew / 2, middle_load = last_load / 2;
    std::vector<std::pair<size_t, size_t>> intervals = {
        {last_slew, last_load}, {0, middle_load}, {middle_slew, 0}, {middle_slew, last_load}};
    std::vector<std::pair<double, double>> points;
    for (const auto& [slew, load] : intervals) {
        std::pair<double, double> point{within(slews, slew, slew_position), within(loads, load, load_position)};
        if (std::find(points.begin(), points.end(), point) == points.end())
            points.push_back(point);
    }
    return points;
}

std::vector<CheckRow> judge_unseen(const ArcFit& arc, bool transition, const SweepSplit& split, double slew, double load, double nominal,
                                   double simulated)
{
    double change = predicted_change(arc, transition, split.moves, slew, load);
    CheckRow value{arc.name(), table_name(arc.output_rise, transition), "value", split.name, slew, load, simulated, nominal + change,
                   allowed_value(simulated), false, {{"nominal_ps", nominal}}};
    value.pass = std::fabs(value.model - value.measured) <= value.allowed;
    double move = largest_move(split);
    CheckRow moved{arc.name(), value.table, "change", split.name, slew, load, simulated - nominal, change,
                   allowed_change(simulated - nominal, move), false, {{"nominal_ps", nominal}, {"largest_move_nm", move}}};
    moved.pass = std::fabs(moved.model - moved.measured) <= moved.allowed;
    return {value, moved};
}

void add_centre_rows(CheckResult& result, const Fit& fit, const Sweep& sweep)
{
    std::vector<SweepSplit> splits;
    for (const auto& split : group_splits(sweep.devices, sweep.drawn_length))
        if (std::find(centre_splits().begin(), centre_splits().end(), split.name) != centre_splits().end())
            splits.push_back({split.name + "_centre", split.moves, split.block});
    for (const auto& arc : fit.arcs) {
        const ArcSweep* runs = nullptr;
        for (const auto& found : sweep.arcs)
            if (found.name() == arc.name())
                runs = &found;
        if (!runs || runs->slews != arc.slews || runs->loads != arc.loads)
            throw Error(arc.name() + ": the sweep holds no centre runs on the fit's grid");
        auto slews = centres_of(arc.slews), loads = centres_of(arc.loads);
        for (bool transition : {false, true}) {
            const auto& centres = transition ? runs->centre_transition : runs->centre_delay;
            auto table = [&](const std::string& split) -> const Eigen::MatrixXd& {
                auto found = centres.find(split);
                if (found == centres.end() || found->second.rows() != long(slews.size()) || found->second.cols() != long(loads.size()))
                    throw Error(arc.name() + ": the sweep holds no centre runs of " + split + " on the fit's grid");
                return found->second;
            };
            for (const auto& split : splits) {
                const Eigen::MatrixXd& moved = table(split.name.substr(0, split.name.size() - 7));
                for (size_t s = 0; s < slews.size(); ++s)
                    for (size_t l = 0; l < loads.size(); ++l)
                        for (const auto& row : judge_unseen(arc, transition, split, slews[s], loads[l], table("nominal")(long(s), long(l)),
                                                            moved(long(s), long(l))))
                            result.rows.push_back(row);
            }
        }
    }
}

FittedRun fitted_run(const CellWords& words, const std::string& folder)
{
    FittedRun run{sweep_context(words, folder), {}, {}};
    const auto& job = run.context.job;
    run.fit = read_fit(fit_file(words.build, job.kit.name, job.corner.name, job.cell.short_name));
    for (const auto& event : nominal_events(run.context)) {
        bool fitted = false;
        for (const auto& arc : run.fit.arcs)
            fitted = fitted || arc.name() == arc_name(event);
        if (fitted)
            run.events.push_back(event);
    }
    for (const auto& event : run.events) {
        const auto& arc = run.fit.arc(arc_name(event));
        if (arc.side != event.side_text())
            throw Error(arc.name() + ": the fit holds side state " + arc.side + ", the characterisation writes " + event.side_text());
    }
    return run;
}

void close_check(CheckResult& result, const FittedRun& run, const CellWords& words, const SessionCounts& counts, const std::string& title)
{
    const auto& job = run.context.job;
    result.notes.push_back(std::to_string(counts.transients) + " transients run, " + std::to_string(counts.cached_blocks) + " splits cached");
    write_check(result, check_file(words.build, job.kit.name, job.corner.name, job.cell.short_name, result.check));
    std::cout << job.kit.name << " " << job.cell.name << " " << job.corner.name << " " << title << ": " << result.rows.size() << " rows, "
              << result.missed_arcs().size() << " arcs missed\n";
}

int command_unseen(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis unseen KIT CELL CORNER [--build DIR] [--sessions N]");
    auto run = fitted_run(words, "unseen");
    const auto& job = run.context.job;
    auto splits = unseen_splits(run.fit.devices, run.fit.drawn_length);

    std::vector<SweepPoint> points;
    for (const auto& event : run.events) {
        const auto& arc = run.fit.arc(arc_name(event));
        auto placed = unseen_points(arc.slews, arc.loads);
        for (size_t k = 0; k < placed.size(); ++k)
            points.push_back({event, placed[k].first * 1e-12, placed[k].second * 1e-15, event.id() + "_u" + std::to_string(k)});
    }
    SessionCounts counts;
    auto found = run_sweep(run.context, splits, points, counts);

    CheckResult result{"unseen", job.kit.name, job.cell.name, job.corner.name, "ecmis unseen", {}, {}};
    for (const auto& point : points) {
        const auto& arc = run.fit.arc(arc_name(point.event));
        for (bool transition : {false, true}) {
            double nominal = point_ps(found.at("nominal").at(point.id), transition, job.thresholds.derate);
            for (const auto& split : splits)
                if (split.name != "nominal")
                    for (const auto& row : judge_unseen(arc, transition, split, point.slew * 1e12, point.load * 1e15, nominal,
                                                        point_ps(found.at(split.name).at(point.id), transition, job.thresholds.derate)))
                        result.rows.push_back(row);
        }
    }
    add_centre_rows(result, run.fit, read_sweep(words.build / "sweep" / job.kit.name / job.corner.name / (job.cell.short_name + ".json")));
    close_check(result, run, words, counts, "unseen splits");
    return 0;
}

}
