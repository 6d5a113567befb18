#include "checks.hpp"
#include "costs.hpp"
#include "direction.hpp"
#include "fits.hpp"
#include "gate.hpp"
#include "pair_gate.hpp"
#include "report.hpp"
#include "skew_model.hpp"
#include "sweeps.hpp"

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

using ecmis::testing::error_of;

// a move changes every value by the moved device's slope, ps/nm, times the move
double device_slope(const std::string& device)
{
    return device == "X1" ? 0.05 : device == "X2" ? -0.03 : device == "X3" ? 0.02 : 0.001;
}

const SweepSplit& split_named(const Sweep& sweep, const std::string& name)
{
    for (const auto& split : sweep.splits)
        if (split.name == name)
            return split;
    throw Error("no split " + name);
}

double split_value(const SweepSplit& split, bool transition, double s, double l)
{
    double value = 40 + 10 * s + 5 * l;
    for (const auto& [device, move] : split.moves)
        value += device_slope(device) * move;
    return transition ? value / 2 : value;
}

Eigen::MatrixXd split_table(const SweepSplit& split, bool transition, long slews, long loads, double offset)
{
    Eigen::MatrixXd table(slews, loads);
    for (long s = 0; s < slews; ++s)
        for (long l = 0; l < loads; ++l)
            table(s, l) = split_value(split, transition, double(s) + offset, double(l) + offset);
    return table;
}

// one arc on loads 1 and 4 fF: the group splits, the stepped devices at every step and every device's screening runs
ArcSweep made_arc(const Sweep& sweep, const std::string& input, bool rise, const std::vector<double>& slews,
                  const std::vector<std::string>& stepped, const std::vector<std::string>& rounds)
{
    ArcSweep arc;
    arc.input = input;
    arc.output = "Y";
    arc.output_rise = rise;
    arc.side = input == "A" ? "B=1" : "A=1";
    arc.slews = slews;
    arc.loads = {1, 4};
    arc.stepped = stepped;
    arc.rounds = rounds;
    long rows = long(slews.size());
    for (const auto& split : sweep.splits)
        if (split.block == "groups" || std::find(stepped.begin(), stepped.end(), split.block) != stepped.end()) {
            arc.delay[split.name] = split_table(split, false, rows, 2, 0);
            arc.transition[split.name] = split_table(split, true, rows, 2, 0);
        }
    for (const char* name : {"nominal", "g1l_12", "g1s_12"}) {
        arc.centre_delay[name] = split_table(split_named(sweep, name), false, rows - 1, 1, 0.5);
        arc.centre_transition[name] = split_table(split_named(sweep, name), true, rows - 1, 1, 0.5);
    }
    for (const auto& [s, l] : screening_points(slews.size(), 2)) {
        arc.screening.points.push_back({slews[s], arc.loads[l]});
        std::vector<std::string> names = {"nominal"};
        for (const auto& device : sweep.devices)
            names.insert(names.end(), {device.device + "_-6", device.device + "_+6"});
        // a device that is not stepped stays under the change floor at its screening points
        for (const auto& name : names) {
            bool screened = name != "nominal" && std::find(stepped.begin(), stepped.end(), name.substr(0, name.find('_'))) == stepped.end();
            const SweepSplit& split = split_named(sweep, screened ? std::string("nominal") : name);
            arc.screening.delay[name].push_back(split_value(split, false, double(s), double(l)));
            arc.screening.transition[name].push_back(split_value(split, true, double(s), double(l)));
        }
    }
    return arc;
}

// nand2_1: X1 and X2 on A, X3 and X4 on B
Sweep made_sweep()
{
    Sweep sweep{"sky130", "nand2_1", "tt_025C", 150, {{"X1", 'p', "A", 1}, {"X2", 'n', "A", 2}, {"X3", 'p', "B", 1}, {"X4", 'n', "B", 2}},
                {}, {}};
    sweep.splits = sweep_splits(sweep.devices, sweep.drawn_length);
    sweep.arcs.push_back(made_arc(sweep, "A", false, {10, 100, 400}, {"X1", "X2", "X3"},
                                  {"round 1: centre rows past half the change bound: 2; added 1 slews and 0 loads",
                                   "round 2: every centre within half the change bound"}));
    sweep.arcs.push_back(made_arc(sweep, "A", true, {10, 400}, {"X1"}, {"round 1: every centre within half the change bound"}));
    sweep.arcs.push_back(made_arc(sweep, "B", true, {10, 400}, {}, {"round 1: every centre within half the change bound"}));
    return sweep;
}

// failing rows of the arcs or pair tables named
CheckResult missed_rows(const std::string& check, const std::vector<std::string>& arcs)
{
    CheckResult result{check, "sky130", "nand2_1", "tt_025C", "made-up misses", {}, {}};
    for (const auto& arc : arcs) {
        CheckRow row;
        row.arc = arc;
        row.table = arc.find("/rise") != std::string::npos ? "cell_rise" : "cell_fall";
        row.kind = check == "differences" || check == "pair_differences" ? "sensitivity" : "change";
        row.item = "X1";
        row.measured = 1;
        row.model = 2;
        row.allowed = 0.1;
        result.rows.push_back(row);
    }
    return result;
}

