#include "helpers.hpp"
#include "sweeps.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>

using namespace ecmis;
using ecmis::testing::error_of;

namespace {

constexpr double drawn = 150;

std::vector<DeviceGroup> three_devices()
{
    return {{"X1", 'p', "A", 1}, {"X2", 'n', "A", 2}, {"X3", 'p', "B", 1}};
}

void expect_moves(const SweepSplit& split, const std::string& name, double x1, double x2, double x3)
{
    EXPECT_EQ(split.name, name);
    EXPECT_EQ(split.block, "groups");
    ASSERT_EQ(split.moves.size(), 3u) << name;
    EXPECT_NEAR(split.moves.at("X1"), x1, 1e-12) << name;
    EXPECT_NEAR(split.moves.at("X2"), x2, 1e-12) << name;
    EXPECT_NEAR(split.moves.at("X3"), x3, 1e-12) << name;
}

}

TEST(Sweeps, GroupSplitsOnTwoGroups)
{
    auto splits = group_splits(three_devices(), drawn);
    ASSERT_EQ(splits.size(), 11u);
    EXPECT_EQ(splits[0].name, "nominal");
    EXPECT_TRUE(splits[0].moves.empty());
    EXPECT_EQ(splits[0].block, "groups");
    expect_moves(splits[1], "g1l_04", 3, -3, 3);
    expect_moves(splits[2], "g1s_04", -3, 3, -3);
    expect_moves(splits[3], "g1l_08", 6, -6, 6);
    expect_moves(splits[4], "g1s_08", -6, 6, -6);
    expect_moves(splits[5], "g1l_12", 9, -9, 9);
    expect_moves(splits[6], "g1s_12", -9, 9, -9);
    expect_moves(splits[7], "group1_-6", -9, 0, -9);
    expect_moves(splits[8], "group1_+6", 9, 0, 9);
    expect_moves(splits[9], "group2_-6", 0, -9, 0);
    expect_moves(splits[10], "group2_+6", 0, 9, 0);
}

TEST(Sweeps, DeviceSplitsAtEightSteps)
{
    EXPECT_EQ(device_steps(), std::vector<double>({-6, -4, -2, -1, 1, 2, 4, 6}));
    auto splits = device_splits({"X2", 'n', "A", 2}, drawn);
    ASSERT_EQ(splits.size(), 8u);
    std::vector<std::string> names = {"X2_-6", "X2_-4", "X2_-2", "X2_-1", "X2_+1", "X2_+2", "X2_+4", "X2_+6"};
    std::vector<double> moves = {-9, -6, -3, -1.5, 1.5, 3, 6, 9};
    for (size_t k = 0; k < 8; ++k) {
        EXPECT_EQ(splits[k].name, names[k]);
        EXPECT_EQ(splits[k].block, "X2");
        ASSERT_EQ(splits[k].moves.size(), 1u);
        EXPECT_NEAR(splits[k].moves.at("X2"), moves[k], 1e-12);
    }
}

TEST(Sweeps, SweepSplitsAndSlews)
{
    auto splits = sweep_splits(three_devices(), drawn);
    ASSERT_EQ(splits.size(), 11u + 3u * 8u);
    EXPECT_EQ(splits[10].name, "group2_+6");
    EXPECT_EQ(splits[11].name, "X1_-6");
    EXPECT_EQ(splits[19].name, "X2_-6");
    EXPECT_EQ(splits[34].name, "X3_+6");
    EXPECT_NEAR(splits[34].moves.at("X3"), 9, 1e-12);
    auto slews = sensitivity_slews({1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13});
    EXPECT_EQ(slews.size(), 13u);
    EXPECT_EQ(sensitivity_slews({1, 2}).size(), 2u);
    EXPECT_THROW(sensitivity_slews({1}), Error);
}

namespace {

// five points, every run at the nominal; devices X1 and X2
Screening flat_screening()
{
    Screening screening;
    screening.points = {{10, 1}, {10, 9}, {400, 1}, {400, 9}, {100, 4}};
    for (auto* values : {&screening.delay, &screening.transition})
        for (const char* split : {"nominal", "X1_-6", "X1_+6", "X2_-6", "X2_+6"})
            (*values)[split] = {50, 51, 52, 53, 54};
    return screening;
}

}

