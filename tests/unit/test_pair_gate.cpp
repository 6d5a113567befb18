#include "gate.hpp"
#include "pair_gate.hpp"

#include "helpers.hpp"
#include "skew_tables.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

using namespace ecmis;
using ecmis::testing::error_of;
using json = nlohmann::json;

namespace {

const std::string a21oi = "sky130_fd_sc_hd__a21oi_1";

// a21oi_1's pull-down pair with A2 high: either input alone pulls Y down, so the earlier one causes the fall
Pair parallel_fall()
{
    return {"A1", "B1", true, "Y", false, {{"A2", true}}, "B1", "A1"};
}

// the rise needs both A1 and B1 low, so the later input causes it
Pair series_rise()
{
    return {"A1", "B1", false, "Y", true, {{"A2", true}}, "A1", "B1"};
}

Pair series_fall()
{
    return {"A1", "A2", true, "Y", false, {{"B1", false}}, "A2", "A1"};
}

const std::string parallel_name = "A1,B1-Y/fall@A2=1", rise_name = "A1,B1-Y/rise@A2=1", series_name = "A1,A2-Y/fall@B1=0";
const std::string swept_name = "A2,B1-Y/fall@A1=1";

QuantityFit quantity(double nominal)
{
    Eigen::MatrixXd slope = Eigen::MatrixXd::Constant(2, 2, 0.3);
    return ecmis::testing::linear_quantity(Eigen::MatrixXd::Constant(2, 2, nominal), {{"X0", slope}, {"X1", slope}}, 150);
}

SkewTable made_table(const Pair& pair)
{
    ArcFit fit{pair.causing_positive, pair.output, pair.output_rise, "made-up side", {-40, 40}, {1, 4}, quantity(50), quantity(30), 150,
               {{"X0", 1}, {"X1", 2}}};
    AxisEnd end{true, 4, 80, pair.causing_positive, 1, 52.5, 52, 31, 30.5, true};
    return ecmis::testing::on_fit_axes(pair, fit, {end});
}

// three tables, and a fourth whose axis end the sweep never brought to the single-input arc
SkewModel made_model()
{
    SkewModel model{"sky130", a21oi, "tt_025C", 150, 40, {{"X0", 'n', "A1", 1}, {"X1", 'p', "B1", 2}}, {}, {}};
    for (const auto& pair : {parallel_fall(), series_rise(), series_fall()})
        model.tables.push_back(made_table(pair));
    model.left_out.push_back({swept_name, "the positive end at 4 fF stayed 3.1 ps from B1's arc after 6 doublings"});
    return model;
}

CheckRow row(const std::string& table, const std::string& kind, double measured, double model, double allowed, bool pass)
{
    CheckRow made;
    made.arc = table;
    made.table = table.find("/rise") != std::string::npos ? "cell_rise" : "cell_fall";
    made.kind = kind;
    made.item = "g1l_04";
    made.slew = -37.5;
    made.load = 2.4;
    made.measured = measured;
    made.model = model;
    made.allowed = allowed;
    made.pass = pass;
    return made;
}

CheckResult result(const std::string& check, const std::vector<CheckRow>& rows)
{
    return CheckResult{check, "sky130", a21oi, "tt_025C", "made-up rows for the pair gate test", rows, {}};
}

// every table of the model with a passing row in both checks
PairGatedCell gated_cell()
{
    PairGatedCell gated{a21oi, "a21oi_1", {}, made_model(), {}};
    std::vector<CheckRow> playback, differences;
    for (const auto& name : {parallel_name, rise_name, series_name}) {
        playback.push_back(row(name, "value", 80, 81, 4, true));
        differences.push_back(row(name, "sensitivity", 0.5, 0.52, 0.05, true));
    }
    gated.results["playback"] = result("playback", playback);
    gated.results["pair_differences"] = result("pair_differences", differences);
    return gated;
}

// the parallel fall misses playback by 8 ps against 5
PairGatedCell gated_with_miss()
{
    PairGatedCell gated = gated_cell();
    gated.results["playback"].rows.push_back(row(parallel_name, "value", 100, 108, 5, false));
    return gated;
}

std::string listed(const std::string& check, const std::string& table)
{
    return pending_key(check, "sky130", "tt_025C", a21oi, table) + "  made-up reason\n";
}

// the rows a21oi_1 with its playback miss needs
std::string needed_rows()
{
    return listed("playback", parallel_name) + listed("skew_axis_ends", swept_name);
}

PairGateInputs inputs_for(const PairGatedCell& gated, const std::string& pending)
{
    return PairGateInputs{"sky130", "tt_025C", {gated}, pending};
}

std::string joined(const std::vector<std::string>& faults)
{
    std::string text;
    for (const auto& fault : faults)
        text += fault + "\n";
    return text;
}

size_t count_naming(const std::vector<std::string>& faults, const std::string& text)
{
    size_t count = 0;
    for (const auto& fault : faults)
        count += fault.find(text) != std::string::npos;
    return count;
}

std::vector<std::string> table_names(const SkewModel& model)
{
    std::vector<std::string> names;
    for (const auto& table : model.tables)
        names.push_back(table.name());
    return names;
}

std::string reason_of(const SkewModel& model, const std::string& table)
{
    for (const auto& out : model.left_out)
        if (out.pair == table)
            return out.reason;
    return "";
}

}