// the gate's published sensitivities of nand2_1 without the arcs named
void publish_arcs(const fs::path& build, const std::vector<std::string>& left_out)
{
    Fit fit = read_fit(fit_file(build, "sky130", "tt_025C", "nand2_1"));
    write_text(sensitivity_file(build, "sky130", "tt_025C", "nand2_1"),
               published_json(fit, {{"unseen", missed_rows("unseen", left_out)}, {"differences", missed_rows("differences", {})}}));
}

void write_before(const fs::path& file, size_t arcs_published, size_t tables_published)
{
    write_text(file, "# generated by scripts/published-before.sh abc1234 for the report test\n# kit corner model fitted left_out published\n"
                     "sky130 tt_025C sensitivities 3 " + std::to_string(3 - arcs_published) + " " + std::to_string(arcs_published) + "\n"
                     "sky130 tt_025C skew_model 2 " + std::to_string(2 - tables_published) + " " + std::to_string(tables_published) + "\n");
}

// a copy of the made-up flow folder that a test may change, with nand2_1's sweep, fit and published sensitivities
// (A-Y/fall left out) and a list of the published models before
fs::path flow_copy(const std::string& name)
{
    fs::path folder = fs::temp_directory_path() / ("ecmis_report_" + name);
    fs::remove_all(folder);
    fs::copy(cases() / "flow", folder, fs::copy_options::recursive);
    Sweep sweep = made_sweep();
    write_text(folder / "sweep" / "sky130" / "tt_025C" / "nand2_1.json", sweep_json(sweep));
    write_text(fit_file(folder, "sky130", "tt_025C", "nand2_1"), fit_json(fit_sweep(sweep)));
    publish_arcs(folder, {"A-Y/fall"});
    write_before(folder / "published_before.txt", 1, 0);
    return folder;
}

// the words of the first line after from that begins with the words given
std::vector<std::string> row_of(const std::string& text, size_t from, const std::vector<std::string>& start)
{
    for (const auto& line : split_lines(text.substr(from))) {
        auto words = split_words(line);
        if (words.size() >= start.size() && std::equal(start.begin(), start.end(), words.begin()))
            return words;
    }
    return {};
}

ReportSetup setup_of(const fs::path& flow)
{
    ReportSetup setup;
    setup.build = flow;
    setup.published_before = flow / "published_before.txt";
    return setup;
}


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
    ASSERT_EQ(report->faults.size(), 3u);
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
    ReportSetup setup = setup_of(flow);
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
    ReportSetup setup = setup_of(flow);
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
    ReportSetup setup = setup_of(flow);
    auto message = error_of([&] { corner_report("sky130", "tt_025C", setup); });
    EXPECT_NE(message.find("read wrong"), std::string::npos) << message;
}

TEST(Report, WholeReport)
{
    ReportSetup setup = setup_of(flow_copy("whole"));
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
    // a fault caught by what its command printed is named by those lines of its log
    EXPECT_NE(text.find("\n      made-up catch: table T1 as T2, worst row R\n"), std::string::npos) << text;
    EXPECT_EQ(text.find("the last line"), std::string::npos) << text;
    EXPECT_NE(text.find("      no command log at " + (setup.build / "signoff/sky130/faults/unlogged_fault/command.log").string()),
              std::string::npos) << text;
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
    ReportSetup setup = setup_of(flow_copy("changed"));
    write_text(setup.build / "lib" / "sky130" / "tt_025C.lib", "library (changed) { }\n");
    std::string text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("made from other libraries"), std::string::npos) << text;
    EXPECT_EQ(text.find("verdict:"), std::string::npos) << text;
}

