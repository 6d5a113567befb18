#include "fits.hpp"
#include "helpers.hpp"
#include "interpolation.hpp"
#include "unseen.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <tuple>

using namespace ecmis;
using ecmis::testing::error_of;

namespace {

constexpr double drawn = 150;

// every corner differs, and the last interval of each axis is wider than the first
Eigen::MatrixXd corner_table()
{
    Eigen::MatrixXd values(3, 3);
    values << 1, 3, 8,
              2, 7, 11,
              4, 9, 20;
    return values;
}

// X4 never moves the arc, so that group 2 holds two devices as in the fitted cells
std::vector<DeviceGroup> three_devices()
{
    return {{"X1", 'p', "A", 1}, {"X2", 'n', "A", 2}, {"X3", 'p', "B", 1}, {"X4", 'n', "B", 2}};
}

// own responses at the fractional table index (s, l): X1 bends, X2 and X3 are straight on each side
double own_change(const std::string& device, double move, bool transition, double s, double l)
{
    if (device == "X4")
        return 0;
    double a1 = 0.1 + 0.05 * s + 0.01 * l, a2 = -0.05 + 0.01 * s - 0.02 * l, a3 = 0.03 + 0.01 * s + 0.02 * l;
    if (transition)
        return device == "X1" ? 2 * a1 * move : device == "X2" ? a2 * move : 0;
    if (device == "X1")
        return a1 * move - 0.002 * move * move;
    if (device == "X2")
        return a2 * move * (move < 0 ? 3 : 1);
    return a3 * move * (move < 0 ? 0.5 : 1);
}

Interaction known_interaction(bool transition, double s, double l)
{
    if (transition)
        return {0, 0, 0, 0, 0.001};
    return {0.002 + 0.001 * s, 0.001, -0.001 + 0.0005 * l, 0.003, -0.004 + 0.001 * s - 0.0005 * l};
}

double split_value(const SweepSplit& split, bool transition, double s, double l)
{
    double value = transition ? 30 + 3 * s + 2 * l : 50 + 10 * s + 5 * l + s * l;
    size_t moved = 0;
    for (const auto& [device, move] : split.moves) {
        value += own_change(device, move, transition, s, l);
        moved += move != 0;
    }
    if (moved > 1)
        value += known_interaction(transition, s, l).value(split.moves.at("X1"), split.moves.at("X2"));
    return value;
}

Eigen::MatrixXd split_table(const SweepSplit& split, bool transition, long size, double offset)
{
    Eigen::MatrixXd table(size, size);
    for (long s = 0; s < size; ++s)
        for (long l = 0; l < size; ++l)
            table(s, l) = split_value(split, transition, double(s) + offset, double(l) + offset);
    return table;
}

const SweepSplit& split_of(const Sweep& sweep, const std::string& name)
{
    for (const auto& split : sweep.splits)
        if (split.name == name)
            return split;
    throw Error("no split " + name);
}

void add_screening(const Sweep& sweep, ArcSweep& arc)
{
    std::vector<std::string> names = {"nominal"};
    for (const auto& device : sweep.devices)
        for (const char* step : {"_-6", "_+6"})
            names.push_back(device.device + step);
    for (const auto& [s, l] : screening_points(3, 3)) {
        arc.screening.points.push_back({arc.slews[s], arc.loads[l]});
        for (const auto& name : names) {
            arc.screening.delay[name].push_back(split_value(split_of(sweep, name), false, double(s), double(l)));
            arc.screening.transition[name].push_back(split_value(split_of(sweep, name), true, double(s), double(l)));
        }
    }
}

// slews 10, 100, 400 ps and loads 1, 4, 10 fF; every device stepped
Sweep synthetic_sweep()
{
    Sweep sweep{"sky130", "test_cell", "tt_025C", drawn, three_devices(), {}, {}};
    sweep.splits = sweep_splits(sweep.devices, drawn);
    ArcSweep arc;
    arc.input = "A";
    arc.output = "Y";
    arc.side = "B=1";
    arc.slews = {10, 100, 400};
    arc.loads = {1, 4, 10};
    arc.stepped = {"X1", "X2", "X3"};
    arc.rounds = {"round 1: every centre within half the change bound"};
    for (const auto& split : sweep.splits) {
        arc.delay[split.name] = split_table(split, false, 3, 0);
        arc.transition[split.name] = split_table(split, true, 3, 0);
    }
    for (const char* name : {"nominal", "g1l_12", "g1s_12"}) {
        arc.centre_delay[name] = split_table(split_of(sweep, name), false, 2, 0.5);
        arc.centre_transition[name] = split_table(split_of(sweep, name), true, 2, 0.5);
    }
    add_screening(sweep, arc);
    sweep.arcs.push_back(arc);
    return sweep;
}

// X3 below the change floor: only its screening runs, which differ from its curve
Sweep screened_sweep()
{
    Sweep sweep = synthetic_sweep();
    ArcSweep& arc = sweep.arcs[0];
    arc.stepped = {"X1", "X2"};
    for (const auto& split : device_splits(sweep.devices[2], drawn)) {
        arc.delay.erase(split.name);
        arc.transition.erase(split.name);
    }
    for (size_t k = 0; k < 5; ++k) {
        arc.screening.delay["X3_+6"][k] = arc.screening.delay["nominal"][k] + 0.4 + 0.1 * double(k);
        arc.screening.delay["X3_-6"][k] = arc.screening.delay["nominal"][k] - 0.2 - 0.05 * double(k);
        arc.screening.transition["X3_+6"][k] = arc.screening.transition["nominal"][k] + 0.1 + 0.02 * double(k);
        arc.screening.transition["X3_-6"][k] = arc.screening.transition["nominal"][k] - 0.05 - 0.01 * double(k);
    }
    return sweep;
}

bool same(const Eigen::MatrixXd& read, const Eigen::MatrixXd& made)
{
    return read.rows() == made.rows() && read.cols() == made.cols() && (read - made).cwiseAbs().maxCoeff() <= 1e-12;
}

double table_change(const ArcSweep& arc, bool transition, const std::string& split, long s, long l)
{
    const auto& tables = transition ? arc.transition : arc.delay;
    return tables.at(split)(s, l) - tables.at("nominal")(s, l);
}

}