TEST(PairGate, PairNames)
{
    for (const auto& name : {parallel_name, rise_name, series_name, std::string("A,B-Y/rise"), std::string("A1,B1-Y/fall@A2=1,C1=0")})
        EXPECT_EQ(error_of([&] { check_pair_name(name); }), "") << name;
    for (const char* garbled : {"", "A1-Y/fall", "A1,B1-Y/up", ",B1-Y/fall", "A1,-Y/fall", "A1,B1-/fall", "A1,B1-Y/fall@", "A1,B1-Y/fall@A2",
                                "A1,B1-Y", "A1,B1,C1-Y/fall", "A1,B1-Y/fall@A2=1 made-up", "A1,B1:Y/fall"})
        EXPECT_NE(error_of([&] { check_pair_name(garbled); }), "") << garbled;
    EXPECT_EQ(parallel_fall().name(), parallel_name);
    EXPECT_EQ(series_rise().name(), rise_name);
    EXPECT_FALSE(parallel_fall().series());
    EXPECT_TRUE(series_rise().series());
}

TEST(PairGate, ListedMissPasses)
{
    auto faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows()));
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(PairGate, UnlistedMissFails)
{
    auto faults = pair_gate_faults(inputs_for(gated_with_miss(), listed("skew_axis_ends", swept_name)));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("ecmis:playback:sky130/tt_025C/" + a21oi + "/" + parallel_name + ": missed the playback check, worst 8%"),
              std::string::npos)
        << faults[0];
    EXPECT_NE(faults[0].find("1.6 times its allowance"), std::string::npos) << faults[0];

    faults = pair_gate_faults(inputs_for(gated_with_miss(), listed("playback", parallel_name)));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("ecmis:skew_axis_ends:sky130/tt_025C/" + a21oi + "/" + swept_name + ": the sweep left the table out (the positive end"),
              std::string::npos)
        << faults[0];

    faults = pair_gate_faults(inputs_for(gated_with_miss(), pending_key("playback", "sky130", "tt_025C", a21oi, parallel_name) + "\n"
                                                                + listed("skew_axis_ends", swept_name)));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("gives no reason"), std::string::npos) << faults[0];
}

TEST(PairGate, StaleRowFails)
{
    auto faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + listed("pair_differences", parallel_name)));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("ecmis:pair_differences:sky130/tt_025C/" + a21oi + "/" + parallel_name + ": nothing under the pending row fails"),
              std::string::npos)
        << faults[0];

    faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + listed("skew_axis_ends", series_name)));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("ecmis:skew_axis_ends:sky130/tt_025C/" + a21oi + "/" + series_name + ": nothing under"), std::string::npos)
        << faults[0];

    // the playback row stands no more once the miss is gone
    faults = pair_gate_faults(inputs_for(gated_cell(), needed_rows()));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("/" + parallel_name + ": nothing under"), std::string::npos) << faults[0];

    // rows of another corner or of a cell that is not gated are left alone
    std::string others = pending_key("playback", "sky130", "tt_125C", a21oi, series_name) + "  made-up\n"
                         + pending_key("playback", "sky130", "tt_025C", "sky130_fd_sc_hd__nand2_1", "A,B-Y/fall") + "  made-up\n";
    faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + others));
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(PairGate, RowOfATableThisBuildDoesNotSweepIsNotJudged)
{
    // a sample of the cell's pairs: a row of a pair that the model neither holds nor left out stands unjudged
    std::string unswept = pending_key("playback", "sky130", "tt_025C", a21oi, "A2,B1-Y/rise@A1=1") + "  made-up\n";
    auto faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + unswept));
    EXPECT_TRUE(faults.empty()) << joined(faults);
    // while a row of a table the model holds is judged
    faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + listed("pair_differences", series_name)));
    EXPECT_EQ(faults.size(), 1u) << joined(faults);
}