TEST(Report, MissingCellJobsFail)
{
    ReportSetup setup = setup_of(flow_copy("no_jobs"));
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
    std::string text = own_checks_section("sky130", "tt_025C", flow_copy("own"));
    EXPECT_NE(text.find("nand2_1/unseen.json (made-up rows for the report test, 6 rows)"), std::string::npos) << text;
    EXPECT_NE(text.find("sweep/sky130/tt_025C/nand2_1.json (3 swept arcs)"), std::string::npos) << text;
    EXPECT_NE(text.find("\n    A-Y/fall: 3 of 4 devices stepped (X1 X2 X3), grid 3 x 2\n"
                        "      round 1: centre rows past half the change bound: 2; added 1 slews and 0 loads\n"
                        "      round 2: every centre within half the change bound\n"
                        "    A-Y/rise: 1 of 4 devices stepped (X1), grid 2 x 2\n"),
              std::string::npos) << text;
    EXPECT_NE(text.find("\n    B-Y/rise: 0 of 4 devices stepped, grid 2 x 2\n"), std::string::npos) << text;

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

    // one corner row, rise_transition 3%
    size_t corner = text.find("published sensitivity against the settled difference");
    ASSERT_NE(corner, std::string::npos) << text;
    EXPECT_EQ(words(line_after(corner, "2-5 ")), (std::vector<std::string>{"2-5", "0", "0", "1", "0", "1", std::string(40, '#')}));
    EXPECT_EQ(words(line_after(corner, "rows")), (std::vector<std::string>{"rows", "0", "0", "1", "0", "1"}));

    // steps -6 -4 -2 -1 +1 +2 +4 +6, then rows, misses and where the verdict changes
    size_t direction = text.find("NAND direction by step");
    ASSERT_NE(direction, std::string::npos) << text;
    EXPECT_EQ(row_of(text, direction, {"cell", "input", "rule"}),
              (std::vector<std::string>{"cell", "input", "rule", "-6", "-4", "-2", "-1", "+1", "+2", "+4", "+6", "rows", "misses", "verdict",
                                        "changes"}));
    EXPECT_EQ(row_of(text, direction, {"nand2_1", "A", "order"}),
              (std::vector<std::string>{"nand2_1", "A", "order", "-", "-", "-", "-", "1/0", "-", "-", "-", "1", "0", "none"}));
    EXPECT_EQ(row_of(text, direction, {"nand2_1", "A", "sign"}),
              (std::vector<std::string>{"nand2_1", "A", "sign", "-", "-", "-", "-", "0/1", "-", "-", "-", "1", "1", "none"}));
    EXPECT_EQ(row_of(text, direction, {"nand2_1", "B", "order"}),
              (std::vector<std::string>{"nand2_1", "B", "order", "-", "-", "1/0", "-", "-", "-", "-", "-", "1", "0", "none"}));
    EXPECT_EQ(row_of(text, direction, {"nand2_1", "B", "sign"}), std::vector<std::string>{});
    EXPECT_NE(text.find("Misses, 4 rows"), std::string::npos) << text;
    EXPECT_EQ(words(line_after(text.find("Misses"), "nand2_1  differences")),
              (std::vector<std::string>{"nand2_1", "differences", "A-Y/fall", "cell_fall", "sensitivity", "X1", "30.50", "2.200",
                                        "0.1000", "0.1300", "0.0200"}));
}

TEST(Report, OwnChecksInTheWholeReport)
{
    ReportSetup setup = setup_of(flow_copy("checks"));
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
    // each arc once: three C12 rows, one of them with devices of both groups in its stage
    EXPECT_NE(text.find("all arcs:               1 testing the rule, correlation undefined: fewer than three arcs; 2 of one group "
                        "a stage, 1 of them of the rule's sign\n"),
              std::string::npos) << text;
    EXPECT_NE(text.find("fall, one stage:        1 testing the rule, correlation undefined: fewer than three arcs; 1 of one group "
                        "a stage, 0 of them of the rule's sign\n"),
              std::string::npos) << text;
    EXPECT_NE(text.find("rise, several stages:   0 testing the rule"), std::string::npos) << text;
    EXPECT_NE(text.find("a21oi_1 A1-Y/fall (A2=1 B1=0): rule 0, fitted -0.2, direct -0.8 ps, the fit's +0.7 ps"), std::string::npos)
        << text;
    EXPECT_NE(text.find("disagrees with the rule's sign, of 2 whose rule cost is not 0 (a rule cost of 0 has no sign):\n"
                        "    a21oi_1 B1-Y/fall (A1=1 A2=0): rule -1, fitted 0.3, direct -0.4 ps\n"
                        "  Arcs whose direct change disagrees with the fitted cost's sign, of 3:\n"
                        "    a21oi_1 A1-Y/fall (A2=1 B1=0): rule 0, fitted -0.2, direct -0.8 ps\n"),
              std::string::npos) << text;
    // the B1-Y/fall row of C12 differs in sign; the fixture's cell folder holds no direction file for a21oi_1
    EXPECT_NE(text.find("a21oi_1 B1-Y/fall (A1=1 A2=0, single of X2): rule -1, fitted 0.3, the signs differ"), std::string::npos) << text;
    size_t misses = text.find("Misses, where the costs differ"), direct = text.find("Direct change between the two 8% split");
    ASSERT_LT(misses, direct) << text;
    EXPECT_EQ(text.substr(misses, direct - misses).find("A1-Y/rise (A2=1"), std::string::npos) << text;

    fs::remove(setup.build / "costs" / "sky130" / "tt_025C.csv");
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }).find("tt_025C.csv"), std::string::npos);

    fs::remove_all(setup.build / "checks");
    text = corner_report("sky130", "tt_025C", setup);
    EXPECT_NE(text.find("No cell is fitted at tt_025C"), std::string::npos) << text;
}

