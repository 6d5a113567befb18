#include "checks.hpp"
#include "report.hpp"
#include "skew_model.hpp"

#include "helpers.hpp"
#include "skew_tables.hpp"

#include <gtest/gtest.h>

#include <functional>

using namespace ecmis;

namespace {

fs::path cases()
{
    return project_root() / "tests" / "cases" / "report";
}

// a copy of the made-up flow folder that a test may change
fs::path flow_copy(const std::string& name)
{
    fs::path folder = fs::temp_directory_path() / ("ecmis_report_" + name);
    fs::remove_all(folder);
    fs::copy(cases() / "flow", folder, fs::copy_options::recursive);
    return folder;
}

using ecmis::testing::error_of;

ReferenceEntry entry(const std::string& table, double error_pct)
{
    ReferenceEntry made;
    made.table = table;
    made.error_pct = error_pct;
    return made;
}

const ClassSummary& summary_of(const std::vector<ClassSummary>& summaries, const std::string& table)
{
    for (const auto& summary : summaries)
        if (summary.table == table)
            return summary;
    throw Error("no class " + table);
}

}

TEST(Report, MedianAndWorstByArcClass)
{
    auto entries = read_reference(cases() / "flow" / "signoff" / "sky130" / "models" / "reference.tt_025C.csv", "tt_025C");
    ASSERT_EQ(entries.size(), 10u);
    auto summaries = summarise_classes(entries);
    ASSERT_EQ(summaries.size(), 5u);
    EXPECT_EQ(summaries[0].table, "cell_rise");
    EXPECT_EQ(summaries.back().table, "all");

    EXPECT_EQ(summary_of(summaries, "cell_rise").entries, 3u);
    EXPECT_NEAR(summary_of(summaries, "cell_rise").median_pct, 3.0, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "cell_rise").worst_pct, 7.0, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "cell_fall").median_pct, 6.25, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "cell_fall").worst_pct, 12.0, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "rise_transition").median_pct, 30.0, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "rise_transition").worst_pct, 60.0, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "fall_transition").median_pct, 2.5, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "fall_transition").worst_pct, 4.0, 1e-9);
    EXPECT_EQ(summary_of(summaries, "all").entries, 10u);
    EXPECT_NEAR(summary_of(summaries, "all").median_pct, 3.5, 1e-9);
    EXPECT_NEAR(summary_of(summaries, "all").worst_pct, 60.0, 1e-9);
}

TEST(Report, WorstInBothOrders)
{
    std::vector<ReferenceEntry> rising = {entry("cell_fall", 1.5), entry("cell_fall", 9.0)};
    std::vector<ReferenceEntry> falling = {entry("cell_fall", 9.0), entry("cell_fall", 1.5)};
    for (const auto& entries : {rising, falling}) {
        auto summaries = summarise_classes(entries);
        EXPECT_NEAR(summary_of(summaries, "cell_fall").worst_pct, 9.0, 1e-12);
        EXPECT_NEAR(summary_of(summaries, "cell_fall").median_pct, 5.25, 1e-12);
        EXPECT_EQ(summary_of(summaries, "cell_rise").entries, 0u);
    }
}

TEST(Report, ConstraintTablesStayOutOfTheDelayMedian)
{
    auto summaries = summarise_classes({entry("cell_rise", 1.0), entry("rise_constraint", 40.0), entry("cell_rise", 3.0)});
    EXPECT_EQ(summary_of(summaries, "rise_constraint").entries, 1u);
    EXPECT_EQ(summary_of(summaries, "all").entries, 2u);
    EXPECT_NEAR(summary_of(summaries, "all").median_pct, 2.0, 1e-12);
    EXPECT_NEAR(summary_of(summaries, "all").worst_pct, 3.0, 1e-12);
}

TEST(Report, HistogramEdges)
{
    const double past = 1e-6;
    EXPECT_EQ(histogram_labels().size(), 6u);
    EXPECT_EQ(histogram_bin(0.0), 0u);
    EXPECT_EQ(histogram_bin(2.0), 0u);
    EXPECT_EQ(histogram_bin(2.0 + past), 1u);
    EXPECT_EQ(histogram_bin(5.0), 1u);
    EXPECT_EQ(histogram_bin(5.0 + past), 2u);
    EXPECT_EQ(histogram_bin(10.0), 2u);
    EXPECT_EQ(histogram_bin(10.0 + past), 3u);
    EXPECT_EQ(histogram_bin(25.0), 3u);
    EXPECT_EQ(histogram_bin(25.0 + past), 4u);
    EXPECT_EQ(histogram_bin(50.0), 4u);
    EXPECT_EQ(histogram_bin(50.0 + past), 5u);
    EXPECT_EQ(histogram_bin(1e6), 5u);
}

