#include "pair_grid.hpp"
#include "skew_model.hpp"

#include <algorithm>
#include <set>

namespace ecmis {

namespace {

std::string listed(const std::vector<double>& values, int digits)
{
    std::string text;
    for (size_t k = 0; k < values.size(); ++k)
        text += (k == 0 ? "" : k + 1 == values.size() ? " and " : ", ") + format_number(values[k], digits);
    return text;
}

std::vector<double> added(const std::vector<double>& before, const std::vector<double>& after)
{
    std::vector<double> values;
    for (double value : after)
        if (std::find(before.begin(), before.end(), value) == before.end())
            values.push_back(value);
    return values;
}

}

ArcSweep centre_view(const PairTable& table)
{
    const Pair& pair = table.pair;
    ArcSweep view{pair.causing_positive, pair.output, pair.output_rise, "", table.skews, table.loads, {}, {}, {}, table.stepped,
                  table.centre_delay, table.centre_transition, table.rounds};
    return view;
}

std::vector<CentreMiss> pair_centre_misses(const PairSweep& sweep, const PairTable& table)
{
    ArcFit fit = fit_table(sweep, table);
    try {
        return centre_misses(fit, centre_view(table), sweep.drawn_length);
    } catch (const Error& error) {
        throw Error(sweep.cell + " pair table " + table.pair.name() + ": " + error.what());
    }
}

bool change_round(const PairSweep& sweep, PairTable& table, int round)
{
    auto misses = pair_centre_misses(sweep, table);
    std::string label = "round " + std::to_string(round) + ": ";
    if (misses.empty()) {
        table.rounds.push_back(label + "every centre within half the change bound");
        return false;
    }
    std::string missed = "centre rows past half the change bound: " + std::to_string(misses.size());
    if (round > change_rounds) {
        table.rounds.push_back(label + missed + ", and the count of rounds is spent");
        return false;
    }

    std::set<size_t> skews, loads;
    chosen_intervals(misses, skews, loads);
    auto finer_skews = split_intervals(table.skews, skews), finer_loads = split_intervals(table.loads, loads);
    table.rounds.push_back(label + missed + "; added relative skews " + listed(added(table.skews, finer_skews), 5) + " and loads " +
                           listed(added(table.loads, finer_loads), 5) + " fF");
    table.skews = finer_skews;
    table.loads = finer_loads;
    for (auto* runs : {&table.delay, &table.transition, &table.centre_delay, &table.centre_transition})
        runs->clear();
    return true;
}

}
