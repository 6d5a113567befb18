#include "step_ladder.hpp"
#include "differences.hpp"

#include <cmath>

namespace ecmis {

namespace {

constexpr double settled_share = 0.1;

// one corner point: its differences by table (delay, transition) and device, a value for each run down the ladder
struct Ladder {
    SweepPoint point;
    double slew = 0, load = 0;                  // ps, fF, exactly as on the grid
    Point base;
    std::vector<double> steps_ps;
    std::vector<std::vector<double>> differences[2];
};

bool settled(const Ladder& ladder)
{
    for (const auto& table : ladder.differences)
        for (const auto& differences : table)
            if (converged_run(differences) == 0)
                return false;
    return true;
}

std::vector<Ladder> corner_ladders(const FittedRun& run)
{
    std::vector<SweepPoint> corners;
    std::vector<std::pair<double, double>> grid;
    for (const auto& event : run.events) {
        const auto& arc = run.fit.arc(arc_name(event));
        auto placed = corner_points(arc.slews, arc.loads);
        for (size_t k = 0; k < placed.size(); ++k) {
            corners.push_back({event, placed[k].first * 1e-12, placed[k].second * 1e-15, event.id() + "_corner" + std::to_string(k)});
            grid.push_back(placed[k]);
        }
    }
    auto base = sweep_points(run.context, corners);
    std::vector<Ladder> ladders;
    for (size_t k = 0; k < corners.size(); ++k) {
        ladders.push_back({corners[k], grid[k].first, grid[k].second, base[k], {}, {}});
        for (auto& table : ladders.back().differences)
            table.assign(run.fit.devices.size(), {});
    }
    return ladders;
}

// the open ladders' next run, every device at +1 and -1%
void run_level(std::vector<Ladder*>& open, int level, const FittedRun& run, SessionCounts& counts)
{
    const auto& job = run.context.job;
    double step = sensitivity_step(run.fit.drawn_length);
    std::vector<Point> points;
    for (const auto* ladder : open)
        points.push_back(halved(ladder->base, level));
    auto found = run_split_blocks(job, run.context.setup, difference_splits(run.fit.devices, run.fit.drawn_length), points, counts);

    for (size_t n = 0; n < open.size(); ++n) {
        open[n]->steps_ps.push_back(points[n].max_step * 1e12);
        for (int table = 0; table < 2; ++table)
            for (size_t d = 0; d < run.fit.devices.size(); ++d) {
                const auto& device = run.fit.devices[d].device;
                double longer = point_ps(found.at(device + "_+1").at(points[n].id), table == 1, job.thresholds.derate);
                double shorter = point_ps(found.at(device + "_-1").at(points[n].id), table == 1, job.thresholds.derate);
                open[n]->differences[table][d].push_back(central_difference(longer, shorter, step));
            }
    }
}

}

std::vector<std::pair<double, double>> corner_points(const std::vector<double>& slews, const std::vector<double>& loads)
{
    if (slews.empty() || loads.size() < 2)
        throw Error("grid corners need a slew and two loads at least");
    return {{slews.back(), loads.front()}, {slews.back(), loads.back()}};
}

bool converged(double coarse, double fine)
{
    return std::fabs(coarse - fine) < settled_share * allowed_sensitivity(fine);
}

size_t converged_run(const std::vector<double>& differences)
{
    for (size_t k = 0; k + 1 < differences.size(); ++k)
        if (converged(differences[k], differences[k + 1]))
            return k + 1;
    return 0;
}

Point halved(const Point& point, int level)
{
    Point finer = point;
    finer.id = point.id + "_h" + std::to_string(level);
    finer.max_step = point.max_step / std::pow(2.0, level);
    return finer;
}

CheckRow judge_corner(const ArcFit& arc, bool transition, const std::string& device, double slew, double load,
                      const std::vector<double>& differences, const std::vector<double>& steps_ps, double step)
{
    if (differences.size() < 2 || differences.size() != steps_ps.size())
        throw Error(arc.name() + " " + device + ": a corner row needs two runs of the ladder at least, one step each");
    size_t run = converged_run(differences);
    size_t reference = run == 0 ? differences.size() - 1 : run;
    double measured = differences[reference];
    CheckRow row{arc.name(), table_name(arc.output_rise, transition), "corner", device, slew, load, measured,
                 sensitivity(arc, transition, device, slew, load), allowed_sensitivity(measured), false,
                 {{"step_nm", step}, {"sweep_step_ps", steps_ps.front()}, {"sweep_step_difference", differences.front()},
                  {"reference_step_ps", steps_ps[reference]}, {"converged", run == 0 ? 0.0 : 1.0}}};
    if (run == 0)
        row.allowed = 0;
    row.pass = run != 0 && std::fabs(row.model - row.measured) <= row.allowed;
    return row;
}

void add_corner_rows(CheckResult& result, const FittedRun& run, SessionCounts& counts)
{
    auto ladders = corner_ladders(run);
    for (int level = 0; level < ladder_runs; ++level) {
        std::vector<Ladder*> open;
        for (auto& ladder : ladders)
            if (level < 2 || !settled(ladder))
                open.push_back(&ladder);
        if (open.empty())
            break;
        run_level(open, level, run, counts);
    }

    double step = sensitivity_step(run.fit.drawn_length);
    for (const auto& ladder : ladders) {
        const auto& arc = run.fit.arc(arc_name(ladder.point.event));
        for (int table = 0; table < 2; ++table)
            for (size_t d = 0; d < run.fit.devices.size(); ++d)
                result.rows.push_back(judge_corner(arc, table == 1, run.fit.devices[d].device, ladder.slew, ladder.load,
                                                   ladder.differences[table][d], ladder.steps_ps, step));
    }
}

}