TEST(Interpolation, OffGridInBothAxesAndLastInterval)
{
    std::vector<double> slews = {10, 20, 40}, loads = {1, 2, 5};
    auto values = corner_table();
    EXPECT_NEAR(bilinear(slews, loads, values, 30, 3.5), 11.75, 1e-12);
    EXPECT_NEAR(bilinear(slews, loads, values, 12.5, 1.5), 2.625, 1e-12);
    EXPECT_NEAR(bilinear(slews, loads, values, 40, 3.5), 14.5, 1e-12);
    EXPECT_NEAR(bilinear(slews, loads, values, 20, 2), 7, 1e-12);
    EXPECT_NEAR(bilinear(slews, loads, values, 40, 5), 20, 1e-12);
    EXPECT_NEAR(bilinear(slews, loads, values, 10, 1), 1, 1e-12);
}

TEST(Interpolation, RefusesPointsOffTheTable)
{
    std::vector<double> slews = {10, 20, 40}, loads = {1, 2, 5};
    auto values = corner_table();
    EXPECT_THROW(bilinear(slews, loads, values, 40.001, 3), Error);
    EXPECT_THROW(bilinear(slews, loads, values, 9.999, 3), Error);
    EXPECT_THROW(bilinear(slews, loads, values, 20, 5.01), Error);
    EXPECT_THROW(bilinear(slews, loads, values, 20, 0.5), Error);
    EXPECT_THROW(bilinear(slews, loads, values, std::nan(""), 2), Error);
    EXPECT_THROW(bilinear({10, 20}, loads, values, 15, 2), Error);
    EXPECT_THROW(bilinear({10, 40, 20}, loads, values, 15, 2), Error);
}

TEST(Fits, OwnResponseReproducedAtItsRunsWithoutInteraction)
{
    Sweep sweep = synthetic_sweep();
    const ArcSweep& runs = sweep.arcs[0];
    const ArcFit arc = fit_sweep(sweep).arcs.at(0);
    ASSERT_GT(std::fabs(arc.delay.interaction.c(0, 0)), 1e-3);
    for (const auto& device : sweep.devices)
        for (const auto& split : device_splits(device, drawn))
            for (bool transition : {false, true})
                for (long s = 0; s < 3; ++s)
                    for (long l = 0; l < 3; ++l) {
                        double direct = table_change(runs, transition, split.name, s, l);
                        double slew = runs.slews[size_t(s)], load = runs.loads[size_t(l)];
                        double move = split.moves.at(device.device);
                        EXPECT_NEAR(device_change(arc, transition, device.device, move, slew, load), direct, 1e-9) << split.name;
                        EXPECT_NEAR(predicted_change(arc, transition, split.moves, slew, load), direct, 1e-9) << split.name;
                    }
}