TEST(Report, GarbledOrMissingCheckFileFails)
{
    ReportSetup setup = setup_of(flow_copy("check_garbled"));
    fs::path cell = setup.build / "checks" / "sky130" / "tt_025C" / "nand2_1";
    fs::copy_file(cases() / "check_garbled.json", cell / "unseen.json", fs::copy_options::overwrite_existing);
    auto message = error_of([&] { corner_report("sky130", "tt_025C", setup); });
    EXPECT_NE(message.find("garbled"), std::string::npos) << message;

    setup.build = flow_copy("check_missing");
    fs::remove(setup.build / "checks" / "sky130" / "tt_025C" / "nand2_1" / "direction.json");
    message = error_of([&] { corner_report("sky130", "tt_025C", setup); });
    EXPECT_NE(message.find("direction.json"), std::string::npos) << message;

    setup.build = flow_copy("check_nokit");
    fs::path file = setup.build / "checks" / "sky130" / "tt_025C" / "nand2_1" / "differences.json";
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

// nand2_1's parallel fall (either input pulls Y down, the earlier causes it) and series rise (the later causes it)
SkewModel pair_model()
{
    SkewModel model{"sky130", "nand2_1", "tt_025C", 150, 40, {{"X1", 'p', "A", 1}}, {}, {}};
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

// the pair sweep behind pair_model: X1 moves each table by 0.05 ps/nm, past the change floor, and X2 by 0.001 ps/nm
PairSweep pair_sweep()
{
    PairSweep sweep{"sky130", "nand2_1", "tt_025C", 150, 40, {{"X1", 'p', "A", 1}, {"X2", 'n', "B", 2}}, {}, {}, {}};
    sweep.splits = sweep_splits(sweep.devices, sweep.drawn_length);
    auto slope = [](const std::string& device, long, long) { return device == "X1" ? 0.05 : 0.001; };
    ecmis::testing::LinearRuns runs{[](long k, long l) { return 60 + 2 * double(k) + 5 * double(l); },
                                    [](long k, long l) { return 30 + double(k) + 2 * double(l); }, slope, slope};
    for (const auto& table : pair_model().tables) {
        sweep.tables.push_back(ecmis::testing::linear_pair_table(sweep, table.pair, {-2, 0, 2}, {1, 4}, runs));
        sweep.tables.back().rounds = {"round 1: every centre within half the change bound"};
    }
    sweep.tables[0].rounds = {"round 1: centre rows past half the change bound: 1; added relative skews -1 and loads 2.5 fF",
                              "round 2: every centre within half the change bound"};
    sweep.left_out = pair_model().left_out;
    return sweep;
}

// playback values: parallel fall 1%, 3% and 7%, series rise 30%; one change row and two sensitivities
void write_pairs(const fs::path& build)
{
    write_text(candidate_model_file(build, "sky130", "tt_025C", "nand2_1"), skew_model_json(pair_model()));
    write_text(pair_sweep_file(build, "sky130", "tt_025C", "nand2_1"), pair_sweep_json(pair_sweep()));
    CheckResult playback{"playback", "sky130", "nand2_1", "tt_025C", "made-up playback rows", {}, {}};
    playback.rows = {pair_row("A,B-Y/fall", "value", 100, 101, true), pair_row("A,B-Y/fall", "value", 100, 103, true),
                     pair_row("A,B-Y/fall", "value", 100, 107, false), pair_row("A,B-Y/rise", "value", 50, 65, false),
                     pair_row("A,B-Y/rise", "change", 5, 5.2, true)};
    write_check(playback, check_file(build, "sky130", "tt_025C", "nand2_1", "playback"));
    CheckResult differences{"pair_differences", "sky130", "nand2_1", "tt_025C", "made-up sensitivity rows", {}, {}};
    differences.rows = {pair_row("A,B-Y/fall", "sensitivity", 0.5, 0.505, true), pair_row("A,B-Y/rise", "sensitivity", 0.5, 0.495, true)};
    write_check(differences, check_file(build, "sky130", "tt_025C", "nand2_1", "pair_differences"));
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
    EXPECT_NE(text.find("nand2_1/playback.json (made-up playback rows, 5 rows)"), std::string::npos) << text;
    EXPECT_NE(text.find("pairs/sky130/tt_025C/nand2_1.json (2 swept pair tables)"), std::string::npos) << text;
    EXPECT_NE(text.find("\n    A,B-Y/fall: 1 of 2 devices stepped (X1), change axes 3 x 2\n"
                        "      round 1: centre rows past half the change bound: 1; added relative skews -1 and loads 2.5 fF\n"
                        "      round 2: every centre within half the change bound\n"
                        "    A,B-Y/rise: 1 of 2 devices stepped (X1), change axes 3 x 2\n"),
              std::string::npos) << text;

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
    EXPECT_EQ(words(ends, "nand2_1  A,B-Y/rise  positive"),
              (std::vector<std::string>{"nand2_1", "A,B-Y/rise", "positive", "4.000", "360.0", "B", "2", "58.00", "57.75", "29.00", "29.50", "yes"}));
    EXPECT_NE(text.find("nand2_1 A,B-Z/fall: the negative end at 4 fF stayed 2.6 ps"), std::string::npos) << text;

    // every missed table by name, with its pair class, its failing rows and its worst row: |65 - 50| / 5 = 3 times
    EXPECT_NE(text.find("Pair misses, 2 tables and checks"), std::string::npos) << text;
    EXPECT_EQ(words(text.find("Pair misses"), "nand2_1  playback  A,B-Y/rise"),
              (std::vector<std::string>{"nand2_1", "playback", "A,B-Y/rise", "series", "rise", "1", "of", "2", "cell_rise", "value",
                                        "g1s_08", "45.00", "2.500", "50.0000", "65.0000", "5.0000", "3.00"}));
    EXPECT_NE(line_from(text, text.find("Pair misses"), "nand2_1  playback  A,B-Y/fall").find("parallel fall"), std::string::npos) << text;

    ReportSetup setup = setup_of(build);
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
    fs::path playback = check_file(build, "sky130", "tt_025C", "nand2_1", "playback");
    fs::remove(playback);
    auto message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("playback.json: no playback check was written"), std::string::npos) << message;
    ReportSetup setup = setup_of(build);
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }).find("playback.json"), std::string::npos);

    write_pairs(build);
    write_text(playback, replace_all(read_text(playback), "A,B-Y/rise", "A,B-Y/rise@C=1"));
    message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("has no pair table A,B-Y/rise@C=1"), std::string::npos) << message;

    write_pairs(build);
    fs::path differences = check_file(build, "sky130", "tt_025C", "nand2_1", "pair_differences");
    write_text(differences, read_text(differences).substr(0, 200));
    message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("pair_differences.json: garbled"), std::string::npos) << message;

    write_pairs(build);
    write_text(candidate_model_file(build, "sky130", "tt_025C", "nand2_1"), "{\"tables\": [");
    message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("nand2_1.model.json"), std::string::npos) << message;
}