TEST(PairGate, RowTwiceFails)
{
    auto faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + listed("playback", parallel_name)));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("holds the row twice"), std::string::npos) << faults[0];
}

TEST(PairGate, GarbledRowFails)
{
    std::string cell = "ecmis:playback:sky130/tt_025C/" + a21oi;
    for (const std::string& garbled : std::vector<std::string>{cell + "  the whole cell", cell + "/A1-Y/fall  an arc, not a pair",
                                                               "ecmis:pair_differences:sky130/tt_025C  garbled",
                                                               "ecmis:skew_axis_ends:sky130/tt_025C/" + a21oi + "/A1,B1-Y/up  garbled edge"}) {
        auto faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + garbled + "\n"));
        ASSERT_EQ(faults.size(), 1u) << garbled << "\n" << joined(faults);
        EXPECT_NE(faults[0].find("does not parse"), std::string::npos) << faults[0];
    }

    // rows of the checks themselves are of another kind, and the accuracy gate does not judge them
    auto faults = pair_gate_faults(inputs_for(gated_with_miss(), needed_rows() + "ecmis:checks:skew_playback  not built yet\n"
                                                                     + "ecmis:checks:skew_axis_ends  not built yet\n"));
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(PairGate, WorseRowIsTheReasonInBothOrders)
{
    // 12 ps against 5 is farther past its allowance than 200% of a 1 ps change against 1.9
    auto smaller = row(parallel_name, "value", 100, 108, 5, false), larger = row(parallel_name, "value", 100, 112, 5, false),
         relative = row(parallel_name, "change", 1, 3, 1.9, false);
    for (const auto& rows : {std::vector<CheckRow>{smaller, relative, larger}, std::vector<CheckRow>{larger, relative, smaller}}) {
        PairGatedCell gated = gated_cell();
        auto& playback = gated.results["playback"].rows;
        playback.insert(playback.end(), rows.begin(), rows.end());
        SkewModel published = published_model(*gated.model, gated.results);
        std::string reason = reason_of(published, parallel_name);
        EXPECT_NE(reason.find("missed the playback check, worst 12% (value g1l_04 cell_fall at skew -37.5 ps, load 2.4 fF: model 112"),
                  std::string::npos)
            << reason;
        EXPECT_NE(reason.find("2.4 times its allowance"), std::string::npos) << reason;
        auto faults = pair_gate_faults(inputs_for(gated, needed_rows()));
        EXPECT_TRUE(faults.empty()) << joined(faults);
    }

    // of two checks, each gives its own worst row
    PairGatedCell gated = gated_with_miss();
    gated.results["pair_differences"].rows.push_back(row(parallel_name, "sensitivity", 0.4, 0.5, 0.04, false));
    std::string reason = reason_of(published_model(*gated.model, gated.results), parallel_name);
    EXPECT_NE(reason.find("missed the pair finite-difference check, worst 25%"), std::string::npos) << reason;
    EXPECT_NE(reason.find(" and the playback check, worst 8%"), std::string::npos) << reason;
}

TEST(PairGate, PublishedModelLeavesMissedTablesOut)
{
    PairGatedCell gated = gated_with_miss();
    gated.results["pair_differences"].rows.push_back(row(series_name, "sensitivity", 0.4, 0.5, 0.04, false));
    SkewModel published = published_model(*gated.model, gated.results);
    EXPECT_EQ(table_names(published), std::vector<std::string>{rise_name});
    ASSERT_EQ(published.left_out.size(), 3u);
    EXPECT_EQ(published.left_out[0].pair, swept_name);
    EXPECT_EQ(published.left_out[0].reason, made_model().left_out[0].reason);
    EXPECT_EQ(published.left_out[1].pair, series_name);
    EXPECT_EQ(published.left_out[2].pair, parallel_name);
    EXPECT_TRUE(published_model_faults(*gated.model, gated.results, published).empty());

    json data = json::parse(published_skew_json(*gated.model, gated.results));
    std::string generator = data.at("generator");
    EXPECT_NE(generator.find("ecmis skew"), std::string::npos) << generator;
    EXPECT_NE(generator.find("ecmis pair-gate"), std::string::npos) << generator;
    EXPECT_EQ(data.at("tables").size(), 1u);
    EXPECT_EQ(data.at("left_out").size(), 3u);
}