TEST(Sweeps, ChangeFloor)
{
    EXPECT_DOUBLE_EQ(change_floor(9), 0.18);
    EXPECT_DOUBLE_EQ(change_floor(-9), 0.18);
    EXPECT_DOUBLE_EQ(change_floor(0), 0);
}

TEST(Sweeps, PastFloorJustPastAndJustInside)
{
    EXPECT_FALSE(past_floor(flat_screening(), "X1", drawn));
    // 0.02 ps/nm of 9 nm is 0.18 ps
    for (bool transition : {false, true})
        for (const char* split : {"X1_-6", "X1_+6"})
            for (double sign : {1.0, -1.0})
                for (size_t point : {0, 4}) {
                    for (double change : {0.1801, 0.1799}) {
                        Screening screening = flat_screening();
                        auto& values = transition ? screening.transition : screening.delay;
                        values[split][point] += sign * change;
                        EXPECT_EQ(past_floor(screening, "X1", drawn), change > 0.18)
                            << split << (transition ? " transition " : " delay ") << sign * change << " at point " << point;
                        EXPECT_FALSE(past_floor(screening, "X2", drawn));
                    }
                }
    // 6% of 100 nm: a floor of 0.12 ps
    Screening screening = flat_screening();
    screening.delay["X1_+6"][2] += 0.1201;
    EXPECT_TRUE(past_floor(screening, "X1", 100));
    screening.delay["X1_+6"][2] -= 0.0002;
    EXPECT_FALSE(past_floor(screening, "X1", 100));
}

TEST(Sweeps, PastFloorRefusesAMissingRunOrPoint)
{
    for (const char* split : {"X1_-6", "X1_+6", "nominal"})
        for (bool transition : {false, true}) {
            Screening screening = flat_screening();
            (transition ? screening.transition : screening.delay).erase(split);
            EXPECT_NE(error_of([&] { past_floor(screening, "X1", drawn); }), "") << split << transition;
            screening = flat_screening();
            (transition ? screening.transition : screening.delay)[split].pop_back();
            EXPECT_NE(error_of([&] { past_floor(screening, "X1", drawn); }), "") << split << transition;
        }
    EXPECT_NE(error_of([&] { past_floor(flat_screening(), "X3", drawn); }).find("X3_-6"), std::string::npos);
}

TEST(Sweeps, PastFloorRefusesAMissingRunAfterAPointPastTheFloor)
{
    Screening screening = flat_screening();
    screening.delay["X1_-6"][0] += 0.5;
    screening.transition.erase("X1_+6");
    EXPECT_NE(error_of([&] { past_floor(screening, "X1", drawn); }), "");
}

TEST(Sweeps, ScreeningPointsOnAThreeByFourGrid)
{
    std::vector<std::pair<size_t, size_t>> expected = {{0, 0}, {0, 3}, {2, 0}, {2, 3}, {1, 1}};
    EXPECT_EQ(screening_points(3, 4), expected);
    expected = {{0, 0}, {0, 2}, {3, 0}, {3, 2}, {1, 1}};
    EXPECT_EQ(screening_points(4, 3), expected);
    // the middle point of a two-point axis is a corner, so it is not taken twice
    EXPECT_EQ(screening_points(2, 2).size(), 4u);
    EXPECT_THROW(screening_points(1, 4), Error);
    EXPECT_THROW(screening_points(3, 1), Error);
}

TEST(Sweeps, ChosenEventsInTheOrderNamed)
{
    std::vector<Event> events = {{"A1", true, "Y", false, {{"A2", true}}}, {"A2", false, "Y", true, {{"A1", true}}},
                                 {"A1", false, "Y", true, {{"A2", true}}}};
    auto chosen = chosen_events(events, {"A2-Y/rise", "A1-Y/fall"});
    ASSERT_EQ(chosen.size(), 2u);
    EXPECT_EQ(arc_name(chosen[0]), "A2-Y/rise");
    EXPECT_EQ(arc_name(chosen[1]), "A1-Y/fall");
    chosen = chosen_events(events, {"A1-Y/fall", "A2-Y/rise"});
    EXPECT_EQ(arc_name(chosen[0]), "A1-Y/fall");
    EXPECT_EQ(arc_name(chosen[1]), "A2-Y/rise");
    EXPECT_EQ(chosen_events(events, {}).size(), 3u);
    EXPECT_NE(error_of([&] { chosen_events(events, {"A1-Y/fall", "B1-Y/rise"}); }).find("B1-Y/rise"), std::string::npos);
    EXPECT_THROW(chosen_events(events, {"A1-Y/fell"}), Error);
}

