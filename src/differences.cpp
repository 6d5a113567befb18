#include "differences.hpp"
#include "step_ladder.hpp"
#include "unseen.hpp"

#include <cmath>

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

double central_difference(double longer, double shorter, double step)
{
    return (longer - shorter) / (2 * step);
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
    double difference = central_difference(longer, shorter, step);
    CheckRow row{arc.name(), table_name(arc.output_rise, transition), "sensitivity", device, slew, load, difference,
                 sensitivity(arc, transition, device, slew, load), allowed_sensitivity(difference), false,
                 {{"longer_ps", longer}, {"shorter_ps", shorter}, {"step_nm", step}}};
    row.pass = std::fabs(row.model - row.measured) <= row.allowed;
    return row;
}

int command_differences(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis differences KIT CELL CORNER [--build DIR] [--sessions N]");
    auto run = fitted_run(words, "differences");
    const auto& job = run.context.job;
    auto splits = difference_splits(run.fit.devices, run.fit.drawn_length);
    double step = step_percent / 100 * run.fit.drawn_length;

    std::vector<SweepPoint> points;
    for (const auto& event : run.events) {
        const auto& arc = run.fit.arc(arc_name(event));
        auto [slew, load] = difference_point(arc.slews, arc.loads);
        points.push_back({event, slew * 1e-12, load * 1e-15, event.id() + "_fd"});
    }
    SessionCounts counts;
    auto found = run_sweep(run.context, splits, points, counts);

    CheckResult result{"differences", job.kit.name, job.cell.name, job.corner.name, "ecmis differences", {}, {}};
    for (const auto& point : points) {
        const auto& arc = run.fit.arc(arc_name(point.event));
        for (bool transition : {false, true})
            for (const auto& device : run.fit.devices) {
                double longer = point_ps(found.at(device.device + "_+1").at(point.id), transition, job.thresholds.derate);
                double shorter = point_ps(found.at(device.device + "_-1").at(point.id), transition, job.thresholds.derate);
                result.rows.push_back(judge_difference(arc, transition, device.device, point.slew * 1e12, point.load * 1e15, longer, shorter, step));
            }
    }
    add_corner_rows(result, run, counts);
    close_check(result, run, words, counts, "finite differences");
    return 0;
}

}
