#include "direction.hpp"
#include "gate.hpp"

#include "helpers.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <regex>

using namespace ecmis;
using ecmis::testing::error_of;
using json = nlohmann::json;

namespace {

const std::string a21oi = "sky130_fd_sc_hd__a21oi_1";
const std::string inverter = "sky130_fd_sc_hd__inv_1";

CheckRow row(const std::string& arc, const std::string& kind, double measured, double model, double allowed, bool pass)
{
    CheckRow made;
    made.arc = arc;
    made.table = arc.find("/rise") != std::string::npos ? "cell_rise" : "cell_fall";
    made.kind = kind;
    made.item = "groups_+3_-3";
    made.slew = 31.2;
    made.load = 2.4;
    made.measured = measured;
    made.model = model;
    made.allowed = allowed;
    made.pass = pass;
    return made;
}

CheckResult result(const std::string& check, const std::string& cell, const std::vector<CheckRow>& rows)
{
    return CheckResult{check, "sky130", cell, "tt_025C", "made-up rows for the gate test", rows, {}};
}

QuantityFit quantity(double nominal)
{
    QuantityFit made;
    made.nominal = Eigen::MatrixXd::Constant(2, 2, nominal);
    made.residual = Eigen::MatrixXd::Zero(2, 2);
    // made-up runs at +-6% of 150 nm, 0.3 ps/nm and 0.01 ps/nm^2
    std::vector<Eigen::MatrixXd> changes = {Eigen::MatrixXd::Constant(2, 2, -0.3 * 9 + 0.01 * 81), Eigen::MatrixXd::Constant(2, 2, 0.3 * 9 + 0.01 * 81)};
    for (const char* device : {"X0", "X1"})
        made.devices[device] = device_from_runs({-6, 6}, changes, 150, true);
    for (auto* term : {&made.interaction.a_longer, &made.interaction.a_shorter, &made.interaction.b_longer, &made.interaction.b_shorter, &made.interaction.c})
        *term = Eigen::MatrixXd::Zero(2, 2);
    return made;
}

Fit made_fit(const std::string& cell, const std::vector<std::string>& arcs)
{
    Fit fit{"sky130", cell, "tt_025C", 150, {{"X0", 'n', "A", 1}, {"X1", 'p', "A", 2}}, {}};
    for (const auto& name : arcs) {
        ArcName arc = parse_arc(name);
        fit.arcs.push_back({arc.input, arc.output, arc.output_rise, "made-up side", {20, 80}, {1, 4}, quantity(50), quantity(30), 150,
                            {{"X0", 1}, {"X1", 2}}});
    }
    return fit;
}

// a cell whose fit holds the arcs, each with a passing row in every check
GatedCell gated_cell(const std::string& cell, const std::string& short_name, const std::vector<std::string>& arcs)
{
    GatedCell gated{cell, short_name, {}, made_fit(cell, arcs), {}};
    std::vector<CheckRow> unseen, differences;
    for (const auto& arc : arcs) {
        unseen.push_back(row(arc, "value", 80, 81, 4, true));
        differences.push_back(row(arc, "sensitivity", 0.5, 0.52, 0.05, true));
    }
    gated.results["unseen"] = result("unseen", cell, unseen);
    gated.results["differences"] = result("differences", cell, differences);
    gated.results["direction"] = result("direction", cell, {row(arcs[0], "order", 0.2, 0.6, 0.2, true)});
    return gated;
}

// a21oi_1 with one unseen miss, A1-Y/fall at 8%, and every other row passing
GatedCell a21oi_with_miss()
{
    GatedCell gated = gated_cell(a21oi, "a21oi_1", {"A1-Y/fall", "A1-Y/rise", "A2-Y/fall", "B1-Y/rise"});
    gated.results["unseen"].rows.push_back(row("A1-Y/fall", "value", 100, 108, 5, false));
    gated.results["unseen"].rows.push_back(row("A1-Y/rise", "change", 2, 2.1, 0.2, true));
    return gated;
}

// an inverter has no NAND-type input, so its direction check does not apply
GatedCell inverter_with_miss()
{
    GatedCell gated = gated_cell(inverter, "inv_1", {"A-Y/fall", "A-Y/rise"});
    gated.results["differences"].rows.push_back(row("A-Y/rise", "sensitivity", 0.3, 0.4, 0.03, false));
    gated.results["direction"] = direction_not_applying(*gated.fit);
    return gated;
}

void write_cell(const fs::path& build, const GatedCell& gated)
{
    for (const auto& [check, checked] : gated.results)
        write_check(checked, check_file(build, "sky130", "tt_025C", gated.short_name, check));
    write_text(fit_file(build, "sky130", "tt_025C", gated.short_name), fit_json(*gated.fit));
}

std::string listed(const std::string& check, const std::string& cell, const std::string& arc)
{
    return pending_key(check, "sky130", "tt_025C", cell, arc) + "  missed the check, made-up reason\n";
}

GateInputs inputs_for(const std::vector<GatedCell>& cells, const std::string& pending)
{
    return GateInputs{"sky130", "tt_025C", cells, pending};
}

size_t count_naming(const std::vector<std::string>& faults, const std::string& text)
{
    size_t count = 0;
    for (const auto& fault : faults)
        count += fault.find(text) != std::string::npos;
    return count;
}

std::string joined(const std::vector<std::string>& faults)
{
    std::string text;
    for (const auto& fault : faults)
        text += fault + "\n";
    return text;
}

std::vector<std::string> arc_names(const json& published)
{
    std::vector<std::string> names;
    for (const auto& arc : published.at("arcs"))
        names.push_back(arc.at("input").get<std::string>() + "-" + arc.at("output").get<std::string>() + "/"
                        + (arc.at("output_rise").get<bool>() ? "rise" : "fall"));
    return names;
}

// the arc and worst rows of each left_out entry, as "A1-Y/fall unseen value 8"
std::vector<std::string> left_out_names(const json& published)
{
    std::vector<std::string> names;
    for (const auto& entry : published.at("left_out"))
        for (const auto& missed : entry.at("missed"))
            names.push_back(entry.at("arc").get<std::string>() + " " + missed.at("check").get<std::string>() + " "
                            + missed.at("kind").get<std::string>() + " " + format_number(missed.at("error_pct").get<double>(), 3));
    return names;
}

}

