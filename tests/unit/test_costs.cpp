#include "costs.hpp"
#include "direct_change.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::scratch_folder;

namespace {

constexpr double drawn_length = 130;
const std::vector<double> run_steps = {-6, -4, -2, -1, 1, 2, 4, 6};

// made-up runs on a 3 x 3 grid, R = slope * move with the slope of each side; 9 ps/nm off the middle point
DeviceFit middle_device(double longer, double shorter)
{
    std::vector<Eigen::MatrixXd> changes;
    for (double step : run_steps) {
        double move = step / 100 * drawn_length;
        Eigen::MatrixXd change = Eigen::MatrixXd::Constant(3, 3, 9 * move);
        change(1, 1) = (step > 0 ? longer : shorter) * move;
        changes.push_back(change);
    }
    return device_from_runs(run_steps, changes, drawn_length, false);
}

// one arc whose middle point holds the given slopes of the longer and shorter side
ArcFit sided_arc(const std::map<std::string, std::pair<double, double>>& middle)
{
    ArcFit arc{"A", "Y", false, "B=1", {10, 100, 1000}, {1, 10, 100}, {}, {}, drawn_length, {}};
    for (QuantityFit* quantity : {&arc.delay, &arc.transition}) {
        quantity->nominal = Eigen::MatrixXd::Constant(3, 3, 50);
        quantity->residual = Eigen::MatrixXd::Zero(3, 3);
        Eigen::MatrixXd zero = Eigen::MatrixXd::Zero(3, 3);
        quantity->interaction = {zero, zero, zero, zero, zero};
        for (const auto& [device, slopes] : middle)
            quantity->devices[device] = middle_device(slopes.first, slopes.second);
    }
    return arc;
}

// the same slope on both sides, so the sensitivity is the given one
ArcFit middle_arc(const std::map<std::string, double>& middle)
{
    std::map<std::string, std::pair<double, double>> sides;
    for (const auto& [device, a] : middle)
        sides[device] = {a, a};
    return sided_arc(sides);
}

ArcRuleCost stages_of(const std::vector<std::vector<std::string>>& devices)
{
    ArcRuleCost rule;
    for (const auto& stage : devices)
        rule.stages.push_back({"Y", false, stage, 0, "series"});
    return rule;
}

const std::map<std::string, int> nand2_groups = {{"XP1", 1}, {"XP0", 2}, {"XN1", 1}, {"XN0", 2}};

void write_nand2_groups(const fs::path& file, const std::string& extra = "")
{
    write_text(file, "cell sg13g2_nand2_2\ncolumns device type gate_net gate_x_um unit rank group\n"
                     "row XP1 p B 0.3 0 0 1\nrow XP0 p A 0.8 1 1 2\nrow XN1 n B 0.3 0 0 1\nrow XN0 n A 0.8 1 1 2\n" + extra + "end\n");
}

Fit nand2_fit(const std::vector<DeviceGroup>& devices)
{
    Fit fit{"sg13g2", "sg13g2_nand2_2", "tt_025C", drawn_length, devices, {}};
    std::map<std::string, double> middle;
    for (const auto& device : devices)
        middle[device.device] = device.type == 'p' ? 0.8 : 0.2;
    ArcFit rise = middle_arc(middle);
    rise.output_rise = true;
    fit.arcs.push_back(rise);
    return fit;
}

// a made-up split characterisation of one event on slews 10, 100, 1000 ps and loads 1, 10, 100 fF whose
// delay is base + slew / 100 + load / 5 ps; every corner differs
nlohmann::json made_split(const std::string& split, const Event& event, double base)
{
    std::vector<double> slews = {10e-12, 100e-12, 1000e-12}, loads = {1e-15, 10e-15, 100e-15};
    nlohmann::json delay = nlohmann::json::array();
    for (double slew : slews) {
        nlohmann::json row = nlohmann::json::array();
        for (double load : loads)
            row.push_back((base + slew * 1e12 / 100 + load * 1e15 / 5) * 1e-12);
        delay.push_back(row);
    }
    nlohmann::json made_event = {{"input", event.input}, {"output", event.output}, {"input_rise", event.input_rise},
                                 {"output_rise", event.output_rise}, {"side", event.side_text()}, {"missing", nlohmann::json::array()},
                                 {"delay", delay}};
    return {{"split", split}, {"failed", ""}, {"slews", slews}, {"loads", loads}, {"events", {made_event}}};
}

// sg13g2 nand2_2's A-Y/rise with B high, as the nand2 fit's arc
const Event nand2_rise{"A", false, "Y", true, {{"B", true}}};

void write_nand2_splits(const fs::path& build, double longer, double shorter)
{
    fs::path folder = build / "char" / "sg13g2" / "tt_025C" / "nand2_2";
    write_text(folder / "g1l_08.json", made_split("g1l_08", nand2_rise, longer).dump());
    write_text(folder / "g1s_08.json", made_split("g1s_08", nand2_rise, shorter).dump());
}

}

