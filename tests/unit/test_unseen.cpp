#include "differences.hpp"
#include "helpers.hpp"
#include "step_ladder.hpp"
#include "unseen.hpp"

#include <gtest/gtest.h>

using namespace ecmis;

namespace {

// runs of one device at every step, straight with the slope of each side everywhere on a 2 x 2 table, 150 nm drawn
DeviceFit straight_device(double longer, double shorter)
{
    std::vector<Eigen::MatrixXd> changes;
    for (double step : device_steps())
        changes.push_back(Eigen::MatrixXd::Constant(2, 2, (step > 0 ? longer : shorter) * step * 1.5));
    return device_from_runs(device_steps(), changes, 150, false);
}

// one device X1 with a slope in ps/nm of each side everywhere
ArcFit flat_arc(double longer, double shorter)
{
    ArcFit arc{"A", "Y", false, "B=1", {10, 100}, {1, 5}, {}, {}, 150, {{"X1", 1}}};
    for (QuantityFit* quantity : {&arc.delay, &arc.transition}) {
        quantity->nominal = Eigen::MatrixXd::Constant(2, 2, 60);
        quantity->residual = Eigen::MatrixXd::Zero(2, 2);
        quantity->devices["X1"] = straight_device(longer, shorter);
    }
    return arc;
}

ArcFit flat_arc(double a)
{
    return flat_arc(a, a);
}

CheckRow row_of(const std::vector<CheckRow>& rows, const std::string& kind)
{
    for (const auto& row : rows)
        if (row.kind == kind)
            return row;
    throw Error("no row " + kind);
}

}

TEST(Unseen, BoundsByHand)
{
    EXPECT_DOUBLE_EQ(allowed_value(100), 5);
    EXPECT_DOUBLE_EQ(allowed_value(20), 2);
    EXPECT_DOUBLE_EQ(allowed_value(-100), 5);
    EXPECT_DOUBLE_EQ(allowed_change(5, 7.5), 0.5);
    EXPECT_NEAR(allowed_change(0.5, 7.5), 0.15, 1e-12);
}

TEST(Unseen, ValueJustInsideAndJustPastBothLimits)
{
    SweepSplit split{"X1_+4", {{"X1", 6}}, "X1"};
    // predicted change 2.4 ps; 100 ps simulated: 5 ps allowed
    auto arc = flat_arc(0.4);
    EXPECT_TRUE(row_of(judge_unseen(arc, false, split, 50, 3, 100 - 2.4 + 5, 100), "value").pass);
    EXPECT_FALSE(row_of(judge_unseen(arc, false, split, 50, 3, 100 - 2.4 + 5.01, 100), "value").pass);
    // 20 ps simulated: the 2 ps floor
    EXPECT_TRUE(row_of(judge_unseen(arc, false, split, 50, 3, 20 - 2.4 - 2, 20), "value").pass);
    EXPECT_FALSE(row_of(judge_unseen(arc, false, split, 50, 3, 20 - 2.4 - 2.01, 20), "value").pass);
}

TEST(Unseen, ChangeJustInsideAndJustPastBothLimits)
{
    SweepSplit split{"X1_+4", {{"X1", 6}}, "X1"};
    auto arc = flat_arc(0.4);
    // simulated change 2.2 ps against 2.4 predicted: 0.2 ps off, 0.22 allowed; 2.18: 0.218 allowed, 0.22 off
    EXPECT_TRUE(row_of(judge_unseen(arc, false, split, 50, 3, 60, 62.2), "change").pass);
    EXPECT_FALSE(row_of(judge_unseen(arc, false, split, 50, 3, 60, 62.17), "change").pass);
    // a small change: 0.02 ps/nm of the 6 nm move is 0.12 ps
    auto small = flat_arc(0.01);
    EXPECT_TRUE(row_of(judge_unseen(small, false, split, 50, 3, 60, 60.06 + 0.12), "change").pass);
    EXPECT_FALSE(row_of(judge_unseen(small, false, split, 50, 3, 60, 60.06 + 0.13), "change").pass);
}

TEST(Unseen, ZeroSensitivitiesFail)
{
    // a 60 ps arc whose delay moves 2.4 ps: within 5% of the value, so only the change row can catch it
    SweepSplit split{"X1_+4", {{"X1", 6}}, "X1"};
    auto rows = judge_unseen(flat_arc(0), false, split, 50, 3, 60, 62.4);
    EXPECT_TRUE(row_of(rows, "value").pass);
    EXPECT_FALSE(row_of(rows, "change").pass);
    EXPECT_TRUE(row_of(judge_unseen(flat_arc(0.4), false, split, 50, 3, 60, 62.4), "change").pass);
}