TEST(Report, GarbledReferenceLinesFail)
{
    auto number = error_of([] { read_reference(cases() / "reference_garbled_number.csv", "tt_025C"); });
    EXPECT_NE(number.find("reference_garbled_number.csv:3"), std::string::npos) << number;
    auto fields = error_of([] { read_reference(cases() / "reference_garbled_fields.csv", "tt_025C"); });
    EXPECT_NE(fields.find("reference_garbled_fields.csv:3"), std::string::npos) << fields;
    EXPECT_NE(error_of([] { read_reference(cases() / "no_such.csv", "tt_025C"); }), "");
}

TEST(Report, SignoffReportRead)
{
    auto report = read_signoff_report(cases() / "flow" / "signoff" / "sky130" / "report.json");
    ASSERT_TRUE(report);
    EXPECT_EQ(report->verdict, "FAIL");
    ASSERT_EQ(report->failing.size(), 1u);
    EXPECT_EQ(report->failing[0].name, "test_cell_b/tt_025C/slew/B-Y/rise");
    ASSERT_EQ(report->faults.size(), 1u);
    EXPECT_EQ(report->faults[0].status, "pass");
    auto figure = median_figure(*report, "tt_025C");
    ASSERT_TRUE(figure);
    EXPECT_EQ(figure->first, "kit_median_error_tt_025C_extracted_pct");
    EXPECT_FALSE(median_figure(*report, "tt_025C_g1l_04"));
}

TEST(Report, MissingSignoffReportSaysSo)
{
    EXPECT_FALSE(read_signoff_report(cases() / "no_such_report.json"));
    fs::path flow = flow_copy("unrun");
    fs::remove_all(flow / "signoff");
    ReportSetup setup;
    setup.build = flow;
    std::string text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("signoff has not run for sky130"), std::string::npos) << text;
    EXPECT_EQ(text.find("Against the kit's tables"), std::string::npos) << text;
    EXPECT_NE(text.find("tt_025C_g1l_12: test_cell_a: A to Y fall left out"), std::string::npos) << text;
}

TEST(Report, GarbledSignoffReportFails)
{
    auto message = error_of([] { read_signoff_report(cases() / "report_garbled.json"); });
    EXPECT_NE(message.find("garbled"), std::string::npos) << message;
    fs::path flow = flow_copy("garbled");
    fs::copy_file(cases() / "report_garbled.json", flow / "signoff" / "sky130" / "report.json", fs::copy_options::overwrite_existing);
    ReportSetup setup;
    setup.build = flow;
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }), "");
}

TEST(Report, MedianAgainstFigure)
{
    EXPECT_NO_THROW(check_median("tt_025C", 3.5, "figure", 3.509));
    EXPECT_NO_THROW(check_median("tt_025C", 3.509, "figure", 3.5));
    EXPECT_NE(error_of([] { check_median("tt_025C", 3.5, "figure", 3.5101); }), "");
    EXPECT_NE(error_of([] { check_median("tt_025C", 3.5101, "figure", 3.5); }), "");

    fs::path flow = flow_copy("median_off");
    fs::copy_file(cases() / "report_median_off.json", flow / "signoff" / "sky130" / "report.json", fs::copy_options::overwrite_existing);
    ReportSetup setup;
    setup.build = flow;
    auto message = error_of([&] { corner_report("sky130", "tt_025C", setup); });
    EXPECT_NE(message.find("read wrong"), std::string::npos) << message;
}

