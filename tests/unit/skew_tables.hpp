#pragma once

#include "skew_model.hpp"

#include <functional>
#include <set>

namespace ecmis::testing {

// a scale of 1 ps a unit, so that the relative skew is the skew in ps
inline SkewScale unit_scale(const std::vector<double>& loads)
{
    return {{loads.front(), loads.back()}, {1, 1}, {1, 1}};
}

// a made-up pair table whose nominal tables lie on the fit's own axes
inline SkewTable on_fit_axes(const Pair& pair, const ArcFit& fit, const std::vector<AxisEnd>& ends)
{
    return {pair, fit, ends, fit.slews, fit.loads, fit.delay.nominal, fit.transition.nominal, unit_scale(fit.loads)};
}

// the same for a table built field by field
inline void nominal_on_fit_axes(SkewTable& table)
{
    table.skews = table.fit.slews;
    table.loads = table.fit.loads;
    table.delay = table.fit.delay.nominal;
    table.transition = table.fit.transition.nominal;
    table.scale = unit_scale(table.fit.loads);
}

// a device whose change is slope x move on both sides, from its runs at -6 and +6% of the drawn length
inline DeviceFit linear_device(const Eigen::MatrixXd& slope, double drawn_length)
{
    double move = 0.06 * drawn_length;
    return device_from_runs({-6, 6}, {-move * slope, move * slope}, drawn_length, true);
}

// the nominal, devices linear in their moves and no interaction
inline QuantityFit linear_quantity(const Eigen::MatrixXd& nominal, const std::map<std::string, Eigen::MatrixXd>& slopes,
                                   double drawn_length)
{
    QuantityFit made;
    made.nominal = nominal;
    Eigen::MatrixXd zero = Eigen::MatrixXd::Zero(nominal.rows(), nominal.cols());
    made.residual = zero;
    made.interaction = {zero, zero, zero, zero, zero};
    for (const auto& [device, slope] : slopes)
        made.devices[device] = linear_device(slope, drawn_length);
    return made;
}

// made-up pair runs by grid index: the nominal plus each moved device's slope in ps/nm times its move
struct LinearRuns {
    std::function<double(long, long)> delay, transition;
    std::function<double(const std::string&, long, long)> delay_slope, transition_slope;
};

inline Eigen::MatrixXd centre_means(const Eigen::MatrixXd& corners)
{
    Eigen::MatrixXd means(corners.rows() - 1, corners.cols() - 1);
    for (long s = 0; s < means.rows(); ++s)
        for (long l = 0; l < means.cols(); ++l)
            means(s, l) = (corners(s, l) + corners(s + 1, l) + corners(s, l + 1) + corners(s + 1, l + 1)) / 4;
    return means;
}

// a pair table of such runs, on the same nominal and change axes; the devices past the change floor are stepped,
// and each centre run is the mean of its cell's corners, which the fit meets exactly
inline PairTable linear_pair_table(const PairSweep& sweep, const Pair& pair, const std::vector<double>& skews,
                                   const std::vector<double>& loads, const LinearRuns& runs)
{
    PairTable table;
    table.pair = pair;
    table.skews = skews;
    table.loads = loads;
    long rows = long(skews.size()), columns = long(loads.size());
    for (const auto& split : sweep.splits) {
        Eigen::MatrixXd delay(rows, columns), transition(rows, columns);
        for (long s = 0; s < rows; ++s)
            for (long l = 0; l < columns; ++l) {
                delay(s, l) = runs.delay(s, l);
                transition(s, l) = runs.transition(s, l);
                for (const auto& [device, move] : split.moves) {
                    delay(s, l) += runs.delay_slope(device, s, l) * move;
                    transition(s, l) += runs.transition_slope(device, s, l) * move;
                }
            }
        table.delay[split.name] = delay;
        table.transition[split.name] = transition;
    }

    table.stepped = past_floor_devices(sweep, table);
    std::set<std::string> kept;
    for (const auto& split : table_splits(sweep.devices, sweep.drawn_length, table.stepped))
        kept.insert(split.name);
    for (const auto& split : sweep.splits)
        if (!kept.count(split.name)) {
            table.delay.erase(split.name);
            table.transition.erase(split.name);
        }
    for (const char* split : {"nominal", "g1l_12", "g1s_12"}) {
        table.centre_delay[split] = centre_means(table.delay.at(split));
        table.centre_transition[split] = centre_means(table.transition.at(split));
    }
    table.nominal_skews = skews;
    table.nominal_loads = loads;
    table.nominal_delay = table.delay.at("nominal");
    table.nominal_transition = table.transition.at("nominal");
    table.scale = unit_scale(loads);
    return table;
}

}
