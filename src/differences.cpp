#include "differences.hpp"
#include "unseen.hpp"

#include <cmath>
#include <iostream>

namespace ecmis {

namespace {

constexpr double share = 0.10, floor_ps_per_nm = 0.02;
constexpr double step_percent = 1;
constexpr double slew_position = 0.55, load_position = 0.45;

}

double allowed_sensitivity(double difference)
{
    return std::max(share * std::fabs(difference), floor_ps_per_nm);
}

std::vector<SweepSplit> difference_splits(const std::vector<DeviceGroup>& devices, double drawn_length)
{
    std::vector<SweepSplit> splits;
    for (const auto& device : devices)
        for (double sign : {1.0, -1.0})
            splits.push_back({device.device + (sign > 0 ? "_+1" : "_-1"), {{device.device, sign * step_percent / 100 * drawn_length}},
                              device.device});
    return splits;
}

std::pair<double, double> difference_point(const std::vector<double>& slews, const std::vector<double>& loads)
{
    if (slews.size() < 2 || loads.size() < 2)
        throw Error("a difference point needs two slews and two loads at least");
    size_t slew = (slews.size() - 2) / 2, load = (loads.size() - 1) / 2;
    return {slews[slew] + slew_position * (slews[slew + 1] - slews[slew]), loads[load] + load_position * (loads[load + 1] - loads[load])};
}

CheckRow judge_difference(const ArcFit& arc, bool transition, const std::string& device, double slew, double load, double longer,
                          double shorter, double step)
{
    double difference = (longer - shorter) / (2 * step);
    CheckRow row{arc.name(), table_name(arc.output_rise, transition), "sensitivity", device, slew, load, difference,
                 sensitivity(arc, transition, device, slew, load), allowed_sensitivity(difference), false,
                 {{"longer_ps", longer}, {"shorter_ps", shorter}, {"step_nm", step}}};
    row.pass = std::fabs(row.model - row.measured) <= row.allowed;
    return row;
}

int command_differences(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis differences KIT CELL CORNER [--build DIR] [--sessions N]");
    auto context = sweep_context(words, "differences");
    const auto& job = context.job;
    Fit fit = read_fit(fit_file(words.build, job.kit.name, job.corner.name, job.cell.short_name));
    auto splits = difference_splits(fit.devices, fit.drawn_length);
    double step = step_percent / 100 * fit.drawn_length;

    std::vector<SweepPoint> points;
    for (const auto& event : fitted_events(context, fit, words.build)) {
        const auto& arc = fit.arc(arc_name(event));
        auto [slew, load] = difference_point(arc.slews, arc.loads);
        points.push_back({event, slew * 1e-12, load * 1e-15, event.id() + "_fd"});
    }
    SessionCounts counts;
    auto found = run_sweep(context, splits, points, counts);

    CheckResult result{"differences", job.kit.name, job.cell.name, job.corner.name, "ecmis differences", {}, {}};
    for (const auto& point : points) {
        const auto& arc = fit.arc(arc_name(point.event));
        for (bool transition : {false, true}) {
            const char* key = transition ? "t" : "d";
            double scale = 1e12 / (transition ? job.thresholds.derate : 1);
            for (const auto& device : fit.devices) {
                double longer = found.at(device.device + "_+1").at(point.id).values.at(key) * scale;
                double shorter = found.at(device.device + "_-1").at(point.id).values.at(key) * scale;
                result.rows.push_back(judge_difference(arc, transition, device.device, point.slew * 1e12, point.load * 1e15, longer, shorter, step));
            }
        }
    }
    result.notes.push_back(std::to_string(counts.transients) + " transients run, " + std::to_string(counts.cached_blocks) + " splits cached");
    write_check(result, check_file(words.build, job.kit.name, job.corner.name, job.cell.short_name, "differences"));
    std::cout << job.kit.name << " " << job.cell.name << " " << job.corner.name << " finite differences: " << result.rows.size() << " rows, "
              << result.missed_arcs().size() << " arcs missed\n";
    return 0;
}

}