TEST(Report, WholeReport)
{
    ReportSetup setup;
    setup.build = flow_copy("whole");
    setup.ci_seconds = "95";
    std::string text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("configuration "), std::string::npos) << text;
    EXPECT_NE(text.find("libraries written: 7 of 7"), std::string::npos) << text;
    EXPECT_NE(text.find("test_cell_a: refinement round 1"), std::string::npos) << text;
    EXPECT_NE(text.find("tt_025C_g1l_04: no comparison"), std::string::npos) << text;
    EXPECT_NE(text.find("made-up note for the test"), std::string::npos) << text;
    EXPECT_NE(text.find("verdict: SIGNOFF FAIL"), std::string::npos) << text;
    EXPECT_NE(text.find("test_cell_b/tt_025C/slew/B-Y/rise"), std::string::npos) << text;
    EXPECT_NE(text.find("test_fault"), std::string::npos) << text;
    EXPECT_NE(text.find("margin 9.9%"), std::string::npos) << text;
    EXPECT_NE(text.find("CI wall time: 95 s on this machine"), std::string::npos) << text;

    write_text(setup.build / "signoff-sky130.txt", "FAIL  arcs  made-up line\nSIGNOFF FAIL sky130: made-up last line\n");
    text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("verdict: SIGNOFF FAIL sky130: made-up last line"), std::string::npos) << text;
    write_text(setup.build / "signoff-sky130.txt", "SIGNOFF PASS sky130: made-up last line\n");
    text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("from another run than report.json"), std::string::npos) << text;
    EXPECT_NE(text.find("verdict: SIGNOFF FAIL\n"), std::string::npos) << text;

    setup.ci_seconds = "ninety";
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }), "");
}

TEST(Report, ChangedLibrariesLeaveSignoffOut)
{
    ReportSetup setup;
    setup.build = flow_copy("changed");
    write_text(setup.build / "lib" / "sky130" / "tt_025C.lib", "library (changed) { }\n");
    std::string text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("made from other libraries"), std::string::npos) << text;
    EXPECT_EQ(text.find("verdict:"), std::string::npos) << text;
}

TEST(Report, MissingCellJobsFail)
{
    ReportSetup setup;
    setup.build = flow_copy("no_jobs");
    fs::remove_all(setup.build / "char");
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }), "");
}

TEST(Report, CheckHistogramCountedByHand)
{
    const std::vector<std::string> classes = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    auto counts = histogram_counts({{"cell_fall", 1.0}, {"fall_transition", 6.0}, {"cell_rise", 3.0}, {"rise_transition", 1.0},
                                    {"cell_rise", 2.0}, {"cell_fall", 50.0 + 1e-6}},
                                   classes);
    ASSERT_EQ(counts.size(), 6u);
    EXPECT_EQ(counts[0], (std::vector<size_t>{1, 1, 1, 0, 3}));
    EXPECT_EQ(counts[1], (std::vector<size_t>{1, 0, 0, 0, 1}));
    EXPECT_EQ(counts[2], (std::vector<size_t>{0, 0, 0, 1, 1}));
    EXPECT_EQ(counts[5], (std::vector<size_t>{0, 1, 0, 0, 1}));
    EXPECT_NE(error_of([&] { histogram_counts({{"rise_constraint", 1.0}}, classes); }), "");
}

TEST(Report, OwnChecksSection)
{
    std::string text = own_checks_section("sky130", "tt_025C", cases() / "flow");
    EXPECT_NE(text.find("test_cell_a/unseen.json (made-up rows for the report test, 6 rows)"), std::string::npos) << text;

    // prediction rows: cell_fall 1%, fall_transition 6%, cell_rise 3%, rise_transition 1%
    size_t value = text.find("prediction against direct ngspice");
    ASSERT_NE(value, std::string::npos) << text;
    auto line_after = [&](size_t from, const std::string& start) {
        size_t at = text.find("\n  " + start, from);
        return at == std::string::npos ? std::string() : text.substr(at + 1, text.find('\n', at + 1) - at - 1);
    };
    auto words = [](const std::string& line) { return split_words(line); };
    EXPECT_EQ(words(line_after(value, "0-2 ")), (std::vector<std::string>{"0-2", "0", "1", "1", "0", "2", std::string(40, '#')}));
    EXPECT_EQ(words(line_after(value, "5-10 ")), (std::vector<std::string>{"5-10", "0", "0", "0", "1", "1", std::string(20, '#')}));
    EXPECT_EQ(words(line_after(value, "median %")), (std::vector<std::string>{"median", "%", "3.00", "1.00", "1.00", "6.00", "2.00"}));
    EXPECT_EQ(words(line_after(value, "worst %")), (std::vector<std::string>{"worst", "%", "3.00", "1.00", "1.00", "6.00", "6.00"}));

    size_t differences = text.find("fitted sensitivity against the central difference");
    ASSERT_NE(differences, std::string::npos) << text;
    EXPECT_EQ(words(line_after(differences, "25-50 ")), (std::vector<std::string>{"25-50", "0", "1", "0", "0", "1", std::string(40, '#')}));
    EXPECT_EQ(words(line_after(differences, "rows")), (std::vector<std::string>{"rows", "0", "2", "1", "0", "3"}));

    EXPECT_EQ(words(line_after(text.find("NAND direction"), "test_cell_a  A ")),
              (std::vector<std::string>{"test_cell_a", "A", "1", "0", "1", "0", "1", "1"}));
    EXPECT_EQ(words(line_after(text.find("NAND direction"), "test_cell_a  B ")),
              (std::vector<std::string>{"test_cell_a", "B", "1", "0", "0", "0", "0", "0"}));
    EXPECT_NE(text.find("Misses, 4 rows"), std::string::npos) << text;
    EXPECT_EQ(words(line_after(text.find("Misses"), "test_cell_a  differences")),
              (std::vector<std::string>{"test_cell_a", "differences", "A-Y/fall", "cell_fall", "sensitivity", "X1", "30.50", "2.200",
                                        "0.1000", "0.1300", "0.0200"}));
}

