#include "report.hpp"

#include "helpers.hpp"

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