TEST(Gate, ArcNames)
{
    auto arc = parse_arc("A1-Y/fall");
    EXPECT_EQ(arc.input, "A1");
    EXPECT_EQ(arc.output, "Y");
    EXPECT_FALSE(arc.output_rise);
    EXPECT_TRUE(parse_arc("B-X/rise").output_rise);
    for (const char* garbled : {"", "A1Y/fall", "A1-Y/up", "-Y/rise", "A1-/rise", "A1-Y", "A1-Y/rise/2", "A 1-Y/rise"})
        EXPECT_NE(error_of([&] { parse_arc(garbled); }), "") << garbled;
}

TEST(Gate, WorstMissInBothOrders)
{
    // worst is farthest past the allowance: 12 ps against 5 is worse than 200% of a 1 ps change against 1.9
    auto smaller = row("A1-Y/fall", "value", 100, 108, 5, false), larger = row("A1-Y/fall", "value", 100, 112, 5, false),
         relative = row("A1-Y/fall", "change", 1, 3, 1.9, false), passing = row("A1-Y/fall", "value", 2, 3.9, 2, true);
    for (const auto& rows : {std::vector<CheckRow>{smaller, relative, larger, passing}, std::vector<CheckRow>{passing, larger, relative, smaller}}) {
        auto misses = arc_misses(result("unseen", a21oi, rows));
        ASSERT_EQ(misses.size(), 1u);
        EXPECT_EQ(misses[0].worst.model, 112);
        EXPECT_DOUBLE_EQ(error_pct(misses[0].worst), 12);
    }
    auto first = row("B1-Y/rise", "value", 100, 110, 5, false), second = row("B1-Y/rise", "value", 50, 60, 5, false);
    EXPECT_EQ(arc_misses(result("unseen", a21oi, {first, second}))[0].worst.measured, 100);
    EXPECT_EQ(arc_misses(result("unseen", a21oi, {second, first}))[0].worst.measured, 50);
}

TEST(Gate, ListedMissPasses)
{
    auto faults = gate_faults(inputs_for({a21oi_with_miss()}, listed("unseen", a21oi, "A1-Y/fall")));
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(Gate, UnlistedMissFails)
{
    auto faults = gate_faults(inputs_for({a21oi_with_miss()}, "# no rows\n"));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("ecmis:unseen:sky130/tt_025C/" + a21oi + "/A1-Y/fall: missed the unseen-split check, worst 8%"), std::string::npos)
        << faults[0];

    faults = gate_faults(inputs_for({a21oi_with_miss()}, pending_key("unseen", "sky130", "tt_025C", a21oi, "A1-Y/fall") + "\n"));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("gives no reason"), std::string::npos) << faults[0];
}

