#include "helpers.hpp"
#include "pairs.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::scratch_folder;

namespace {

const Pair& find_pair(const std::vector<Pair>& pairs, const std::string& name)
{
    for (const auto& pair : pairs)
        if (pair.name() == name)
            return pair;
    throw Error("no pair " + name);
}

}

TEST(Pairs, Nand2RiseIsSeriesAndFallIsParallel)
{
    auto pairs = input_pairs({"A", "B"}, {{"Y", "!(A&B)"}});
    ASSERT_EQ(pairs.size(), 2u);
    const Pair& fall = find_pair(pairs, "A,B-Y/fall");
    EXPECT_TRUE(fall.input_rise);
    EXPECT_TRUE(fall.series());
    // the edge needs both inputs, so the later one causes it
    EXPECT_EQ(fall.causing(+100), "B");
    EXPECT_EQ(fall.causing(-100), "A");
    const Pair& rise = find_pair(pairs, "A,B-Y/rise");
    EXPECT_FALSE(rise.input_rise);
    EXPECT_FALSE(rise.series());
    // either input alone switches the output, so the earlier one causes it
    EXPECT_EQ(rise.causing(+100), "A");
    EXPECT_EQ(rise.causing(-100), "B");
    EXPECT_EQ(rise.causing(0), "A");
}

TEST(Pairs, A21oiHasSixPairsEachWithOneSideState)
{
    auto pairs = input_pairs({"A1", "A2", "B1"}, {{"Y", "!((A1&A2)|B1)"}});
    std::vector<std::string> names;
    for (const auto& pair : pairs)
        names.push_back(pair.name());
    EXPECT_EQ(names, (std::vector<std::string>{"A1,A2-Y/fall@B1=0", "A1,A2-Y/rise@B1=0", "A1,B1-Y/fall@A2=1", "A1,B1-Y/rise@A2=1",
                                               "A2,B1-Y/fall@A1=1", "A2,B1-Y/rise@A1=1"}));
    // (A1, B1) falling with A2 = 1 pulls up through the series B1 and A1 devices
    const Pair& series = find_pair(pairs, "A1,B1-Y/rise@A2=1");
    EXPECT_EQ(series.causing(+2000), "B1");
    EXPECT_EQ(series.causing(-2000), "A1");
    EXPECT_EQ(find_pair(pairs, "A1,B1-Y/fall@A2=1").causing(+2000), "A1");
}

TEST(Pairs, MuxDataInputsAreNoPair)
{
    auto pairs = input_pairs({"A0", "A1", "S"}, {{"X", "(A0&!S)|(A1&S)"}});
    for (const auto& pair : pairs)
        EXPECT_FALSE(pair.first == "A0" && pair.second == "A1") << pair.name();
    EXPECT_FALSE(pairs.empty());
}

TEST(Pairs, XorInputsMakeNoSingleEdge)
{
    EXPECT_TRUE(input_pairs({"A", "B"}, {{"X", "A^B"}}).empty());
}

TEST(Pairs, EndEventsTakeTheOtherInputAtItsLevelThen)
{
    auto pairs = input_pairs({"A", "B"}, {{"Y", "!(A&B)"}});
    // series fall: at the positive end A has risen long before B causes the edge
    Event series_end = end_event(find_pair(pairs, "A,B-Y/fall"), true);
    EXPECT_EQ(series_end.input, "B");
    EXPECT_TRUE(series_end.side.at("A"));
    Event series_start = end_event(find_pair(pairs, "A,B-Y/fall"), false);
    EXPECT_EQ(series_start.input, "A");
    EXPECT_TRUE(series_start.side.at("B"));
    // parallel rise: at the positive end A falls first while B is still high
    Event parallel_end = end_event(find_pair(pairs, "A,B-Y/rise"), true);
    EXPECT_EQ(parallel_end.input, "A");
    EXPECT_TRUE(parallel_end.side.at("B"));
    EXPECT_FALSE(parallel_end.input_rise);
}

TEST(Pairs, AxisStartsAtThreeScalesAndDoubles)
{
    auto skews = first_skews();
    ASSERT_GE(skews.size(), 9u);
    EXPECT_DOUBLE_EQ(skews.front(), -3);
    EXPECT_DOUBLE_EQ(skews.back(), 3);
    EXPECT_NE(std::find(skews.begin(), skews.end(), 0.0), skews.end());
    EXPECT_DOUBLE_EQ(doubled_end(-300), -600);
    EXPECT_DOUBLE_EQ(doubled_end(300), 600);
    EXPECT_NE(error_of([] { doubled_end(0); }), "");
}

