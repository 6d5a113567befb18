#include "helpers.hpp"
#include "kit.hpp"
#include "playback.hpp"
#include "skew_tables.hpp"

#include <gtest/gtest.h>

#include <set>

#include <algorithm>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::scratch_folder;

namespace {

const std::vector<DeviceGroup> devices = {{"X0", 'n', "A1", 1}, {"X1", 'p', "B1", 2}};

// a21oi's falling pair with A2 high: B1 leads below zero skew, A1 from zero up; flat tables over
// skews -40, 0, 40 ps and loads 1, 5 fF with X0 at a0 ps/nm and X1 at a1 ps/nm
SkewTable flat_table(double nominal, double a0, double a1)
{
    SkewTable table;
    table.pair = Pair{"A1", "B1", true, "Y", false, {{"A2", true}}, "B1", "A1"};
    table.fit = ArcFit{"A1", "Y", false, "A2=1", {-40, 0, 40}, {1, 5}, {}, {}, 150, {{"X0", 1}, {"X1", 2}}};
    auto quantity = ecmis::testing::linear_quantity(Eigen::MatrixXd::Constant(3, 2, nominal),
                                                    {{"X0", Eigen::MatrixXd::Constant(3, 2, a0)}, {"X1", Eigen::MatrixXd::Constant(3, 2, a1)}}, 150);
    table.fit.delay = quantity;
    table.fit.transition = quantity;
    ecmis::testing::nominal_on_fit_axes(table);
    return table;
}

PlaybackSplit playback_split(const std::string& name)
{
    for (const auto& split : playback_splits())
        if (split.name == name)
            return split;
    throw Error("no playback split " + name);
}

CheckRow row_of(const std::vector<CheckRow>& rows, const std::string& kind)
{
    for (const auto& row : rows)
        if (row.kind == kind)
            return row;
    throw Error("no row " + kind);
}

// g1l_04 moves X0 by +3 nm and X1 by -3 nm of 150 nm
std::vector<CheckRow> judged(const SkewTable& table, double skew, double nominal, double simulated)
{
    auto split = playback_split("g1l_04");
    return judge_playback(table, false, split, playback_moves(split, devices, 150), skew, 3, nominal, simulated);
}

bool on_grid(const std::vector<double>& axis, double value)
{
    return std::find(axis.begin(), axis.end(), value) != axis.end();
}

bool strictly_inside(const std::vector<std::pair<double, double>>& points, double low, double high)
{
    return std::any_of(points.begin(), points.end(), [&](const auto& point) { return point.first > low && point.first < high; });
}

}

TEST(Playback, SplitsHoldTheWrittenCornersAndFourHeldOut)
{
    auto splits = playback_splits();
    ASSERT_EQ(splits.size(), 10u);
    std::vector<std::string> names = {"g1l_04", "g1s_04", "g1l_08", "g1s_08", "g1l_12", "g1s_12", "held_+3_-3", "held_-5_+5",
                                      "held_+5_+1", "held_-3_+5"};
    for (size_t k = 0; k < names.size(); ++k)
        EXPECT_EQ(splits[k].name, names[k]);
    for (size_t k = 0; k < 6; ++k) {
        double half = std::stoi(splits[k].name.substr(4)) / 2.0;
        double sign = splits[k].name[2] == 'l' ? 1 : -1;
        EXPECT_DOUBLE_EQ(splits[k].group1, sign * half) << splits[k].name;
        EXPECT_DOUBLE_EQ(splits[k].group2, -sign * half) << splits[k].name;
        EXPECT_FALSE(splits[k].held_out);
    }
    EXPECT_DOUBLE_EQ(splits[6].group1, 3);
    EXPECT_DOUBLE_EQ(splits[6].group2, -3);
    EXPECT_DOUBLE_EQ(splits[7].group1, -5);
    EXPECT_DOUBLE_EQ(splits[7].group2, 5);
    EXPECT_TRUE(splits[6].held_out && splits[7].held_out);
    // the uneven splits move both groups the same way
    EXPECT_DOUBLE_EQ(splits[8].group1, 5);
    EXPECT_DOUBLE_EQ(splits[8].group2, 1);
    EXPECT_DOUBLE_EQ(splits[9].group1, -3);
    EXPECT_DOUBLE_EQ(splits[9].group2, 5);
    for (const auto& split : splits)
        EXPECT_TRUE(split.device.empty()) << split.name;
}

