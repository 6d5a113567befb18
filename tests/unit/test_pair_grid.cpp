#include "helpers.hpp"
#include "pair_grid.hpp"
#include "skew_tables.hpp"

#include <gtest/gtest.h>

using namespace ecmis;
using ecmis::testing::error_of;

namespace {

// the floor of a 9 nm move, 6% of 150 nm
constexpr double floor_ps = 0.18;

PairSweep three_devices()
{
    PairSweep sweep{"sky130", "test_cell", "tt_025C", 150, 120, {{"X1", 'p', "A1", 1}, {"X2", 'n', "B1", 2}, {"X3", 'n', "A2", 1}}, {}, {}, {}};
    sweep.splits = sweep_splits(sweep.devices, sweep.drawn_length);
    return sweep;
}

// delay and transition slopes, ps/nm, the same at every point
ecmis::testing::LinearRuns flat_runs(double x1, double x2, double x3)
{
    auto slope = [=](const std::string& device, long, long) { return device == "X1" ? x1 : device == "X2" ? x2 : x3; };
    return {[](long k, long l) { return 50 + 3 * double(k) + 7 * double(l * l); }, [](long k, long l) { return 20 + double(k) + 4 * double(l); },
            slope, slope};
}

// a21oi's falling pair on skews -2, -1, 0, 1, 2 and loads 1, 3, 9 fF
PairTable made_table(const PairSweep& sweep, const ecmis::testing::LinearRuns& runs)
{
    Pair pair{"A1", "B1", true, "Y", false, {{"A2", true}}, "B1", "A1"};
    return ecmis::testing::linear_pair_table(sweep, pair, {-2, -1, 0, 1, 2}, {1, 3, 9}, runs);
}

// g1l_12 moves X1 and X3 by +9 nm and X2 by -9 nm: 0.05 x 9 - 0.03 x 9 = 0.18 ps, so half the bound is its floor, 0.09 ps
PairTable centre_table(const PairSweep& sweep)
{
    return made_table(sweep, flat_runs(0.05, 0.03, 0));
}

void move_centre(PairTable& table, bool transition, const std::string& split, long skew, long load, double by)
{
    (transition ? table.centre_transition : table.centre_delay).at(split)(skew, load) += by;
}

}

TEST(PairGrid, TableSplitsHoldTheGroupsBothOuterStepsAndTheSteppedDevices)
{
    PairSweep sweep = three_devices();
    auto splits = table_splits(sweep.devices, sweep.drawn_length, {"X2"});
    // nominal, six group splits, four one-group runs, +-6% of three devices and four more steps of X2
    ASSERT_EQ(splits.size(), 11u + 6u + 6u);
    std::set<std::string> names;
    for (const auto& split : splits)
        names.insert(split.name);
    for (const char* name : {"nominal", "g1s_12", "group2_-6", "X1_-6", "X1_+6", "X3_+6", "X2_-1", "X2_+4", "X2_-6"})
        EXPECT_TRUE(names.count(name)) << name;
    for (const char* name : {"X1_+1", "X3_-4", "X1_+2"})
        EXPECT_FALSE(names.count(name)) << name;
    EXPECT_EQ(table_splits(sweep.devices, sweep.drawn_length, {}).size(), 17u);
}

TEST(PairGrid, DeviceJustPastTheFloorIsSteppedJustInsideIsNot)
{
    PairSweep sweep = three_devices();
    PairTable table = made_table(sweep, flat_runs(0.05, 0, 0));
    EXPECT_EQ(table.stepped, std::vector<std::string>{"X1"});

    // X2 just past at one point of the delay at -6%, X3 just inside at one point of the transition at +6%
    PairTable first = table;
    first.delay.at("X2_-6")(3, 1) += floor_ps + 1e-4;
    first.transition.at("X3_+6")(0, 2) -= floor_ps - 1e-4;
    EXPECT_EQ(past_floor_devices(sweep, first), (std::vector<std::string>{"X1", "X2"}));
    // the other way round, each on the other quantity and side
    PairTable second = table;
    second.transition.at("X2_+6")(4, 0) -= floor_ps - 1e-4;
    second.delay.at("X3_-6")(2, 2) += floor_ps + 1e-4;
    EXPECT_EQ(past_floor_devices(sweep, second), (std::vector<std::string>{"X1", "X3"}));

    // the table must step a device past the floor
    auto message = error_of([&] { check_pair_table(sweep, first); });
    EXPECT_NE(message.find("X2 moves the table past the change floor but was not stepped"), std::string::npos) << message;
    EXPECT_EQ(error_of([&] { check_pair_table(sweep, table); }), "");
    table.delay.erase("X3_+6");
    EXPECT_NE(error_of([&] { past_floor_devices(sweep, table); }).find("X3_+6"), std::string::npos);
}

