#include "costs.hpp"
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
    std::vector<CostRow> rows = {{"sg13g2_nand2_2", "C12", "A-Y", "fall", "B=1", 1, 0, -0.25, "series", "XN0 XN1"},
                                 {"sg13g2_nand2_2", "C21", "A-Y", "fall", "B=1", 1, 0, 0.25, "series", "XN0 XN1"}};
    write_text(folder / "good.csv", costs_csv(rows));
    auto read = read_costs(folder / "good.csv");
    ASSERT_EQ(read.size(), 2u);
    EXPECT_DOUBLE_EQ(read[1].fitted, 0.25);
    EXPECT_EQ(read[0].devices, "XN0 XN1");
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
    EXPECT_EQ(command_costs({"sg13g2", "tt_025C", "--cells", "nand2_2", "--build", build.string()}), 0);
    auto rows = read_costs(build / "costs" / "sg13g2" / "tt_025C.csv");
    ASSERT_EQ(rows.size(), 2u);
    // A-Y/rise through XP0 alone, group 2: +1 by the rule and by the fit
    EXPECT_EQ(rows[0].coloring, "C12");
    EXPECT_EQ(rows[0].devices, "XP0");
    EXPECT_DOUBLE_EQ(rows[0].rule, 1);
    EXPECT_DOUBLE_EQ(rows[0].fitted, 1);
    EXPECT_DOUBLE_EQ(rows[1].rule, -1);
    EXPECT_DOUBLE_EQ(rows[1].fitted, -1);
}