TEST(Playback, EachDeviceAloneAtBothSignsMovesOnlyItself)
{
    auto splits = playback_device_splits(devices);
    ASSERT_EQ(splits.size(), 2 * devices.size());
    EXPECT_EQ(splits[0].name, devices[0].device + "_+4");
    EXPECT_EQ(splits[1].name, devices[0].device + "_-4");
    auto moves = playback_moves(splits[1], devices, 150);
    ASSERT_EQ(moves.size(), 1u);
    EXPECT_DOUBLE_EQ(moves.at(devices[0].device), -6);
    for (const auto& split : splits)
        EXPECT_FALSE(split.held_out) << split.name;
    auto unknown = splits[0];
    unknown.device = "X9";
    EXPECT_THROW(playback_moves(unknown, devices, 150), Error);
}

TEST(Playback, IntervalPointsFillEveryIntervalOfBothAxes)
{
    std::vector<double> skews = {-3, -2, -1, -0.5, 0, 0.5, 1, 2, 3}, loads = {0.5, 2.6, 6.1, 32, 74};
    auto points = interval_points(skews, loads);
    ASSERT_EQ(points.size(), (skews.size() + 1) * (loads.size() - 1));
    for (size_t k = 0; k + 1 < skews.size(); ++k)
        EXPECT_TRUE(strictly_inside(points, skews[k], skews[k + 1])) << k;
    std::set<double> placed_loads;
    for (const auto& [skew, load] : points) {
        placed_loads.insert(load);
        EXPECT_FALSE(on_grid(loads, load)) << load;
        bool end = skew == skews.front() || skew == skews.back();
        EXPECT_TRUE(end || !on_grid(skews, skew)) << skew;
    }
    ASSERT_EQ(placed_loads.size(), loads.size() - 1);
    // the last load interval at 0.4 of the way: 32 + 0.4 x 42
    EXPECT_NEAR(*placed_loads.rbegin(), 48.8, 1e-9);
    EXPECT_THROW(interval_points({0, 1, 2}, loads), Error);
    EXPECT_THROW(interval_points(skews, {1}), Error);
}

TEST(Playback, EverySplitMovesWholeGroupsOrOneDevice)
{
    // two devices in group 1, so that a move of some of a group's devices would show
    std::vector<DeviceGroup> three = {{"X0", 'n', "A1", 1}, {"X1", 'p', "B1", 2}, {"X2", 'n', "A2", 1}};
    std::map<std::string, int> groups = {{"X0", 1}, {"X1", 2}, {"X2", 1}};
    SkewTable table = flat_table(100, 1, 0.5);
    table.fit.groups = groups;
    for (auto* quantity : {&table.fit.delay, &table.fit.transition})
        quantity->devices["X2"] = ecmis::testing::linear_device(Eigen::MatrixXd::Constant(3, 2, 0.25), 150);
    for (const auto& list : {playback_splits(), playback_device_splits(three)})
        for (const auto& split : list) {
            auto moves = playback_moves(split, three, 150);
            double x = 0, y = 0;
            if (moves.size() == 1) {
                EXPECT_EQ(moves.begin()->first, split.device) << split.name;
            } else {
                ASSERT_TRUE(group_moves(moves, groups, x, y)) << split.name;
                EXPECT_DOUBLE_EQ(x, split.group1 * 1.5) << split.name;
                EXPECT_DOUBLE_EQ(y, split.group2 * 1.5) << split.name;
            }
            EXPECT_EQ(error_of([&] { model_value(table, false, moves, 20, 3); }), "") << split.name;
            EXPECT_EQ(error_of([&] { model_value(table, true, moves, -20, 3); }), "") << split.name;
        }
    // the fit refuses a move of part of group 1
    EXPECT_NE(error_of([&] { model_value(table, false, {{"X0", 3}, {"X1", -3}}, 20, 3); }).find("whole groups"), std::string::npos);
}

TEST(Playback, WrittenCornersHaveTheGoldenLengths)
{
    for (const auto& split : playback_splits()) {
        if (split.held_out)
            continue;
        auto golden = golden_lengths("tt_025C_" + split.name, 150e-9);
        auto played = playback_lengths(split, 150e-9);
        EXPECT_NEAR(played.group1, golden.group1, 1e-18) << split.name;
        EXPECT_NEAR(played.group2, golden.group2, 1e-18) << split.name;
    }
}