TEST(Pairs, EndMatchJustInsideAndJustPastBothBounds)
{
    // 5% of 100 ps
    EXPECT_TRUE(end_matches(104.99, 100));
    EXPECT_FALSE(end_matches(105.01, 100));
    EXPECT_FALSE(end_matches(94.99, 100));
    // 2 ps below 40 ps
    EXPECT_TRUE(end_matches(21.99, 20));
    EXPECT_FALSE(end_matches(22.01, 20));
}

TEST(Pairs, PointSkewsTheSecondInputAndMeasuresFromTheCausingOne)
{
    CellJob job;
    job.cell = {"nand2", "nand2", {"A", "B"}, {{"Y", "!(A&B)"}}, false};
    job.corner.vdd = 1.8;
    auto pairs = input_pairs(job.cell.inputs, job.cell.functions);
    const Pair& fall = find_pair(pairs, "A,B-Y/fall");
    Point point = pair_point(job, fall, 100e-12, 200e-12, 1e-15, "p");
    // the thresholds are 20 and 80%, so a 100 ps slew is a 166.7 ps ramp from 50 ps
    EXPECT_EQ(point.sources.at("vin_a"), "0 0 5e-11 0 2.16666666667e-10 1.8");
    EXPECT_EQ(point.sources.at("vin_b"), "0 0 2.5e-10 0 4.16666666667e-10 1.8");
    ASSERT_FALSE(point.measures.empty());
    EXPECT_NE(point.measures[0].text.find("trig v(b) val=0.9 rise=1"), std::string::npos) << point.measures[0].text;
    Point early = pair_point(job, fall, 100e-12, -200e-12, 1e-15, "q");
    EXPECT_EQ(early.sources.at("vin_a"), "0 0 2.5e-10 0 4.16666666667e-10 1.8");
    EXPECT_NE(early.measures[0].text.find("trig v(a) val=0.9 rise=1"), std::string::npos);
}

TEST(Pairs, SweepFileRoundTripAndRefusals)
{
    auto folder = scratch_folder("pairs", "file");
    PairSweep sweep{"sky130", "sky130_fd_sc_hd__nand2_1", "tt_025C", 150, 122, {{"X0", 'n', "A", 1}}, {{"nominal", {}, "groups"}, {"X0_+6", {{"X0", 9}}, "X0"}}, {}, {}};
    auto pairs = input_pairs({"A", "B"}, {{"Y", "!(A&B)"}});
    PairTable table;
    table.pair = pairs[0];
    table.skews = {-1, 0, 1};
    table.loads = {1, 2};
    table.ends = {{true, 1, 100, "B", 1, 50, 49, 30, 30.5, true}};
    table.scale = {{1, 2}, {100, 120}, {100, 130}};
    Eigen::MatrixXd values(3, 2);
    values << 1, 2, 3, 4, 5, 6;
    for (const auto& split : sweep.splits) {
        table.delay[split.name] = values;
        table.transition[split.name] = values * 2;
    }
    table.nominal_skews = {-1, -0.5, 0, 1};
    table.nominal_loads = {1, 2};
    table.nominal_delay = Eigen::MatrixXd::Constant(4, 2, 7);
    table.nominal_transition = Eigen::MatrixXd::Constant(4, 2, 8);
    sweep.tables.push_back(table);
    sweep.left_out.push_back({"A,B-Y/rise", "positive end did not reach"});
    write_text(folder / "good.json", pair_sweep_json(sweep));
    PairSweep read = read_pair_sweep(folder / "good.json");
    ASSERT_EQ(read.tables.size(), 1u);
    EXPECT_EQ(read.tables[0].pair.name(), "A,B-Y/fall");
    EXPECT_EQ(read.tables[0].pair.causing_positive, "B");
    EXPECT_DOUBLE_EQ(read.tables[0].transition.at("X0_+6")(2, 1), 12);
    EXPECT_EQ(read.tables[0].ends[0].doublings, 1);
    EXPECT_EQ(read.tables[0].nominal_skews.size(), 4u);
    EXPECT_DOUBLE_EQ(read.tables[0].nominal_transition(3, 1), 8);
    EXPECT_DOUBLE_EQ(read.tables[0].scale.positive[1], 130);
    EXPECT_EQ(read.left_out.size(), 1u);

    EXPECT_NE(error_of([&] { read_pair_sweep(folder / "missing.json"); }).find("missing.json"), std::string::npos);
    write_text(folder / "garbled.json", "{\"kit\": ");
    EXPECT_NE(error_of([&] { read_pair_sweep(folder / "garbled.json"); }).find("garbled.json"), std::string::npos);
    std::string text = pair_sweep_json(sweep);
    std::string wrong = text;
    wrong.replace(wrong.find("\"positive\": \"B\""), 16, "\"positive\": \"C\"");
    write_text(folder / "causing.json", wrong);
    EXPECT_NE(error_of([&] { read_pair_sweep(folder / "causing.json"); }).find("causing input C"), std::string::npos);
}