TEST(Report, OwnChecksInTheWholeReport)
{
    ReportSetup setup;
    setup.build = flow_copy("checks");
    std::string text = corner_report("sky130", "tt_025C", setup);
    size_t reference = text.find("Against the kit's tables"), own = text.find("Own checks of the fitted cells"),
           verdict = text.find("verdict: SIGNOFF FAIL");
    ASSERT_NE(own, std::string::npos) << text;
    EXPECT_LT(reference, own);
    EXPECT_LT(own, verdict);
    size_t costs = text.find("Cost rules against the fitted sensitivities, sky130 tt_025C");
    ASSERT_NE(costs, std::string::npos) << text;
    EXPECT_LT(own, costs);
    EXPECT_LT(costs, verdict);
    EXPECT_NE(text.find("all arcs:               6 rows, correlation"), std::string::npos) << text;
    EXPECT_NE(text.find("rise, several stages:   0 rows, correlation not defined"), std::string::npos) << text;
    // the B1-Y/fall row of C12 differs in sign; the fixture's cell folder holds no direction file for a21oi_1
    EXPECT_NE(text.find("a21oi_1 B1-Y/fall (A1=1 A2=0, single of X2): rule -1, fitted 0.3, the signs differ"), std::string::npos) << text;
    EXPECT_EQ(text.find("A1-Y/rise (A2=1"), std::string::npos) << text;

    fs::remove(setup.build / "costs" / "sky130" / "tt_025C.csv");
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }).find("tt_025C.csv"), std::string::npos);

    fs::remove_all(setup.build / "checks");
    text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("No cell is fitted at tt_025C"), std::string::npos) << text;
}