TEST(Costs, MissJustInsideAndJustPastTheLimit)
{
    EXPECT_FALSE(cost_misses(0, 0.5));
    EXPECT_TRUE(cost_misses(0, 0.5001));
    EXPECT_FALSE(cost_misses(-1, -0.5));
    EXPECT_TRUE(cost_misses(-1, -0.4999));
    // a sign change misses below the limit; zero has no sign
    EXPECT_TRUE(cost_misses(-0.1, 0.1));
    EXPECT_TRUE(cost_misses(0.1, -0.1));
    EXPECT_FALSE(cost_misses(0, -0.3));
}

TEST(Costs, CorrelationByHandInBothOrders)
{
    // x = 1, 2, 3 and y = 1, 3, 2: covariance 1, variances 2 and 2, so r = 0.5
    EXPECT_NEAR(pearson({1, 2, 3}, {1, 3, 2}), 0.5, 1e-12);
    EXPECT_NEAR(pearson({1, 3, 2}, {1, 2, 3}), 0.5, 1e-12);
    EXPECT_NEAR(pearson({1, 2, 3}, {-2, -4, -6}), -1, 1e-12);
    EXPECT_THROW(pearson({1, 2}, {1, 2, 3}), Error);
    EXPECT_THROW(pearson({1}, {1}), Error);
    EXPECT_THROW(pearson({1, 1, 1}, {1, 2, 3}), Error);
}

TEST(Costs, FittedCostByHand)
{
    // XN1 (group 1, -1) and XN0 (group 2, +1) in one stage: (0.3 * -1 + 0.1 * 1) / (0.3 + 0.1) = -0.5
    auto arc = middle_arc({{"XN1", 0.3}, {"XN0", 0.1}, {"XP0", -0.4}});
    EXPECT_NEAR(fitted_cost(arc, stages_of({{"XN1", "XN0"}}), nand2_groups, false), -0.5, 1e-12);
    EXPECT_NEAR(fitted_cost(arc, stages_of({{"XN1", "XN0"}}), nand2_groups, true), 0.5, 1e-12);
    // a second stage of XP0 alone, whose negative a turns its +1 into -1
    EXPECT_NEAR(fitted_cost(arc, stages_of({{"XN1", "XN0"}, {"XP0"}}), nand2_groups, false), -1.5, 1e-12);
    EXPECT_NE(error_of([&] { fitted_cost(arc, stages_of({{"XP1"}}), nand2_groups, false); }).find("XP1"), std::string::npos);
    EXPECT_NE(error_of([&] { fitted_cost(arc, stages_of({{"XN9"}}), {{"XN9", 1}}, false); }).find("XN9"), std::string::npos);
    auto flat = middle_arc({{"XN1", 0}, {"XN0", 0}});
    EXPECT_NE(error_of([&] { fitted_cost(flat, stages_of({{"XN1", "XN0"}}), nand2_groups, false); }).find("zero sensitivity"),
              std::string::npos);
}

