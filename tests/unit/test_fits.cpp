#include "fits.hpp"
#include "helpers.hpp"
#include "interpolation.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace ecmis;

namespace {

// every corner differs, and the last interval of each axis is wider than the first
Eigen::MatrixXd corner_table()
{
    Eigen::MatrixXd values(3, 3);
    values << 1, 3, 8,
              2, 7, 11,
              4, 9, 20;
    return values;
}

// two devices with a known a and b at every point; X1: a = 0.1 (s + 1) + 0.01 l, b = -0.002 on both sides;
// X2: a = -0.05 (l + 1) and b = -0.002 where longer, a three times as large and b = +0.004 where shorter
Sweep synthetic_sweep()
{
    Sweep sweep{"sky130", "test_cell", "tt_025C", 150, {{"X1", 'p', "A", 1}, {"X2", 'n', "A", 2}}, {10, 100, 400}, {1, 4}, {}, {}};
    sweep.splits = sweep_splits(sweep.devices, sweep.drawn_length);
    ArcSweep arc{"A", "Y", true, "", {}, {}};
    for (const auto& split : sweep.splits) {
        Eigen::MatrixXd delay(3, 2), transition(3, 2);
        for (long s = 0; s < 3; ++s)
            for (long l = 0; l < 2; ++l) {
                double a1 = 0.1 * (s + 1) + 0.01 * l, a2 = -0.05 * (l + 1);
                double m1 = split.moves.count("X1") ? split.moves.at("X1") : 0, m2 = split.moves.count("X2") ? split.moves.at("X2") : 0;
                double x2 = m2 >= 0 ? a2 * m2 - 0.002 * m2 * m2 : 3 * a2 * m2 + 0.004 * m2 * m2;
                delay(s, l) = 50 + 10 * s + 5 * l + a1 * m1 - 0.002 * m1 * m1 + x2;
                transition(s, l) = 30 + 2 * a1 * m1 + a2 * m2;
            }
        arc.delay[split.name] = delay;
        arc.transition[split.name] = transition;
    }
    sweep.arcs.push_back(arc);
    return sweep;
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

TEST(Fits, RecoversKnownSensitivities)
{
    Fit fit = fit_sweep(synthetic_sweep());
    ASSERT_EQ(fit.arcs.size(), 1u);
    const auto& arc = fit.arcs[0];
    for (long s = 0; s < 3; ++s)
        for (long l = 0; l < 2; ++l) {
            const auto& x1 = arc.delay.devices.at("X1");
            const auto& x2 = arc.delay.devices.at("X2");
            double a2 = -0.05 * (l + 1);
            EXPECT_NEAR(x1.longer.a(s, l), 0.1 * (s + 1) + 0.01 * l, 1e-9);
            EXPECT_NEAR(x1.shorter.a(s, l), 0.1 * (s + 1) + 0.01 * l, 1e-9);
            EXPECT_NEAR(x1.longer.b(s, l), -0.002, 1e-9);
            EXPECT_NEAR(x1.sensitivity(s, l), 0.1 * (s + 1) + 0.01 * l, 1e-9);
            EXPECT_NEAR(x2.longer.a(s, l), a2, 1e-9);
            EXPECT_NEAR(x2.shorter.a(s, l), 3 * a2, 1e-9);
            EXPECT_NEAR(x2.longer.b(s, l), -0.002, 1e-9);
            EXPECT_NEAR(x2.shorter.b(s, l), 0.004, 1e-9);
            // central difference at +-1.5 nm by hand: (a2 1.5 - 0.002 2.25 - (-3 a2 1.5 + 0.004 2.25)) / 3
            EXPECT_NEAR(x2.sensitivity(s, l), (a2 * 1.5 - 0.0045 + 3 * a2 * 1.5 - 0.009) / 3, 1e-9);
            EXPECT_NEAR(arc.transition.devices.at("X1").longer.a(s, l), 2 * (0.1 * (s + 1) + 0.01 * l), 1e-9);
            EXPECT_NEAR(arc.transition.devices.at("X2").shorter.b(s, l), 0, 1e-9);
            EXPECT_LT(arc.delay.residual(s, l), 1e-9);
        }
}

TEST(Fits, PredictedChangeByHand)
{
    Fit fit = fit_sweep(synthetic_sweep());
    const auto& arc = fit.arcs[0];
    // slew 250 ps is half way from 100 to 400, load 2.5 fF half way from 1 to 4
    // a1 = 0.1 * 2.5 + 0.005 = 0.255, b1 = -0.002; X2 moves shorter: a = 3 * -0.075, b = +0.004; moves +6 and -3 nm
    double expected = 0.255 * 6 - 0.002 * 36 + (-0.225) * (-3) + 0.004 * 9;
    EXPECT_NEAR(predicted_change(arc, false, {{"X1", 6}, {"X2", -3}}, 250, 2.5), expected, 1e-9);
    // the longer side of X2 at +3 nm
    EXPECT_NEAR(predicted_change(arc, false, {{"X2", 3}}, 250, 2.5), -0.075 * 3 - 0.002 * 9, 1e-9);
    EXPECT_NEAR(sensitivity(arc, false, "X1", 250, 2.5), 0.255, 1e-9);
    EXPECT_THROW(predicted_change(arc, false, {{"X9", 1}}, 250, 2.5), Error);
    EXPECT_THROW(sensitivity(arc, false, "X1", 401, 2.5), Error);
}

TEST(Fits, FileRoundTripAndBadFiles)
{
    auto folder = ecmis::testing::scratch_folder("fits", "files");
    Fit fit = fit_sweep(synthetic_sweep());
    write_text(folder / "good.json", fit_json(fit));
    Fit read = read_fit(folder / "good.json");
    EXPECT_NEAR(read.arcs[0].delay.devices.at("X2").shorter.a(2, 1), fit.arcs[0].delay.devices.at("X2").shorter.a(2, 1), 1e-12);
    EXPECT_NEAR(read.arcs[0].delay.devices.at("X2").sensitivity(2, 1), fit.arcs[0].delay.devices.at("X2").sensitivity(2, 1), 1e-12);
    EXPECT_EQ(read.arc("A-Y/rise").side, "");

    EXPECT_NE(ecmis::testing::error_of([&] { read_fit(folder / "absent.json"); }).find("absent.json"), std::string::npos);
    write_text(folder / "garbled.json", fit_json(fit).substr(0, 200));
    EXPECT_NE(ecmis::testing::error_of([&] { read_fit(folder / "garbled.json"); }).find("garbled.json"), std::string::npos);
    std::string text = fit_json(fit);
    write_text(folder / "unknown.json", replace_all(text, "\"X2\": [", "\"X7\": ["));
    EXPECT_NE(ecmis::testing::error_of([&] { read_fit(folder / "unknown.json"); }).find("X7"), std::string::npos);
    write_text(folder / "type.json", replace_all(text, "\"type\": \"p\"", "\"type\": \"\""));
    EXPECT_NE(ecmis::testing::error_of([&] { read_fit(folder / "type.json"); }).find("type.json"), std::string::npos);
    // a sensitivity table that is not the central difference of the sides: its first value set to 9
    auto sensitivity = text.find("\"sensitivity\": {");
    auto first_x1 = text.find("\"X1\": [", sensitivity);
    write_text(folder / "sensitivity.json", text.substr(0, first_x1) + "\"X1\": [[9" + text.substr(text.find(",", first_x1)));
    EXPECT_NE(ecmis::testing::error_of([&] { read_fit(folder / "sensitivity.json"); }).find("not the central difference"), std::string::npos);
    auto first = text.find("\"longer\": {");
    write_text(folder / "short.json", text.substr(0, first) + replace_all(text.substr(first), "-0.05", "null"));
    EXPECT_NE(ecmis::testing::error_of([&] { read_fit(folder / "short.json"); }), "");
}

TEST(Sweeps, SplitsAndSlews)
{
    auto splits = sweep_splits({{"X1", 'p', "A", 1}, {"X2", 'n', "A", 2}}, 150);
    ASSERT_EQ(splits.size(), 7u + 8u);
    EXPECT_EQ(splits[5].name, "g1l_12");
    EXPECT_NEAR(splits[5].moves.at("X1"), 9, 1e-12);
    EXPECT_NEAR(splits[5].moves.at("X2"), -9, 1e-12);
    EXPECT_EQ(splits[7].name, "X1_-6");
    EXPECT_NEAR(splits[7].moves.at("X1"), -9, 1e-12);
    EXPECT_EQ(splits[7].moves.size(), 1u);
    EXPECT_EQ(splits[14].name, "X2_+6");
    auto slews = sensitivity_slews({1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13});
    EXPECT_EQ(slews.size(), 13u);
    EXPECT_THROW(sensitivity_slews({1}), Error);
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

TEST(Sweeps, FileRoundTripAndBadFiles)
{
    auto folder = ecmis::testing::scratch_folder("sweeps", "files");
    Sweep sweep = synthetic_sweep();
    write_text(folder / "good.json", sweep_json(sweep));
    Sweep read = read_sweep(folder / "good.json");
    EXPECT_DOUBLE_EQ(read.arcs[0].delay.at("X2_+6")(2, 1), sweep.arcs[0].delay.at("X2_+6")(2, 1));
    EXPECT_EQ(read.splits.size(), sweep.splits.size());
    EXPECT_NE(ecmis::testing::error_of([&] { read_sweep(folder / "absent.json"); }).find("absent.json"), std::string::npos);
    write_text(folder / "garbled.json", sweep_json(sweep).substr(0, 300));
    EXPECT_NE(ecmis::testing::error_of([&] { read_sweep(folder / "garbled.json"); }).find("garbled.json"), std::string::npos);
    // a split named in the list but without its table
    write_text(folder / "short.json", replace_all(sweep_json(sweep), "\"X2_+6\": [", "\"X2_+7\": ["));
    EXPECT_NE(ecmis::testing::error_of([&] { read_sweep(folder / "short.json"); }).find("short.json"), std::string::npos);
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

TEST(Sweeps, EdgeWindowNeverPassesTheCharacterisation)
{
    Thresholds thresholds;
    thresholds.lower_rise = 0.2;
    thresholds.upper_rise = 0.8;
    thresholds.derate = 1;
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
