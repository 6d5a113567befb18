#include "differences.hpp"
#include "helpers.hpp"
#include "unseen.hpp"

#include <gtest/gtest.h>

using namespace ecmis;

namespace {

// one device X1 with a = 0.4 ps/nm and b = 0 everywhere, on a 2 x 2 table
ArcFit flat_arc(double a)
{
    ArcFit arc{"A", "Y", false, "B=1", {10, 100}, {1, 5}, {}, {}};
    for (QuantityFit* quantity : {&arc.delay, &arc.transition}) {
        quantity->nominal = Eigen::MatrixXd::Constant(2, 2, 60);
        quantity->residual = Eigen::MatrixXd::Zero(2, 2);
        quantity->devices["X1"] = symmetric_device(Eigen::MatrixXd::Constant(2, 2, a), Eigen::MatrixXd::Zero(2, 2));
    }
    return arc;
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
    auto arc = flat_arc(0);
    auto& device = arc.delay.devices["X1"];
    device.longer.a.setConstant(0.1);
    device.shorter.a.setConstant(0.5);
    EXPECT_TRUE(row_of(judge_unseen(arc, false, {"X1_+4", {{"X1", 6}}, "X1"}, 50, 3, 60, 60.6), "change").pass);
    EXPECT_TRUE(row_of(judge_unseen(arc, false, {"X1_-4", {{"X1", -6}}, "X1"}, 50, 3, 60, 57), "change").pass);
    // the sides swapped
    EXPECT_FALSE(row_of(judge_unseen(arc, false, {"X1_+4", {{"X1", 6}}, "X1"}, 50, 3, 60, 63), "change").pass);
    EXPECT_FALSE(row_of(judge_unseen(arc, false, {"X1_-4", {{"X1", -6}}, "X1"}, 50, 3, 60, 59.4), "change").pass);
}

TEST(Unseen, SplitsAndPoints)
{
    auto splits = unseen_splits({{"X1", 'p', "A", 1}, {"X2", 'n', "A", 2}}, 150);
    ASSERT_EQ(splits.size(), 1u + 6u + 4u);
    EXPECT_EQ(splits[5].name, "groups_+5_+1");
    EXPECT_NEAR(splits[5].moves.at("X1"), 7.5, 1e-12);
    EXPECT_NEAR(splits[5].moves.at("X2"), 1.5, 1e-12);
    EXPECT_EQ(splits[10].name, "X2_-4");
    EXPECT_NEAR(splits[10].moves.at("X2"), -6, 1e-12);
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
