#include "change_grid.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <set>

using namespace ecmis;
using ecmis::testing::error_of;

namespace {

constexpr double drawn = 150;

// slopes at the fractional table index (s, l), straight on each side; X2 twice as steep where shorter
double slope(const std::string& device, bool transition, bool shorter, double s, double l)
{
    if (transition)
        return device == "X1" ? 0.01 + 0.002 * s : 0.004 + 0.001 * l;
    if (device == "X1")
        return 0.2 + 0.1 * s + 0.05 * l;
    return (-0.1 - 0.02 * s + 0.03 * l) * (shorter ? 2 : 1);
}

DeviceFit straight_device(const std::string& device, bool transition)
{
    std::vector<Eigen::MatrixXd> changes;
    for (double step : device_steps()) {
        Eigen::MatrixXd table(3, 3);
        for (long s = 0; s < 3; ++s)
            for (long l = 0; l < 3; ++l)
                table(s, l) = slope(device, transition, step < 0, double(s), double(l)) * step / 100 * drawn;
        changes.push_back(table);
    }
    return device_from_runs(device_steps(), changes, drawn, false);
}

// delay: a_longer 0.002, a_shorter 0.0015, b_longer 0.0005, b_shorter 0.001, c 0.001; transition: none
ArcFit straight_fit()
{
    ArcFit fit{"A", "Y", true, "B=1", {10, 100, 400}, {1, 4, 10}, {}, {}, drawn, {{"X1", 1}, {"X2", 2}}};
    for (bool transition : {false, true}) {
        QuantityFit& quantity = transition ? fit.transition : fit.delay;
        quantity.nominal = Eigen::MatrixXd::Constant(3, 3, 50);
        quantity.residual = Eigen::MatrixXd::Zero(3, 3);
        for (const char* device : {"X1", "X2"})
            quantity.devices[device] = straight_device(device, transition);
        double terms[] = {0.002, 0.0015, 0.0005, 0.001, 0.001};
        Eigen::MatrixXd* tables[] = {&quantity.interaction.a_longer, &quantity.interaction.a_shorter, &quantity.interaction.b_longer,
                                     &quantity.interaction.b_shorter, &quantity.interaction.c};
        for (size_t k = 0; k < 5; ++k)
            *tables[k] = Eigen::MatrixXd::Constant(3, 3, transition ? 0 : terms[k]);
    }
    return fit;
}

// the 12% splits by hand: group 1 at +9 or -9 nm, group 2 the other way
double centre_change(const std::string& split, bool transition, double s, double l)
{
    bool longer = split == "g1l_12";
    double x1 = slope("X1", transition, !longer, s, l) * (longer ? 9 : -9);
    double x2 = slope("X2", transition, longer, s, l) * (longer ? -9 : 9);
    double interaction = transition ? 0 : longer ? 81 * (0.002 + 0.001 - 0.001) : 81 * (0.0015 + 0.0005 - 0.001);
    return x1 + x2 + interaction;
}

// centres at slews 55, 250 ps and loads 2.5, 7 fF, each the prediction
ArcSweep centred_arc()
{
    ArcSweep arc;
    arc.input = "A";
    arc.output = "Y";
    arc.slews = {10, 100, 400};
    arc.loads = {1, 4, 10};
    for (bool transition : {false, true}) {
        auto& centres = transition ? arc.centre_transition : arc.centre_delay;
        Eigen::MatrixXd nominal(2, 2);
        nominal << 60, 75, 110, 140;
        centres["nominal"] = transition ? Eigen::MatrixXd(nominal / 2) : nominal;
        for (const char* split : {"g1l_12", "g1s_12"}) {
            Eigen::MatrixXd table = centres["nominal"];
            for (long s = 0; s < 2; ++s)
                for (long l = 0; l < 2; ++l)
                    table(s, l) += centre_change(split, transition, double(s) + 0.5, double(l) + 0.5);
            centres[split] = table;
        }
    }
    return arc;
}

}

TEST(ChangeGrid, CentresOf)
{
    EXPECT_EQ(centres_of({10, 20, 40, 80}), std::vector<double>({15, 30, 60}));
    EXPECT_EQ(centres_of({1, 4}), std::vector<double>({2.5}));
}