TEST(Fits, SingleMoveOffTheGridAndBetweenRuns)
{
    const ArcFit arc = fit_sweep(synthetic_sweep()).arcs.at(0);
    // 250 ps and 7 fF: half way into the last interval of both axes, index (1.5, 1.5)
    // a1 = 0.19, a2 = -0.065 (three times that where shorter), a3 = 0.075 (half that where shorter)
    EXPECT_NEAR(predicted_change(arc, false, {{"X2", 4.5}}, 250, 7), -0.2925, 1e-12);
    EXPECT_NEAR(predicted_change(arc, false, {{"X2", -4.5}}, 250, 7), 0.8775, 1e-12);
    EXPECT_NEAR(predicted_change(arc, false, {{"X3", 4.5}}, 250, 7), 0.3375, 1e-12);
    EXPECT_NEAR(predicted_change(arc, false, {{"X3", -4.5}}, 250, 7), -0.16875, 1e-12);
    EXPECT_NEAR(predicted_change(arc, false, {{"X1", 6}}, 250, 7), 0.19 * 6 - 0.072, 1e-12);
    EXPECT_NEAR(predicted_change(arc, false, {{"X1", -9}}, 250, 7), -0.19 * 9 - 0.162, 1e-12);
    EXPECT_NEAR(predicted_change(arc, true, {{"X1", 4.5}}, 250, 7), 1.71, 1e-12);
    // 55 ps and 2.5 fF: the first interval of both axes, a2 = -0.055
    EXPECT_NEAR(predicted_change(arc, false, {{"X2", 4.5}}, 55, 2.5), -0.2475, 1e-12);
    EXPECT_EQ(predicted_change(arc, false, {{"X2", 0}}, 250, 7), 0);
}

TEST(Fits, GroupSplitIsResponsesPlusKnownInteraction)
{
    Sweep sweep = synthetic_sweep();
    const ArcSweep& runs = sweep.arcs[0];
    const ArcFit arc = fit_sweep(sweep).arcs.at(0);

    // the fitted terms at every point
    for (bool transition : {false, true})
        for (long s = 0; s < 3; ++s)
            for (long l = 0; l < 3; ++l) {
                const auto& fitted = arc.quantity(transition).interaction;
                auto known = known_interaction(transition, double(s), double(l));
                EXPECT_NEAR(fitted.a_longer(s, l), known.a_longer, 1e-9);
                EXPECT_NEAR(fitted.a_shorter(s, l), known.a_shorter, 1e-9);
                EXPECT_NEAR(fitted.b_longer(s, l), known.b_longer, 1e-9);
                EXPECT_NEAR(fitted.b_shorter(s, l), known.b_shorter, 1e-9);
                EXPECT_NEAR(fitted.c(s, l), known.c, 1e-9);
                EXPECT_LT(arc.quantity(transition).residual(s, l), 1e-9);
            }

    // every group run at every point
    auto splits = group_splits(sweep.devices, drawn);
    ASSERT_EQ(splits[0].name, "nominal");
    for (size_t k = 1; k < splits.size(); ++k)
        for (bool transition : {false, true})
            for (long s = 0; s < 3; ++s)
                for (long l = 0; l < 3; ++l)
                    EXPECT_NEAR(predicted_change(arc, transition, splits[k].moves, runs.slews[size_t(s)], runs.loads[size_t(l)]),
                                table_change(runs, transition, splits[k].name, s, l), 1e-9) << splits[k].name;

    // g1l_12 off the grid by hand
    // X1 0.19 * 9 - 0.162, X3 0.075 * 9, X2 3 * 0.065 * 9, interaction 81 * (0.0035 + 0.003 + 0.00325)
    std::map<std::string, double> g1l_12 = {{"X1", 9}, {"X3", 9}, {"X2", -9}, {"X4", -9}};
    EXPECT_NEAR(predicted_change(arc, false, g1l_12, 250, 7), 1.548 + 0.675 + 1.755 + 0.78975, 1e-9);

    // a group move between runs
    std::map<std::string, double> longer = {{"X1", 4.5}, {"X3", 4.5}, {"X2", -4.5}, {"X4", -4.5}};
    double own = device_change(arc, false, "X1", 4.5, 250, 7) + 0.3375 + 0.8775;
    EXPECT_NEAR(predicted_change(arc, false, longer, 250, 7), own + 20.25 * 0.00975, 1e-9);
    std::map<std::string, double> shorter = {{"X1", -4.5}, {"X3", -4.5}, {"X2", 4.5}, {"X4", 4.5}};
    own = device_change(arc, false, "X1", -4.5, 250, 7) - 0.16875 - 0.2925;
    EXPECT_NEAR(predicted_change(arc, false, shorter, 250, 7), own + 20.25 * 0.004, 1e-9);
}