TEST(Gate, RowThatNoLongerMissesFails)
{
    std::string pending = listed("unseen", a21oi, "A1-Y/fall") + listed("differences", a21oi, "A2-Y/fall");
    auto faults = gate_faults(inputs_for({a21oi_with_miss()}, pending));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("ecmis:differences:sky130/tt_025C/" + a21oi + "/A2-Y/fall: nothing under the pending row fails"), std::string::npos)
        << faults[0];

    // rows of another corner or of a cell that is not gated are left alone
    pending = listed("unseen", a21oi, "A1-Y/fall") + pending_key("differences", "sky130", "tt_125C", a21oi, "A2-Y/fall") + "  made-up\n"
              + listed("direction", inverter, "A-Y/rise");
    faults = gate_faults(inputs_for({a21oi_with_miss()}, pending));
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(Gate, DirectionRowOfACellWhereTheCheckDoesNotApplyFails)
{
    // the check judges no arc of nor2_8, so its row would never be found stale
    const std::string nor2 = "sky130_fd_sc_hd__nor2_8";
    GatedCell made = gated_cell(nor2, "nor2_8", {"A-Y/fall", "A-Y/rise"});
    made.results["direction"] = direction_not_applying(*made.fit);
    auto faults = gate_faults(inputs_for({made}, listed("direction", nor2, "A-Y/rise")));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("ecmis:direction:sky130/tt_025C/" + nor2 + "/A-Y/rise: the NAND direction check does not apply to " + nor2
                             + ", so the row must be removed"),
              std::string::npos) << faults[0];
}

TEST(Gate, DirectionRowOfACellWhereTheCheckAppliesIsJudgedByItsArc)
{
    const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
    GatedCell made = gated_cell(nand2, "nand2_1", {"A-Y/rise", "A-Y/fall"});
    std::string pending = listed("direction", nand2, "A-Y/rise");
    auto faults = gate_faults(inputs_for({made}, pending));
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find("nothing under the pending row fails"), std::string::npos) << faults[0];
    EXPECT_EQ(count_naming(faults, "does not apply"), 0u);

    made.results["direction"].rows[0].pass = false;
    faults = gate_faults(inputs_for({made}, pending));
    EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(Gate, UnseenCheckItselfNeverPending)
{
    std::string ok = listed("unseen", a21oi, "A1-Y/fall");
    for (const std::string& row : std::vector<std::string>{"ecmis:checks:unseen_split_prediction  not built yet", "ecmis:checks:predicted_change  not built yet",
                                   "ecmis:unseen:sky130/tt_025C/" + a21oi + "  the whole cell", "ecmis:direction:sky130/tt_025C  garbled"}) {
        auto faults = gate_faults(inputs_for({a21oi_with_miss()}, ok + row + "\n"));
        EXPECT_EQ(faults.size(), 1u) << row << "\n" << joined(faults);
    }
    EXPECT_TRUE(gate_faults(inputs_for({a21oi_with_miss()}, ok + "ecmis:checks:nand_direction  not built yet\n")).empty());
    EXPECT_EQ(count_naming(gate_faults(inputs_for({a21oi_with_miss()}, ok + ok)), "twice"), 1u);
}

TEST(Gate, TwoCellsWithUnequalMissesInBothOrders)
{
    GatedCell two = a21oi_with_miss();
    two.results["unseen"].rows.push_back(row("B1-Y/rise", "change", 1, 1.5, 0.2, false));
    GatedCell one = inverter_with_miss();

    std::string both_of_two = listed("unseen", a21oi, "A1-Y/fall") + listed("unseen", a21oi, "B1-Y/rise");
    std::string one_of_two_and_one = listed("unseen", a21oi, "A1-Y/fall") + listed("differences", inverter, "A-Y/rise");
    for (const auto& cells : {std::vector<GatedCell>{two, one}, std::vector<GatedCell>{one, two}}) {
        auto inputs = inputs_for(cells, both_of_two);
        auto faults = gate_faults(inputs);
        ASSERT_EQ(faults.size(), 1u) << joined(faults);
        EXPECT_NE(faults[0].find("ecmis:differences:sky130/tt_025C/" + inverter + "/A-Y/rise: missed"), std::string::npos) << faults[0];

        inputs.pending = one_of_two_and_one;
        faults = gate_faults(inputs);
        ASSERT_EQ(faults.size(), 1u) << joined(faults);
        EXPECT_NE(faults[0].find("ecmis:unseen:sky130/tt_025C/" + a21oi + "/B1-Y/rise: missed"), std::string::npos) << faults[0];

        for (const auto& gated : cells) {
            json published = json::parse(published_json(*gated.fit, gated.results));
            std::vector<std::string> kept = {"A-Y/fall"}, left = {"A-Y/rise differences sensitivity 33.3"};
            if (gated.cell == a21oi) {
                kept = {"A1-Y/rise", "A2-Y/fall"};
                left = {"A1-Y/fall unseen value 8", "B1-Y/rise unseen change 50"};
            }
            EXPECT_EQ(arc_names(published), kept);
            EXPECT_EQ(left_out_names(published), left);
        }
    }
}

