#include "characterise.hpp"

#include "helpers.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <functional>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <unistd.h>

using namespace ecmis;

namespace {

// both methods find the gate charge between the same two operating points, so they agree far closer than
// this, while a factor of 2 either way is well outside
constexpr double agreement_bound = 0.05;
// 10 mV bias steps at 1.2 V; the Miller peak near the switching point is about 50 mV wide
constexpr int bias_steps = 120;
// far below the output pole, so the output follows the input as it does in a slow sweep
constexpr double probe_frequency = 1e6;

bool agrees(double measured, double reference, double bound)
{
    if (!std::isfinite(measured) || !std::isfinite(reference) || measured <= 0 || reference <= 0)
        return false;
    return std::fabs(measured / reference - 1) <= bound;
}

struct BiasPoint {
    double volts = 0;
    double farads = 0;
};

std::vector<BiasPoint> read_bias_points(const std::string& output)
{
    std::vector<BiasPoint> points;
    for (const auto& line : split_lines(output)) {
        if (!starts_with(line, "@@ bias"))
            continue;
        auto words = split_words(line);
        if (words.size() != 4)
            throw Error("bias line does not hold a voltage and a capacitance: " + line);
        BiasPoint point;
        try {
            size_t used_volts = 0, used_farads = 0;
            point.volts = std::stod(words[2], &used_volts);
            point.farads = std::stod(words[3], &used_farads);
            if (used_volts != words[2].size() || used_farads != words[3].size())
                throw Error("");
        } catch (const std::exception&) {
            throw Error("bias line does not parse: " + line);
        }
        points.push_back(point);
    }
    return points;
}

// the charge over the swing divided by the swing, by the trapezoid rule over the bias points
double swing_average(const std::vector<BiasPoint>& points, double vdd)
{
    if (points.size() < 2)
        throw Error("fewer than two bias points");
    if (std::fabs(points.front().volts) > 1e-9 || std::fabs(points.back().volts - vdd) > 1e-9)
        throw Error("bias points do not span 0 to " + format_number(vdd));
    double charge = 0;
    for (size_t k = 0; k < points.size(); ++k) {
        if (!std::isfinite(points[k].farads) || points[k].farads <= 0)
            throw Error("capacitance at " + format_number(points[k].volts) + " V is not positive");
        if (k == 0)
            continue;
        if (points[k].volts <= points[k - 1].volts)
            throw Error("bias points out of order at " + format_number(points[k].volts) + " V");
        charge += (points[k].farads + points[k - 1].farads) / 2 * (points[k].volts - points[k - 1].volts);
    }
    return charge / vdd;
}

fs::path scratch(const std::string& name)
{
    return ecmis::testing::scratch_folder("capacitance", name);
}

using ecmis::testing::error_of;

// input admittance at bias points across the swing, with the output at its operating point and loaded
double small_signal_capacitance(const Kit& kit, const Corner& corner, double load, const fs::path& folder)
{
    std::string control;
    for (int k = 0; k <= bias_steps; ++k) {
        std::string bias = format_number(corner.vdd * k / bias_steps, 9);
        control += "alter vin dc = " + bias + "\n";
        control += "ac lin 1 " + format_number(probe_frequency) + " " + format_number(probe_frequency) + "\n";
        control += "let cin = -imag(i(vin)) / (2 * pi * " + format_number(probe_frequency) + ")\n";
        control += "echo @@ bias " + bias + " $&cin\n";
        control += "destroy all\n";
    }

    auto deck = read_text(project_root() / "tests/cases/capacitance/inverter_ac.sp");
    deck = replace_all(deck, "{models}", expand(replace_all(kit.models, "{process}", corner.process)));
    deck = replace_all(deck, "{netlist}", expand(kit.netlist));
    deck = replace_all(deck, "{temp}", format_number(corner.temp));
    deck = replace_all(deck, "{vdd}", format_number(corner.vdd, 9));
    deck = replace_all(deck, "{load}", format_number(load, 9));
    deck = replace_all(deck, "{control}", control);
    write_text(folder / "deck.sp", deck);
    std::string spiceinit = "set num_threads=1\n";
    for (const auto& line : kit.spiceinit)
        spiceinit += expand(line) + "\n";
    write_text(folder / ".spiceinit", spiceinit);

    auto outcome = run_command({"ngspice", "-b", "deck.sp"}, folder);
    if (outcome.status != 0 || !trim(outcome.err).empty())
        throw Error("ngspice failed on the admittance deck: " + outcome.err);
    auto points = read_bias_points(outcome.out);
    if (points.size() != static_cast<size_t>(bias_steps + 1))
        throw Error("admittance deck printed " + std::to_string(points.size()) + " bias points");
    return swing_average(points, corner.vdd);
}

}