TEST(Fits, SensitivityAndSlopesAreTheOnePercentRuns)
{
    Sweep sweep = synthetic_sweep();
    const ArcSweep& runs = sweep.arcs[0];
    const ArcFit arc = fit_sweep(sweep).arcs.at(0);
    EXPECT_DOUBLE_EQ(sensitivity_step(drawn), 1.5);

    // central difference and secants of the runs
    for (const auto& device : sweep.devices)
        for (bool transition : {false, true})
            for (long s = 0; s < 3; ++s)
                for (long l = 0; l < 3; ++l) {
                    double longer = table_change(runs, transition, device.device + "_+1", s, l);
                    double shorter = table_change(runs, transition, device.device + "_-1", s, l);
                    const DeviceFit& fitted = device_fit(arc, transition, device.device);
                    EXPECT_NEAR(fitted.sensitivity(s, l), (longer - shorter) / 3, 1e-12);
                    EXPECT_NEAR(fitted.slope_longer(s, l), longer / 1.5, 1e-12);
                    EXPECT_NEAR(fitted.slope_shorter(s, l), -shorter / 1.5, 1e-12);
                }

    // by hand at the corners
    const DeviceFit& x1 = device_fit(arc, false, "X1");
    const DeviceFit& x2 = device_fit(arc, false, "X2");
    EXPECT_NEAR(x1.sensitivity(2, 0), 0.2, 1e-12);
    EXPECT_NEAR(x1.slope_longer(2, 0), 0.197, 1e-12);
    EXPECT_NEAR(x1.slope_shorter(2, 0), 0.203, 1e-12);
    EXPECT_NEAR(x2.sensitivity(0, 2), -0.18, 1e-12);
    EXPECT_NEAR(x2.slope_longer(0, 2), -0.09, 1e-12);
    EXPECT_NEAR(x2.slope_shorter(0, 2), -0.27, 1e-12);

    // off the grid in both axes
    EXPECT_NEAR(sensitivity(arc, false, "X1", 250, 7), 0.19, 1e-12);
    EXPECT_NEAR(sensitivity(arc, false, "X2", 250, 7), -0.13, 1e-12);
    EXPECT_NEAR(side_slope(arc, false, "X2", 1.5, 250, 7), -0.065, 1e-12);
    EXPECT_NEAR(side_slope(arc, false, "X2", -1.5, 250, 7), -0.195, 1e-12);
    EXPECT_THROW(side_slope(arc, false, "X2", 0, 250, 7), Error);
    EXPECT_THROW(sensitivity(arc, false, "X1", 401, 7), Error);
    EXPECT_THROW(sensitivity(arc, false, "X9", 250, 7), Error);
}

// the grid points between screening points take the nearest one, the first of several equally near
TEST(Fits, ScreenedOutFillTakesTheNearestScreeningPoint)
{
    Sweep sweep = screened_sweep();
    const ArcSweep& runs = sweep.arcs[0];
    const ArcFit arc = fit_sweep(sweep).arcs.at(0);
    // screening points 0 to 4: (0, 0), (0, 2), (2, 0), (2, 2) and the middle (1, 1)
    const std::vector<std::tuple<size_t, size_t, size_t>> nearest = {{0, 1, 0}, {1, 0, 0}, {1, 2, 1}, {2, 1, 2}, {1, 1, 4}};
    for (const auto& [s, l, k] : nearest) {
        double longer = runs.screening.delay.at("X3_+6")[k] - runs.screening.delay.at("nominal")[k];
        double shorter = runs.screening.delay.at("X3_-6")[k] - runs.screening.delay.at("nominal")[k];
        EXPECT_NEAR(device_change(arc, false, "X3", 9, runs.slews[s], runs.loads[l]), longer, 1e-12) << s << " " << l;
        EXPECT_NEAR(device_change(arc, false, "X3", -9, runs.slews[s], runs.loads[l]), shorter, 1e-12) << s << " " << l;
    }
}

TEST(Fits, ScreenedOutDeviceIsStraightOnEachSide)
{
    Sweep sweep = screened_sweep();
    const ArcSweep& runs = sweep.arcs[0];
    const ArcFit arc = fit_sweep(sweep).arcs.at(0);
    const DeviceFit& x3 = device_fit(arc, false, "X3");
    EXPECT_TRUE(x3.screened_out);
    EXPECT_EQ(x3.steps, std::vector<double>({-6, 6}));
    EXPECT_FALSE(device_fit(arc, false, "X1").screened_out);
    EXPECT_EQ(device_fit(arc, false, "X1").steps, device_steps());

    // the screening points take their own runs
    auto points = screening_points(3, 3);
    for (bool transition : {false, true})
        for (size_t k = 0; k < points.size(); ++k) {
            const auto& values = transition ? runs.screening.transition : runs.screening.delay;
            double longer = values.at("X3_+6")[k] - values.at("nominal")[k];
            double shorter = values.at("X3_-6")[k] - values.at("nominal")[k];
            double slew = runs.slews[points[k].first], load = runs.loads[points[k].second];
            EXPECT_NEAR(device_change(arc, transition, "X3", 9, slew, load), longer, 1e-12);
            EXPECT_NEAR(device_change(arc, transition, "X3", -9, slew, load), shorter, 1e-12);
            EXPECT_NEAR(sensitivity(arc, transition, "X3", slew, load), (longer - shorter) / 18, 1e-12);
        }

    // straight on each side at every point
    for (double slew : {10.0, 100.0, 250.0, 400.0})
        for (double load : {1.0, 4.0, 7.0, 10.0})
            for (double move : {9.0, -9.0}) {
                double end = device_change(arc, false, "X3", move, slew, load);
                EXPECT_NEAR(device_change(arc, false, "X3", move / 2, slew, load), end / 2, 1e-12);
                EXPECT_NEAR(device_change(arc, false, "X3", move / 6, slew, load), end / 6, 1e-12);
                EXPECT_NEAR(predicted_change(arc, false, {{"X3", move / 3}}, slew, load), end / 3, 1e-12);
            }
}