TEST(Gate, PublishedFileLeavesMissedArcsOut)
{
    GatedCell gated = a21oi_with_miss();
    auto& differences = gated.results["differences"].rows;
    differences.push_back(row("A1-Y/fall", "sensitivity", 0.5, 0.6, 0.05, false));
    differences.push_back(row("A1-Y/rise", "sensitivity", 0.5, 0.58, 0.05, false));
    differences.push_back(row("A1-Y/rise", "sensitivity", 0.4, 0.5, 0.04, false));
    // a direction miss leaves the arc published
    gated.results["direction"].rows.push_back(row("A2-Y/fall", "sign", 0.2, -0.1, 0, false));

    std::string text = published_json(*gated.fit, gated.results);
    json published = json::parse(text);
    EXPECT_EQ(arc_names(published), (std::vector<std::string>{"A2-Y/fall", "B1-Y/rise"}));
    EXPECT_EQ(left_out_names(published), (std::vector<std::string>{"A1-Y/fall differences sensitivity 20", "A1-Y/fall unseen value 8",
                                                                   "A1-Y/rise differences sensitivity 25"}));
    const json& worst = published["left_out"][0]["missed"][1];
    EXPECT_EQ(worst["item"], "groups_+3_-3");
    EXPECT_EQ(worst["table"], "cell_fall");
    EXPECT_DOUBLE_EQ(worst["slew_ps"].get<double>(), 31.2);
    EXPECT_DOUBLE_EQ(worst["load_ff"].get<double>(), 2.4);
    EXPECT_DOUBLE_EQ(worst["measured"].get<double>(), 100);
    EXPECT_DOUBLE_EQ(worst["model"].get<double>(), 108);
    EXPECT_DOUBLE_EQ(worst["allowed"].get<double>(), 5);
    EXPECT_NE(published["generator"].get<std::string>().find("ecmis gate"), std::string::npos);
    EXPECT_EQ(published["cell"], a21oi);
    EXPECT_EQ(published["devices"].size(), 2u);
    EXPECT_DOUBLE_EQ(published["arcs"][0]["delay"]["devices"]["X1"]["sensitivity"][1][0].get<double>(), 0.3);
    EXPECT_TRUE(published_faults(*gated.fit, gated.results, text).empty()) << joined(published_faults(*gated.fit, gated.results, text));

    // every arc missed, so none is published
    gated.results["unseen"].rows.push_back(row("A2-Y/fall", "value", 10, 20, 2, false));
    gated.results["unseen"].rows.push_back(row("B1-Y/rise", "value", 10, 20, 2, false));
    published = json::parse(published_json(*gated.fit, gated.results));
    EXPECT_TRUE(published["arcs"].empty());
    EXPECT_EQ(published["left_out"].size(), 4u);

    // a change measured at zero has no percent error
    gated.results["unseen"].rows.push_back(row("A2-Y/fall", "change", 0, 3, 0.02, false));
    published = json::parse(published_json(*gated.fit, gated.results));
    EXPECT_TRUE(published["left_out"][2]["missed"][0]["error_pct"].is_null()) << published["left_out"][2].dump();
    EXPECT_DOUBLE_EQ(published["left_out"][2]["missed"][0]["model"].get<double>(), 3);
}