TEST(Unseen, EachMoveTakesItsOwnSide)
{
    // longer side 0.1 ps/nm, shorter side 0.5 ps/nm: a +6 nm move predicts 0.6 ps, a -6 nm move -3 ps
    auto arc = flat_arc(0.1, 0.5);
    EXPECT_TRUE(row_of(judge_unseen(arc, false, {"X1_+4", {{"X1", 6}}, "X1"}, 50, 3, 60, 60.6), "change").pass);
    EXPECT_TRUE(row_of(judge_unseen(arc, false, {"X1_-4", {{"X1", -6}}, "X1"}, 50, 3, 60, 57), "change").pass);
    // the sides swapped
    EXPECT_FALSE(row_of(judge_unseen(arc, false, {"X1_+4", {{"X1", 6}}, "X1"}, 50, 3, 60, 63), "change").pass);
    EXPECT_FALSE(row_of(judge_unseen(arc, false, {"X1_-4", {{"X1", -6}}, "X1"}, 50, 3, 60, 59.4), "change").pass);
}

TEST(Unseen, SplitsAndPoints)
{
    auto splits = unseen_splits({{"X1", 'p', "A", 1}, {"X2", 'n', "A", 2}}, 150);
    ASSERT_EQ(splits.size(), 1u + 6u + 8u);
    EXPECT_EQ(splits[5].name, "groups_+5_+1");
    EXPECT_NEAR(splits[5].moves.at("X1"), 7.5, 1e-12);
    EXPECT_NEAR(splits[5].moves.at("X2"), 1.5, 1e-12);
    std::vector<std::string> names = {"X1_+3", "X1_-3", "X1_+5", "X1_-5", "X2_+3", "X2_-3", "X2_+5", "X2_-5"};
    std::vector<double> moves = {4.5, -4.5, 7.5, -7.5, 4.5, -4.5, 7.5, -7.5};
    for (size_t k = 0; k < 8; ++k) {
        EXPECT_EQ(splits[7 + k].name, names[k]);
        EXPECT_EQ(splits[7 + k].block, names[k].substr(0, 2));
        ASSERT_EQ(splits[7 + k].moves.size(), 1u);
        EXPECT_NEAR(splits[7 + k].moves.at(names[k].substr(0, 2)), moves[k], 1e-12);
    }
    auto points = unseen_points({10, 20, 40, 80}, {1, 2, 4});
    ASSERT_EQ(points.size(), 4u);
    EXPECT_NEAR(points[0].first, 56, 1e-12);
    EXPECT_NEAR(points[0].second, 3.2, 1e-12);
    for (const auto& [slew, load] : points) {
        EXPECT_TRUE(slew != 10 && slew != 20 && slew != 40 && slew != 80);
        EXPECT_TRUE(load != 1 && load != 2 && load != 4);
    }
}

TEST(Differences, JustInsideAndJustPastBothLimits)
{
    auto arc = flat_arc(0.4);
    // central difference over +-1.5 nm: (61.2 - 60) / 3 = 0.4
    EXPECT_TRUE(judge_difference(arc, false, "X1", 50, 3, 61.32, 60, 1.5).pass);       // 0.44, 0.04 off, 0.044 allowed
    EXPECT_FALSE(judge_difference(arc, false, "X1", 50, 3, 61.34, 60, 1.5).pass);      // 0.4467
    auto small = flat_arc(0.05);
    EXPECT_TRUE(judge_difference(small, false, "X1", 50, 3, 60.2095, 60, 1.5).pass);   // 0.0698, 0.02 floor
    EXPECT_FALSE(judge_difference(small, false, "X1", 50, 3, 60.22, 60, 1.5).pass);    // 0.0733
    EXPECT_FALSE(judge_difference(arc, false, "X1", 50, 3, 58.8, 60, 1.5).pass);       // a swapped sign
    EXPECT_THROW(judge_difference(arc, false, "X2", 50, 3, 61, 60, 1.5), Error);
}

TEST(CornerDifferences, SlowestSlewAtBothEndsOfTheLoads)
{
    auto points = corner_points({10, 100, 400}, {1, 5, 9});
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0], std::make_pair(400.0, 1.0));
    EXPECT_EQ(points[1], std::make_pair(400.0, 9.0));
    EXPECT_THROW(corner_points({10, 100}, {1}), Error);
    EXPECT_THROW(corner_points({}, {1, 5}), Error);
}

TEST(CornerDifferences, ConvergedJustInsideAndJustPastATenthOfTheBound)
{
    // 0.4 ps/nm: bound 0.04, a tenth 0.004
    EXPECT_TRUE(converged(0.4039, 0.4));
    EXPECT_FALSE(converged(0.4041, 0.4));
    EXPECT_TRUE(converged(0.3961, 0.4));
    EXPECT_FALSE(converged(0.3959, 0.4));
    // 0.05 ps/nm: the 0.02 floor, a tenth 0.002
    EXPECT_TRUE(converged(0.0519, 0.05));
    EXPECT_FALSE(converged(0.0521, 0.05));
    EXPECT_TRUE(converged(0.05, 0.0519));
    EXPECT_FALSE(converged(0.05, 0.0521));
    // the bound is the finer difference's: 0.39602 allows 0.0039602, where 0.4 would allow 0.004
    EXPECT_FALSE(converged(0.4, 0.39602));
}