namespace {

// slews 10, 100, 400 ps and loads 1, 9 fF; X1 and X2 stepped, X3 screened out
Sweep synthetic_sweep()
{
    Sweep sweep{"sky130", "test_cell", "tt_025C", drawn, three_devices(), {}, {}};
    sweep.splits = sweep_splits(sweep.devices, drawn);
    ArcSweep arc;
    arc.input = "A";
    arc.output = "Y";
    arc.output_rise = false;
    arc.side = "B=1";
    arc.slews = {10, 100, 400};
    arc.loads = {1, 9};
    arc.stepped = {"X1", "X2"};
    arc.rounds = {"round 1: every centre within half the change bound"};
    for (size_t k = 0; k < sweep.splits.size(); ++k) {
        const auto& split = sweep.splits[k];
        if (split.block == "X3")
            continue;
        Eigen::MatrixXd table(3, 2);
        table << 20, 35, 41, 62, 90, 133;
        arc.delay[split.name] = table.array() + 0.01 * double(k);
        arc.transition[split.name] = table.array() * 0.5 + 0.003 * double(k);
    }
    for (const char* split : {"nominal", "g1l_12", "g1s_12"}) {
        Eigen::MatrixXd centres(2, 1);
        centres << 40.5, 80.25;
        arc.centre_delay[split] = centres.array() + double(split[0] == 'g');
        arc.centre_transition[split] = centres.array() * 0.5;
    }
    for (const auto& [s, l] : screening_points(3, 2))
        arc.screening.points.push_back({arc.slews[s], arc.loads[l]});
    for (const char* split : {"nominal", "X1_-6", "X1_+6", "X2_-6", "X2_+6", "X3_-6", "X3_+6"}) {
        arc.screening.delay[split] = {20.5, 35.25, 90.125, 133, 41};
        arc.screening.transition[split] = {10, 17.5, 45, 66.5, 20.5};
    }
    sweep.arcs.push_back(arc);
    return sweep;
}

std::string read_error(const fs::path& folder, const std::string& name, const std::string& text)
{
    write_text(folder / name, text);
    return error_of([&] { read_sweep(folder / name); });
}

}

TEST(Sweeps, FileRoundTrip)
{
    auto folder = ecmis::testing::scratch_folder("sweeps", "round_trip");
    Sweep sweep = synthetic_sweep();
    write_text(folder / "good.json", sweep_json(sweep));
    Sweep read = read_sweep(folder / "good.json");
    EXPECT_EQ(read.kit, sweep.kit);
    EXPECT_EQ(read.cell, sweep.cell);
    EXPECT_EQ(read.corner, sweep.corner);
    EXPECT_EQ(read.drawn_length, drawn);
    ASSERT_EQ(read.devices.size(), 3u);
    EXPECT_EQ(read.devices[1].device, "X2");
    EXPECT_EQ(read.devices[1].type, 'n');
    EXPECT_EQ(read.devices[2].gate, "B");
    EXPECT_EQ(read.devices[1].group, 2);
    ASSERT_EQ(read.splits.size(), sweep.splits.size());
    for (size_t k = 0; k < read.splits.size(); ++k) {
        EXPECT_EQ(read.splits[k].name, sweep.splits[k].name);
        EXPECT_EQ(read.splits[k].moves, sweep.splits[k].moves);
        EXPECT_EQ(read.splits[k].block, sweep.splits[k].block);
    }

    ASSERT_EQ(read.arcs.size(), 1u);
    const ArcSweep& made = sweep.arcs[0];
    const ArcSweep& back = read.arcs[0];
    EXPECT_EQ(back.name(), "A-Y/fall");
    EXPECT_EQ(back.side, "B=1");
    EXPECT_EQ(back.slews, made.slews);
    EXPECT_EQ(back.loads, made.loads);
    EXPECT_EQ(back.stepped, made.stepped);
    EXPECT_EQ(back.rounds, made.rounds);
    EXPECT_EQ(back.delay.size(), made.delay.size());
    for (const auto& [split, table] : made.delay) {
        EXPECT_EQ(back.delay.at(split), table) << split;
        EXPECT_EQ(back.transition.at(split), made.transition.at(split)) << split;
    }
    EXPECT_EQ(back.delay.count("X3_+6"), 0u);
    EXPECT_EQ(back.centre_delay.at("g1s_12"), made.centre_delay.at("g1s_12"));
    EXPECT_EQ(back.centre_transition.at("nominal"), made.centre_transition.at("nominal"));
    EXPECT_EQ(back.screening.points, made.screening.points);
    EXPECT_EQ(back.screening.delay, made.screening.delay);
    EXPECT_EQ(back.screening.transition, made.screening.transition);
}

