#include "helpers.hpp"
#include "playback.hpp"
#include "skew_tables.hpp"
#include "value_rows.hpp"

#include <gtest/gtest.h>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::scratch_folder;

namespace {

const std::vector<DeviceGroup> devices = {{"X0", 'n', "A1", 1}, {"X1", 'p', "B1", 2}};
const std::vector<double> skews = {-40, -20, 0, 20, 40};

// a21oi's falling pair with A2 high over skews -40 .. 40 ps and loads 1, 5 fF; the nominal delay falls
// from 80 ps with B1 leading by 40 ps to 40 ps with A1 leading by 40 ps, so the two ends differ
SkewTable sloped_table(const Pair& pair)
{
    Eigen::MatrixXd nominal(5, 2);
    for (long k = 0; k < 5; ++k)
        nominal.row(k).setConstant(60 - skews[k] / 2);
    SkewTable table;
    table.pair = pair;
    table.fit = ArcFit{pair.causing_positive, "Y", false, "A2=1", skews, {1, 5}, {}, {}, 150, {{"X0", 1}, {"X1", 2}}};
    auto quantity = ecmis::testing::linear_quantity(nominal, {{"X0", Eigen::MatrixXd::Constant(5, 2, 0.2)},
                                                             {"X1", Eigen::MatrixXd::Constant(5, 2, 0.1)}}, 150);
    table.fit.delay = quantity;
    table.fit.transition = quantity;
    ecmis::testing::nominal_on_fit_axes(table);
    return table;
}

Pair written_pair()
{
    return {"A1", "B1", true, "Y", false, {{"A2", true}}, "B1", "A1"};
}

// the pair as the planted fault writes it: the inputs in the other order
Pair swapped_pair()
{
    return {"B1", "A1", true, "Y", false, {{"A2", true}}, "B1", "A1"};
}

PlaybackSplit split_named(const std::string& name)
{
    if (name == "nominal")
        return {"nominal", 0, 0, false, ""};
    for (const auto& split : playback_splits())
        if (split.name == name)
            return split;
    throw Error("no playback split " + name);
}

// the circuit's delay at a split and skew: the clean model's own value, so that the clean playback passes
double circuit(const PlaybackSplit& split, double skew)
{
    SkewTable truth = sloped_table(written_pair());
    return model_value(truth, false, playback_moves(split, devices, 150), skew, 3);
}

// the playback of a table: with mirrored set, each deck leads with the other input, so the run at skew s
// is the circuit at -s; those are the runs of a model written with its inputs swapped
CheckResult playback_of(const SkewTable& table, bool mirrored)
{
    CheckResult result{"playback", "sky130", "sky130_fd_sc_hd__a21oi_1", "tt_025C", "made-up playback of the value rows test", {}, {}};
    for (double skew : {-30.0, -10.0, 10.0, 30.0})
        for (const auto& split : playback_splits()) {
            double run_at = mirrored ? -skew : skew;
            auto moves = playback_moves(split, devices, 150);
            double nominal = circuit(split_named("nominal"), run_at);
            for (const auto& row : judge_playback(table, false, split, moves, skew, 3, nominal, circuit(split, run_at)))
                result.rows.push_back(row);
        }
    return result;
}

CheckRow value_row(const std::string& table, double measured, double model)
{
    CheckRow row{table, "cell_fall", "value", "g1l_04 from A1", 10, 3, measured, model, 0, false, {}};
    return row;
}

CheckResult rows_of(const std::vector<CheckRow>& rows)
{
    return {"playback", "sky130", "sky130_fd_sc_hd__a21oi_1", "tt_025C", "made-up rows", rows, {}};
}

}