TEST(Fits, RefusesADeviceWithoutARunOnOneSide)
{
    for (const char* side : {"-", "+"}) {
        Sweep sweep = synthetic_sweep();
        for (const char* step : {"6", "4", "2", "1"}) {
            sweep.arcs[0].delay.erase(std::string("X2_") + side + step);
            sweep.arcs[0].transition.erase(std::string("X2_") + side + step);
        }
        std::string error = error_of([&] { fit_sweep(sweep); });
        EXPECT_NE(error.find("device X2"), std::string::npos) << side << ": " << error;
    }
}

TEST(Fits, RefusesASplitOfSeveralDevicesThatIsNotAGroupMove)
{
    std::vector<SweepSplit> splits = {{"X1_X2_pair", {{"X1", 3}, {"X2", -3}}, "pairs"},
                                      {"group1_apart", {{"X1", 3}, {"X3", 4.5}, {"X2", -3}}, "pairs"}};
    for (const auto& split : splits) {
        Sweep sweep = synthetic_sweep();
        sweep.splits.push_back(split);
        sweep.arcs[0].delay[split.name] = sweep.arcs[0].delay.at("nominal");
        sweep.arcs[0].transition[split.name] = sweep.arcs[0].transition.at("nominal");
        EXPECT_NE(error_of([&] { fit_sweep(sweep); }).find(split.name), std::string::npos) << split.name;
    }
}

TEST(Fits, PredictedChangeRefusesOtherMovesAndMovesPastSixPercent)
{
    const ArcFit arc = fit_sweep(synthetic_sweep()).arcs.at(0);
    EXPECT_THROW(predicted_change(arc, false, {{"X1", 3}, {"X2", -3}}, 250, 7), Error);
    EXPECT_THROW(predicted_change(arc, false, {{"X1", 3}, {"X3", 4.5}, {"X2", -3}}, 250, 7), Error);
    EXPECT_THROW(predicted_change(arc, false, {{"X9", 1}}, 250, 7), Error);

    // 6% of 150 nm is 9 nm
    EXPECT_NO_THROW(predicted_change(arc, false, {{"X1", 9}}, 250, 7));
    EXPECT_NO_THROW(predicted_change(arc, false, {{"X1", -9}}, 250, 7));
    EXPECT_THROW(predicted_change(arc, false, {{"X1", 9.01}}, 250, 7), Error);
    EXPECT_THROW(predicted_change(arc, false, {{"X1", -9.01}}, 250, 7), Error);
    EXPECT_THROW(predicted_change(arc, true, {{"X2", -9.01}}, 250, 7), Error);
    EXPECT_THROW(predicted_change(arc, false, {{"X1", 9.01}, {"X3", 9.01}, {"X2", 0}}, 250, 7), Error);
    EXPECT_THROW(predicted_change(arc, false, {{"X1", -3}, {"X3", -3}, {"X2", 9.01}}, 250, 7), Error);
    EXPECT_THROW(predicted_change(arc, false, {{"X1", 3}}, 401, 7), Error);
}

namespace {

// the direct changes of one unseen point, "ITEM MEASURED_PS" a line
std::map<std::string, double> unseen_changes(const std::string& name)
{
    std::map<std::string, double> changes;
    for (const auto& line : split_lines(read_text(project_root() / "tests/cases/fits" / name))) {
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        changes[words.at(0)] = std::stod(words.at(1));
    }
    return changes;
}

}