TEST(Sweeps, ReadSweepRefusesBadFiles)
{
    auto folder = ecmis::testing::scratch_folder("sweeps", "bad_files");
    auto good = nlohmann::json::parse(sweep_json(synthetic_sweep()));

    EXPECT_NE(error_of([&] { read_sweep(folder / "absent.json"); }).find("absent.json"), std::string::npos);
    std::string text = good.dump(1);
    EXPECT_NE(read_error(folder, "garbled.json", text.substr(0, text.size() / 2)).find("garbled.json"), std::string::npos);

    // a missing run of a stepped device
    auto data = good;
    data["arcs"][0]["delay"].erase("X2_-2");
    EXPECT_NE(read_error(folder, "device_run.json", data.dump(1)).find("X2_-2"), std::string::npos);
    data = good;
    data["arcs"][0]["transition"].erase("X1_+6");
    EXPECT_NE(read_error(folder, "device_transition.json", data.dump(1)).find("X1_+6"), std::string::npos);
    data = good;
    data["arcs"][0]["delay"].erase("group2_-6");
    EXPECT_NE(read_error(folder, "group_run.json", data.dump(1)).find("group2_-6"), std::string::npos);

    // a device past the change floor at a screening point that is not stepped; a stepped device under it is accepted
    data = good;
    data["arcs"][0]["screening"]["delay"]["X3_+6"][0] = 20.5 + 0.181;
    EXPECT_NE(read_error(folder, "not_stepped.json", data.dump(1)).find("X3 passes the change floor"), std::string::npos);
    data["arcs"][0]["screening"]["delay"]["X3_+6"][0] = 20.5 + 0.179;
    EXPECT_EQ(read_error(folder, "under_floor.json", data.dump(1)), "");

    // a string, a null and a NaN where a number stands
    data = good;
    data["arcs"][0]["delay"]["g1l_08"][1][0] = "41.08";
    EXPECT_NE(read_error(folder, "string.json", data.dump(1)).find("string.json"), std::string::npos);
    data = good;
    data["arcs"][0]["transition"]["nominal"][2][1] = nullptr;
    EXPECT_NE(read_error(folder, "null.json", data.dump(1)).find("null.json"), std::string::npos);
    data = good;
    data["arcs"][0]["delay"]["X1_-1"][0][1] = 123456.789;
    EXPECT_NE(read_error(folder, "nan.json", replace_all(data.dump(1), "123456.789", "NaN")).find("nan.json"), std::string::npos);
    data = good;
    data["arcs"][0]["screening"]["delay"]["X3_+6"][2] = "90.125";
    EXPECT_NE(read_error(folder, "screening.json", data.dump(1)).find("screening.json"), std::string::npos);
    data = good;
    data["arcs"][0]["screening"]["transition"]["X1_-6"][4] = 123456.789;
    EXPECT_NE(read_error(folder, "screening_nan.json", replace_all(data.dump(1), "123456.789", "NaN")).find("screening_nan.json"),
              std::string::npos);

    // a missing or misshapen centre table
    data = good;
    data["arcs"][0]["centre_delay"].erase("g1s_12");
    EXPECT_NE(read_error(folder, "centre.json", data.dump(1)).find("g1s_12"), std::string::npos);
    data = good;
    data["arcs"][0]["centre_transition"].erase("nominal");
    EXPECT_NE(read_error(folder, "centre_nominal.json", data.dump(1)).find("nominal"), std::string::npos);
    data = good;
    data["arcs"][0]["centre_delay"]["g1l_12"][0].push_back(41);
    EXPECT_NE(read_error(folder, "centre_size.json", data.dump(1)).find("centre_size.json"), std::string::npos);

    // a screening run without every point
    data = good;
    data["arcs"][0]["screening"]["delay"]["X2_+6"].erase(4);
    EXPECT_NE(read_error(folder, "points.json", data.dump(1)).find("X2_+6"), std::string::npos);
}