namespace {

// the published skew model of nand2_1 without the tables named
void publish_tables(const fs::path& build, const std::vector<std::string>& left_out)
{
    write_text(skew_model_file(build, "sky130", "tt_025C", "nand2_1"),
               published_skew_json(pair_model(), {{"playback", missed_rows("playback", left_out)},
                                                  {"pair_differences", missed_rows("pair_differences", {})}}));
}

std::string before_error(const fs::path& build, const std::string& text)
{
    write_text(build / "published_before.txt", text);
    return error_of([&] { published_section("sky130", "tt_025C", build, build / "published_before.txt"); });
}

const std::string before_mark = "# generated by scripts/published-before.sh abc1234\n";

}

TEST(Report, PublishedModelsInBothOrders)
{
    fs::path build = flow_copy("published");
    write_pairs(build);
    publish_tables(build, {"A,B-Y/rise"});
    std::string text = published_section("sky130", "tt_025C", build, build / "published_before.txt");
    size_t section = text.find("Published models, sky130 tt_025C");
    ASSERT_NE(section, std::string::npos) << text;
    EXPECT_EQ(row_of(text, section, {"model"}), (std::vector<std::string>{"model", "now,", "this", "run", "before,", "at", "abc1234"}));
    EXPECT_EQ(row_of(text, section, {"sensitivities"}),
              (std::vector<std::string>{"sensitivities", "2", "of", "3", "arcs", "1", "of", "3", "arcs"}));
    EXPECT_EQ(row_of(text, section, {"skew", "model"}),
              (std::vector<std::string>{"skew", "model", "1", "of", "2", "pair", "tables", "0", "of", "2", "pair", "tables"}));
    EXPECT_EQ(row_of(text, section, {"nand2_1", "skew", "model"}),
              (std::vector<std::string>{"nand2_1", "skew", "model", "1", "of", "2", "pair", "tables", "left", "out:", "A,B-Y/rise"}));
    EXPECT_NE(text.find("sensitivities/sky130/tt_025C/nand2_1.json (arcs: 2 published, 1 left out)"), std::string::npos) << text;
    EXPECT_NE(text.find("published_before.txt (before, written by scripts/published-before.sh abc1234"), std::string::npos) << text;

    publish_arcs(build, {"A-Y/fall", "B-Y/rise"});
    publish_tables(build, {"A,B-Y/fall", "A,B-Y/rise"});
    write_before(build / "published_before.txt", 3, 2);
    text = published_section("sky130", "tt_025C", build, build / "published_before.txt");
    EXPECT_EQ(row_of(text, 0, {"sensitivities"}),
              (std::vector<std::string>{"sensitivities", "1", "of", "3", "arcs", "3", "of", "3", "arcs"}));
    EXPECT_EQ(row_of(text, 0, {"skew", "model"}),
              (std::vector<std::string>{"skew", "model", "0", "of", "2", "pair", "tables", "2", "of", "2", "pair", "tables"}));
    EXPECT_EQ(row_of(text, 0, {"nand2_1", "sensitivities"}),
              (std::vector<std::string>{"nand2_1", "sensitivities", "1", "of", "3", "arcs", "left", "out:", "A-Y/fall", "B-Y/rise"}));

    ReportSetup setup = setup_of(build);
    text = corner_report("sky130", "tt_025C", setup);
    size_t pairs = text.find("Pairs, playback of the skew model"), published = text.find("Published models"),
           costs = text.find("Cost rules against the fitted sensitivities");
    ASSERT_NE(published, std::string::npos) << text;
    EXPECT_LT(pairs, published);
    EXPECT_LT(published, costs);
}