// sky130 a21oi_1 A1-Y/rise transition at 1372.6 ps and 65.78 fF, the cell of the sweep around it cut by
// scripts/cut-sweep.py; the direct changes are the unseen-split runs there (design review row X3)
TEST(Fits, X3InertDevices)
{
    Sweep sweep = read_sweep(project_root() / "tests/cases/fits/x3_a21oi_1_a1_rise.json");
    ArcFit arc = fit_arc(sweep, sweep.arcs.at(0));
    auto direct = unseen_changes("x3_a21oi_1_a1_rise_unseen.txt");
    const double slew = 1372.61145, load = 65.78136;

    // X1, X2 and X5 leave the arc alone, and so do their predictions
    for (const char* device : {"X1", "X2", "X5"})
        for (int percent : {3, -3, 5, -5}) {
            std::string item = std::string(device) + "_" + (percent > 0 ? "+" : "") + std::to_string(percent);
            double predicted = predicted_change(arc, true, {{device, percent * 1.5}}, slew, load);
            EXPECT_LT(std::fabs(predicted), 0.01) << item;
            EXPECT_LT(std::fabs(predicted - direct.at(item)), 0.03) << item;
            EXPECT_EQ(predicted, device_change(arc, true, device, percent * 1.5, slew, load)) << item;
        }

    // what the groups add beyond the devices goes to the interaction term
    Interaction terms = arc.transition.interaction.at(slew, load, arc.slews, arc.loads);
    EXPECT_GT(std::fabs(terms.value(7.5, -7.5)), 0.1);
    const std::vector<std::tuple<const char*, double, double>> groups = {
        {"groups_+1_-1", 1, -1}, {"groups_+3_-3", 3, -3}, {"groups_+5_-5", 5, -5},
        {"groups_-5_+5", -5, 5}, {"groups_+5_+1", 5, 1}, {"groups_-3_+5", -3, 5}};
    for (const auto& [item, first, second] : groups) {
        std::map<std::string, double> moves;
        for (const auto& device : sweep.devices)
            moves[device.device] = (device.group == 1 ? first : second) * 1.5;
        double measured = direct.at(item);
        EXPECT_NEAR(predicted_change(arc, true, moves, slew, load), measured, std::max(0.1 * std::fabs(measured), 0.02 * 7.5)) << item;
    }
}

// sky130 a21oi_1 A1-Y/fall transition in the last interval of both axes, where the nfet X0 turns within
// 1% of its drawn length; the cell of this build's sweep cut by scripts/cut-sweep.py (design review row Z1)
TEST(Fits, DesignReviewZ1FromTheBuild)
{
    Sweep sweep = read_sweep(project_root() / "tests/cases/fits/z1_a21oi_1_a1_fall.json");
    ArcFit arc = fit_arc(sweep, sweep.arcs.at(0));
    auto direct = unseen_changes("z1_a21oi_1_a1_fall_unseen.txt");
    const double slew = 1372.61145, load = 69.97453;
    ASSERT_FALSE(device_fit(arc, true, "X0").screened_out);

    // the unseen moves between the runs
    for (int percent : {3, -3, 5, -5}) {
        std::string item = std::string("X0_") + (percent > 0 ? "+" : "") + std::to_string(percent);
        double measured = direct.at(item);
        EXPECT_NEAR(device_change(arc, true, "X0", percent * 1.5, slew, load), measured,
                    std::max(0.1 * std::fabs(measured), 0.02 * std::fabs(percent * 1.5))) << item;
    }

    // no overshoot between the shorter side's runs
    std::vector<double> runs;
    for (double move : {-1.5, -3.0, -6.0, -9.0})
        runs.push_back(device_change(arc, true, "X0", move, slew, load));
    for (size_t k = 0; k + 1 < runs.size(); ++k) {
        double low = std::min(runs[k], runs[k + 1]), high = std::max(runs[k], runs[k + 1]);
        double from = -1.5 * std::pow(2.0, double(k)), to = k == 2 ? -9.0 : 2 * from;
        for (int step = 1; step < 10; ++step) {
            double value = device_change(arc, true, "X0", from + (to - from) * step / 10, slew, load);
            EXPECT_GE(value, low - 1e-12);
            EXPECT_LE(value, high + 1e-12);
        }
    }
}

// SG13G2 nand2_2 A-Y/fall transition, where the shorter side of the nmos XN0 rises to a peak near -2% and falls
// steeply past it; the cell of the main job's sweep cut by scripts/cut-sweep.py (design review row X9)
TEST(Fits, DesignReviewX9FromTheBuild)
{
    Sweep sweep = read_sweep(project_root() / "tests/cases/fits/x9_nand2_2_a_fall.json");
    ArcFit arc = fit_arc(sweep, sweep.arcs.at(0));
    auto direct = unseen_changes("x9_nand2_2_a_fall_unseen.txt");
    const double slew = 594.09, load = 504, step = 1.3;
    ASSERT_FALSE(device_fit(arc, true, "XN0").screened_out);

    // the sign turns between -3 and -5%, and the curve follows it
    EXPECT_GT(direct.at("XN0_-3"), 0);
    EXPECT_LT(direct.at("XN0_-5"), 0);
    for (int percent : {3, -3, 5, -5}) {
        std::string item = std::string("XN0_") + (percent > 0 ? "+" : "") + std::to_string(percent);
        double measured = direct.at(item);
        EXPECT_NEAR(device_change(arc, true, "XN0", percent * step, slew, load), measured,
                    std::max(0.1 * std::fabs(measured), 0.02 * std::fabs(percent * step))) << item;
    }
}