TEST(Sweeps, ReadSweepRefusesAScreenedDeviceWithoutItsScreeningRun)
{
    auto folder = ecmis::testing::scratch_folder("sweeps", "screened");
    auto data = nlohmann::json::parse(sweep_json(synthetic_sweep()));
    data["arcs"][0]["screening"]["delay"].erase("X3_-6");
    data["arcs"][0]["screening"]["transition"].erase("X3_-6");
    EXPECT_NE(read_error(folder, "screened.json", data.dump(1)).find("X3_-6"), std::string::npos);
}

namespace {

nlohmann::json event_json(const std::string& side, const std::vector<std::vector<double>>& delay)
{
    return {{"input", "B1"}, {"input_rise", true}, {"output", "Y"}, {"output_rise", false}, {"side", side}, {"delay", delay}};
}

}

TEST(Sweeps, WrittenSideStateInBothOrders)
{
    // the slower state wins three of four points, whichever comes first
    auto slow = event_json("A1=0 A2=1", {{10, 20}, {30, 5}});
    auto fast = event_json("A1=1 A2=0", {{9, 19}, {29, 6}});
    for (bool slow_first : {true, false}) {
        nlohmann::json nominal = {{"events", slow_first ? nlohmann::json::array({slow, fast}) : nlohmann::json::array({fast, slow})}};
        auto events = written_events(nominal);
        ASSERT_EQ(events.size(), 1u);
        EXPECT_EQ(events[0].side_text(), "A1=0 A2=1");
        EXPECT_EQ(arc_name(events[0]), "B1-Y/fall");
    }
    // a tie of two points each goes to the first
    auto even = event_json("A1=1 A2=0", {{11, 19}, {31, 4}});
    nlohmann::json nominal = {{"events", nlohmann::json::array({even, slow})}};
    EXPECT_EQ(written_events(nominal)[0].side_text(), "A1=1 A2=0");
    auto missing = event_json("A1=0 A2=0", {{1, 1}, {1, 1}});
    missing["delay"][0][0] = nullptr;
    nominal = {{"events", nlohmann::json::array({slow, missing})}};
    EXPECT_THROW(written_events(nominal), Error);
}

namespace {

// one written state on a 2 x 3 grid whose points all differ, in seconds and farads
nlohmann::json edge_nominal()
{
    nlohmann::json state = {{"id", "Ar_Yf_B1"}, {"input", "A"}, {"input_rise", true}, {"output", "Y"}, {"output_rise", false},
                            {"side", "B=1"},
                            {"delay", {{10e-12, 20e-12, 40e-12}, {30e-12, 50e-12, 90e-12}}},
                            {"transition", {{5e-12, 8e-12, 30e-12}, {7e-12, 9e-12, 60e-12}}}};
    return {{"slews", {10e-12, 100e-12}}, {"loads", {1e-15, 4e-15, 9e-15}}, {"events", {state}}};
}

Event edge_event()
{
    return {"A", true, "Y", false, {{"B", true}}};
}

// 20-80% slew thresholds, no derate
Thresholds ramp_thresholds()
{
    Thresholds thresholds;
    thresholds.lower_rise = 0.2;
    thresholds.upper_rise = 0.8;
    thresholds.derate = 1;
    return thresholds;
}

}

TEST(Sweeps, NominalEdgeTakesTheLargestCorner)
{
    auto nominal = edge_nominal();
    // first load interval: corners 15, 28, 37, 59 ps
    EXPECT_NEAR(nominal_edge(nominal, edge_event(), 50e-12, 2e-15), 59e-12, 1e-18);
    // last interval of both axes: corners 28, 70, 59, 150 ps
    EXPECT_NEAR(nominal_edge(nominal, edge_event(), 99e-12, 8.9e-15), 150e-12, 1e-18);
    EXPECT_NEAR(nominal_edge(nominal, edge_event(), 100e-12, 9e-15), 150e-12, 1e-18);
    EXPECT_THROW(nominal_edge(nominal, edge_event(), 101e-12, 2e-15), Error);
    EXPECT_THROW(nominal_edge(nominal, edge_event(), 50e-12, 0.5e-15), Error);
    Event other{"A", true, "Y", false, {{"B", false}}};
    EXPECT_THROW(nominal_edge(nominal, other, 50e-12, 2e-15), Error);
    nominal["events"][0]["transition"][1][1] = nullptr;
    EXPECT_THROW(nominal_edge(nominal, edge_event(), 50e-12, 2e-15), Error);
}