TEST(ValueRows, KeyTakesTheInputsInEitherOrder)
{
    EXPECT_EQ(unordered_table_key("A1,B1-Y/fall@A2=1"), unordered_table_key("B1,A1-Y/fall@A2=1"));
    EXPECT_NE(unordered_table_key("A1,B1-Y/fall@A2=1"), unordered_table_key("A1,B1-Y/rise@A2=1"));
    EXPECT_NE(unordered_table_key("A1,B1-Y/fall@A2=1"), unordered_table_key("A1,B1-Y/fall@A2=0"));
    EXPECT_NE(error_of([] { unordered_table_key("A1-Y/fall"); }), "");
}

TEST(ValueRows, CleanModelPassesAgainOverTheSameRuns)
{
    auto before = playback_of(sloped_table(written_pair()), false);
    auto judged = judge_value_rows(before, before);
    ASSERT_TRUE(judged.faults.empty());
    ASSERT_EQ(judged.tables.size(), 1u);
    EXPECT_FALSE(judged.tables[0].miss);
    EXPECT_EQ(judged.tables[0].rows, 40u);
}

TEST(ValueRows, SwappedModelMissesOverTheSameRunsInBothNamings)
{
    auto before = playback_of(sloped_table(written_pair()), false);
    for (const auto& pair : {swapped_pair(), written_pair()}) {
        auto after = playback_of(sloped_table(pair), true);
        auto judged = judge_value_rows(before, after);
        ASSERT_TRUE(judged.faults.empty());
        ASSERT_EQ(judged.tables.size(), 1u);
        EXPECT_TRUE(judged.tables[0].miss);
        EXPECT_EQ(judged.tables[0].after, pair.name());
        // the ends differ by 30 ps of about 60: at skew 30 the model gives 45 ps where B1 leads the run by 30 ps (75 ps)
        EXPECT_NEAR(std::fabs(judged.tables[0].worst.slew), 30, 1e-9);
        EXPECT_NEAR(std::fabs(judged.tables[0].worst.model - judged.tables[0].worst.measured), 30, 1);
        auto line = value_verdict_line(judged.tables[0]);
        EXPECT_EQ(line.rfind("value rows passed before and miss now: A1,B1-Y/fall@A2=1", 0), 0u) << line;
    }
}

TEST(ValueRows, JustInsideAndJustPastTheValueBound)
{
    auto before = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100)});
    auto inside = judge_value_rows(before, rows_of({value_row("B1,A1-Y/fall@A2=1", 100, 104.99)}));
    auto past = judge_value_rows(before, rows_of({value_row("B1,A1-Y/fall@A2=1", 100, 105.01)}));
    EXPECT_FALSE(inside.tables.at(0).miss);
    EXPECT_TRUE(past.tables.at(0).miss);
    auto small_inside = judge_value_rows(before, rows_of({value_row("B1,A1-Y/fall@A2=1", 20, 21.99)}));
    auto small_past = judge_value_rows(before, rows_of({value_row("B1,A1-Y/fall@A2=1", 20, 22.01)}));
    EXPECT_FALSE(small_inside.tables.at(0).miss);
    EXPECT_TRUE(small_past.tables.at(0).miss);
}

TEST(ValueRows, BoundIsTheSpecificationsNotTheFilesAllowance)
{
    auto before = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100)});
    auto loose = value_row("A1,B1-Y/fall@A2=1", 100, 110);
    loose.allowed = 50;
    loose.pass = true;
    EXPECT_TRUE(judge_value_rows(before, rows_of({loose})).tables.at(0).miss);
}

TEST(ValueRows, WorstRowInBothOrders)
{
    auto before = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100), value_row("A1,B1-Y/fall@A2=1", 100, 101)});
    auto near = value_row("A1,B1-Y/fall@A2=1", 100, 107), far = value_row("A1,B1-Y/fall@A2=1", 100, 112);
    far.slew = -30;
    for (const auto& rows : {std::vector<CheckRow>{near, far}, std::vector<CheckRow>{far, near}}) {
        auto judged = judge_value_rows(before, rows_of(rows));
        EXPECT_TRUE(judged.faults.empty());
        EXPECT_DOUBLE_EQ(judged.tables.at(0).worst.model, 112);
        EXPECT_DOUBLE_EQ(judged.tables.at(0).worst.slew, -30);
    }
}

