#include "change_grid.hpp"
#include "unseen.hpp"

#include <algorithm>
#include <cmath>

namespace ecmis {

namespace {

std::map<std::string, double> split_moves(const ArcFit& fit, const std::string& name, double drawn_length)
{
    Split split = split_named(name);
    std::map<std::string, double> moves;
    for (const auto& [device, group] : fit.groups)
        moves[device] = (group == 1 ? split.group1 : split.group2) * drawn_length;
    return moves;
}

}

const std::vector<std::string>& centre_splits()
{
    static const std::vector<std::string> splits = {"g1l_12", "g1s_12"};
    return splits;
}

std::vector<double> centres_of(const std::vector<double>& axis)
{
    std::vector<double> centres;
    for (size_t k = 0; k + 1 < axis.size(); ++k)
        centres.push_back((axis[k] + axis[k + 1]) / 2);
    return centres;
}

std::vector<double> split_intervals(const std::vector<double>& axis, const std::set<size_t>& intervals)
{
    if (!intervals.empty() && *intervals.rbegin() + 1 >= axis.size())
        throw Error("an axis of " + std::to_string(axis.size()) + " points has no interval " + std::to_string(*intervals.rbegin()));
    std::vector<double> finer;
    for (size_t k = 0; k < axis.size(); ++k) {
        finer.push_back(axis[k]);
        if (intervals.count(k))
            finer.push_back((axis[k] + axis[k + 1]) / 2);
    }
    return finer;
}

void chosen_intervals(const std::vector<CentreMiss>& misses, std::set<size_t>& slews, std::set<size_t>& loads)
{
    std::vector<const CentreMiss*> order;
    for (const auto& miss : misses)
        order.push_back(&miss);
    auto excess = [](const CentreMiss* miss) { return std::fabs(miss->predicted - miss->simulated) / miss->allowed; };
    std::stable_sort(order.begin(), order.end(), [&](const CentreMiss* first, const CentreMiss* second) {
        return excess(first) > excess(second);
    });
    for (const auto* miss : order) {
        if (slews.size() < change_splits)
            slews.insert(miss->slew);
        if (loads.size() < change_splits)
            loads.insert(miss->load);
    }
}

std::vector<CentreMiss> centre_misses(const ArcFit& fit, const ArcSweep& arc, double drawn_length)
{
    auto slews = centres_of(arc.slews), loads = centres_of(arc.loads);
    double move = 0.06 * drawn_length;
    std::vector<CentreMiss> misses;
    for (bool transition : {false, true}) {
        const auto& centres = transition ? arc.centre_transition : arc.centre_delay;
        auto table = [&](const std::string& split) -> const Eigen::MatrixXd& {
            auto found = centres.find(split);
            if (found == centres.end() || found->second.rows() != long(slews.size()) || found->second.cols() != long(loads.size()))
                throw Error("arc " + arc.name() + " has no centre table of " + split + " on its grid");
            return found->second;
        };
        const Eigen::MatrixXd& nominal = table("nominal");
        for (const auto& split : centre_splits()) {
            const Eigen::MatrixXd& moved = table(split);
            auto moves = split_moves(fit, split, drawn_length);
            for (size_t s = 0; s < slews.size(); ++s)
                for (size_t l = 0; l < loads.size(); ++l) {
                    double simulated = moved(long(s), long(l)) - nominal(long(s), long(l));
                    double predicted = predicted_change(fit, transition, moves, slews[s], loads[l]);
                    double allowed = allowed_change(simulated, move) / 2;
                    if (std::fabs(predicted - simulated) > allowed)
                        misses.push_back({s, l, split, transition, simulated, predicted, allowed});
                }
        }
    }
    return misses;
}

}