TEST(Playback, MovesFollowTheGroups)
{
    auto moves = playback_moves(playback_split("held_-5_+5"), devices, 150);
    EXPECT_DOUBLE_EQ(moves.at("X0"), -7.5);
    EXPECT_DOUBLE_EQ(moves.at("X1"), 7.5);
    moves = playback_moves(playback_split("g1s_08"), devices, 130);
    EXPECT_DOUBLE_EQ(moves.at("X0"), -5.2);
    EXPECT_DOUBLE_EQ(moves.at("X1"), 5.2);
    auto stray = devices;
    stray[1].group = 3;
    EXPECT_THROW(playback_moves(playback_split("g1l_04"), stray, 150), Error);
}

TEST(Playback, PointsOnAxesOfUnequalIntervals)
{
    std::vector<double> skews = {-50, -30, -18, -10, -4, 0, 3, 9, 20, 36, 60}, loads = {1, 2.5, 6, 14, 40};
    auto points = playback_points(skews, loads);
    ASSERT_EQ(points.size(), 12u);
    // first interval at 0.4, the middle negative [-18, -10] at 0.6, the middle positive [9, 20] at 0.4, the last at 0.6
    std::vector<double> wanted_skews = {-50, -42, -13.2, 13.4, 50.4, 60};
    std::vector<double> wanted_loads = {3.9, 29.6};
    for (size_t l = 0; l < 2; ++l)
        for (size_t s = 0; s < 6; ++s) {
            EXPECT_NEAR(points[l * 6 + s].first, wanted_skews[s], 1e-9);
            EXPECT_NEAR(points[l * 6 + s].second, wanted_loads[l], 1e-9);
        }
    for (const auto& [skew, load] : points) {
        EXPECT_FALSE(on_grid(loads, load)) << load;
        bool end = skew == skews.front() || skew == skews.back();
        EXPECT_TRUE(end || !on_grid(skews, skew)) << skew;
    }
    EXPECT_TRUE(strictly_inside(points, -50, -30));
    EXPECT_TRUE(strictly_inside(points, 36, 60));
    EXPECT_TRUE(strictly_inside(points, -30, 0));
    EXPECT_TRUE(strictly_inside(points, 3, 36));
}

TEST(Playback, PointsOnAnAxisWithoutZero)
{
    // [-7, 5] straddles zero skew, so it holds neither half's point
    auto points = playback_points({-30, -7, 5, 22}, {2, 10});
    ASSERT_EQ(points.size(), 12u);
    std::vector<double> wanted = {-30, -20.8, -16.2, 11.8, 15.2, 22};
    for (size_t s = 0; s < 6; ++s) {
        EXPECT_NEAR(points[s].first, wanted[s], 1e-9);
        EXPECT_NEAR(points[s].second, 5.2, 1e-9);
        EXPECT_NEAR(points[6 + s].second, 6.8, 1e-9);
    }
}

TEST(Playback, AxisJoinsTheRefinedAndTheSearchedValues)
{
    auto axis = playback_axis({-40, -20, -10, 0, 5, 10, 40}, {-40, -25, 0, 1e-12, 10, 40});
    std::vector<double> wanted = {-40, -25, -20, -10, 0, 5, 10, 40};
    ASSERT_EQ(axis.size(), wanted.size());
    for (size_t k = 0; k < wanted.size(); ++k)
        EXPECT_DOUBLE_EQ(axis[k], wanted[k]);
    // no playback point lands on a value of either axis but the two ends
    for (const auto& [skew, load] : playback_points(axis, {1, 5})) {
        bool end = skew == -40 || skew == 40;
        EXPECT_TRUE(end || !on_grid(wanted, skew)) << skew;
    }
}

TEST(Playback, PointsRefuseShortOrOneSidedAxes)
{
    EXPECT_THROW(playback_points({-3}, {1, 5}), Error);
    EXPECT_THROW(playback_points({-3, 3}, {1}), Error);
    EXPECT_THROW(playback_points({0, 5, 10}, {1, 5}), Error);
    EXPECT_THROW(playback_points({-10, -5, 0}, {1, 5}), Error);
    EXPECT_THROW(playback_points({-10, 5, 5, 10}, {1, 5}), Error);
}