TEST(Sweeps, SensitivityWindowTakesTwiceThePairSteps)
{
    Thresholds thresholds = ramp_thresholds();
    Point point;
    point.stop = 30e-9;
    // the 4.1 ns window of the edge window test at 1000 steps, a 1 ns transition far slower than 50 steps of it
    sensitivity_window(point, thresholds, edge_event(), 600e-12, 1e-9, 1e-9);
    EXPECT_NEAR(point.stop, 4.1e-9, 1e-18);
    EXPECT_NEAR(point.max_step, 4.1e-12, 1e-20);
    Point pair_point = point;
    pair_point.stop = 30e-9;
    edge_window(pair_point, thresholds, edge_event(), 600e-12, 1e-9);
    EXPECT_NEAR(pair_point.max_step, 8.2e-12, 1e-20);
}

TEST(Sweeps, SensitivityStepFollowsAFastTransition)
{
    Thresholds thresholds = ramp_thresholds();
    auto step_at = [&](double transition) {
        Point point;
        point.stop = 30e-9;
        sensitivity_window(point, thresholds, edge_event(), 600e-12, 1e-9, transition);
        EXPECT_NEAR(point.stop, 4.1e-9, 1e-18);
        return point.max_step;
    };
    // a 100 ps transition: 2 ps, finer than the window's 4.1 ps
    EXPECT_NEAR(step_at(100e-12), 2e-12, 1e-20);
    // either side of the window's step
    EXPECT_NEAR(step_at(206e-12), 4.1e-12, 1e-20);
    EXPECT_NEAR(step_at(204e-12), 4.08e-12, 1e-20);
}

TEST(Sweeps, NominalTransitionTakesTheLeastCorner)
{
    auto nominal = edge_nominal();
    // first interval of both axes: corners 5, 8, 7, 9 ps
    EXPECT_NEAR(nominal_transition(nominal, edge_event(), 50e-12, 2e-15), 5e-12, 1e-18);
    // last load interval, off the grid on both axes: corners 8, 30, 9, 60 ps
    EXPECT_NEAR(nominal_transition(nominal, edge_event(), 99e-12, 8.9e-15), 8e-12, 1e-18);
    // the least corner in the other order
    nominal["events"][0]["transition"][0][1] = 70e-12;
    EXPECT_NEAR(nominal_transition(nominal, edge_event(), 99e-12, 8.9e-15), 9e-12, 1e-18);
    EXPECT_THROW(nominal_transition(nominal, edge_event(), 101e-12, 2e-15), Error);
    nominal["events"][0]["transition"][0][0] = 0.0;
    EXPECT_THROW(nominal_transition(nominal, edge_event(), 50e-12, 2e-15), Error);
    nominal["events"][0]["transition"][0][0] = nullptr;
    EXPECT_THROW(nominal_transition(nominal, edge_event(), 50e-12, 2e-15), Error);
}

TEST(Sweeps, EdgeWindowNeverPassesTheCharacterisation)
{
    Thresholds thresholds = ramp_thresholds();
    Point point;
    point.stop = 30e-9;
    // 600 ps slew over 20-80% is a 1 ns ramp from 50 ps; three 1 ns edges and 50 ps after it, 500 steps
    edge_window(point, thresholds, edge_event(), 600e-12, 1e-9);
    EXPECT_NEAR(point.stop, 4.1e-9, 1e-18);
    EXPECT_NEAR(point.max_step, 8.2e-12, 1e-20);
    Point short_point;
    short_point.stop = 2e-9;
    edge_window(short_point, thresholds, edge_event(), 600e-12, 1e-9);
    EXPECT_NEAR(short_point.stop, 2e-9, 1e-18);
    EXPECT_NEAR(short_point.max_step, 4e-12, 1e-20);
}