TEST(Report, GarbledOrMissingCheckFileFails)
{
    ReportSetup setup;
    setup.build = flow_copy("check_garbled");
    fs::path cell = setup.build / "checks" / "sky130" / "tt_025C" / "test_cell_a";
    fs::copy_file(cases() / "check_garbled.json", cell / "unseen.json", fs::copy_options::overwrite_existing);
    auto message = error_of([&] { corner_report("sky130", "tt_025C", setup); });
    EXPECT_NE(message.find("garbled"), std::string::npos) << message;

    setup.build = flow_copy("check_missing");
    fs::remove(setup.build / "checks" / "sky130" / "tt_025C" / "test_cell_a" / "direction.json");
    message = error_of([&] { corner_report("sky130", "tt_025C", setup); });
    EXPECT_NE(message.find("direction.json"), std::string::npos) << message;

    setup.build = flow_copy("check_nokit");
    fs::path file = setup.build / "checks" / "sky130" / "tt_025C" / "test_cell_a" / "differences.json";
    write_text(file, replace_all(read_text(file), "\"kit\": \"sky130\"", "\"kit\": \"nokit\""));
    message = error_of([&] { own_checks_section("sky130", "tt_025C", setup.build); });
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

namespace {

QuantityFit flat_quantity(double nominal)
{
    QuantityFit made;
    made.nominal = Eigen::MatrixXd::Constant(2, 2, nominal);
    made.residual = Eigen::MatrixXd::Zero(2, 2);
    // made-up runs at +-6% of 150 nm, 0.3 ps/nm and 0.01 ps/nm^2
    std::vector<Eigen::MatrixXd> changes = {Eigen::MatrixXd::Constant(2, 2, -0.3 * 9 + 0.01 * 81), Eigen::MatrixXd::Constant(2, 2, 0.3 * 9 + 0.01 * 81)};
    for (const char* device : {"X1"})
        made.devices[device] = device_from_runs({-6, 6}, changes, 150, true);
    for (auto* term : {&made.interaction.a_longer, &made.interaction.a_shorter, &made.interaction.b_longer, &made.interaction.b_shorter, &made.interaction.c})
        *term = Eigen::MatrixXd::Zero(2, 2);
    return made;
}

SkewTable pair_table(const Pair& pair)
{
    ArcFit fit{pair.causing_positive, pair.output, pair.output_rise, "", {-90, 90}, {1, 4}, flat_quantity(60), flat_quantity(30), 150, {{"X1", 1}}};
    return ecmis::testing::on_fit_axes(pair, fit, {{false, 4, -180, pair.causing_negative, 1, 61.5, 61, 31, 30.5, true}, {true, 4, 360, pair.causing_positive, 2, 58, 57.75, 29, 29.5, true}});
}

// test_cell_a's parallel fall (either input pulls Y down, the earlier causes it) and series rise (the later causes it)
SkewModel pair_model()
{
    SkewModel model{"sky130", "test_cell_a", "tt_025C", 150, 40, {{"X1", 'p', "A", 1}}, {}, {}};
    model.tables.push_back(pair_table({"A", "B", true, "Y", false, {}, "B", "A"}));
    model.tables.push_back(pair_table({"A", "B", false, "Y", true, {}, "A", "B"}));
    model.left_out.push_back({"A,B-Z/fall", "the negative end at 4 fF stayed 2.6 ps from A's arc after 6 doublings"});
    return model;
}

CheckRow pair_row(const std::string& pair, const std::string& kind, double measured, double model, bool pass)
{
    CheckRow made;
    made.arc = pair;
    made.table = pair.find("/rise") != std::string::npos ? "cell_rise" : "cell_fall";
    made.kind = kind;
    made.item = "g1s_08";
    made.slew = 45;
    made.load = 2.5;
    made.measured = measured;
    made.model = model;
    made.allowed = 5;
    made.pass = pass;
    return made;
}

// playback values: parallel fall 1%, 3% and 7%, series rise 30%; one change row and two sensitivities
void write_pairs(const fs::path& build)
{
    write_text(candidate_model_file(build, "sky130", "tt_025C", "test_cell_a"), skew_model_json(pair_model()));
    CheckResult playback{"playback", "sky130", "test_cell_a", "tt_025C", "made-up playback rows", {}, {}};
    playback.rows = {pair_row("A,B-Y/fall", "value", 100, 101, true), pair_row("A,B-Y/fall", "value", 100, 103, true),
                     pair_row("A,B-Y/fall", "value", 100, 107, false), pair_row("A,B-Y/rise", "value", 50, 65, false),
                     pair_row("A,B-Y/rise", "change", 5, 5.2, true)};
    write_check(playback, check_file(build, "sky130", "tt_025C", "test_cell_a", "playback"));
    CheckResult differences{"pair_differences", "sky130", "test_cell_a", "tt_025C", "made-up sensitivity rows", {}, {}};
    differences.rows = {pair_row("A,B-Y/fall", "sensitivity", 0.5, 0.505, true), pair_row("A,B-Y/rise", "sensitivity", 0.5, 0.495, true)};
    write_check(differences, check_file(build, "sky130", "tt_025C", "test_cell_a", "pair_differences"));
}

std::string line_from(const std::string& text, size_t from, const std::string& start)
{
    size_t at = text.find("\n  " + start, from);
    return at == std::string::npos ? std::string() : text.substr(at + 1, text.find('\n', at + 1) - at - 1);
}

}

TEST(Report, PairSectionCountedByHand)
{
    fs::path build = flow_copy("pairs");
    write_pairs(build);
    std::string text = pair_checks_section("sky130", "tt_025C", build);
    EXPECT_NE(text.find("test_cell_a/playback.json (made-up playback rows, 5 rows)"), std::string::npos) << text;

    size_t value = text.find("Playback, the skew model's value against direct ngspice");
    ASSERT_NE(value, std::string::npos) << text;
    auto words = [&](size_t from, const std::string& start) { return split_words(line_from(text, from, start)); };
    std::string bar(40, '#');
    EXPECT_EQ(words(value, "0-2 "), (std::vector<std::string>{"0-2", "0", "0", "0", "1", "1", bar}));
    EXPECT_EQ(words(value, "2-5 "), (std::vector<std::string>{"2-5", "0", "0", "0", "1", "1", bar}));
    EXPECT_EQ(words(value, "5-10 "), (std::vector<std::string>{"5-10", "0", "0", "0", "1", "1", bar}));
    EXPECT_EQ(words(value, "10-25 "), (std::vector<std::string>{"10-25", "0", "0", "0", "0", "0"}));
    EXPECT_EQ(words(value, "25-50 "), (std::vector<std::string>{"25-50", "1", "0", "0", "0", "1", bar}));
    EXPECT_EQ(words(value, "rows "), (std::vector<std::string>{"rows", "1", "0", "0", "3", "4"}));
    EXPECT_EQ(words(value, "median %"), (std::vector<std::string>{"median", "%", "30.00", "-", "-", "3.00", "5.00"}));
    EXPECT_EQ(words(value, "worst %"), (std::vector<std::string>{"worst", "%", "30.00", "-", "-", "7.00", "30.00"}));

    size_t change = text.find("Playback, predicted change");
    ASSERT_NE(change, std::string::npos) << text;
    EXPECT_EQ(words(change, "rows "), (std::vector<std::string>{"rows", "1", "0", "0", "0", "1"}));
    size_t differences = text.find("Pair finite differences");
    ASSERT_NE(differences, std::string::npos) << text;
    EXPECT_EQ(words(differences, "0-2 "), (std::vector<std::string>{"0-2", "1", "0", "0", "1", "2", bar}));

    size_t ends = text.find("Skew axis ends");
    ASSERT_NE(ends, std::string::npos) << text;
    EXPECT_EQ(words(ends, "test_cell_a  A,B-Y/rise  positive"),
              (std::vector<std::string>{"test_cell_a", "A,B-Y/rise", "positive", "4.000", "360.0", "B", "2", "58.00", "57.75", "29.00", "29.50", "yes"}));
    EXPECT_NE(text.find("test_cell_a A,B-Z/fall: the negative end at 4 fF stayed 2.6 ps"), std::string::npos) << text;

    // every missed table by name, with its pair class, its failing rows and its worst row: |65 - 50| / 5 = 3 times
    EXPECT_NE(text.find("Pair misses, 2 tables and checks"), std::string::npos) << text;
    EXPECT_EQ(words(text.find("Pair misses"), "test_cell_a  playback  A,B-Y/rise"),
              (std::vector<std::string>{"test_cell_a", "playback", "A,B-Y/rise", "series", "rise", "1", "of", "2", "cell_rise", "value",
                                        "g1s_08", "45.00", "2.500", "50.0000", "65.0000", "5.0000", "3.00"}));
    EXPECT_NE(line_from(text, text.find("Pair misses"), "test_cell_a  playback  A,B-Y/fall").find("parallel fall"), std::string::npos) << text;

    ReportSetup setup;
    setup.build = build;
    text = corner_report("sky130", "tt_025C", setup);
    size_t own = text.find("Own checks of the fitted cells"), pairs = text.find("Pairs, playback of the skew model");
    ASSERT_NE(pairs, std::string::npos) << text;
    EXPECT_LT(own, pairs);
    EXPECT_NE(text.find("configuration "), std::string::npos) << text;
}

TEST(Report, NoPairsSaysSo)
{
    std::string text = pair_checks_section("sky130", "tt_025C", cases() / "flow");
    EXPECT_NE(text.find("No pairs were run for sky130 at tt_025C"), std::string::npos) << text;
}

TEST(Report, MissingOrStrangePairCheckFails)
{
    fs::path build = flow_copy("pairs_missing");
    write_pairs(build);
    fs::path playback = check_file(build, "sky130", "tt_025C", "test_cell_a", "playback");
    fs::remove(playback);
    auto message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("playback.json: no playback check was written"), std::string::npos) << message;
    ReportSetup setup;
    setup.build = build;
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }).find("playback.json"), std::string::npos);

    write_pairs(build);
    write_text(playback, replace_all(read_text(playback), "A,B-Y/rise", "A,B-Y/rise@C=1"));
    message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("has no pair table A,B-Y/rise@C=1"), std::string::npos) << message;

    write_pairs(build);
    fs::path differences = check_file(build, "sky130", "tt_025C", "test_cell_a", "pair_differences");
    write_text(differences, read_text(differences).substr(0, 200));
    message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("pair_differences.json: garbled"), std::string::npos) << message;

    write_pairs(build);
    write_text(candidate_model_file(build, "sky130", "tt_025C", "test_cell_a"), "{\"tables\": [");
    message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("test_cell_a.model.json"), std::string::npos) << message;
}