TEST(Costs, FittedCostTakesTheMeanOfBothSidesAtOnePercent)
{
    // XN1 (group 1) 0.1 longer and 0.5 shorter, XN0 (group 2) 0.2 on both sides: (0.3 * -1 + 0.2 * 1) / 0.5 = -0.2
    auto arc = sided_arc({{"XN1", {0.1, 0.5}}, {"XN0", {0.2, 0.2}}});
    EXPECT_NEAR(fitted_cost(arc, stages_of({{"XN1", "XN0"}}), nand2_groups, false), -0.2, 1e-12);
    // either side alone would give 0.33 or -0.43
    auto swapped = sided_arc({{"XN1", {0.5, 0.1}}, {"XN0", {0.2, 0.2}}});
    EXPECT_NEAR(fitted_cost(swapped, stages_of({{"XN1", "XN0"}}), nand2_groups, false), -0.2, 1e-12);

    // sides of opposite sign that cancel leave the stage with a zero sensitivity
    auto cancelled = sided_arc({{"XN1", {0.3, -0.3}}});
    EXPECT_NE(error_of([&] { fitted_cost(cancelled, stages_of({{"XN1"}}), nand2_groups, false); }).find("zero sensitivity"),
              std::string::npos);
}

TEST(Costs, RowsRoundTripAndBadFiles)
{
    auto folder = scratch_folder("costs", "rows");
    std::vector<CostRow> rows = {
        {"sg13g2_nand2_2", "C12", "A-Y", "fall", "B=1", 1, 0, -0.25, "series", "XN0 XN1", "both_groups", 1.5, 1.25},
        {"sg13g2_nand2_2", "C21", "A-Y", "fall", "B=1", 1, 0, 0.25, "series", "XN0 XN1", "both_groups", -1.5, -1.25}};
    write_text(folder / "good.csv", costs_csv(rows));
    auto read = read_costs(folder / "good.csv");
    ASSERT_EQ(read.size(), 2u);
    EXPECT_DOUBLE_EQ(read[1].fitted, 0.25);
    EXPECT_EQ(read[0].devices, "XN0 XN1");
    EXPECT_EQ(read[0].kind, "both_groups");
    EXPECT_DOUBLE_EQ(read[1].direct, -1.5);
    EXPECT_DOUBLE_EQ(read[1].fit_change, -1.25);
    write_text(folder / "kind.csv", replace_all(costs_csv(rows), "both_groups", "mixed"));
    EXPECT_NE(error_of([&] { read_costs(folder / "kind.csv"); }).find("line 2"), std::string::npos);
    write_text(folder / "old.csv", "cell,coloring,arc,edge,side,stages,rule_cost,fitted_cost,rule,devices\n");
    EXPECT_NE(error_of([&] { read_costs(folder / "old.csv"); }).find("header"), std::string::npos);
    EXPECT_NE(error_of([&] { read_costs(folder / "absent.csv"); }).find("absent.csv"), std::string::npos);
    write_text(folder / "garbled.csv", costs_csv(rows) + "sg13g2_nand2_2,C12,A-Y,fall\n");
    EXPECT_NE(error_of([&] { read_costs(folder / "garbled.csv"); }).find("line 4"), std::string::npos);
    write_text(folder / "number.csv", replace_all(costs_csv(rows), "-0.25", "minus"));
    EXPECT_NE(error_of([&] { read_costs(folder / "number.csv"); }).find("line 2"), std::string::npos);
}

TEST(Costs, CommandNamesTheMissingFile)
{
    fs::path build = scratch_folder("costs", "command");
    std::vector<std::string> args = {"sg13g2", "tt_025C", "--cells", "nand2_2", "--build", build.string()};
    EXPECT_NE(error_of([&] { command_costs(args); }).find("nand2_2.json"), std::string::npos);

    std::vector<DeviceGroup> devices = {{"XP1", 'p', "B", 1}, {"XP0", 'p', "A", 2}, {"XN1", 'n', "B", 1}, {"XN0", 'n', "A", 2}};
    write_text(fit_file(build, "sg13g2", "tt_025C", "nand2_2"), fit_json(nand2_fit(devices)));
    EXPECT_NE(error_of([&] { command_costs(args); }).find("nand2_2.groups"), std::string::npos);

    write_nand2_groups(build / "groups" / "sg13g2" / "nand2_2.groups");
    auto unknown = devices;
    unknown.push_back({"XQ9", 'n', "A", 1});
    write_text(fit_file(build, "sg13g2", "tt_025C", "nand2_2"), fit_json(nand2_fit(unknown)));
    auto error = error_of([&] { command_costs(args); });
    EXPECT_NE(error.find("XQ9"), std::string::npos);
    EXPECT_NE(error.find("nand2_2.json"), std::string::npos);
}