TEST(PairGate, PublishedTextHoldingAMissFails)
{
    PairGatedCell gated = gated_with_miss();
    fs::path folder = ecmis::testing::scratch_folder("pair_gate", "published");
    fs::path file = folder / "a21oi_1.json";
    auto faults_of = [&](const SkewModel& model) {
        write_text(file, skew_model_json(model));
        return published_file_faults(*gated.model, gated.results, file);
    };

    write_text(file, published_skew_json(*gated.model, gated.results));
    auto faults = published_file_faults(*gated.model, gated.results, file);
    EXPECT_TRUE(faults.empty()) << joined(faults);

    SkewModel holding = published_model(*gated.model, gated.results);
    holding.tables.push_back(made_table(parallel_fall()));
    faults = faults_of(holding);
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find(a21oi + " " + parallel_name + ": the published model would hold the table, which missed the playback check, worst 8%"),
              std::string::npos)
        << faults[0];

    faults = faults_of(*gated.model);
    EXPECT_EQ(count_naming(faults, "would hold the table"), 1u) << joined(faults);
    EXPECT_EQ(count_naming(faults, "left_out list does not name the table"), 1u) << joined(faults);

    SkewModel lacking = published_model(*gated.model, gated.results);
    lacking.tables.erase(lacking.tables.begin());
    EXPECT_EQ(count_naming(faults_of(lacking), rise_name + ": the table passed, but the published model lacks it"), 1u);
    SkewModel dropping = published_model(*gated.model, gated.results);
    dropping.left_out.erase(dropping.left_out.begin());
    EXPECT_EQ(count_naming(faults_of(dropping), swept_name + ": the published left_out list drops the table the sweep left out"), 1u);
    SkewModel unreasoned = published_model(*gated.model, gated.results);
    unreasoned.left_out.back().reason = " ";
    EXPECT_EQ(count_naming(faults_of(unreasoned), "gives no reason"), 1u);

    write_text(file, "{\"tables\": [");
    EXPECT_EQ(count_naming(published_file_faults(*gated.model, gated.results, file), "does not read back"), 1u);
    fs::remove(file);
    EXPECT_EQ(count_naming(published_file_faults(*gated.model, gated.results, file), "does not read back"), 1u);
    fs::remove_all(folder);
}

TEST(PairGate, ChecksThatDoNotCoverTheModelFail)
{
    PairGatedCell gated = gated_with_miss();
    auto& differences = gated.results["pair_differences"].rows;
    differences.erase(differences.begin() + 1);
    auto faults = pair_gate_faults(inputs_for(gated, needed_rows()));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find(a21oi + " " + rise_name + ": the pair finite-difference check has no row of this table of the model"),
              std::string::npos)
        << faults[0];

    gated = gated_with_miss();
    gated.results["playback"].rows.push_back(row(swept_name, "value", 80, 81, 4, true));
    EXPECT_EQ(count_naming(pair_gate_faults(inputs_for(gated, needed_rows())), swept_name + ": the playback check judges a table that the model does not hold"),
              1u);
}