TEST(Report, UnpublishedOrUnmatchedModelsAreNoFigure)
{
    fs::path build = flow_copy("unpublished");
    write_pairs(build);
    std::string text = published_section("sky130", "tt_025C", build, build / "published_before.txt");
    EXPECT_EQ(row_of(text, 0, {"skew", "model"}),
              (std::vector<std::string>{"skew", "model", "no", "figure,", "nand2_1", "not", "published", "0", "of", "2", "pair", "tables"}));
    EXPECT_NE(text.find("no " + skew_model_file(build, "sky130", "tt_025C", "nand2_1").string() + ": the gate did not publish it"),
              std::string::npos) << text;
    fs::remove(sensitivity_file(build, "sky130", "tt_025C", "nand2_1"));
    text = published_section("sky130", "tt_025C", build, build / "published_before.txt");
    EXPECT_EQ(row_of(text, 0, {"sensitivities"}),
              (std::vector<std::string>{"sensitivities", "no", "figure,", "nand2_1", "not", "published", "1", "of", "3", "arcs"}));

    auto message = [&] { return error_of([&] { published_section("sky130", "tt_025C", build, build / "published_before.txt"); }); };
    fs::path arcs = sensitivity_file(build, "sky130", "tt_025C", "nand2_1");
    publish_arcs(build, {"A-Y/fall"});
    write_text(arcs, replace_all(read_text(arcs), "\"arc\": \"A-Y/fall\"", "\"arc\": \"B-Y/fall\""));
    EXPECT_NE(message().find("which are not the 3 arcs of the fit"), std::string::npos) << message();
    write_text(arcs, read_text(arcs).substr(0, 100));
    EXPECT_NE(message().find("garbled"), std::string::npos) << message();
    publish_arcs(build, {"A-Y/fall"});
    fs::remove(fit_file(build, "sky130", "tt_025C", "nand2_1"));
    EXPECT_NE(message().find("no fit was written"), std::string::npos) << message();

    build = flow_copy("unmatched");
    write_pairs(build);
    SkewModel other = pair_model();
    other.tables.pop_back();
    write_text(skew_model_file(build, "sky130", "tt_025C", "nand2_1"), skew_model_json(other));
    EXPECT_NE(message().find("without naming it in its left_out list"), std::string::npos) << message();
    other = pair_model();
    other.tables[0].pair.output = "Z";
    write_text(skew_model_file(build, "sky130", "tt_025C", "nand2_1"), skew_model_json(other));
    EXPECT_NE(message().find("publishes the pair table A,B-Z/fall, which the candidate"), std::string::npos) << message();
}

TEST(Report, MissingOrGarbledPublishedBeforeFails)
{
    fs::path build = flow_copy("before");
    PublishedBefore before = read_published_before(build / "published_before.txt");
    EXPECT_EQ(before.commit, "abc1234");
    ASSERT_EQ(before.rows.size(), 2u);
    EXPECT_EQ(before.rows[1].model, "skew_model");
    EXPECT_EQ(before.rows[1].fitted, 2u);
    EXPECT_EQ(before.rows[1].left_out, 2u);
    EXPECT_EQ(before.rows[1].published, 0u);

    fs::remove(build / "published_before.txt");
    auto message = error_of([&] { published_section("sky130", "tt_025C", build, build / "published_before.txt"); });
    EXPECT_NE(message.find("no " + (build / "published_before.txt").string()), std::string::npos) << message;
    ReportSetup setup = setup_of(build);
    EXPECT_NE(error_of([&] { corner_report("sky130", "tt_025C", setup); }).find("published_before.txt"), std::string::npos);

    std::string rows = "sky130 tt_025C sensitivities 3 2 1\nsky130 tt_025C skew_model 2 2 0\n";
    EXPECT_EQ(before_error(build, before_mark + rows), "");
    EXPECT_NE(before_error(build, rows).find("published_before.txt:1: expected"), std::string::npos);
    EXPECT_NE(before_error(build, "# generated by scripts/published-before.sh\n" + rows).find(":1: expected"), std::string::npos);
    EXPECT_NE(before_error(build, "").find(":1: expected"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark).find("no rows"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_025C sensitivities 3 2\n" + rows).find(":2: 5 fields"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_025C sensitivities 3 1.5 1.5\n").find("not a whole count"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_025C sensitivities 3 -1 4\n").find("not a whole count"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_025C skew 2 2 0\n").find("neither"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_025C sensitivities 3 2 2\n").find("do not add up"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_025C sensitivities 3 1 1\n").find("do not add up"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + rows + "sky130 tt_025C skew_model 2 1 1\n").find(":4: a second row"), std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_125C sensitivities 3 2 1\nsky130 tt_025C skew_model 2 2 0\n")
                  .find("no row of sky130 tt_025C sensitivities"),
              std::string::npos);
    EXPECT_NE(before_error(build, before_mark + "sky130 tt_025C sensitivities 3 2 1\n").find("no row of sky130 tt_025C skew_model"),
              std::string::npos);
}