TEST(CornerDifferences, FirstConvergedHalvingIsTaken)
{
    EXPECT_EQ(converged_run({0.0615, 0.03, 0.0246, 0.0245}), 3u);
    EXPECT_EQ(converged_run({0.0246, 0.0245, 0.0615}), 1u);
    EXPECT_EQ(converged_run({0.0615, 0.0246, 0.0245, 0.0246}), 2u);
    EXPECT_EQ(converged_run({0.0615, 0.03}), 0u);
    EXPECT_EQ(converged_run({0.03}), 0u);
    EXPECT_EQ(converged_run({}), 0u);
}

TEST(CornerDifferences, CentralDifferenceByHand)
{
    // +0.06 and -0.03 ps over +-1.5 nm
    EXPECT_NEAR(central_difference(60.06, 59.97, 1.5), 0.03, 1e-12);
    EXPECT_NEAR(central_difference(59.97, 60.06, 1.5), -0.03, 1e-12);
}

TEST(CornerDifferences, HalvedStepAndId)
{
    Point point;
    point.id = "A_fall_corner0";
    point.max_step = 8e-12;
    point.stop = 4e-9;
    auto finer = halved(point, 2);
    EXPECT_EQ(finer.id, "A_fall_corner0_h2");
    EXPECT_DOUBLE_EQ(finer.max_step, 2e-12);
    EXPECT_DOUBLE_EQ(finer.stop, 4e-9);
    EXPECT_DOUBLE_EQ(halved(point, 0).max_step, 8e-12);
}

TEST(CornerDifferences, PublishedAgainstTheConvergedDifference)
{
    auto arc = flat_arc(0.4);
    auto row = judge_corner(arc, true, "X1", 100, 5, {0.6, 0.4401, 0.44}, {8, 4, 2}, 1.5);
    EXPECT_TRUE(row.pass);                                             // 0.04 off, 0.044 allowed
    EXPECT_DOUBLE_EQ(row.measured, 0.44);
    EXPECT_DOUBLE_EQ(row.extra.at("reference_step_ps"), 2);
    EXPECT_DOUBLE_EQ(row.extra.at("sweep_step_difference"), 0.6);
    EXPECT_EQ(row.kind, "corner");
    EXPECT_EQ(row.table, "fall_transition");

    EXPECT_FALSE(judge_corner(arc, true, "X1", 100, 5, {0.6, 0.4451, 0.445}, {8, 4, 2}, 1.5).pass);   // 0.045 off
    // the first settled pair, not the finest run
    auto first = judge_corner(arc, true, "X1", 100, 5, {0.6, 0.40, 0.4001, 0.5}, {8, 4, 2, 1}, 1.5);
    EXPECT_TRUE(first.pass);
    EXPECT_DOUBLE_EQ(first.measured, 0.4001);
    EXPECT_DOUBLE_EQ(first.extra.at("reference_step_ps"), 2);
    EXPECT_FALSE(judge_corner(arc, false, "X1", 100, 5, {0.4, -0.4, -0.4}, {8, 4, 2}, 1.5).pass);    // a swapped sign
}

TEST(CornerDifferences, NoConvergedHalvingFails)
{
    auto arc = flat_arc(0.4);
    auto row = judge_corner(arc, false, "X1", 100, 5, {0.6, 0.41, 0.4}, {8, 4, 2}, 1.5);
    EXPECT_FALSE(row.pass);                                            // 0.01 apart, a tenth is 0.004
    EXPECT_DOUBLE_EQ(row.measured, 0.4);
    EXPECT_DOUBLE_EQ(row.extra.at("converged"), 0);
    EXPECT_DOUBLE_EQ(row.allowed, 0);
}

TEST(CornerDifferences, GarbledLadderFails)
{
    auto arc = flat_arc(0.4);
    EXPECT_THROW(judge_corner(arc, false, "X1", 100, 5, {0.4}, {8}, 1.5), Error);
    EXPECT_THROW(judge_corner(arc, false, "X1", 100, 5, {0.4, 0.4}, {8}, 1.5), Error);
    EXPECT_THROW(judge_corner(arc, false, "X2", 100, 5, {0.4, 0.4}, {8, 4}, 1.5), Error);
    EXPECT_THROW(judge_corner(arc, false, "X1", 500, 5, {0.4, 0.4}, {8, 4}, 1.5), Error);
}