namespace {

// the five terms of the interaction at every point of a 2 x 2 table, own responses straight
void expect_terms_recovered(const Interaction& known)
{
    auto devices = three_devices();
    std::map<std::string, Eigen::MatrixXd> tables;
    std::vector<SweepSplit> splits = sweep_splits(devices, drawn);
    for (const auto& split : splits) {
        Eigen::MatrixXd table(2, 2);
        for (long s = 0; s < 2; ++s)
            for (long l = 0; l < 2; ++l) {
                table(s, l) = 40 + 7 * s + 3 * l;
                for (const auto& [device, move] : split.moves)
                    table(s, l) += (device == "X2" ? -0.04 - 0.01 * s : 0.06 + 0.02 * l) * move;
                if (split.moves.size() > 1)
                    table(s, l) += known.value(split.moves.at("X1"), split.moves.at("X2"));
            }
        tables[split.name] = table;
    }
    QuantityFit fit = fit_quantity(drawn, devices, splits, tables);
    EXPECT_TRUE(fit.interaction.a_longer.isApproxToConstant(known.a_longer, 1e-7));
    EXPECT_TRUE(fit.interaction.a_shorter.isApproxToConstant(known.a_shorter, 1e-7));
    EXPECT_TRUE(fit.interaction.b_longer.isApproxToConstant(known.b_longer, 1e-7));
    EXPECT_TRUE(fit.interaction.b_shorter.isApproxToConstant(known.b_shorter, 1e-7));
    EXPECT_TRUE(fit.interaction.c.isApproxToConstant(known.c, 1e-7));
    EXPECT_LT(fit.residual.maxCoeff(), 1e-9);
}

}

TEST(Fits, InteractionTermsWithALargerThanC)
{
    expect_terms_recovered({0.006, 0.004, 0.002, -0.001, 0.001});
}

TEST(Fits, InteractionTermsWithCLargerThanA)
{
    expect_terms_recovered({0.001, -0.0005, 0.002, 0.0015, 0.006});
}

TEST(Fits, FileRoundTrip)
{
    auto folder = ecmis::testing::scratch_folder("fits", "round_trip");
    Fit fit = fit_sweep(screened_sweep());
    write_text(folder / "good.json", fit_json(fit));
    Fit read = read_fit(folder / "good.json");
    EXPECT_EQ(read.kit, "sky130");
    EXPECT_EQ(read.cell, "test_cell");
    EXPECT_EQ(read.corner, "tt_025C");
    EXPECT_EQ(read.drawn_length, drawn);
    ASSERT_EQ(read.devices.size(), 4u);
    EXPECT_EQ(read.devices[1].group, 2);
    EXPECT_EQ(read.devices[2].type, 'p');

    const ArcFit& made = fit.arcs[0];
    const ArcFit& back = read.arc("A-Y/rise");
    EXPECT_EQ(back.side, "B=1");
    EXPECT_EQ(back.slews, made.slews);
    EXPECT_EQ(back.loads, made.loads);
    EXPECT_EQ(back.groups, made.groups);
    for (bool transition : {false, true}) {
        const auto& before = made.quantity(transition);
        const auto& after = back.quantity(transition);
        EXPECT_TRUE(same(after.nominal, before.nominal));
        EXPECT_TRUE(same(after.interaction.c, before.interaction.c));
        EXPECT_TRUE(same(after.interaction.a_shorter, before.interaction.a_shorter));
        EXPECT_TRUE(same(after.residual, before.residual));
        for (const auto& [name, device] : before.devices) {
            const DeviceFit& other = after.devices.at(name);
            EXPECT_EQ(other.steps, device.steps);
            EXPECT_EQ(other.screened_out, device.screened_out);
            EXPECT_TRUE(same(other.sensitivity, device.sensitivity));
            EXPECT_TRUE(same(other.changes.back(), device.changes.back()));
        }
    }
    EXPECT_TRUE(back.delay.devices.at("X3").screened_out);
    std::map<std::string, double> g1s_12 = {{"X1", -9}, {"X3", -9}, {"X2", 9}, {"X4", 9}};
    EXPECT_NEAR(predicted_change(back, false, g1s_12, 250, 7), predicted_change(made, false, g1s_12, 250, 7), 1e-12);
}

namespace {

nlohmann::json good_fit()
{
    return nlohmann::json::parse(fit_json(fit_sweep(synthetic_sweep())));
}

std::string read_error(const fs::path& folder, const std::string& name, const std::string& text)
{
    write_text(folder / name, text);
    return error_of([&] { read_fit(folder / name); });
}

}