TEST(Costs, CommandOnSg13g2Nand2)
{
    fs::path build = scratch_folder("costs", "nand2");
    std::vector<DeviceGroup> devices = {{"XP1", 'p', "B", 1}, {"XP0", 'p', "A", 2}, {"XN1", 'n', "B", 1}, {"XN0", 'n', "A", 2}};
    write_text(fit_file(build, "sg13g2", "tt_025C", "nand2_2"), fit_json(nand2_fit(devices)));
    write_nand2_groups(build / "groups" / "sg13g2" / "nand2_2.groups");
    std::vector<std::string> args = {"sg13g2", "tt_025C", "--cells", "nand2_2", "--build", build.string()};
    EXPECT_NE(error_of([&] { command_costs(args); }).find("g1l_08.json"), std::string::npos);
    // g1l_08 shortens XP0 (group 2), so its rise is 3 ps faster than at g1s_08
    write_nand2_splits(build, 50, 53);
    EXPECT_EQ(command_costs(args), 0);
    auto rows = read_costs(build / "costs" / "sg13g2" / "tt_025C.csv");
    ASSERT_EQ(rows.size(), 2u);
    // A-Y/rise through XP0 alone, group 2: +1 by the rule and by the fit
    EXPECT_EQ(rows[0].coloring, "C12");
    EXPECT_EQ(rows[0].devices, "XP0");
    EXPECT_DOUBLE_EQ(rows[0].rule, 1);
    EXPECT_DOUBLE_EQ(rows[0].fitted, 1);
    EXPECT_DOUBLE_EQ(rows[1].rule, -1);
    EXPECT_DOUBLE_EQ(rows[1].fitted, -1);
    EXPECT_EQ(rows[0].kind, "one_group");
    EXPECT_NEAR(rows[0].direct, -3, 1e-9);
    EXPECT_NEAR(rows[1].direct, 3, 1e-9);
    EXPECT_FALSE(direct_disagrees(rows[0].rule, rows[0].direct));
}

TEST(Costs, KindOfAnArcByTheGroupsOfEachStage)
{
    EXPECT_EQ(cost_kind(stages_of({{"XN1", "XN0"}}), nand2_groups), "both_groups");
    EXPECT_EQ(cost_kind(stages_of({{"XN1", "XP1"}}), nand2_groups), "one_group");
    EXPECT_EQ(cost_kind(stages_of({{"XN1"}, {"XN0"}}), nand2_groups), "one_group");
    EXPECT_EQ(cost_kind(stages_of({{"XP0"}, {"XN0", "XP1"}}), nand2_groups), "both_groups");
    EXPECT_NE(error_of([&] { cost_kind(stages_of({{"XQ9"}}), nand2_groups); }).find("XQ9"), std::string::npos);
}

TEST(Costs, CorrelationOfEqualValuesIsUndefinedWithItsReason)
{
    EXPECT_EQ(correlation_text({0, 0, 0}, {0.97, -1, 0.5}), "undefined: every rule cost is 0");
    EXPECT_EQ(correlation_text({1, -1, 0}, {0.5, 0.5, 0.5}), "undefined: every fitted cost is 0.5");
    // two arcs always correlate by +-1
    EXPECT_EQ(correlation_text({1, -1}, {0.9, 0.3}), "undefined: fewer than three arcs");
    EXPECT_EQ(correlation_text({1}, {0.5}), "undefined: fewer than three arcs");
    EXPECT_EQ(correlation_text({}, {}), "undefined: fewer than three arcs");
    EXPECT_EQ(correlation_text({1, 2, 3}, {1, 3, 2}), "0.5");
    EXPECT_EQ(correlation_text({1, 3, 2}, {1, 2, 3}), "0.5");
    EXPECT_THROW(correlation_text({1, 2}, {1}), Error);
}