namespace {

CheckRow direction_row(const std::string& kind, double step, bool pass)
{
    CheckRow row;
    row.arc = kind == "sign" ? "A-Y/fall" : "A-Y/rise";
    row.table = kind == "sign" ? "cell_fall" : "cell_rise";
    row.kind = kind;
    row.item = "X1 at " + std::string(step > 0 ? "+" : "") + format_number(step) + "%";
    row.slew = 30;
    row.load = 2;
    row.measured = 1;
    row.model = 0.5;
    row.allowed = 0.02;
    row.pass = pass;
    row.extra["step_percent"] = step;
    return row;
}

}

TEST(Report, DirectionVerdictsByStep)
{
    fs::path build = flow_copy("direction_steps");
    CheckResult direction{"direction", "sky130", "nand2_1", "tt_025C", "made-up direction rows", {}, {}};
    // sign holds from -2 to +4 and misses at -1 and +6; order holds at every step
    for (double step : {-6, -4, -2, -1, 1, 2, 4, 6}) {
        direction.rows.push_back(direction_row("sign", step, step != 6 && step != -1));
        direction.rows.push_back(direction_row("order", step, true));
    }
    direction.rows.push_back(direction_row("sign", 4, true));
    fs::path file = check_file(build, "sky130", "tt_025C", "nand2_1", "direction");
    write_check(direction, file);
    std::string text = own_checks_section("sky130", "tt_025C", build);
    size_t table = text.find("NAND direction by step");
    ASSERT_NE(table, std::string::npos) << text;
    EXPECT_EQ(row_of(text, table, {"nand2_1", "A", "sign"}),
              (std::vector<std::string>{"nand2_1", "A", "sign", "1/0", "1/0", "1/0", "0/1", "1/0", "1/0", "2/0", "0/1", "9", "2", "-1", "to",
                                        "-2,", "+4", "to", "+6"}));
    EXPECT_EQ(row_of(text, table, {"nand2_1", "A", "order"}),
              (std::vector<std::string>{"nand2_1", "A", "order", "1/0", "1/0", "1/0", "1/0", "1/0", "1/0", "1/0", "1/0", "8", "0", "none"}));

    // the miss in the other order: +6 holds and +4 misses
    direction.rows.back().pass = false;
    direction.rows[14].pass = true;
    write_check(direction, file);
    text = own_checks_section("sky130", "tt_025C", build);
    EXPECT_EQ(row_of(text, text.find("NAND direction by step"), {"nand2_1", "A", "sign"}),
              (std::vector<std::string>{"nand2_1", "A", "sign", "1/0", "1/0", "1/0", "0/1", "1/0", "1/0", "1/1", "1/0", "9", "2", "-1", "to",
                                        "-2,", "+2", "to", "+4,", "+4", "to", "+6"}));

    direction.rows[6].extra.clear();
    write_check(direction, file);
    auto message = error_of([&] { own_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("direction.json: the sign row 'X1 at -1%' of A-Y/fall has no step_percent"), std::string::npos) << message;
}

TEST(Report, DirectionThatDoesNotApply)
{
    fs::path build = flow_copy("not_applying");
    fs::path folder = build / "checks" / "sky130" / "tt_025C";
    fs::create_directories(folder / "nor2_8");
    for (const std::string check : {"unseen", "differences"})
        write_text(folder / "nor2_8" / (check + ".json"),
                   replace_all(read_text(folder / "nand2_1" / (check + ".json")), "\"cell\": \"nand2_1\"", "\"cell\": \"nor2_8\""));
    Sweep sweep = made_sweep();
    sweep.cell = "nor2_8";
    write_text(build / "sweep" / "sky130" / "tt_025C" / "nor2_8.json", sweep_json(sweep));
    Fit fit = fit_sweep(sweep);
    fit.cell = "sky130_fd_sc_hd__nor2_8";
    write_check(direction_not_applying(fit), folder / "nor2_8" / "direction.json");

    std::string text = own_checks_section("sky130", "tt_025C", build);
    EXPECT_NE(text.find("nor2_8/direction.json (ecmis direction, does not apply)"), std::string::npos) << text;
    size_t table = text.find("NAND direction by step"), misses = text.find("Misses, ");
    ASSERT_NE(table, std::string::npos) << text;
    ASSERT_NE(misses, std::string::npos) << text;
    std::string section = text.substr(table, misses - table);
    EXPECT_NE(section.find("\n  nor2_8: the direction check does not apply (no input of sky130_fd_sc_hd__nor2_8 is NAND-type, so the "
                           "NAND direction of ICCAD 2009, slide 12, is not judged)\n"),
              std::string::npos) << section;
    EXPECT_EQ(row_of(section, 0, {"nor2_8"}), std::vector<std::string>{}) << section;
    EXPECT_EQ(row_of(section, 0, {"nand2_1", "A", "order"}).size(), 14u) << section;

    // a cost miss of the cell names the reason instead of each device's DC sign run
    fs::path costs = build / "costs" / "sky130" / "tt_025C.csv";
    write_text(costs, read_text(costs) + "sky130_fd_sc_hd__nor2_8,C12,A-Y,fall,B=0,1,-1,0.4,single,X2,one_group,0.3,0.2\n"
                                         "sky130_fd_sc_hd__nor2_8,C21,A-Y,fall,B=0,1,1,-0.4,single,X2,one_group,-0.3,-0.2\n");
    text = costs_section("sky130", "tt_025C", build, true);
    EXPECT_NE(text.find("nor2_8 A-Y/fall (B=0, single of X2): rule -1, fitted 0.4, the signs differ; no DC sign run, since the direction "
                        "check does not apply (no input of sky130_fd_sc_hd__nor2_8 is NAND-type"),
              std::string::npos) << text;
    EXPECT_EQ(text.find("no DC sign run of X2"), std::string::npos) << text;

    // an applying file for a cell without a NAND-type input, and a file that does not apply for nand2_1
    fs::path applying = folder / "nor2_8" / "direction.json", nand2 = folder / "nand2_1" / "direction.json";
    write_text(applying, replace_all(read_text(nand2), "\"cell\": \"nand2_1\"", "\"cell\": \"nor2_8\""));
    auto message = error_of([&] { own_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("nor2_8/direction.json: the direction check applies, but no input of sky130_fd_sc_hd__nor2_8 is NAND-type"),
              std::string::npos) << message;
    write_check(direction_not_applying(fit), applying);
    fit.cell = "sky130_fd_sc_hd__nand2_1";
    write_check(direction_not_applying(fit), nand2);
    message = error_of([&] { own_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("nand2_1/direction.json: the direction check does not apply, but sky130_fd_sc_hd__nand2_1 has the NAND-type "
                           "inputs A, B"),
              std::string::npos) << message;
}

TEST(Report, MissingOrStrangeSweepFails)
{
    fs::path build = flow_copy("sweep_missing");
    fs::path file = build / "sweep" / "sky130" / "tt_025C" / "nand2_1.json";
    fs::remove(file);
    EXPECT_NE(error_of([&] { own_checks_section("sky130", "tt_025C", build); }).find("no sweep was written"), std::string::npos);

    Sweep sweep = made_sweep();
    sweep.arcs[1].rounds.clear();
    write_text(file, sweep_json(sweep));
    auto message = error_of([&] { own_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("A-Y/rise holds no round of the change grid"), std::string::npos) << message;

    sweep = made_sweep();
    sweep.arcs[2].stepped = {"X9"};
    write_text(file, sweep_json(sweep));
    message = error_of([&] { own_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("steps device X9, which the sweep does not hold"), std::string::npos) << message;

    sweep = made_sweep();
    sweep.cell = "test_cell_b";
    write_text(file, sweep_json(sweep));
    message = error_of([&] { own_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("holds the sweep of sky130 test_cell_b"), std::string::npos) << message;
}

TEST(Report, MissingOrStrangePairSweepFails)
{
    fs::path build = flow_copy("pair_sweep_missing");
    write_pairs(build);
    fs::path file = pair_sweep_file(build, "sky130", "tt_025C", "nand2_1");
    fs::remove(file);
    EXPECT_NE(error_of([&] { pair_checks_section("sky130", "tt_025C", build); }).find("no pair sweep was written"), std::string::npos);

    PairSweep sweep = pair_sweep();
    sweep.tables.pop_back();
    write_text(file, pair_sweep_json(sweep));
    auto message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("holds other pair tables than its pair sweep"), std::string::npos) << message;

    sweep = pair_sweep();
    sweep.tables[1].rounds.clear();
    write_text(file, pair_sweep_json(sweep));
    message = error_of([&] { pair_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find("A,B-Y/rise holds no round of the change grid"), std::string::npos) << message;
}

TEST(Report, CheckFolderOfACellNotInTheKitFails)
{
    // such as a folder left by an earlier kit file
    fs::path build = flow_copy("not_in_kit");
    fs::path folder = build / "checks" / "sky130" / "tt_025C";
    fs::create_directories(folder / "nand9_9");
    for (const std::string check : {"unseen", "differences", "direction"})
        write_text(folder / "nand9_9" / (check + ".json"),
                   replace_all(read_text(folder / "nand2_1" / (check + ".json")), "\"cell\": \"nand2_1\"", "\"cell\": \"nand9_9\""));
    Sweep sweep = made_sweep();
    sweep.cell = "nand9_9";
    write_text(build / "sweep" / "sky130" / "tt_025C" / "nand9_9.json", sweep_json(sweep));
    auto message = error_of([&] { own_checks_section("sky130", "tt_025C", build); });
    EXPECT_NE(message.find((folder / "nand9_9").string() + ": kit sky130 has no cell nand9_9"), std::string::npos) << message;
}