TEST(Playback, ValueJustInsideAndJustPastFivePercent)
{
    // model 100 + 3 * 1 - 3 * 0.5 = 101.5 ps; 5% of the simulated value
    auto table = flat_table(100, 1, 0.5);
    EXPECT_DOUBLE_EQ(row_of(judged(table, 20, 100, 96.7), "value").model, 101.5);
    EXPECT_TRUE(row_of(judged(table, 20, 100, 96.7), "value").pass);
    EXPECT_FALSE(row_of(judged(table, 20, 100, 96.6), "value").pass);
    EXPECT_TRUE(row_of(judged(table, 20, 100, 106.8), "value").pass);
    EXPECT_FALSE(row_of(judged(table, 20, 100, 106.9), "value").pass);
}

TEST(Playback, ValueJustInsideAndJustPastTwoPicoseconds)
{
    // model 21.5 ps, where 5% is under the 2 ps floor
    auto table = flat_table(20, 1, 0.5);
    EXPECT_TRUE(row_of(judged(table, -20, 20, 19.6), "value").pass);
    EXPECT_FALSE(row_of(judged(table, -20, 20, 19.4), "value").pass);
    EXPECT_TRUE(row_of(judged(table, -20, 20, 23.4), "value").pass);
    EXPECT_FALSE(row_of(judged(table, -20, 20, 23.6), "value").pass);
}

TEST(Playback, ChangeJustInsideAndJustPastTenPercent)
{
    // predicted change 1.5 ps; 10% of 1.65 is 0.165, of 1.70 is 0.17
    auto table = flat_table(100, 1, 0.5);
    EXPECT_DOUBLE_EQ(row_of(judged(table, 20, 100, 101.65), "change").model, 1.5);
    EXPECT_TRUE(row_of(judged(table, 20, 100, 101.65), "change").pass);
    EXPECT_FALSE(row_of(judged(table, 20, 100, 101.70), "change").pass);
    EXPECT_TRUE(row_of(judged(table, 20, 100, 101.37), "change").pass);
    EXPECT_FALSE(row_of(judged(table, 20, 100, 101.36), "change").pass);
}

TEST(Playback, ChangeJustInsideAndJustPastTheFloorPerNanometre)
{
    // predicted change 0.03 ps; 0.02 ps/nm of the 3 nm move is 0.06 ps
    auto table = flat_table(100, 0.01, 0);
    auto rows = judged(table, 20, 100, 100.08);
    EXPECT_DOUBLE_EQ(row_of(rows, "change").extra.at("largest_move_nm"), 3);
    EXPECT_NEAR(row_of(rows, "change").allowed, 0.06, 1e-12);
    EXPECT_TRUE(row_of(rows, "change").pass);
    EXPECT_FALSE(row_of(judged(table, 20, 100, 100.10), "change").pass);
    EXPECT_TRUE(row_of(judged(table, 20, 100, 99.98), "change").pass);
    EXPECT_FALSE(row_of(judged(table, 20, 100, 99.96), "change").pass);
}

TEST(Playback, ZeroSensitivitiesFailTheChange)
{
    // a 60 ps edge that moves 2.4 ps at g1l_12: within 5% of the value, so only the change row catches it
    auto split = playback_split("g1l_12");
    auto moves = playback_moves(split, devices, 150);
    auto rows = judge_playback(flat_table(60, 0, 0), true, split, moves, 10, 3, 60, 62.4);
    EXPECT_TRUE(row_of(rows, "value").pass);
    EXPECT_FALSE(row_of(rows, "change").pass);
    EXPECT_EQ(row_of(rows, "change").table, "fall_transition");
    EXPECT_TRUE(row_of(judge_playback(flat_table(60, 0.2, 0), true, split, moves, 10, 3, 60, 61.8), "change").pass);
}

TEST(Playback, RowsNameTheCausingInputOfTheModel)
{
    auto table = flat_table(100, 1, 0.5);
    EXPECT_EQ(judged(table, -20, 100, 101.5)[0].item, "g1l_04 from B1");
    EXPECT_EQ(judged(table, 0, 100, 101.5)[0].item, "g1l_04 from A1");
    EXPECT_EQ(judged(table, 20, 100, 101.5)[1].item, "g1l_04 from A1");
    auto row = judged(table, -20, 100, 101.5)[0];
    EXPECT_EQ(row.arc, "A1,B1-Y/fall@A2=1");
    EXPECT_EQ(row.table, "cell_fall");
    EXPECT_DOUBLE_EQ(row.slew, -20);
    EXPECT_THROW(judged(table, 45, 100, 101.5), Error);
}