TEST(Costs, SplitDelayOffTheGridInBothAxesAndTheLastInterval)
{
    auto split = made_split("g1l_08", nand2_rise, 40);
    // 40 + slew / 100 + load / 5 is bilinear, so interpolation gives it exactly
    EXPECT_NEAR(split_delay(split, nand2_rise, 100, 10), 43, 1e-9);
    EXPECT_NEAR(split_delay(split, nand2_rise, 55, 5.5), 41.65, 1e-9);
    EXPECT_NEAR(split_delay(split, nand2_rise, 550, 55), 56.5, 1e-9);
    EXPECT_NEAR(split_delay(split, nand2_rise, 1000, 100), 70, 1e-9);
    EXPECT_THROW(split_delay(split, nand2_rise, 2000, 10), Error);
    Event other = nand2_rise;
    other.side["B"] = false;
    EXPECT_NE(error_of([&] { split_delay(split, other, 100, 10); }).find("holds no event"), std::string::npos);
    auto missing = split;
    missing["events"][0]["missing"].push_back("A falling at 10 ps");
    EXPECT_NE(error_of([&] { split_delay(missing, nand2_rise, 100, 10); }).find("without a value"), std::string::npos);
    auto failed = split;
    failed["failed"] = "ngspice stopped";
    EXPECT_NE(error_of([&] { split_delay(failed, nand2_rise, 100, 10); }).find("failed"), std::string::npos);
    auto garbled = split;
    garbled["events"][0].erase("delay");
    EXPECT_NE(error_of([&] { split_delay(garbled, nand2_rise, 100, 10); }).find("does not read"), std::string::npos);
}

TEST(Costs, DirectChangeByHandAgainstTheFitAndTheRule)
{
    // one device of group 2 at 0.5 ps/nm: g1l_08 moves it by -4% of 130 nm, g1s_08 by +4%, so the change is
    // 0.5 * (-5.2 - 5.2) = -5.2 ps, and split runs made from the same slope give the same by a second way
    auto arc = middle_arc({{"XP0", 0.5}});
    arc.groups = {{"XP0", 2}};
    EXPECT_NEAR(fitted_direct_change(arc), -5.2, 1e-9);
    auto longer = made_split("g1l_08", nand2_rise, 50 - 2.6), shorter = made_split("g1s_08", nand2_rise, 50 + 2.6);
    double direct = direct_change(longer, shorter, nand2_rise, arc);
    EXPECT_NEAR(direct, -5.2, 1e-9);
    // the rule gives XP0 +1 in C12 and the fitted cost is +1: the direct change agrees when read as a cost
    EXPECT_NEAR(fitted_cost(arc, stages_of({{"XP0"}}), nand2_groups, false), 1, 1e-12);
    EXPECT_GT(direct_as_cost(direct), 0);
    EXPECT_FALSE(direct_disagrees(1, direct));
    EXPECT_TRUE(direct_disagrees(-1, direct));
    EXPECT_THROW(direct_change(shorter, longer, nand2_rise, arc), Error);
}

TEST(Costs, DirectDisagreementJustEitherSideOfZero)
{
    EXPECT_FALSE(direct_disagrees(1, -0.001));
    EXPECT_TRUE(direct_disagrees(1, 0.001));
    EXPECT_TRUE(direct_disagrees(1, 0));
    EXPECT_FALSE(direct_disagrees(-1, 0.001));
    EXPECT_TRUE(direct_disagrees(-1, -0.001));
    EXPECT_FALSE(direct_disagrees(0, 5));
    EXPECT_FALSE(direct_disagrees(0, -5));
    // a fitted cost is judged the same way
    EXPECT_TRUE(direct_disagrees(0.97, 0.249));
    EXPECT_FALSE(direct_disagrees(0.97, -0.249));
}