TEST(Fits, ReadFitRefusesBadFiles)
{
    auto folder = ecmis::testing::scratch_folder("fits", "bad_files");
    std::string text = good_fit().dump(1);

    EXPECT_NE(error_of([&] { read_fit(folder / "absent.json"); }).find("absent.json"), std::string::npos);
    EXPECT_NE(read_error(folder, "garbled.json", text.substr(0, text.size() / 2)).find("garbled.json"), std::string::npos);

    // a sensitivity not the one of its runs
    auto data = good_fit();
    data["arcs"][0]["delay"]["devices"]["X1"]["sensitivity"][2][1] = data["arcs"][0]["delay"]["devices"]["X1"]["sensitivity"][2][1].get<double>() + 0.001;
    EXPECT_NE(read_error(folder, "sensitivity.json", data.dump(1)).find("sensitivity of device X1"), std::string::npos);
    data = good_fit();
    data["arcs"][0]["transition"]["devices"]["X2"]["slope_shorter"][0][0] = 0.5;
    EXPECT_NE(read_error(folder, "slope.json", data.dump(1)).find("slope_shorter of device X2"), std::string::npos);

    // a table of wrong size
    data = good_fit();
    data["arcs"][0]["delay"]["devices"]["X2"]["changes"][3].erase(2);
    EXPECT_NE(read_error(folder, "rows.json", data.dump(1)).find("3 rows"), std::string::npos);
    data = good_fit();
    data["arcs"][0]["delay"]["interaction"]["c"][1].push_back(0.1);
    EXPECT_NE(read_error(folder, "columns.json", data.dump(1)).find("3 values"), std::string::npos);
    data = good_fit();
    data["arcs"][0]["delay"]["devices"]["X1"]["changes"].erase(0);
    EXPECT_NE(read_error(folder, "steps.json", data.dump(1)).find("7 change tables"), std::string::npos);

    // an unknown device, and a device without its runs
    data = good_fit();
    data["arcs"][0]["delay"]["devices"]["X7"] = data["arcs"][0]["delay"]["devices"]["X2"];
    data["arcs"][0]["delay"]["devices"].erase("X2");
    EXPECT_NE(read_error(folder, "unknown.json", data.dump(1)).find("X7"), std::string::npos);
    data = good_fit();
    data["arcs"][0]["transition"]["devices"].erase("X3");
    EXPECT_NE(read_error(folder, "missing.json", data.dump(1)).find("X3"), std::string::npos);

    // a value that is not a number
    data = good_fit();
    data["arcs"][0]["delay"]["nominal"][1][1] = "52.5";
    EXPECT_NE(read_error(folder, "string.json", data.dump(1)).find("string.json"), std::string::npos);
    data = good_fit();
    data["arcs"][0]["delay"]["interaction"]["a_longer"][0][0] = nullptr;
    EXPECT_NE(read_error(folder, "null.json", data.dump(1)).find("null.json"), std::string::npos);
}

// the 12% splits at the cell centres, which the fit never takes in, judged as unseen rows: one centre moved just
// past the change bound misses, just inside it passes
TEST(Unseen, CentreRowsJustPastAndJustInsideTheChangeBound)
{
    Sweep sweep = synthetic_sweep();
    Fit fit = fit_sweep(sweep);
    const ArcFit& arc = fit.arcs.at(0);
    ArcSweep& runs = sweep.arcs[0];
    const double slew = 55, load = 2.5;
    double predicted = predicted_change(arc, false, split_of(sweep, "g1l_12").moves, slew, load);
    double nominal = runs.centre_delay.at("nominal")(0, 0);

    CheckResult exact{"unseen", "sky130", "test_cell", "tt_025C", "", {}, {}};
    runs.centre_delay.at("g1l_12")(0, 0) = nominal + predicted;
    add_centre_rows(exact, fit, sweep);
    EXPECT_EQ(exact.rows.size(), 2u * 2 * 2 * 4);
    EXPECT_TRUE(exact.missed_arcs().empty());

    for (double past : {1.001, 0.999}) {
        double simulated = predicted / (1 - 0.1 * past);
        ASSERT_GT(0.1 * std::fabs(simulated), 0.02 * 9);
        runs.centre_delay.at("g1l_12")(0, 0) = nominal + simulated;
        CheckResult result{"unseen", "sky130", "test_cell", "tt_025C", "", {}, {}};
        add_centre_rows(result, fit, sweep);
        size_t failing = 0;
        for (const auto& row : result.rows)
            if (!row.pass) {
                ++failing;
                EXPECT_EQ(row.item, "g1l_12_centre");
                EXPECT_EQ(row.kind, "change");
                EXPECT_DOUBLE_EQ(row.slew, slew);
                EXPECT_DOUBLE_EQ(row.load, load);
            }
        EXPECT_EQ(failing, past > 1 ? 1u : 0u) << past;
    }

    // an arc whose centre runs the sweep does not hold
    sweep.arcs[0].centre_delay.erase("g1s_12");
    CheckResult broken{"unseen", "sky130", "test_cell", "tt_025C", "", {}, {}};
    EXPECT_NE(error_of([&] { add_centre_rows(broken, fit, sweep); }), "");
    sweep.arcs.clear();
    EXPECT_NE(error_of([&] { add_centre_rows(broken, fit, sweep); }).find("no centre runs"), std::string::npos);
}