TEST(Capacitance, BoundCatchesFactorOfTwo)
{
    double reference = 3e-15;
    EXPECT_TRUE(agrees(reference, reference, agreement_bound));
    EXPECT_TRUE(agrees(reference * 1.049, reference, agreement_bound));
    EXPECT_TRUE(agrees(reference * 0.951, reference, agreement_bound));

    // just past the limit, too high and too low
    EXPECT_FALSE(agrees(reference * 1.051, reference, agreement_bound));
    EXPECT_FALSE(agrees(reference * 0.949, reference, agreement_bound));

    // doubled and halved, in both orders
    EXPECT_FALSE(agrees(reference * 2, reference, agreement_bound));
    EXPECT_FALSE(agrees(reference, reference * 2, agreement_bound));
    EXPECT_FALSE(agrees(reference / 2, reference, agreement_bound));
    EXPECT_FALSE(agrees(reference, reference / 2, agreement_bound));

    // a value that is missing or has the wrong sign
    EXPECT_FALSE(agrees(std::nan(""), reference, agreement_bound));
    EXPECT_FALSE(agrees(reference, std::nan(""), agreement_bound));
    EXPECT_FALSE(agrees(0, reference, agreement_bound));
    EXPECT_FALSE(agrees(reference, 0, agreement_bound));
    EXPECT_FALSE(agrees(-reference, reference, agreement_bound));
    EXPECT_FALSE(agrees(-reference, -reference, agreement_bound));
}

TEST(Capacitance, SwingAverageOfMadeUpProfiles)
{
    auto flat = read_bias_points("@@ bias 0 2e-15\nnoise\n@@ bias 0.6 2e-15\n@@ bias 1.2 2e-15\n");
    ASSERT_EQ(flat.size(), 3u);
    EXPECT_NEAR(swing_average(flat, 1.2), 2e-15, 1e-24);

    // a peak of 10 fF at mid swing over a 1 fF floor: (1 + 10) / 2 on both halves
    auto peak = read_bias_points("@@ bias 0 1e-15\n@@ bias 0.6 1e-14\n@@ bias 1.2 1e-15\n");
    EXPECT_NEAR(swing_average(peak, 1.2), 5.5e-15, 1e-24);

    // unequal steps are weighted by their width
    auto uneven = read_bias_points("@@ bias 0 1e-15\n@@ bias 0.3 1e-15\n@@ bias 1.2 4e-15\n");
    EXPECT_NEAR(swing_average(uneven, 1.2), (0.3 * 1e-15 + 0.9 * 2.5e-15) / 1.2, 1e-24);
}