TEST(Gate, PublishedFileThatHoldsAMissFails)
{
    GatedCell gated = a21oi_with_miss();
    json published = json::parse(published_json(*gated.fit, gated.results));
    auto faults_of = [&](const json& data) { return published_faults(*gated.fit, gated.results, data.dump()); };

    json holding = published;
    holding["arcs"].push_back(json::parse(fit_json(*gated.fit))["arcs"][0]);
    auto faults = faults_of(holding);
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find(a21oi + " A1-Y/fall: the published sensitivities would hold the arc, which missed the unseen-split check, worst 8%"),
              std::string::npos)
        << faults[0];

    json unnamed = published;
    unnamed["left_out"] = json::array();
    EXPECT_EQ(count_naming(faults_of(unnamed), "left_out list does not name the arc"), 1u);
    json lacking = published;
    lacking["arcs"].erase(0);
    EXPECT_EQ(count_naming(faults_of(lacking), "A1-Y/rise: the arc passed, but the published sensitivities lack it"), 1u);
    json stranger = published;
    stranger["arcs"][0]["input"] = "C1";
    EXPECT_EQ(count_naming(faults_of(stranger), "C1-Y/rise: the published sensitivities hold an arc that the fit does not hold"), 1u);
    json extra = published;
    extra["left_out"].push_back({{"arc", "B1-Y/rise"}, {"missed", json::array()}});
    EXPECT_EQ(count_naming(faults_of(extra), "B1-Y/rise: the published left_out list names an arc that missed no accuracy check"), 1u);
    EXPECT_EQ(count_naming(published_faults(*gated.fit, gated.results, "{\"arcs\": ["), "garbled"), 1u);
    json without = published;
    without.erase("left_out");
    EXPECT_EQ(count_naming(faults_of(without), "garbled"), 1u);
}

TEST(Gate, ChecksThatDoNotCoverTheFitFail)
{
    GatedCell gated = a21oi_with_miss();
    std::string text = published_json(*gated.fit, gated.results);

    auto fewer = gated.results;
    fewer["differences"].rows.erase(fewer["differences"].rows.begin() + 1);
    auto faults = published_faults(*gated.fit, fewer, text);
    ASSERT_EQ(faults.size(), 1u) << joined(faults);
    EXPECT_NE(faults[0].find(a21oi + " A1-Y/rise: the finite-difference check has no row of this arc of the fit"), std::string::npos) << faults[0];

    auto other = gated.results;
    other["unseen"].rows.push_back(row("B1-Y/fall", "value", 80, 81, 4, true));
    EXPECT_EQ(count_naming(published_faults(*gated.fit, other, text), "B1-Y/fall: the unseen-split check judges an arc that the fit does not hold"), 1u);

    auto absent = gated.results;
    absent.erase("unseen");
    EXPECT_EQ(count_naming(published_faults(*gated.fit, absent, text), "no unseen-split check was read"), 1u);
    EXPECT_NE(error_of([&] { published_json(*gated.fit, absent); }), "");

    // the gate judges the published text of every cell it reads
    gated.results = fewer;
    EXPECT_EQ(count_naming(gate_faults(inputs_for({gated}, listed("unseen", a21oi, "A1-Y/fall"))), "has no row of this arc"), 1u);
}

TEST(Gate, MissingGarbledOrEmptyCheckFilesFail)
{
    Kit kit = load_kit("sky130");
    fs::path build = ecmis::testing::scratch_folder("gate", "files");
    fs::path folder = build / "checks" / "sky130" / "tt_025C" / "a21oi_1";
    fs::create_directories(folder);
    fs::path cases = project_root() / "tests" / "cases" / "gate";
    fs::copy_file(cases / "unseen_garbled.json", folder / "unseen.json");
    fs::copy_file(cases / "differences_empty.json", folder / "differences.json");
    write_text(fit_file(build, "sky130", "tt_025C", "a21oi_1"), fit_json(made_fit(a21oi, {"A1-Y/fall"})));

    auto gated = read_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    EXPECT_TRUE(gated.results.empty());
    EXPECT_TRUE(gated.fit);
    ASSERT_EQ(gated.unread.size(), 3u);
    EXPECT_NE(gated.unread[0].find("unseen.json: garbled"), std::string::npos) << gated.unread[0];
    EXPECT_NE(gated.unread[1].find("differences.json: the check has no rows"), std::string::npos) << gated.unread[1];
    EXPECT_NE(gated.unread[2].find("direction.json: no direction check"), std::string::npos) << gated.unread[2];
    EXPECT_EQ(gate_faults(inputs_for({gated}, "")).size(), 3u);

    auto other = result("direction", a21oi, {row("A1-Y/rise", "order", 0.2, 0.6, 0.2, true)});
    other.kit = "nokit";
    write_check(other, folder / "direction.json");
    other.kit = "sky130";
    other.check = "unseen";
    other.rows[0].arc = "C1-Y/rise";
    write_check(other, folder / "unseen.json");
    other.check = "differences";
    other.rows[0].arc = "A1-Y/rise";
    other.corner = "tt_125C";
    write_check(other, folder / "differences.json");
    gated = read_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    ASSERT_EQ(gated.unread.size(), 3u);
    EXPECT_NE(gated.unread[0].find("has no arc C1-Y/rise"), std::string::npos) << gated.unread[0];
    EXPECT_NE(gated.unread[1].find("tt_125C"), std::string::npos) << gated.unread[1];
    EXPECT_NE(gated.unread[2].find("nokit"), std::string::npos) << gated.unread[2];
    fs::remove_all(build);
}