TEST(ChangeGrid, SplitIntervals)
{
    std::vector<double> axis = {10, 20, 40, 80};
    EXPECT_EQ(split_intervals(axis, {}), axis);
    EXPECT_EQ(split_intervals(axis, {0, 2}), std::vector<double>({10, 15, 20, 40, 60, 80}));
    EXPECT_EQ(split_intervals(axis, {2}), std::vector<double>({10, 20, 40, 60, 80}));
    EXPECT_EQ(split_intervals(axis, {0, 1, 2}), std::vector<double>({10, 15, 20, 30, 40, 60, 80}));
    EXPECT_THROW(split_intervals(axis, {3}), Error);
}

TEST(ChangeGrid, SplitIntervalsRefusesAnIntervalFarPastTheAxis)
{
    EXPECT_THROW(split_intervals({10, 20, 40, 80}, {5}), Error);
}

TEST(ChangeGrid, NoMissWhereTheCentresAreThePrediction)
{
    EXPECT_TRUE(centre_misses(straight_fit(), centred_arc(), drawn).empty());
}

TEST(ChangeGrid, DelayCentreAgainstTenPercentOfTheChange)
{
    // cell (1, 0), centre 250 ps and 2.5 fF: g1l_12 predicts 9 x 0.375 + 18 x 0.115 + 81 x 0.002 = 5.607 ps
    // longer by d: a miss past 0.05 (5.607 + d), so 0.2952 misses (0.29511) and 0.2950 does not (0.2951);
    // shorter by d: 0.2671 misses (0.266995) and 0.2669 does not (0.267005)
    for (double offset : {0.2952, 0.2950, -0.2671, -0.2669}) {
        ArcSweep arc = centred_arc();
        arc.centre_delay["g1l_12"](1, 0) += offset;
        auto misses = centre_misses(straight_fit(), arc, drawn);
        if (offset == 0.2950 || offset == -0.2669) {
            EXPECT_TRUE(misses.empty()) << offset;
            continue;
        }
        ASSERT_EQ(misses.size(), 1u) << offset;
        EXPECT_EQ(misses[0].slew, 1u);
        EXPECT_EQ(misses[0].load, 0u);
        EXPECT_EQ(misses[0].split, "g1l_12");
        EXPECT_FALSE(misses[0].transition);
        EXPECT_NEAR(misses[0].predicted, 5.607, 1e-9);
        EXPECT_NEAR(misses[0].simulated, 5.607 + offset, 1e-9);
        EXPECT_NEAR(misses[0].allowed, offset > 0 ? 0.29511 : 0.266995, 1e-9);
    }
}

TEST(ChangeGrid, TransitionCentreAgainstTheChangeFloor)
{
    // cell (0, 1), centre 55 ps and 7 fF: g1s_12 predicts -9 x 0.011 + 9 x 0.0055 = -0.0495 ps;
    // 0.02 ps/nm of 9 nm is 0.18 ps, half of it 0.09
    for (double offset : {-0.0901, -0.0899, 0.0901, 0.0899}) {
        ArcSweep arc = centred_arc();
        arc.centre_transition["g1s_12"](0, 1) += offset;
        auto misses = centre_misses(straight_fit(), arc, drawn);
        if (std::fabs(offset) < 0.09) {
            EXPECT_TRUE(misses.empty()) << offset;
            continue;
        }
        ASSERT_EQ(misses.size(), 1u) << offset;
        EXPECT_EQ(misses[0].slew, 0u);
        EXPECT_EQ(misses[0].load, 1u);
        EXPECT_EQ(misses[0].split, "g1s_12");
        EXPECT_TRUE(misses[0].transition);
        EXPECT_NEAR(misses[0].predicted, -0.0495, 1e-9);
        EXPECT_NEAR(misses[0].simulated, -0.0495 + offset, 1e-9);
        EXPECT_NEAR(misses[0].allowed, 0.09, 1e-12);
    }
}

TEST(ChangeGrid, MovedNominalCentreMissesBothSplits)
{
    ArcSweep arc = centred_arc();
    arc.centre_delay["nominal"](0, 0) -= 1;
    auto misses = centre_misses(straight_fit(), arc, drawn);
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_EQ(misses[0].split, "g1l_12");
    EXPECT_EQ(misses[1].split, "g1s_12");
    for (const auto& miss : misses)
        EXPECT_TRUE(miss.slew == 0 && miss.load == 0 && !miss.transition);
}