TEST(PairGrid, UntouchedCentresKeepTheAxes)
{
    PairSweep sweep = three_devices();
    PairTable table = centre_table(sweep);
    EXPECT_FALSE(change_round(sweep, table, 1));
    EXPECT_EQ(table.skews, (std::vector<double>{-2, -1, 0, 1, 2}));
    EXPECT_EQ(table.loads, (std::vector<double>{1, 3, 9}));
    EXPECT_EQ(table.rounds, std::vector<std::string>{"round 1: every centre within half the change bound"});
    EXPECT_FALSE(table.delay.empty());
}

TEST(PairGrid, CentreJustPastHalfTheBoundSplitsThatCell)
{
    PairSweep sweep = three_devices();
    PairTable inside = centre_table(sweep);
    move_centre(inside, false, "g1l_12", 1, 0, 0.09 - 1e-4);
    EXPECT_FALSE(change_round(sweep, inside, 1));
    EXPECT_EQ(inside.skews.size(), 5u);

    PairTable past = centre_table(sweep);
    move_centre(past, false, "g1l_12", 1, 0, 0.09 + 1e-4);
    EXPECT_TRUE(change_round(sweep, past, 1));
    EXPECT_EQ(past.skews, (std::vector<double>{-2, -1, -0.5, 0, 1, 2}));
    EXPECT_EQ(past.loads, (std::vector<double>{1, 2, 3, 9}));
    ASSERT_EQ(past.rounds.size(), 1u);
    EXPECT_EQ(past.rounds[0], "round 1: centre rows past half the change bound: 1; added relative skews -0.5 and loads 2 fF");
    // the runs stand for the old axes
    EXPECT_TRUE(past.delay.empty() && past.centre_transition.empty());
}

TEST(PairGrid, TransitionCentreBelowInTheLastCellSplitsTheLastIntervals)
{
    // g1s_12 changes by -0.18 ps, and the miss lies below it
    PairSweep sweep = three_devices();
    PairTable inside = centre_table(sweep);
    move_centre(inside, true, "g1s_12", 3, 1, -(0.09 - 1e-4));
    EXPECT_FALSE(change_round(sweep, inside, 2));

    PairTable past = centre_table(sweep);
    move_centre(past, true, "g1s_12", 3, 1, -(0.09 + 1e-4));
    EXPECT_TRUE(change_round(sweep, past, 2));
    EXPECT_EQ(past.skews, (std::vector<double>{-2, -1, 0, 1, 1.5, 2}));
    EXPECT_EQ(past.loads, (std::vector<double>{1, 3, 6, 9}));
    EXPECT_EQ(past.rounds.back().rfind("round 2: centre rows past half the change bound: 1", 0), 0u) << past.rounds.back();
}

TEST(PairGrid, RoundPastTheCountKeepsTheAxes)
{
    PairSweep sweep = three_devices();
    PairTable table = centre_table(sweep);
    move_centre(table, false, "g1l_12", 1, 0, 0.5);
    move_centre(table, true, "g1s_12", 3, 1, -0.5);
    EXPECT_FALSE(change_round(sweep, table, change_rounds + 1));
    EXPECT_EQ(table.skews.size(), 5u);
    EXPECT_EQ(table.loads.size(), 3u);
    EXPECT_EQ(table.rounds.back(), "round 3: centre rows past half the change bound: 2, and the count of rounds is spent");
    // within the count, both cells split
    EXPECT_TRUE(change_round(sweep, table, change_rounds));
    EXPECT_EQ(table.skews, (std::vector<double>{-2, -1, -0.5, 0, 1, 1.5, 2}));
    EXPECT_EQ(table.loads, (std::vector<double>{1, 2, 3, 6, 9}));
}

TEST(PairGrid, MissingRunsFailTheRound)
{
    PairSweep sweep = three_devices();
    PairTable table = centre_table(sweep);
    table.centre_delay.erase("g1l_12");
    auto message = error_of([&] { change_round(sweep, table, 1); });
    EXPECT_NE(message.find("A1,B1-Y/fall@A2=1"), std::string::npos) << message;
    EXPECT_NE(message.find("g1l_12"), std::string::npos) << message;

    table = centre_table(sweep);
    table.centre_transition.at("nominal") = Eigen::MatrixXd::Zero(2, 4);
    EXPECT_NE(error_of([&] { change_round(sweep, table, 1); }), "");
    table = centre_table(sweep);
    table.transition.erase("X2_+1");
    EXPECT_NE(error_of([&] { change_round(sweep, table, 1); }).find("X2_+1"), std::string::npos);
    EXPECT_TRUE(table.rounds.empty());
}