TEST(Gate, MissingOrGarbledFitFails)
{
    Kit kit = load_kit("sky130");
    fs::path build = ecmis::testing::scratch_folder("gate", "fits");
    GatedCell made = a21oi_with_miss();
    for (const auto& [check, checked] : made.results)
        write_check(checked, check_file(build, "sky130", "tt_025C", "a21oi_1", check));
    fs::path file = fit_file(build, "sky130", "tt_025C", "a21oi_1");
    auto unread_fit = [&] {
        auto gated = read_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
        EXPECT_FALSE(gated.fit);
        EXPECT_EQ(gated.results.size(), 3u);
        EXPECT_EQ(gate_faults(inputs_for({gated}, listed("unseen", a21oi, "A1-Y/fall"))).size(), 1u);
        return gated.unread.size() == 1 ? gated.unread[0] : joined(gated.unread);
    };

    EXPECT_NE(unread_fit().find("a21oi_1.json: no fit was written"), std::string::npos);
    write_text(file, read_text(project_root() / "tests" / "cases" / "gate" / "fit_garbled.json"));
    EXPECT_NE(unread_fit().find("a21oi_1.json: garbled fit"), std::string::npos);
    std::string text = fit_json(*made.fit);
    write_text(file, std::regex_replace(text, std::regex("\"type\": \"n\""), "\"type\": \"\""));
    EXPECT_NE(unread_fit().find("a21oi_1.json: garbled fit ("), std::string::npos);
    Fit other = *made.fit;
    other.corner = "tt_125C";
    write_text(file, fit_json(other));
    EXPECT_NE(unread_fit().find("holds the fit of sky130 tt_125C"), std::string::npos);

    write_text(file, text);
    auto gated = read_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    EXPECT_TRUE(gated.unread.empty()) << joined(gated.unread);
    EXPECT_TRUE(gated.fit);
    fs::remove_all(build);
}

TEST(Gate, Command)
{
    fs::path build = ecmis::testing::scratch_folder("gate", "command");
    GatedCell two = a21oi_with_miss(), one = inverter_with_miss();
    for (const auto& gated : {two, one})
        write_cell(build, gated);
    fs::path pending = build / "pending";
    write_text(pending, "# made-up pending list\n" + listed("unseen", a21oi, "A1-Y/fall") + listed("differences", inverter, "A-Y/rise"));
    fs::path big = sensitivity_file(build, "sky130", "tt_025C", "a21oi_1"), small = sensitivity_file(build, "sky130", "tt_025C", "inv_1");
    for (const auto& cells : std::vector<std::string>{"a21oi_1,inv_1", "inv_1,a21oi_1"}) {
        std::vector<std::string> args = {"sky130", "tt_025C", "--cells", cells, "--build", build.string(), "--pending", pending.string()};
        EXPECT_EQ(command_gate(args), 0) << cells;
        EXPECT_EQ(arc_names(json::parse(read_text(big))), (std::vector<std::string>{"A1-Y/rise", "A2-Y/fall", "B1-Y/rise"})) << cells;
        EXPECT_EQ(left_out_names(json::parse(read_text(small))), std::vector<std::string>{"A-Y/rise differences sensitivity 33.3"}) << cells;
        fs::remove(big);
        fs::remove(small);
    }

    std::vector<std::string> args = {"sky130", "tt_025C", "--cells", "a21oi_1", "--build", build.string(), "--pending", pending.string()};
    write_text(pending, "# made-up pending list\n");
    EXPECT_EQ(command_gate(args), 1);
    EXPECT_TRUE(fs::exists(big));

    // nothing is published without a fit, and the file of the earlier run is removed
    write_text(pending, "# made-up pending list\n" + listed("unseen", a21oi, "A1-Y/fall"));
    fs::remove(fit_file(build, "sky130", "tt_025C", "a21oi_1"));
    EXPECT_EQ(command_gate(args), 1);
    EXPECT_FALSE(fs::exists(big));

    args[0] = "nokit";
    EXPECT_NE(error_of([&] { command_gate(args); }), "");
    args[0] = "sky130";
    args.back() = (build / "no_such_pending").string();
    EXPECT_NE(error_of([&] { command_gate(args); }), "");
    EXPECT_NE(error_of([] { command_gate({"sky130", "tt_025C"}); }), "");
    fs::remove_all(build);
}