TEST(ChangeGrid, RefusesAMissingOrMisshapenCentreTable)
{
    for (const char* split : {"nominal", "g1l_12", "g1s_12"})
        for (bool transition : {false, true}) {
            ArcSweep arc = centred_arc();
            (transition ? arc.centre_transition : arc.centre_delay).erase(split);
            EXPECT_NE(error_of([&] { centre_misses(straight_fit(), arc, drawn); }).find(split), std::string::npos) << split;
        }
    ArcSweep arc = centred_arc();
    arc.centre_delay["g1s_12"] = Eigen::MatrixXd::Constant(3, 3, 60);
    EXPECT_NE(error_of([&] { centre_misses(straight_fit(), arc, drawn); }).find("g1s_12"), std::string::npos);
    arc = centred_arc();
    arc.centre_transition["nominal"] = Eigen::MatrixXd::Constant(2, 3, 30);
    EXPECT_NE(error_of([&] { centre_misses(straight_fit(), arc, drawn); }).find("nominal"), std::string::npos);
}

// sky130 a21oi_1 B1-Y/rise, the library cell from 202.4 to 282.3 ps and 0.5 to 1.15 fF, cut from this build's sweep by
// scripts/cut-sweep.py: the transition change at its centre misses half the change bound (design review row Z2)
TEST(ChangeGrid, DesignReviewZ2CellSplit)
{
    Sweep sweep = read_sweep(project_root() / "tests/cases/change_grid/z2_a21oi_1_b1_rise.json");
    const ArcSweep& arc = sweep.arcs.at(0);
    auto misses = centre_misses(fit_arc(sweep, arc), arc, sweep.drawn_length);
    ASSERT_FALSE(misses.empty());
    for (const auto& miss : misses) {
        EXPECT_EQ(miss.slew, 0u);
        EXPECT_EQ(miss.load, 0u);
        EXPECT_TRUE(miss.transition);
        EXPECT_GT(std::fabs(miss.predicted - miss.simulated), miss.allowed);
    }
    std::set<size_t> slews, loads;
    chosen_intervals(misses, slews, loads);
    EXPECT_EQ(split_intervals(arc.slews, slews), (std::vector<double>{arc.slews[0], (arc.slews[0] + arc.slews[1]) / 2, arc.slews[1]}));
    EXPECT_EQ(split_intervals(arc.loads, loads), (std::vector<double>{arc.loads[0], (arc.loads[0] + arc.loads[1]) / 2, arc.loads[1]}));
}

// the cap of one round: cells farthest past their allowance first, at most change_splits intervals an axis
TEST(ChangeGrid, ChosenIntervalsFarthestFirstUnderTheCap)
{
    std::vector<CentreMiss> misses;
    for (size_t k = 0; k < 6; ++k)
        misses.push_back({k, 5 - k, "g1l_12", true, 0, 0.1 * double(k + 1), 0.1});
    std::set<size_t> slews, loads;
    chosen_intervals(misses, slews, loads);
    EXPECT_EQ(slews, (std::set<size_t>{3, 4, 5}));
    EXPECT_EQ(loads, (std::set<size_t>{0, 1, 2}));

    // the same misses in the other order
    std::reverse(misses.begin(), misses.end());
    slews.clear();
    loads.clear();
    chosen_intervals(misses, slews, loads);
    EXPECT_EQ(slews, (std::set<size_t>{3, 4, 5}));
    EXPECT_EQ(loads, (std::set<size_t>{0, 1, 2}));

    // one slew interval with many loads fills the load axis only
    misses = {{2, 0, "g1s_12", false, 0, 0.5, 0.1}, {2, 1, "g1s_12", false, 0, 0.4, 0.1}, {2, 2, "g1s_12", false, 0, 0.3, 0.1},
              {2, 3, "g1s_12", false, 0, 0.2, 0.1}};
    slews.clear();
    loads.clear();
    chosen_intervals(misses, slews, loads);
    EXPECT_EQ(slews, (std::set<size_t>{2}));
    EXPECT_EQ(loads, (std::set<size_t>{0, 1, 2}));
}