TEST(ValueRows, OnlyTablesThatPassedBeforeAreJudged)
{
    auto before = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100), value_row("A1,B1-Y/rise@A2=1", 100, 120)});
    auto after = rows_of({value_row("B1,A1-Y/fall@A2=1", 100, 100), value_row("B1,A1-Y/rise@A2=1", 100, 130)});
    auto judged = judge_value_rows(before, after);
    ASSERT_EQ(judged.tables.size(), 1u);
    EXPECT_EQ(judged.tables[0].before, "A1,B1-Y/fall@A2=1");
    EXPECT_FALSE(judged.tables[0].miss);
    ASSERT_EQ(judged.skipped.size(), 1u);
    EXPECT_EQ(judged.skipped[0].rfind("A1,B1-Y/rise@A2=1, 1 of 1 value rows miss in the first playback, worst 20%", 0), 0u)
        << judged.skipped[0];
}

TEST(ValueRows, RowsLostOnTheWayAreAFault)
{
    auto before = playback_of(sloped_table(written_pair()), false);
    auto fewer = before;
    fewer.rows.pop_back();
    while (fewer.rows.back().kind != "value")
        fewer.rows.pop_back();
    fewer.rows.pop_back();
    auto judged = judge_value_rows(before, fewer);
    ASSERT_EQ(judged.faults.size(), 1u);
    EXPECT_NE(judged.faults[0].find("holds 3 value rows of cell_fall at held_-3_+5 where the first holds 4"), std::string::npos)
        << judged.faults[0];

    auto other_quantity = before;
    for (auto& row : other_quantity.rows)
        row.table = "fall_transition";
    EXPECT_EQ(judge_value_rows(before, other_quantity).faults.size(), 10u);
}

TEST(ValueRows, NoTableThatPassedBeforeIsAFault)
{
    auto before = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 120)});
    auto judged = judge_value_rows(before, rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 200)}));
    EXPECT_TRUE(judged.tables.empty());
    ASSERT_EQ(judged.faults.size(), 1u);
    EXPECT_NE(judged.faults[0].find("nothing to judge"), std::string::npos);
}

TEST(ValueRows, UnmatchedOrTwiceMatchedTableIsAFault)
{
    auto before = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100)});
    EXPECT_EQ(judge_value_rows(before, rows_of({value_row("A1,B1-Y/rise@A2=1", 100, 100)})).faults.size(), 1u);
    auto twice = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100), value_row("B1,A1-Y/fall@A2=1", 100, 100)});
    EXPECT_EQ(judge_value_rows(before, twice).faults.size(), 1u);
}

TEST(ValueRows, PlaybackOfAnotherCellOrCheckFails)
{
    auto before = rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100)});
    auto other = before;
    other.cell = "sky130_fd_sc_hd__nand2_1";
    EXPECT_NE(error_of([&] { judge_value_rows(before, other); }), "");
    other = before;
    other.check = "pair_differences";
    EXPECT_NE(error_of([&] { judge_value_rows(before, other); }), "");
}

TEST(ValueRows, MissingOrGarbledPlaybackFileFails)
{
    auto folder = scratch_folder("value_rows", "garbled");
    auto good = folder / "good.json", garbled = folder / "garbled.json";
    write_check(rows_of({value_row("A1,B1-Y/fall@A2=1", 100, 100)}), good);
    write_text(garbled, "{\"check\": \"playback\", \"rows\": [");
    EXPECT_EQ(command_value_rows({good.string(), good.string()}), 0);
    EXPECT_NE(error_of([&] { command_value_rows({good.string(), garbled.string()}); }), "");
    EXPECT_NE(error_of([&] { command_value_rows({good.string(), (folder / "none.json").string()}); }), "");
    EXPECT_NE(error_of([&] { command_value_rows({good.string()}); }), "");
}