TEST(Gate, DirectionThatDoesNotApplyAgainstTheKitsFunction)
{
    Kit kit = load_kit("sky130");
    fs::path build = ecmis::testing::scratch_folder("gate", "applies");
    const std::string nor2 = "sky130_fd_sc_hd__nor2_8";
    GatedCell made = gated_cell(nor2, "nor2_8", {"A-Y/fall", "A-Y/rise"});
    made.results["direction"] = direction_not_applying(*made.fit);
    write_cell(build, made);
    auto gated = read_gated_cell(build, kit, "tt_025C", kit.cell("nor2_8"));
    EXPECT_TRUE(gated.unread.empty()) << joined(gated.unread);
    ASSERT_EQ(gated.results.count("direction"), 1u);
    EXPECT_FALSE(gated.results.at("direction").applies);
    EXPECT_TRUE(gate_faults(inputs_for({gated}, "")).empty());

    // the rows of a NAND-type input on a cell whose function gives none
    write_check(result("direction", nor2, {row("A-Y/rise", "order", 0.2, 0.6, 0.2, true)}),
                check_file(build, "sky130", "tt_025C", "nor2_8", "direction"));
    gated = read_gated_cell(build, kit, "tt_025C", kit.cell("nor2_8"));
    ASSERT_EQ(gated.unread.size(), 1u) << joined(gated.unread);
    EXPECT_NE(gated.unread[0].find("nor2_8/direction.json: the direction check applies, but no input of " + nor2 + " is NAND-type"),
              std::string::npos) << gated.unread[0];
    EXPECT_EQ(count_naming(gate_faults(inputs_for({gated}, "")), "no input of " + nor2 + " is NAND-type"), 1u);

    // a cell with NAND-type inputs whose file says that the check does not apply
    made = a21oi_with_miss();
    made.results["direction"] = direction_not_applying(*made.fit);
    write_cell(build, made);
    gated = read_gated_cell(build, kit, "tt_025C", kit.cell("a21oi_1"));
    ASSERT_EQ(gated.unread.size(), 1u) << joined(gated.unread);
    EXPECT_NE(gated.unread[0].find("a21oi_1/direction.json: the direction check does not apply, but " + a21oi + " has the NAND-type "
                                   "inputs A1, A2"),
              std::string::npos) << gated.unread[0];
    EXPECT_EQ(count_naming(gate_faults(inputs_for({gated}, listed("unseen", a21oi, "A1-Y/fall"))), "does not apply"), 1u);

    std::vector<std::string> args = {"sky130", "tt_025C", "--cells", "nor2_8,a21oi_1", "--build", build.string(), "--pending",
                                     (build / "pending").string()};
    write_text(build / "pending", listed("unseen", a21oi, "A1-Y/fall"));
    write_check(direction_not_applying(made_fit(nor2, {"A-Y/fall"})), check_file(build, "sky130", "tt_025C", "nor2_8", "direction"));
    EXPECT_EQ(command_gate(args), 1);
    write_check(a21oi_with_miss().results.at("direction"), check_file(build, "sky130", "tt_025C", "a21oi_1", "direction"));
    ::testing::internal::CaptureStdout();
    EXPECT_EQ(command_gate(args), 0);
    std::string printed = ::testing::internal::GetCapturedStdout();
    EXPECT_NE(printed.find("sky130 tt_025C " + nor2 + " direction: does not apply (no input of " + nor2 + " is NAND-type"),
              std::string::npos) << printed;
    fs::remove_all(build);
}