TEST(PairGate, MissingGarbledOrStrangeCheckFilesFail)
{
    Kit kit = load_kit("sky130");
    fs::path build = ecmis::testing::scratch_folder("pair_gate", "files");
    fs::path cases = project_root() / "tests" / "cases" / "pair_gate";
    fs::path playback = check_file(build, "sky130", "tt_025C", "a21oi_1", "playback");
    fs::path differences = check_file(build, "sky130", "tt_025C", "a21oi_1", "pair_differences");
    fs::create_directories(playback.parent_path());
    fs::copy_file(cases / "pair_differences_garbled.json", differences);
    write_text(candidate_model_file(build, "sky130", "tt_025C", "a21oi_1"), skew_model_json(made_model()));

    auto gated = read_pair_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    EXPECT_TRUE(gated.model);
    EXPECT_TRUE(gated.results.empty());
    ASSERT_EQ(gated.unread.size(), 2u) << joined(gated.unread);
    EXPECT_NE(gated.unread[0].find("playback.json: no playback check"), std::string::npos) << gated.unread[0];
    EXPECT_NE(gated.unread[1].find("pair_differences.json: garbled"), std::string::npos) << gated.unread[1];
    EXPECT_EQ(pair_gate_faults(inputs_for(gated, listed("skew_axis_ends", swept_name))).size(), 2u);

    fs::copy_file(cases / "playback_empty.json", playback);
    PairGatedCell made = gated_cell();
    CheckResult stranger = made.results["pair_differences"];
    stranger.rows[0].arc = "A1,A2-Y/rise@B1=0";
    write_check(stranger, differences);
    gated = read_pair_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    ASSERT_EQ(gated.unread.size(), 2u) << joined(gated.unread);
    EXPECT_NE(gated.unread[0].find("playback.json: the check has no rows"), std::string::npos) << gated.unread[0];
    EXPECT_NE(gated.unread[1].find("pair_differences.json: the skew model of " + a21oi + " holds no table A1,A2-Y/rise@B1=0"), std::string::npos)
        << gated.unread[1];

    CheckResult other = made.results["playback"];
    other.kit = "nokit";
    write_check(other, playback);
    stranger.rows[0].arc = swept_name;
    write_check(stranger, differences);
    gated = read_pair_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    ASSERT_EQ(gated.unread.size(), 2u) << joined(gated.unread);
    EXPECT_NE(gated.unread[0].find("nokit"), std::string::npos) << gated.unread[0];
    EXPECT_NE(gated.unread[1].find("holds no table " + swept_name), std::string::npos) << gated.unread[1];

    SkewModel elsewhere = made_model();
    elsewhere.corner = "tt_125C";
    write_text(candidate_model_file(build, "sky130", "tt_025C", "a21oi_1"), skew_model_json(elsewhere));
    gated = read_pair_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    EXPECT_FALSE(gated.model);
    EXPECT_NE(joined(gated.unread).find("holds the skew model of sky130 tt_125C"), std::string::npos) << joined(gated.unread);
    fs::remove(candidate_model_file(build, "sky130", "tt_025C", "a21oi_1"));
    gated = read_pair_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    EXPECT_NE(joined(gated.unread).find("a21oi_1.model.json: no skew model was written"), std::string::npos) << joined(gated.unread);
    fs::remove_all(build);
}

TEST(PairGate, Command)
{
    fs::path build = ecmis::testing::scratch_folder("pair_gate", "command");
    PairGatedCell gated = gated_with_miss();
    for (const auto& [check, checked] : gated.results)
        write_check(checked, check_file(build, "sky130", "tt_025C", "a21oi_1", check));
    write_text(candidate_model_file(build, "sky130", "tt_025C", "a21oi_1"), skew_model_json(*gated.model));
    fs::path pending = build / "pending";
    write_text(pending, "# made-up pending list\n" + needed_rows());
    fs::path published = skew_model_file(build, "sky130", "tt_025C", "a21oi_1");

    std::vector<std::string> args = {"sky130", "tt_025C", "--cells", "a21oi_1", "--build", build.string(), "--pending", pending.string()};
    EXPECT_EQ(command_pair_gate(args), 0);
    SkewModel model = read_skew_model(published);
    EXPECT_EQ(table_names(model), (std::vector<std::string>{rise_name, series_name}));
    ASSERT_EQ(model.left_out.size(), 2u);
    EXPECT_EQ(model.left_out[1].pair, parallel_name);

    write_text(pending, "# made-up pending list\n" + listed("playback", parallel_name));
    EXPECT_EQ(command_pair_gate(args), 1);
    EXPECT_TRUE(fs::exists(published));

    // nothing is published without the playback file, and the file of the earlier run is removed
    write_text(pending, "# made-up pending list\n" + needed_rows());
    fs::remove(check_file(build, "sky130", "tt_025C", "a21oi_1", "playback"));
    EXPECT_EQ(command_pair_gate(args), 1);
    EXPECT_FALSE(fs::exists(published));

    args[0] = "nokit";
    EXPECT_NE(error_of([&] { command_pair_gate(args); }), "");
    args[0] = "sky130";
    args.back() = (build / "no_such_pending").string();
    EXPECT_NE(error_of([&] { command_pair_gate(args); }), "");
    EXPECT_NE(error_of([] { command_pair_gate({"sky130", "tt_025C"}); }), "");
    fs::remove_all(build);
}