TEST(Playback, LargestMoveInBothOrders)
{
    auto table = flat_table(100, 0, 0);
    auto split = playback_split("g1l_04");
    for (const auto& moves : {std::map<std::string, double>{{"X0", -4}, {"X1", 1}}, std::map<std::string, double>{{"X0", 1}, {"X1", -4}}})
        EXPECT_DOUBLE_EQ(judge_playback(table, false, split, moves, 0, 3, 100, 100)[1].extra.at("largest_move_nm"), 4);
}

TEST(Playback, GoldenNetlistOfAHeldOutSplitBothModes)
{
    Kit sky130 = load_kit("sky130");
    std::vector<std::string> models = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"};
    Subcircuit cell = parse_subcircuit(".subckt c A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                       "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n",
                                       "c", models);
    std::map<std::string, int> groups = {{"X0", 1}, {"X1", 2}};
    auto lengths = playback_lengths(playback_split("held_+3_-3"), sky130.drawn_length);
    auto written = parse_subcircuit(golden_netlist_at(sky130, cell, groups, lengths, "c held", false), "c",
                                    {"ecmis_nfet_01v8", "ecmis_pfet_01v8_hvt"});
    EXPECT_NEAR(spice_number(written.transistor("X0").param("dl")), 4.5e-9, 1e-15);
    EXPECT_NEAR(spice_number(written.transistor("X1").param("dl")), -4.5e-9, 1e-15);
    EXPECT_EQ(written.transistor("X0").param("l"), "0.15");

    Kit sg13g2 = load_kit("sg13g2");
    models = {"sg13_lv_nmos", "sg13_lv_pmos"};
    cell = parse_subcircuit(".subckt c A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130.00n\n"
                            "XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130.00n\n.ends\n",
                            "c", models);
    groups = {{"XN0", 1}, {"XP0", 2}};
    std::string text = golden_netlist_at(sg13g2, cell, groups, playback_lengths(playback_split("held_-5_+5"), sg13g2.drawn_length), "c held", false);
    EXPECT_TRUE(starts_with(text, "* c held\n.subckt c "));
    written = parse_subcircuit(text, "c", models);
    EXPECT_NEAR(spice_number(written.transistor("XN0").param("l")), 123.5e-9, 1e-15);
    EXPECT_NEAR(spice_number(written.transistor("XP0").param("l")), 136.5e-9, 1e-15);
}

TEST(Playback, GoldenNetlistKeepsItsTitle)
{
    Kit kit = load_kit("sg13g2");
    Subcircuit cell = parse_subcircuit(".subckt c A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130.00n\n.ends\n", "c", {"sg13_lv_nmos"});
    std::string text = golden_netlist(kit, cell, {{"XN0", 1}}, "tt_025C_g1l_12", true);
    EXPECT_TRUE(starts_with(text, "* c_c21 at tt_025C_g1l_12, golden netlist written by ecmis golden\n.subckt c_c21 ")) << text;
}

TEST(Playback, MissingOrGarbledModelFails)
{
    fs::path build = scratch_folder("playback", "missing");
    fs::path model = candidate_model_file(build, "sky130", "tt_025C", "a21oi_1");
    for (const auto& command : {command_playback, command_pair_differences}) {
        std::string message = error_of([&] { command({"sky130", "a21oi_1", "tt_025C", "--build", build.string()}); });
        EXPECT_NE(message.find(model.string()), std::string::npos) << message;
    }
    write_text(model, "{\"kit\": \"sky130\", ");
    std::string message = error_of([&] { command_playback({"sky130", "a21oi_1", "tt_025C", "--build", build.string()}); });
    EXPECT_NE(message.find(model.string()), std::string::npos) << message;
    EXPECT_NE(error_of([&] { command_playback({"nokit", "a21oi_1", "tt_025C", "--build", build.string()}); }), "");
    fs::remove_all(build);
}

TEST(Playback, ModelOfAnotherCornerFails)
{
    fs::path build = scratch_folder("playback", "corner");
    SkewModel model{"sky130", "sky130_fd_sc_hd__a21oi_1", "tt_125C", 150, 50, devices, {flat_table(60, 0.1, 0.1)}, {}};
    fs::path file = candidate_model_file(build, "sky130", "tt_025C", "a21oi_1");
    write_text(file, skew_model_json(model));
    std::string message = error_of([&] { command_playback({"sky130", "a21oi_1", "tt_025C", "--build", build.string()}); });
    EXPECT_NE(message.find("the model is of sky130 sky130_fd_sc_hd__a21oi_1 tt_125C"), std::string::npos) << message;
    fs::remove_all(build);
}
