#include "helpers.hpp"
#include "pairs.hpp"
#include "skew_tables.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <nlohmann/json.hpp>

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

namespace {

// nand2's fall with X0 (group 1) at 0.1 ps/nm, past the change floor, and X1 (group 2) at 0.01 ps/nm, within it
PairSweep nand2_sweep()
{
    PairSweep sweep{"sky130", "sky130_fd_sc_hd__nand2_1", "tt_025C", 150, 122, {{"X0", 'n', "A", 1}, {"X1", 'p', "B", 2}}, {}, {}, {}};
    sweep.splits = sweep_splits(sweep.devices, sweep.drawn_length);
    auto pairs = input_pairs({"A", "B"}, {{"Y", "!(A&B)"}});
    ecmis::testing::LinearRuns runs{[](long k, long l) { return 1 + double(2 * k + l); }, [](long k, long l) { return 2 + double(4 * k + 2 * l); },
                                    [](const std::string& device, long, long) { return device == "X0" ? 0.1 : 0.01; },
                                    [](const std::string& device, long, long l) { return device == "X0" ? 0.2 + 0.1 * double(l) : -0.01; }};
    PairTable table = ecmis::testing::linear_pair_table(sweep, pairs[0], {-1, 0, 1}, {1, 2}, runs);
    table.ends = {{true, 1, 100, "B", 1, 50, 49, 30, 30.5, true}};
    table.scale = {{1, 2}, {100, 120}, {100, 130}};
    table.rounds = {"round 1: centre rows past half the change bound: 1; added relative skews 0.5 and loads 1.5 fF",
                    "round 2: every centre within half the change bound"};
    table.nominal_skews = {-1, -0.5, 0, 1};
    table.nominal_loads = {1, 2};
    table.nominal_delay = Eigen::MatrixXd::Constant(4, 2, 7);
    table.nominal_transition = Eigen::MatrixXd::Constant(4, 2, 8);
    sweep.tables.push_back(table);
    sweep.left_out.push_back({"A,B-Y/rise", "positive end did not reach"});
    return sweep;
}

// the message of reading the sweep's file after an edit
std::string edited_error(const fs::path& folder, const std::string& file, const std::function<void(nlohmann::json&)>& edit)
{
    auto data = nlohmann::json::parse(pair_sweep_json(nand2_sweep()));
    edit(data);
    write_text(folder / file, data.dump(1));
    return error_of([&] { read_pair_sweep(folder / file); });
}

}

TEST(Pairs, SweepFileRoundTrip)
{
    auto folder = scratch_folder("pairs", "file");
    PairSweep sweep = nand2_sweep();
    write_text(folder / "good.json", pair_sweep_json(sweep));
    PairSweep read = read_pair_sweep(folder / "good.json");
    ASSERT_EQ(read.tables.size(), 1u);
    const PairTable& table = read.tables[0];
    EXPECT_EQ(table.pair.name(), "A,B-Y/fall");
    EXPECT_EQ(table.pair.causing_positive, "B");
    EXPECT_EQ(table.stepped, std::vector<std::string>{"X0"});
    EXPECT_EQ(table.rounds, sweep.tables[0].rounds);
    // X0 at +2%, 3 nm, at skew 1 and load 2: 2 + 4 x 2 + 2 + 0.3 x 3
    EXPECT_DOUBLE_EQ(table.transition.at("X0_+2")(2, 1), 12.9);
    EXPECT_FALSE(table.delay.count("X1_+2"));
    EXPECT_EQ(table.delay.size(), sweep.tables[0].delay.size());
    EXPECT_EQ(table.centre_delay.at("g1l_12"), sweep.tables[0].centre_delay.at("g1l_12"));
    EXPECT_EQ(table.centre_transition.size(), 3u);
    EXPECT_EQ(table.ends[0].doublings, 1);
    EXPECT_EQ(table.nominal_skews.size(), 4u);
    EXPECT_DOUBLE_EQ(table.nominal_transition(3, 1), 8);
    EXPECT_DOUBLE_EQ(table.scale.positive[1], 130);
    EXPECT_EQ(read.left_out.size(), 1u);
    EXPECT_EQ(read.splits.size(), sweep.splits.size());
}

TEST(Pairs, SweepFileRefusals)
{
    auto folder = scratch_folder("pairs", "refusals");
    auto refused = [&](const std::string& file, const std::string& part, const std::function<void(nlohmann::json&)>& edit) {
        std::string message = edited_error(folder, file, edit);
        EXPECT_NE(message.find(file), std::string::npos) << message;
        EXPECT_NE(message.find(part), std::string::npos) << message;
    };
    EXPECT_NE(error_of([&] { read_pair_sweep(folder / "missing.json"); }).find("missing.json"), std::string::npos);
    write_text(folder / "garbled.json", "{\"kit\": ");
    EXPECT_NE(error_of([&] { read_pair_sweep(folder / "garbled.json"); }).find("garbled.json"), std::string::npos);
    refused("causing.json", "causing input C", [](auto& data) { data["tables"][0]["pair"]["causing"]["positive"] = "C"; });

    // a stepped device without one of its runs, on either quantity
    refused("step.json", "X0_+4", [](auto& data) { data["tables"][0]["delay"].erase("X0_+4"); });
    refused("step_transition.json", "X0_-1", [](auto& data) { data["tables"][0]["transition"].erase("X0_-1"); });
    refused("outer.json", "X1_-6", [](auto& data) { data["tables"][0]["delay"].erase("X1_-6"); });
    refused("group.json", "group1_+6", [](auto& data) { data["tables"][0]["transition"].erase("group1_+6"); });
    // a run of a device that was not stepped, and a device past the floor that was not stepped
    refused("extra.json", "X1_+1", [](auto& data) { data["tables"][0]["delay"]["X1_+1"] = data["tables"][0]["delay"]["X1_+6"]; });
    refused("unstepped.json", "not stepped", [](auto& data) {
        auto& table = data["tables"][0];
        table["stepped"] = nlohmann::json::array();
        for (const char* split : {"X0_-4", "X0_-2", "X0_-1", "X0_+1", "X0_+2", "X0_+4"}) {
            table["delay"].erase(split);
            table["transition"].erase(split);
        }
    });
    refused("unknown.json", "X9", [](auto& data) { data["tables"][0]["stepped"].push_back("X9"); });
    refused("twice.json", "X0", [](auto& data) { data["tables"][0]["stepped"].push_back("X0"); });
    refused("no_stepped.json", "stepped", [](auto& data) { data["tables"][0].erase("stepped"); });

    // centre runs: each of the three, on the cells of the change axes
    refused("centre.json", "g1s_12", [](auto& data) { data["tables"][0]["centre_transition"].erase("g1s_12"); });
    refused("centre_size.json", "g1l_12", [](auto& data) { data["tables"][0]["centre_delay"]["g1l_12"].push_back({1.0}); });
    refused("centre_split.json", "centre run", [](auto& data) { data["tables"][0]["centre_delay"]["g1l_08"] = data["tables"][0]["centre_delay"]["g1l_12"]; });
    refused("no_rounds.json", "rounds", [](auto& data) { data["tables"][0].erase("rounds"); });

    // change axes past the nominal axes' ends
    refused("ends.json", "ends of the nominal axes", [](auto& data) { data["tables"][0]["nominal"]["relative_skews"] = {-0.9, -0.5, 0, 1}; });
    refused("load_end.json", "ends of the nominal axes", [](auto& data) { data["tables"][0]["nominal"]["loads_ff"] = {1, 1.99}; });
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
