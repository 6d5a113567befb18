#include "jobs.hpp"
#include "pair_grid.hpp"
#include "pairs.hpp"
#include "unseen.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <set>

namespace ecmis {

namespace {

constexpr double ps = 1e12, ff = 1e15;
constexpr int refine_rounds = 2;
constexpr size_t pair_loads = 5;

using Found = std::map<std::string, PointResult>;

// one pair while its axes are searched; relative skews, loads in fF
struct Search {
    Pair pair;
    std::vector<double> skews, loads;
    SkewScale scale;
    std::map<double, double> edge;                         // load -> nominal edge, s
    std::map<std::pair<double, bool>, int> doublings;      // (load, positive end)
    std::string gap;                                       // why the pair left the model
};

std::string coded(double value, double scale)
{
    long code = std::lround(value * scale);
    return (code < 0 ? "m" : "") + std::to_string(std::labs(code));
}

std::string pair_id(const Pair& pair, double relative, double load)
{
    return pair.id() + "_u" + coded(relative, 10000) + "_c" + coded(load, 1000);
}

std::string end_id(const Pair& pair, bool positive, double load, bool wide)
{
    return pair.id() + "_end" + (positive ? "p" : "n") + "_c" + coded(load, 1000) + (wide ? "_wide" : "");
}

double edge_at(const Search& search, double load)
{
    auto found = search.edge.lower_bound(load - 1e-9);
    if (found == search.edge.end())
        throw Error(search.pair.name() + ": no nominal edge at or above " + format_number(load, 4) + " fF");
    return found->second;
}

Point end_point(const CellJob& job, const Search& search, double slew, bool positive, double load, bool wide)
{
    Event event = end_event(search.pair, positive);
    Point point = cell_point(job, event, slew, load * 1e-15, end_id(search.pair, positive, load, wide), false);
    if (!wide)
        edge_window(point, job.thresholds, event, slew, edge_at(search, load));
    return point;
}

Point skew_point(const CellJob& job, const Search& search, double slew, double relative, double load)
{
    double skew = search.scale.skew(relative, load) * 1e-12;
    Point point = pair_point(job, search.pair, slew, skew, load * 1e-15, pair_id(search.pair, relative, load));
    pair_window(point, job, search.pair, slew, skew, edge_at(search, load));
    return point;
}

// nominal runs of the points not run yet, dealt to the job's sessions as blocks
void run_nominal(const CellJob& job, const SessionSetup& setup, const std::vector<Point>& points, Found& found, SessionCounts& counts)
{
    std::vector<Point> missing;
    std::set<std::string> ids;
    for (const auto& point : points)
        if (!found.count(point.id) && ids.insert(point.id).second)
            missing.push_back(point);
    if (missing.empty())
        return;
    size_t parts = std::min(missing.size(), size_t(std::max(job.sessions, 1)));
    std::vector<Block> blocks;
    for (size_t k = 0; k < parts; ++k) {
        Block block{"nominal_" + std::to_string(k), {}, {}};
        for (const auto& device : job.devices)
            block.parameters["dl_" + device.device] = 0;
        blocks.push_back(block);
    }
    for (size_t k = 0; k < missing.size(); ++k)
        blocks[k % parts].points.push_back(missing[k]);
    auto results = run_blocks(setup, blocks, counts);
    retry_windows(setup, blocks, results, counts);
    for (size_t k = 0; k < blocks.size(); ++k) {
        if (!results[k].ok)
            throw Error(job.cell.name + " pair sweep: " + results[k].reason);
        for (const auto& [id, point] : results[k].points) {
            if (!point.ok)
                throw Error(job.cell.name + " pair sweep: point " + id + " gave no value: " + point.reason);
            found[id] = point;
        }
    }
}

double value(const Found& found, const std::string& id, bool transition, double derate)
{
    auto point = found.find(id);
    if (point == found.end())
        throw Error("pair sweep: no nominal run of " + id);
    return point_ps(point->second, transition, derate);
}

double single_delay_edge(const Found& found, const std::string& id, double derate)
{
    return (std::fabs(value(found, id, false, derate)) + value(found, id, true, derate)) / ps;
}

// wide single-input runs at both ends give every load its nominal edge, which sets the pair points' windows
void find_edges(const CellJob& job, const SessionSetup& setup, std::vector<Search>& searches, double slew, SessionCounts& counts)
{
    Found wide;
    std::vector<Point> points;
    for (const auto& search : searches)
        for (double load : search.loads)
            for (bool positive : {false, true})
                points.push_back(end_point(job, search, slew, positive, load, true));
    run_nominal(job, setup, points, wide, counts);
    for (auto& search : searches) {
        search.scale = {search.loads, {}, {}};
        for (double load : search.loads)
            for (bool positive : {false, true}) {
                std::string id = end_id(search.pair, positive, load, true);
                search.edge[load] = std::max(search.edge[load], single_delay_edge(wide, id, job.thresholds.derate));
                double scale = scale_of(search.pair, slew * ps, std::fabs(value(wide, id, false, job.thresholds.derate)));
                (positive ? search.scale.positive : search.scale.negative).push_back(scale);
            }
    }
}

std::vector<Point> axis_points(const CellJob& job, const Search& search, double slew)
{
    std::vector<Point> points;
    for (double load : search.loads) {
        for (bool positive : {false, true})
            points.push_back(end_point(job, search, slew, positive, load, false));
        for (double skew : search.skews)
            points.push_back(skew_point(job, search, slew, skew, load));
    }
    return points;
}

AxisEnd axis_end(const Search& search, const Found& found, bool positive, double load, double derate)
{
    double relative = positive ? search.skews.back() : search.skews.front();
    double skew = search.scale.skew(relative, load);
    std::string at = pair_id(search.pair, relative, load), single = end_id(search.pair, positive, load, false);
    auto doublings = search.doublings.find({load, positive});
    AxisEnd end{positive, load, skew, positive ? search.pair.causing_positive : search.pair.causing_negative,
                doublings == search.doublings.end() ? 0 : doublings->second,
                value(found, at, false, derate), value(found, single, false, derate),
                value(found, at, true, derate), value(found, single, true, derate), false};
    end.converged = end_matches(end.pair_delay, end.single_delay) && end_matches(end.pair_transition, end.single_transition);
    return end;
}

bool extend_ends(Search& search, const Found& found, double derate)
{
    auto matched = [&](double load, bool positive) { return axis_end(search, found, positive, load, derate).converged; };
    return grow_axis(search.skews, search.loads, search.doublings, matched);
}

void search_axes(const CellJob& job, const SessionSetup& setup, std::vector<Search>& searches, double slew, Found& found,
                 SessionCounts& counts)
{
    for (int round = 0;; ++round) {
        std::vector<Point> points;
        for (const auto& search : searches)
            for (const auto& point : axis_points(job, search, slew))
                points.push_back(point);
        run_nominal(job, setup, points, found, counts);
        if (round == axis_doublings)
            break;
        bool grew = false;
        for (auto& search : searches)
            grew = extend_ends(search, found, job.thresholds.derate) || grew;
        if (!grew)
            break;
    }
    for (auto& search : searches)
        for (double load : search.loads)
            for (bool positive : {false, true}) {
                AxisEnd end = axis_end(search, found, positive, load, job.thresholds.derate);
                if (!end.converged && search.gap.empty())
                    search.gap = end_gap(end);
            }
}

std::vector<double> midpoints(const std::vector<double>& axis)
{
    std::vector<double> middles;
    for (size_t k = 0; k + 1 < axis.size(); ++k)
        middles.push_back((axis[k] + axis[k + 1]) / 2);
    return middles;
}

// nominal runs between the axes' points: mid skews, mid loads and the centres
std::vector<Point> between_points(const CellJob& job, const Search& search, double slew)
{
    std::vector<Point> points;
    auto skews = midpoints(search.skews), loads = midpoints(search.loads);
    for (double load : search.loads)
        for (double skew : skews)
            points.push_back(skew_point(job, search, slew, skew, load));
    for (double load : loads) {
        for (double skew : search.skews)
            points.push_back(skew_point(job, search, slew, skew, load));
        for (double skew : skews)
            points.push_back(skew_point(job, search, slew, skew, load));
    }
    return points;
}

Eigen::MatrixXd sampled(const Search& search, const Found& found, const std::vector<double>& skews, const std::vector<double>& loads,
                        bool transition, double derate)
{
    Eigen::MatrixXd values(long(skews.size()), long(loads.size()));
    for (size_t s = 0; s < skews.size(); ++s)
        for (size_t l = 0; l < loads.size(); ++l)
            values(long(s), long(l)) = value(found, pair_id(search.pair, skews[s], loads[l]), transition, derate);
    return values;
}

// intervals where a straight line between points misses the run between them get a point in the middle
bool refine_axes(Search& search, const Found& found, double derate)
{
    std::set<size_t> skew_gaps, load_gaps;
    auto skews = midpoints(search.skews), loads = midpoints(search.loads);
    for (bool transition : {false, true}) {
        GridSamples samples{sampled(search, found, search.skews, search.loads, transition, derate),
                            sampled(search, found, skews, search.loads, transition, derate),
                            sampled(search, found, search.skews, loads, transition, derate),
                            sampled(search, found, skews, loads, transition, derate)};
        find_gaps(samples, skew_gaps, load_gaps);
    }
    for (size_t gap : skew_gaps)
        search.skews.push_back(skews[gap]);
    for (size_t gap : load_gaps)
        search.loads.push_back(loads[gap]);
    std::sort(search.skews.begin(), search.skews.end());
    std::sort(search.loads.begin(), search.loads.end());
    return !skew_gaps.empty() || !load_gaps.empty();
}

void refine(const CellJob& job, const SessionSetup& setup, std::vector<Search*>& kept, double slew, Found& found, SessionCounts& counts)
{
    for (int round = 0; round < refine_rounds && !kept.empty(); ++round) {
        std::vector<Point> points;
        for (const auto* search : kept)
            for (const auto& list : {axis_points(job, *search, slew), between_points(job, *search, slew)})
                points.insert(points.end(), list.begin(), list.end());
        run_nominal(job, setup, points, found, counts);
        std::vector<Search*> refined;
        for (auto* search : kept)
            if (refine_axes(*search, found, job.thresholds.derate))
                refined.push_back(search);
        kept = refined;
    }
}

std::vector<double> chosen_loads(const std::vector<double>& grid)
{
    if (grid.size() < 2)
        throw Error("the kit's grid has fewer than two loads");
    std::vector<double> loads;
    for (size_t k = 0; k < pair_loads; ++k) {
        double load = grid[(k * (grid.size() - 1) + (pair_loads - 1) / 2) / (pair_loads - 1)] * ff;
        if (loads.empty() || load > loads.back())
            loads.push_back(load);
    }
    return loads;
}

// one table's change axes while they grow; the search gives its points their scale and windows
struct Grown {
    const Search* search = nullptr;
    PairTable table;
};

// the runs so far: nominal by point id, every other split by split and point id
struct PairStore {
    const CellJob& job;
    const SessionSetup& setup;
    double slew;
    Found& nominal;
    std::map<std::string, Found> moved;
    SessionCounts& counts;
};

using Wanted = std::map<std::string, std::vector<Point>>;

void want_grid(Wanted& wanted, const PairStore& store, const Grown& grown, const std::vector<SweepSplit>& splits)
{
    for (const auto& split : splits)
        for (double load : grown.table.loads)
            for (double skew : grown.table.skews)
                wanted[split.name].push_back(skew_point(store.job, *grown.search, store.slew, skew, load));
}

void want_centres(Wanted& wanted, const PairStore& store, const Grown& grown)
{
    std::vector<std::string> splits = centre_splits();
    splits.insert(splits.begin(), "nominal");
    for (const auto& split : splits)
        for (double load : centres_of(grown.table.loads))
            for (double skew : centres_of(grown.table.skews))
                wanted[split].push_back(skew_point(store.job, *grown.search, store.slew, skew, load));
}

// every wanted point that the store lacks: nominal in its own blocks, each other split on its own points in its device's block
void run_wanted(PairStore& store, const PairSweep& sweep, const Wanted& wanted)
{
    auto nominal = wanted.find("nominal");
    if (nominal != wanted.end())
        run_nominal(store.job, store.setup, nominal->second, store.nominal, store.counts);
    std::vector<SweepSplit> splits;
    std::vector<std::vector<Point>> points;
    for (const auto& split : sweep.splits) {
        auto found = wanted.find(split.name);
        if (split.name == "nominal" || found == wanted.end())
            continue;
        const Found& held = store.moved[split.name];
        std::vector<Point> missing;
        std::set<std::string> ids;
        for (const auto& point : found->second)
            if (!held.count(point.id) && ids.insert(point.id).second)
                missing.push_back(point);
        if (!missing.empty()) {
            splits.push_back(split);
            points.push_back(missing);
        }
    }
    if (splits.empty())
        return;
    for (const auto& [split, results] : run_split_points(store.job, store.setup, splits, points, store.counts))
        store.moved[split].insert(results.begin(), results.end());
}

Eigen::MatrixXd stored(const PairStore& store, const Grown& grown, const std::string& split, bool transition,
                       const std::vector<double>& skews, const std::vector<double>& loads)
{
    const Found* found = &store.nominal;
    if (split != "nominal") {
        auto runs = store.moved.find(split);
        if (runs == store.moved.end())
            throw Error(grown.table.pair.name() + ": the pair sweep has no run of " + split);
        found = &runs->second;
    }
    Eigen::MatrixXd values(long(skews.size()), long(loads.size()));
    for (size_t s = 0; s < skews.size(); ++s)
        for (size_t l = 0; l < loads.size(); ++l) {
            std::string id = pair_id(grown.table.pair, skews[s], loads[l]);
            auto point = found->find(id);
            if (point == found->end())
                throw Error("the pair sweep has no run of " + split + " at " + id);
            values(long(s), long(l)) = point_ps(point->second, transition, store.job.thresholds.derate);
        }
    return values;
}

// the table's runs on its change axes and at its centres, from the store
void fill(const PairStore& store, const PairSweep& sweep, Grown& grown)
{
    PairTable& table = grown.table;
    for (auto* runs : {&table.delay, &table.transition, &table.centre_delay, &table.centre_transition})
        runs->clear();
    for (const auto& split : table_splits(sweep.devices, sweep.drawn_length, table.stepped)) {
        table.delay[split.name] = stored(store, grown, split.name, false, table.skews, table.loads);
        table.transition[split.name] = stored(store, grown, split.name, true, table.skews, table.loads);
    }
    std::vector<std::string> centres = centre_splits();
    centres.insert(centres.begin(), "nominal");
    auto skews = centres_of(table.skews), loads = centres_of(table.loads);
    for (const auto& split : centres) {
        table.centre_delay[split] = stored(store, grown, split, false, skews, loads);
        table.centre_transition[split] = stored(store, grown, split, true, skews, loads);
    }
}

// a device once stepped stays stepped, though its floor is judged again on every grid
void step(const PairSweep& sweep, PairTable& table)
{
    auto past = past_floor_devices(sweep, table);
    std::vector<std::string> stepped;
    for (const auto& device : sweep.devices)
        if (std::find(past.begin(), past.end(), device.device) != past.end() ||
            std::find(table.stepped.begin(), table.stepped.end(), device.device) != table.stepped.end())
            stepped.push_back(device.device);
    table.stepped = stepped;
}

// every table's splits on its change axes and at its centres, then the devices past the floor there at every step
void run_tables(PairStore& store, const PairSweep& sweep, std::vector<Grown>& grown)
{
    Wanted wanted;
    for (const auto& one : grown) {
        want_grid(wanted, store, one, table_splits(sweep.devices, sweep.drawn_length, one.table.stepped));
        want_centres(wanted, store, one);
    }
    run_wanted(store, sweep, wanted);

    wanted.clear();
    for (auto& one : grown) {
        fill(store, sweep, one);
        step(sweep, one.table);
        want_grid(wanted, store, one, table_splits(sweep.devices, sweep.drawn_length, one.table.stepped));
    }
    run_wanted(store, sweep, wanted);
    for (auto& one : grown)
        fill(store, sweep, one);
}

void grow_change_axes(PairStore& store, const PairSweep& sweep, std::vector<Grown>& grown)
{
    run_tables(store, sweep, grown);
    for (int round = 1;; ++round) {
        bool grew = false;
        for (auto& one : grown)
            grew = change_round(sweep, one.table, round) || grew;
        if (!grew)
            return;
        run_tables(store, sweep, grown);
    }
}

// searched holds the searched axes, on which the change axes start, and refined the axes of the nominal runs
Grown grown_table(const Search& searched, const Search& refined, const Found& nominal, double derate)
{
    Grown grown{&searched, {}};
    PairTable& table = grown.table;
    table.pair = searched.pair;
    table.skews = searched.skews;
    table.loads = searched.loads;
    table.nominal_skews = refined.skews;
    table.nominal_loads = refined.loads;
    table.nominal_delay = sampled(refined, nominal, refined.skews, refined.loads, false, derate);
    table.nominal_transition = sampled(refined, nominal, refined.skews, refined.loads, true, derate);
    table.scale = searched.scale;
    return grown;
}

void add_ends(PairTable& table, const Search& search, const Found& found, double derate)
{
    for (const auto& [key, count] : search.edge) {
        (void)count;
        for (bool positive : {false, true})
            table.ends.push_back(axis_end(search, found, positive, key, derate));
    }
}

}

int command_pairs(const std::vector<std::string>& args)
{
    std::vector<std::string> rest;
    auto names = repeated_option(args, "--pair", rest);
    auto words = cell_words(rest, "ecmis pairs KIT CELL CORNER [--pair NAME]... [--build DIR] [--sessions N]");
    CellJob job = cell_job(words.kit, words.cell, words.corner, words.build);
    job.sessions = words.sessions;
    job.refine = false;
    SessionSetup setup = cell_session(job);
    setup.run_folder = setup.run_folder / "pairs";
    double slew = job.grid.slews.at(job.grid.slews.size() / 2);

    std::vector<Search> searches;
    for (const auto& pair : chosen_pairs(input_pairs(job.cell.inputs, job.cell.functions), names))
        searches.push_back({pair, first_skews(), chosen_loads(job.grid.loads), {}, {}, {}, ""});
    if (searches.empty())
        throw Error(job.cell.name + " has no pair of inputs that switch one output edge together");

    SessionCounts counts;
    Found found;
    find_edges(job, setup, searches, slew, counts);
    search_axes(job, setup, searches, slew, found, counts);
    std::vector<Search> searched = searches;
    std::vector<Search*> kept;
    for (auto& search : searches)
        if (search.gap.empty())
            kept.push_back(&search);
    refine(job, setup, kept, slew, found, counts);

    PairSweep sweep{job.kit.name, job.cell.name, job.corner.name, job.kit.drawn_length * 1e9, slew * ps, job.devices,
                    sweep_splits(job.devices, job.kit.drawn_length * 1e9), {}, {}};
    std::vector<Grown> grown;
    for (size_t k = 0; k < searches.size(); ++k)
        if (searches[k].gap.empty())
            grown.push_back(grown_table(searched[k], searches[k], found, job.thresholds.derate));
    PairStore store{job, setup, slew, found, {}, counts};
    grow_change_axes(store, sweep, grown);

    size_t stepped = 0;
    for (size_t k = 0, kept_table = 0; k < searches.size(); ++k) {
        if (!searches[k].gap.empty()) {
            sweep.left_out.push_back({searches[k].pair.name(), searches[k].gap});
            continue;
        }
        sweep.tables.push_back(grown[kept_table++].table);
        add_ends(sweep.tables.back(), searched[k], found, job.thresholds.derate);
        stepped += sweep.tables.back().stepped.size();
    }
    write_text(pair_sweep_file(words.build, job.kit.name, job.corner.name, job.cell.short_name), pair_sweep_json(sweep));
    std::cout << job.kit.name << " " << job.cell.name << " " << job.corner.name << " pairs: " << sweep.tables.size() << " tables, "
              << sweep.left_out.size() << " left out, " << stepped << " of " << sweep.tables.size() * job.devices.size()
              << " table devices stepped, " << counts.sessions << " sessions, " << counts.transients << " transients run, "
              << counts.cached_blocks << " cached blocks\n";
    return 0;
}

}