TEST(Pairs, ScaleIsLinearInLoadPerHalfAndRefusesOffItsLoads)
{
    SkewScale scale{{1, 3, 7}, {100, 140, 300}, {100, 200, 260}};
    // off the grid in the first and the last interval, on both halves
    EXPECT_DOUBLE_EQ(scale.at(2, false), 120);
    EXPECT_DOUBLE_EQ(scale.at(2, true), 150);
    EXPECT_DOUBLE_EQ(scale.at(6, false), 260);
    EXPECT_DOUBLE_EQ(scale.at(6, true), 245);
    EXPECT_DOUBLE_EQ(scale.skew(-0.5, 6), -130);
    EXPECT_DOUBLE_EQ(scale.skew(0.5, 6), 122.5);
    EXPECT_DOUBLE_EQ(scale.relative(-130, 6), -0.5);
    EXPECT_DOUBLE_EQ(scale.relative(122.5, 6), 0.5);
    EXPECT_NE(error_of([&] { scale.at(0.5, true); }), "");
    EXPECT_NE(error_of([&] { scale.at(7.5, false); }), "");
}

TEST(Pairs, ScaleOfASeriesEdgeIsTheSlew)
{
    auto pairs = input_pairs({"A", "B"}, {{"Y", "!(A&B)"}});
    EXPECT_DOUBLE_EQ(scale_of(find_pair(pairs, "A,B-Y/fall"), 120, 400), 120);
    EXPECT_DOUBLE_EQ(scale_of(find_pair(pairs, "A,B-Y/rise"), 120, 400), 400);
    EXPECT_DOUBLE_EQ(scale_of(find_pair(pairs, "A,B-Y/rise"), 120, 80), 120);
}

TEST(Pairs, AxisGrowsOnlyAtTheMissingEndAndStopsAtTheCount)
{
    std::vector<double> skews = first_skews(), loads = {1, 10};
    std::map<std::pair<double, bool>, int> doublings;
    // the negative end misses at 10 fF only
    auto negative_misses = [](double load, bool positive) { return positive || load < 5; };
    EXPECT_TRUE(grow_axis(skews, loads, doublings, negative_misses));
    EXPECT_DOUBLE_EQ(skews.front(), -6);
    EXPECT_DOUBLE_EQ(skews.back(), 3);
    EXPECT_EQ((doublings[{10.0, false}]), 1);
    EXPECT_EQ((doublings[{1.0, false}]), 0);

    // an end that never matches stops after the count of doublings
    auto never = [](double, bool) { return false; };
    int rounds = 0;
    while (grow_axis(skews, loads, doublings, never))
        ++rounds;
    EXPECT_EQ(rounds, axis_doublings);
    EXPECT_EQ((doublings[{10.0, false}]), axis_doublings);
    EXPECT_DOUBLE_EQ(skews.back(), 3 * std::pow(2.0, axis_doublings));
    EXPECT_FALSE(grow_axis(skews, loads, doublings, never));
}

TEST(Pairs, GapOfAnEndThatNeverMatchedNamesItsFigures)
{
    AxisEnd end{false, 74.17, -23500, "A1", axis_doublings, 620.5, 600.25, 700, 702, false};
    std::string gap = end_gap(end);
    for (const char* part : {"negative end at 74.17 fF", "A1's single-input arc", "6 doublings", "-23500 ps", "620.5 against 600.25"})
        EXPECT_NE(gap.find(part), std::string::npos) << gap;
}

TEST(Pairs, ChosenPairsKeepTheCellsOrderAndRefuseAnUnknownName)
{
    auto pairs = input_pairs({"A1", "A2", "B1"}, {{"Y", "!((A1&A2)|B1)"}});
    EXPECT_EQ(chosen_pairs(pairs, {}).size(), pairs.size());
    auto chosen = chosen_pairs(pairs, {"A1,B1-Y/rise@A2=1", "A1,B1-Y/fall@A2=1"});
    ASSERT_EQ(chosen.size(), 2u);
    EXPECT_EQ(chosen[0].name(), "A1,B1-Y/fall@A2=1");
    EXPECT_EQ(chosen[1].name(), "A1,B1-Y/rise@A2=1");
    auto message = error_of([&] { chosen_pairs(pairs, {"A1,B1-Y/rise@A2=0"}); });
    EXPECT_NE(message.find("no pair A1,B1-Y/rise@A2=0"), std::string::npos) << message;
    EXPECT_NE(message.find("A2,B1-Y/fall@A1=1"), std::string::npos) << message;
}