TEST(Capacitance, GarbledAdmittanceOutputFails)
{
    EXPECT_NE(error_of([] { swing_average(read_bias_points(""), 1.2); }).find("fewer than two"), std::string::npos);
    EXPECT_NE(error_of([] { swing_average(read_bias_points("@@ bias 0 1e-15\n"), 1.2); }).find("fewer than two"), std::string::npos);
    EXPECT_NE(error_of([] { read_bias_points("@@ bias 0.6 nan-ish\n"); }).find("does not parse"), std::string::npos);
    EXPECT_NE(error_of([] { read_bias_points("@@ bias 0.6 2e-15x\n"); }).find("does not parse"), std::string::npos);
    EXPECT_NE(error_of([] { read_bias_points("@@ bias 0.6\n"); }).find("does not hold"), std::string::npos);
    EXPECT_NE(error_of([] { swing_average(read_bias_points("@@ bias 0 1e-15\n@@ bias 0.6 1e-15\n"), 1.2); }).find("do not span"),
              std::string::npos);
    EXPECT_NE(error_of([] { swing_average(read_bias_points("@@ bias 0.1 1e-15\n@@ bias 1.2 1e-15\n"), 1.2); }).find("do not span"),
              std::string::npos);
    EXPECT_NE(error_of([] { swing_average(read_bias_points("@@ bias 0 1e-15\n@@ bias 0.6 -1e-15\n@@ bias 1.2 1e-15\n"), 1.2); })
                  .find("not positive"),
              std::string::npos);
    EXPECT_NE(error_of([] { swing_average(read_bias_points("@@ bias 0 1e-15\n@@ bias 0.8 1e-15\n@@ bias 0.6 1e-15\n@@ bias 1.2 1e-15\n"), 1.2); })
                  .find("out of order"),
              std::string::npos);
}

TEST(Capacitance, Sg13g2InverterMatchesSmallSignal)
{
    auto started = std::chrono::steady_clock::now();
    auto kit = load_kit("sg13g2");
    const auto& corner = kit.corner("tt_025C");
    double load = 1e-15;

    CellJob job;
    job.kit = kit;
    job.cell = kit.cell("inv_1");
    job.corner = corner;
    job.splits = {"nominal"};
    job.netlist = expand(kit.netlist);
    job.thresholds = Thresholds::from(read_header(expand(kit.header_lib)));
    job.grid.slews = {50e-12};
    job.grid.loads = {load};
    job.refine = false;
    job.build = scratch("build");

    // the admittance deck wires the kit's port order by hand
    std::vector<std::string> models;
    for (const auto& [model, kind] : kit.devices)
        models.push_back(model);
    auto cell = read_subcircuit(job.netlist, job.cell.name, models);
    ASSERT_EQ(cell.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
    for (const auto& device : cell.transistors)
        job.devices.push_back({device.name, kit.devices.at(device.model).polarity, device.gate, 1});

    auto outcome = characterise(job);
    ASSERT_EQ(outcome.splits.count("nominal"), 1u);
    EXPECT_EQ(outcome.counts.cached_blocks, 0);
    std::vector<std::string> missing;
    auto tables = cell_tables(outcome.splits.at("nominal"), job.cell.name, missing);
    ASSERT_TRUE(missing.empty()) << missing.front();
    ASSERT_EQ(tables.capacitance.count("A"), 1u);
    auto measured = tables.capacitance.at("A");

    auto admittance = scratch("admittance");
    double reference = small_signal_capacitance(kit, corner, load, admittance);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    std::cout << std::fixed << std::setprecision(4) << "sg13g2_inv_1 A at " << corner.name << ", 1 fF load\n"
              << "  transient charge over swing, rise  " << measured.rise * 1e15 << " fF (" << std::showpos
              << (measured.rise / reference - 1) * 100 << std::noshowpos << " %)\n"
              << "  transient charge over swing, fall  " << measured.fall * 1e15 << " fF (" << std::showpos
              << (measured.fall / reference - 1) * 100 << std::noshowpos << " %)\n"
              << "  small-signal average over swing    " << reference * 1e15 << " fF\n"
              << std::setprecision(1) << "  bound " << agreement_bound * 100 << " %, " << seconds << " s\n";

    EXPECT_TRUE(agrees(measured.rise, reference, agreement_bound)) << "rise " << measured.rise << " F against " << reference << " F";
    EXPECT_TRUE(agrees(measured.fall, reference, agreement_bound)) << "fall " << measured.fall << " F against " << reference << " F";

    if (!HasFailure()) {
        fs::remove_all(job.build);
        fs::remove_all(admittance);
    }
}
