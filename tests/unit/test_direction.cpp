#include "device_models.hpp"
#include "direction.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::scratch_folder;

namespace {

const std::vector<DeviceGroup> nand2_devices = {
    {"XP1", 'p', "B", 1}, {"XP0", 'p', "A", 2}, {"XN1", 'n', "B", 1}, {"XN0", 'n', "A", 2}};

// both sides and the sensitivity of a symmetric device at one point
void set_slope(DeviceFit& device, long slew, long load, double a)
{
    device.longer.a(slew, load) = a;
    device.shorter.a(slew, load) = a;
    device.sensitivity(slew, load) = a;
}

QuantityFit constant_quantity(const std::map<std::string, double>& linear, size_t slews, size_t loads)
{
    QuantityFit quantity;
    quantity.nominal = Eigen::MatrixXd::Constant(long(slews), long(loads), 50);
    quantity.residual = Eigen::MatrixXd::Zero(long(slews), long(loads));
    for (const auto& device : nand2_devices) {
        double a = linear.count(device.device) ? linear.at(device.device) : 0;
        quantity.devices[device.device] =
            symmetric_device(Eigen::MatrixXd::Constant(long(slews), long(loads), a), Eigen::MatrixXd::Zero(long(slews), long(loads)));
    }
    return quantity;
}

// every table constant: the rise through A or B sees its own pull-up, the other pull-up and the fall the pull-down
Fit nand2_fit(double pull_up, double partner, double pull_down)
{
    Fit fit;
    fit.kit = "sg13g2";
    fit.cell = "sg13g2_nand2_2";
    fit.corner = "tt_025C";
    fit.drawn_length = 130;
    fit.devices = nand2_devices;
    std::vector<double> slews = {10, 100}, loads = {1, 5};
    for (const std::string input : {"A", "B"}) {
        std::string other = input == "A" ? "B" : "A";
        std::string up = input == "A" ? "XP0" : "XP1", other_up = input == "A" ? "XP1" : "XP0";
        std::string down = input == "A" ? "XN0" : "XN1";
        for (bool rise : {true, false}) {
            ArcFit arc{input, "Y", rise, other + "=1", slews, loads, {}, {}};
            auto linear = rise ? std::map<std::string, double>{{up, pull_up}, {other_up, partner}}
                               : std::map<std::string, double>{{down, pull_down}};
            arc.delay = constant_quantity(linear, slews.size(), loads.size());
            arc.transition = constant_quantity(linear, slews.size(), loads.size());
            fit.arcs.push_back(arc);
        }
    }
    return fit;
}

DeviceCurrents made_up_currents(const std::string& device, char type, int trend_half, int trend_full)
{
    DeviceCurrents currents;
    currents.device = device;
    currents.type = type;
    for (int step = 0; step < 3; ++step) {
        currents.half[step] = 50e-6 * (1 - 0.05 * trend_half * (step - 1));
        currents.full[step] = 300e-6 * (1 - 0.05 * trend_full * (step - 1));
    }
    return currents;
}

// pull-ups slower when longer at both drives, pull-downs faster when longer at half drive
std::map<std::string, DeviceCurrents> nand2_currents()
{
    return {{"XP0", made_up_currents("XP0", 'p', 1, 1)},
            {"XP1", made_up_currents("XP1", 'p', 1, 1)},
            {"XN0", made_up_currents("XN0", 'n', -1, 1)},
            {"XN1", made_up_currents("XN1", 'n', -1, 1)}};
}

std::vector<CheckRow> rows_of(const CheckResult& result, const std::string& kind, const std::string& arc)
{
    std::vector<CheckRow> found;
    for (const auto& row : result.rows)
        if (row.kind == kind && row.arc == arc)
            found.push_back(row);
    return found;
}

DcRun pair_run(const std::string& kit_name, const std::string& netlist, const fs::path& folder)
{
    DcRun run;
    run.kit = load_kit(kit_name);
    run.corner = run.kit.corner("tt_025C");
    std::vector<std::string> models;
    for (const auto& [model, kind] : run.kit.devices)
        models.push_back(model);
    run.cell = read_subcircuit(project_root() / "tests/cases/direction" / netlist, "direction_fets", models);
    run.types = {{"XN", 'n'}, {"XP", 'p'}};
    run.run_folder = folder / "run";
    if (run.kit.length_mode == "xl")
        run.device_copies = write_device_copies(run.kit, folder);
    return run;
}

DcRun one_device_run()
{
    DcRun run;
    run.kit = load_kit("sg13g2");
    run.corner = run.kit.corner("tt_025C");
    run.cell.name = "one";
    run.cell.transistors.push_back({"XN", "y", "a", "0", "0", "sg13_lv_nmos", {{"w", "1u"}, {"l", "130n"}}});
    run.types = {{"XN", 'n'}};
    return run;
}

// probes in the deck's order: half drive at -6, 0, +6%, then full drive
std::vector<std::pair<char, std::string>> one_device_output(const std::vector<double>& currents)
{
    std::vector<std::pair<char, std::string>> lines = {{'o', "Circuit: * ecmis direction one tt_025C"}};
    for (size_t probe = 0; probe < currents.size(); ++probe) {
        lines.push_back({'o', "i(vd" + std::to_string(probe) + ") = " + format_number(-currents[probe], 10)});
        lines.push_back({'o', "v(rb" + std::to_string(probe) + ") = " + format_number((double(probe % 3) - 1) * 0.06 * 130e-9, 10)});
    }
    lines.push_back({'o', "@@done"});
    return lines;
}

const std::vector<double> good_currents = {3.1e-5, 3.2e-5, 3.4e-5, 3.0e-4, 2.9e-4, 2.8e-4};

fs::path fit_path(const fs::path& build)
{
    return build / "fit" / "sg13g2" / "tt_025C" / "nand2_2.json";
}

}

TEST(Direction, NandInputsOfA21oi)
{
    Kit sky130 = load_kit("sky130");
    const auto& cell = sky130.cell("a21oi_1");
    auto found = nand_inputs(cell.inputs, cell.functions);
    ASSERT_EQ(found.size(), 2u);
    EXPECT_EQ(found[0].input, "A1");
    EXPECT_EQ(found[0].output, "Y");
    EXPECT_EQ(found[0].partners, std::vector<std::string>{"A2"});
    EXPECT_EQ(found[1].input, "A2");
    EXPECT_EQ(found[1].partners, std::vector<std::string>{"A1"});
}

TEST(Direction, NandInputsOfNand2AndNand3)
{
    Kit sg13g2 = load_kit("sg13g2");
    Kit sky130 = load_kit("sky130");
    const auto& nand2 = sg13g2.cell("nand2_2");
    auto found = nand_inputs(nand2.inputs, nand2.functions);
    ASSERT_EQ(found.size(), 2u);
    EXPECT_EQ(found[0].input, "A");
    EXPECT_EQ(found[0].partners, std::vector<std::string>{"B"});
    EXPECT_EQ(found[1].input, "B");
    EXPECT_EQ(found[1].partners, std::vector<std::string>{"A"});

    const auto& nand3 = sky130.cell("nand3_2");
    auto three = nand_inputs(nand3.inputs, nand3.functions);
    ASSERT_EQ(three.size(), 3u);
    EXPECT_EQ(three[1].input, "B");
    EXPECT_EQ(three[1].partners, (std::vector<std::string>{"A", "C"}));
}

TEST(Direction, NoNandInputsOfNorInverterBufferAndPositiveGates)
{
    Kit sky130 = load_kit("sky130");
    for (const char* name : {"nor2_8", "inv_1", "buf_1", "mux2_1", "fa_1"}) {
        const auto& cell = sky130.cell(name);
        EXPECT_TRUE(nand_inputs(cell.inputs, cell.functions).empty()) << name;
    }
    EXPECT_TRUE(nand_inputs({"A", "B"}, {{"X", "A&B"}}).empty());
    EXPECT_TRUE(nand_inputs({"A", "B"}, {{"X", "A^B"}}).empty());
    EXPECT_FALSE(error_of([] { nand_inputs({"A"}, {{"Y", "!(A&"}}); }).empty());
}

TEST(Direction, ArcDevicesByGateAndType)
{
    std::vector<DeviceGroup> a21oi = {{"X0", 'n', "A1", 2}, {"X1", 'p', "A2", 1}, {"X2", 'n', "B1", 1},
                                      {"X3", 'p', "A1", 2}, {"X4", 'p', "B1", 1}, {"X5", 'n', "A2", 1}};
    auto found = arc_devices({"A1", "Y", {"A2"}}, a21oi);
    EXPECT_EQ(found.pull_up, std::vector<std::string>{"X3"});
    EXPECT_EQ(found.pull_down, std::vector<std::string>{"X0"});
    EXPECT_EQ(found.partner_pull_ups.at("A2"), std::vector<std::string>{"X1"});

    // fingers written as devices of their own are summed, and gate nets match in any case
    std::vector<DeviceGroup> fingers = {{"XP0a", 'p', "a", 1}, {"XP0b", 'p', "A", 2}, {"XN0", 'n', "A", 1}, {"XP1", 'p', "B", 1}};
    EXPECT_EQ(arc_devices({"A", "Y", {"B"}}, fingers).pull_up, (std::vector<std::string>{"XP0a", "XP0b"}));
}

TEST(Direction, ArcDevicesMissingIsAnError)
{
    std::vector<DeviceGroup> no_pull_up = {{"XN0", 'n', "A", 1}, {"XP1", 'p', "B", 1}};
    EXPECT_NE(error_of([&] { arc_devices({"A", "Y", {"B"}}, no_pull_up); }).find("no p device"), std::string::npos);
    std::vector<DeviceGroup> no_pull_down = {{"XP0", 'p', "A", 1}, {"XP1", 'p', "B", 1}};
    EXPECT_NE(error_of([&] { arc_devices({"A", "Y", {"B"}}, no_pull_down); }).find("no n device"), std::string::npos);
    std::vector<DeviceGroup> no_partner = {{"XP0", 'p', "A", 1}, {"XN0", 'n', "A", 1}};
    EXPECT_NE(error_of([&] { arc_devices({"A", "Y", {"B"}}, no_partner); }).find("partner B"), std::string::npos);
}

TEST(Direction, OrderRuleInBothOrdersAndEqual)
{
    auto larger_rise = order_row(0.8, 0.1);
    EXPECT_TRUE(larger_rise.pass);
    EXPECT_DOUBLE_EQ(larger_rise.model, 0.8);
    EXPECT_DOUBLE_EQ(larger_rise.measured, 0.1);
    EXPECT_FALSE(order_row(0.1, 0.8).pass);
    EXPECT_FALSE(order_row(0.3, 0.3).pass);
    EXPECT_FALSE(order_row(0.3, -0.3).pass);
    // magnitudes are compared, so a negative fall sensitivity of SG13G2's nmos still orders
    EXPECT_TRUE(order_row(0.8, -0.1).pass);
    EXPECT_FALSE(order_row(-0.1, 0.8).pass);
}

TEST(Direction, OtherRuleAtTenPercentAndAtTheFloor)
{
    EXPECT_TRUE(other_row(1.0, 0.0999).pass);
    EXPECT_TRUE(other_row(1.0, -0.0999).pass);
    EXPECT_TRUE(other_row(1.0, 0.1).pass);
    EXPECT_FALSE(other_row(1.0, 0.1001).pass);
    EXPECT_FALSE(other_row(1.0, -0.1001).pass);
    EXPECT_DOUBLE_EQ(other_row(1.0, 0.05).allowed, 0.1);

    // below 0.2 ps/nm the floor of 0.02 ps/nm is the larger bound
    EXPECT_DOUBLE_EQ(other_row(0.1, 0.0).allowed, 0.02);
    EXPECT_TRUE(other_row(0.1, 0.019).pass);
    EXPECT_FALSE(other_row(0.1, 0.021).pass);
    EXPECT_FALSE(other_row(-0.1, -0.021).pass);
}

TEST(Direction, SignRule)
{
    EXPECT_TRUE(sign_row(0.5, 1).pass);
    EXPECT_FALSE(sign_row(-0.5, 1).pass);
    EXPECT_TRUE(sign_row(-0.5, -1).pass);
    EXPECT_FALSE(sign_row(0.5, -1).pass);
    EXPECT_TRUE(sign_row(0.5, 0).pass);
    EXPECT_TRUE(sign_row(-0.5, 0).pass);
    EXPECT_TRUE(sign_row(-0.019, 1).pass);
    EXPECT_TRUE(sign_row(0.019, -1).pass);
    EXPECT_FALSE(sign_row(-0.021, 1).pass);
    EXPECT_FALSE(sign_row(0.021, -1).pass);
    EXPECT_DOUBLE_EQ(sign_row(0.3, -1).model, -1);
}

TEST(Direction, ExpectedSignFromTheTwoDrives)
{
    EXPECT_EQ(made_up_currents("X", 'p', 1, 1).expected_sign(), 1);
    EXPECT_TRUE(made_up_currents("X", 'p', 1, 1).reason().empty());
    EXPECT_EQ(made_up_currents("X", 'n', -1, -1).expected_sign(), -1);
    EXPECT_EQ(made_up_currents("X", 'n', -1, 1).expected_sign(), 0);
    EXPECT_NE(made_up_currents("X", 'n', -1, 1).reason().find("rises with length at half drive and falls"), std::string::npos);
    EXPECT_EQ(made_up_currents("X", 'n', 1, -1).expected_sign(), 0);
    EXPECT_EQ(made_up_currents("X", 'n', 0, 1).expected_sign(), 0);
    EXPECT_NE(made_up_currents("X", 'n', 0, 1).reason().find("same at both ends at half drive"), std::string::npos);
    EXPECT_EQ(made_up_currents("X", 'n', 1, 0).expected_sign(), 0);

    // the ends decide, whatever the middle does
    auto bent = made_up_currents("X", 'n', 1, 1);
    bent.full = {3.0e-4, 3.1e-4, 2.9e-4};
    EXPECT_EQ(bent.expected_sign(), 1);
    bent.full = {2.9e-4, 2.8e-4, 3.0e-4};
    EXPECT_EQ(bent.expected_sign(), 0);
    bent.half = {2.9e-5, 3.1e-5, 3.0e-5};
    EXPECT_EQ(bent.expected_sign(), -1);
}

TEST(Direction, CheckOnMadeUpFit)
{
    auto result = direction_check(nand2_fit(2.0, 0.05, -0.4), nand_inputs({"A", "B"}, {{"Y", "!(A&B)"}}), nand2_currents());
    EXPECT_EQ(result.check, "direction");
    EXPECT_EQ(result.generator, "ecmis direction");
    // per input and point: order, other and a rise sign; the pull-downs have no expected sign
    ASSERT_EQ(result.rows.size(), 2u * 4u * 3u);
    for (const auto& row : result.rows)
        EXPECT_TRUE(row.pass) << row.arc << " " << row.kind << " " << row.item;
    auto order = rows_of(result, "order", "A-Y/rise");
    ASSERT_EQ(order.size(), 4u);
    EXPECT_EQ(order[0].table, "cell_rise");
    EXPECT_EQ(order[0].item, "XP0 over XN0");
    EXPECT_DOUBLE_EQ(order[0].extra.at("fall_pull_down"), -0.4);
    EXPECT_EQ(rows_of(result, "other", "B-Y/rise")[0].item, "partner A: XP0");
    EXPECT_TRUE(rows_of(result, "sign", "A-Y/fall").empty());
    bool noted = false;
    for (const auto& note : result.notes)
        noted = noted || note.find("sign of A-Y/fall to XN0 not judged: no expected sign") != std::string::npos;
    EXPECT_TRUE(noted);
    EXPECT_DOUBLE_EQ(rows_of(result, "sign", "A-Y/rise")[0].model, 1);
}

TEST(Direction, CheckSumsTheDevicesOfASet)
{
    Fit fit = nand2_fit(2.0, 0.05, -0.4);
    fit.devices.push_back({"XP0b", 'p', "A", 1});
    for (auto& arc : fit.arcs) {
        double a = arc.name() == "A-Y/rise" ? -1.5 : 0;
        arc.delay.devices["XP0b"] = symmetric_device(Eigen::MatrixXd::Constant(2, 2, a), Eigen::MatrixXd::Zero(2, 2));
    }
    auto currents = nand2_currents();
    currents["XP0b"] = made_up_currents("XP0b", 'p', 1, 1);
    auto result = direction_check(fit, nand_inputs({"A", "B"}, {{"Y", "!(A&B)"}}), currents);
    auto order = rows_of(result, "order", "A-Y/rise");
    ASSERT_EQ(order.size(), 4u);
    EXPECT_EQ(order[0].item, "XP0+XP0b over XN0");
    EXPECT_DOUBLE_EQ(order[0].model, 0.5);
    EXPECT_TRUE(order[0].pass);
    EXPECT_DOUBLE_EQ(rows_of(result, "other", "A-Y/rise")[0].allowed, 0.05);
    EXPECT_DOUBLE_EQ(rows_of(result, "sign", "A-Y/rise")[0].measured, 0.5);

    currents["XP0b"] = made_up_currents("XP0b", 'p', -1, -1);
    auto mixed = direction_check(fit, nand_inputs({"A", "B"}, {{"Y", "!(A&B)"}}), currents);
    EXPECT_TRUE(rows_of(mixed, "sign", "A-Y/rise").empty());
    bool noted = false;
    for (const auto& note : mixed.notes)
        noted = noted || note.find("sign of A-Y/rise to XP0+XP0b not judged: no expected sign, the devices' expected signs disagree") !=
                             std::string::npos;
    EXPECT_TRUE(noted);
}

TEST(Direction, CheckMissesAtOnePoint)
{
    Fit fit = nand2_fit(2.0, 0.05, -0.4);
    // A-Y/fall at slew 100 ps and load 1 fF: the pull-down outweighs the pull-up
    for (auto& arc : fit.arcs)
        if (arc.name() == "A-Y/fall")
            set_slope(arc.delay.devices["XN0"], 1, 0, 2.5);
        else if (arc.name() == "B-Y/rise")
            set_slope(arc.delay.devices["XP0"], 0, 1, 0.25);
    auto currents = nand2_currents();
    currents["XN0"] = made_up_currents("XN0", 'n', -1, -1);
    auto result = direction_check(fit, nand_inputs({"A", "B"}, {{"Y", "!(A&B)"}}), currents);
    std::vector<std::string> missed;
    for (const auto& row : result.rows)
        if (!row.pass)
            missed.push_back(row.kind + " " + row.arc + " " + format_number(row.slew) + " " + format_number(row.load));
    // XN0 now expects a negative sign, which its fitted -0.4 ps/nm has, except at the point moved to +2.5
    EXPECT_EQ(missed, (std::vector<std::string>{"order A-Y/rise 100 1", "sign A-Y/fall 100 1", "other B-Y/rise 10 5"}));
    EXPECT_EQ(result.missed_arcs(), (std::vector<std::string>{"A-Y/fall", "A-Y/rise", "B-Y/rise"}));
}

TEST(Direction, CheckOnBrokenFitIsAnError)
{
    auto nands = nand_inputs({"A", "B"}, {{"Y", "!(A&B)"}});
    Fit no_fall = nand2_fit(2.0, 0.05, 0.4);
    no_fall.arcs.erase(no_fall.arcs.begin() + 1);
    EXPECT_NE(error_of([&] { direction_check(no_fall, nands, nand2_currents()); }).find("no arc A-Y/fall"), std::string::npos);

    Fit no_table = nand2_fit(2.0, 0.05, 0.4);
    no_table.arcs[0].delay.devices.erase("XP1");
    EXPECT_NE(error_of([&] { direction_check(no_table, nands, nand2_currents()); }).find("device XP1"), std::string::npos);

    Fit other_grid = nand2_fit(2.0, 0.05, 0.4);
    other_grid.arcs[1].loads = {1, 6};
    EXPECT_NE(error_of([&] { direction_check(other_grid, nands, nand2_currents()); }).find("different grids"), std::string::npos);

    auto no_current = nand2_currents();
    no_current.erase("XN1");
    EXPECT_NE(error_of([&] { direction_check(nand2_fit(2.0, 0.05, 0.4), nands, no_current); }).find("XN1"), std::string::npos);
    EXPECT_FALSE(error_of([&] { direction_check(nand2_fit(2.0, 0.05, 0.4), {}, nand2_currents()); }).empty());
}

TEST(Direction, DcOutputRead)
{
    DcRun run = one_device_run();
    auto found = parse_dc_output(run, one_device_output(good_currents), 0);
    ASSERT_EQ(found.count("XN"), 1u);
    EXPECT_DOUBLE_EQ(found["XN"].half[2], 3.4e-5);
    EXPECT_DOUBLE_EQ(found["XN"].full[0], 3.0e-4);
    EXPECT_EQ(found["XN"].expected_sign(), 0);

    auto gmin = one_device_output(good_currents);
    gmin.push_back({'e', "Note: Starting dynamic gmin stepping"});
    gmin.push_back({'e', "Note: Dynamic gmin stepping completed"});
    EXPECT_NO_THROW(parse_dc_output(run, gmin, 0));
}

TEST(Direction, DcOutputBrokenIsAnError)
{
    DcRun run = one_device_run();
    auto fails = [&](std::vector<std::pair<char, std::string>> lines, int status, const std::string& words) {
        std::string message = error_of([&] { parse_dc_output(run, lines, status); });
        EXPECT_NE(message.find(words), std::string::npos) << message;
    };
    auto stderr_line = one_device_output(good_currents);
    stderr_line.push_back({'e', "Error: no such vector i(vd5)"});
    fails(stderr_line, 0, "stderr");
    fails(one_device_output(good_currents), 1, "status 1");

    auto unfinished = one_device_output(good_currents);
    unfinished.pop_back();
    fails(unfinished, 0, "stopped before the end");

    auto missing = one_device_output(good_currents);
    missing.erase(missing.begin() + 5);
    fails(missing, 0, "no current or read-back of XN_hp");

    auto not_finite = one_device_output(good_currents);
    not_finite[1].second = "i(vd0) = nan";
    fails(not_finite, 0, "not finite");

    auto garbled = one_device_output(good_currents);
    garbled[1].second = "i(vd0) = 3.1e-05 A";
    fails(garbled, 0, "cannot read");
    garbled[1].second = "i(vd0) = 3.1q-05";
    fails(garbled, 0, "cannot read");

    auto twice = one_device_output(good_currents);
    twice.insert(twice.begin() + 2, twice[1]);
    fails(twice, 0, "twice");

    auto length_off = one_device_output(good_currents);
    length_off[2].second = "v(rb0) = 0";
    fails(length_off, 0, "ran at dl");

    fails(one_device_output({3.1e-5, 3.2e-5, 3.4e-5, 3.0e-4, 2.9e-4, 3.0e-5}), 0, "conducts no more at full drive");
    fails(one_device_output({3.1e-5, 3.2e-5, 3.4e-5, 3.0e-4, 2.9e-4, 2.8e-4, 1e-6}), 0, "does not hold");

    run.types.clear();
    fails(one_device_output(good_currents), 0, "no type");
}

TEST(Direction, DcSignRunSky130)
{
    fs::path folder = scratch_folder("direction", "sky130");
    auto found = dc_sign_run(pair_run("sky130", "sky130_fets.spice", folder));
    ASSERT_EQ(found.size(), 2u);
    for (const char* device : {"XN", "XP"}) {
        const auto& currents = found.at(device);
        EXPECT_EQ(currents.expected_sign(), 1) << device << ": " << currents.reason();
        EXPECT_GT(currents.half[0], currents.half[1]) << device;
        EXPECT_GT(currents.half[1], currents.half[2]) << device;
        EXPECT_GT(currents.full[0], currents.full[2]) << device;
    }
    EXPECT_GT(found.at("XN").full[0], found.at("XN").full[1]);
    // the hvt pfet at full drive conducts less at -6% than at drawn length, and least at +6%
    EXPECT_LT(found.at("XP").full[0], found.at("XP").full[1]);
    EXPECT_GT(found.at("XP").full[1], found.at("XP").full[2]);
    EXPECT_TRUE(fs::exists(folder / "run" / "direction.log"));
}

TEST(Direction, DcSignRunSg13g2)
{
    fs::path folder = scratch_folder("direction", "sg13g2");
    auto found = dc_sign_run(pair_run("sg13g2", "sg13g2_fets.spice", folder));
    ASSERT_EQ(found.size(), 2u);
    const auto& nmos = found.at("XN");
    // the nmos conducts more when longer at half drive and less at full drive (design review T5)
    EXPECT_LT(nmos.half[0], nmos.half[1]);
    EXPECT_LT(nmos.half[1], nmos.half[2]);
    EXPECT_GT(nmos.full[0], nmos.full[2]);
    EXPECT_EQ(nmos.expected_sign(), 0);
    EXPECT_EQ(found.at("XP").expected_sign(), 1) << found.at("XP").reason();
}

TEST(Direction, DcSignRunOnTheKitNand2)
{
    // T5's current of XN0 at drawn length, 0.6 V gate and 1.2 V drain bias: 32.3 uA
    DcRun run;
    run.kit = load_kit("sg13g2");
    run.corner = run.kit.corner("tt_025C");
    run.cell = read_subcircuit(expand(run.kit.netlist), "sg13g2_nand2_2", {"sg13_lv_nmos", "sg13_lv_pmos"});
    for (const auto& device : nand2_devices)
        run.types[device.device] = device.type;
    run.run_folder = scratch_folder("direction", "nand2") / "run";
    auto found = dc_sign_run(run);
    ASSERT_EQ(found.size(), 4u);
    EXPECT_NEAR(found.at("XN0").half[1] * 1e6, 32.3, 0.1);
    EXPECT_LT(found.at("XN0").half[0], found.at("XN0").half[2]);
    EXPECT_EQ(found.at("XN0").expected_sign(), 0);
    EXPECT_EQ(found.at("XN1").expected_sign(), 0);
    EXPECT_EQ(found.at("XP0").expected_sign(), 1);
    EXPECT_EQ(found.at("XP1").expected_sign(), 1);
}

TEST(Direction, DcSignRunFailures)
{
    fs::path folder = scratch_folder("direction", "failures");
    DcRun unbinned = pair_run("sky130", "sky130_unbinned.spice", folder);
    EXPECT_NE(error_of([&] { dc_sign_run(unbinned); }).find("stderr"), std::string::npos);

    DcRun no_copies = pair_run("sky130", "sky130_fets.spice", folder);
    no_copies.device_copies = folder / "nokit" / "ecmis_fets.spice";
    EXPECT_NE(error_of([&] { dc_sign_run(no_copies); }).find("no device copies"), std::string::npos);

    DcRun wrong_type = pair_run("sg13g2", "sg13g2_fets.spice", folder);
    wrong_type.types["XN"] = 'p';
    EXPECT_NE(error_of([&] { dc_sign_run(wrong_type); }).find("polarity"), std::string::npos);

    DcRun unknown_device = pair_run("sg13g2", "sg13g2_fets.spice", folder);
    unknown_device.types["XQ"] = 'n';
    EXPECT_NE(error_of([&] { dc_sign_run(unknown_device); }).find("XQ"), std::string::npos);
}

TEST(Direction, CommandWithoutUsableInputsFails)
{
    fs::path build = scratch_folder("direction", "command_inputs");
    EXPECT_NE(error_of([&] { command_direction({"sg13g2", "nand2_2", "tt_025C", "--build", build.string()}); }).find("no fit"),
              std::string::npos);
    write_text(fit_path(build), "{\"kit\": \"sg13g2\", \"cell\": ");
    EXPECT_NE(error_of([&] { command_direction({"sg13g2", "nand2_2", "tt_025C", "--build", build.string()}); }).find("garbled"),
              std::string::npos);
    EXPECT_NE(error_of([&] { command_direction({"sg13g2", "inv_1", "tt_025C", "--build", build.string()}); }).find("no NAND-type"),
              std::string::npos);
    EXPECT_FALSE(error_of([&] { command_direction({"nokit", "nand2_2", "tt_025C", "--build", build.string()}); }).empty());
    EXPECT_FALSE(error_of([&] { command_direction({"sg13g2", "nand2_2"}); }).empty());

    Fit other_cell = nand2_fit(2.0, 0.05, 0.4);
    other_cell.corner = "tt_125C";
    write_text(fit_path(build), fit_json(other_cell));
    EXPECT_NE(error_of([&] { command_direction({"sg13g2", "nand2_2", "tt_025C", "--build", build.string()}); }).find("holds"),
              std::string::npos);
}

TEST(Direction, CommandOnSg13g2Nand2)
{
    fs::path build = scratch_folder("direction", "command");
    Fit fit = nand2_fit(2.0, 0.05, -0.4);
    for (auto& arc : fit.arcs)
        if (arc.name() == "B-Y/rise")
            set_slope(arc.delay.devices["XP1"], 1, 1, -0.3);
    write_text(fit_path(build), fit_json(fit));
    EXPECT_EQ(command_direction({"sg13g2", "nand2_2", "tt_025C", "--build", build.string()}), 0);

    auto result = read_check(check_file(build, "sg13g2", "tt_025C", "nand2_2", "direction"), "direction");
    EXPECT_EQ(result.generator, "ecmis direction");
    EXPECT_EQ(result.cell, "sg13g2_nand2_2");
    // the pull-downs have no expected sign, so each point holds order, other and the rise sign
    EXPECT_EQ(result.rows.size(), 24u);
    // the pull-ups expect +, so B's negative rise sensitivity misses its sign and its order against 0.4
    EXPECT_EQ(result.missed_arcs(), std::vector<std::string>{"B-Y/rise"});
    ASSERT_EQ(result.notes.size(), 6u);
    size_t unsigned_devices = 0, not_judged = 0;
    for (const auto& note : result.notes) {
        unsigned_devices += note.find("expected sign none") != std::string::npos;
        not_judged += note.find("not judged") != std::string::npos;
    }
    EXPECT_EQ(unsigned_devices, 2u);
    EXPECT_EQ(not_judged, 2u);
    EXPECT_TRUE(fs::exists(build / "run" / "sg13g2" / "tt_025C" / "nand2_2" / "direction" / "direction.log"));

    // a run that fails leaves no check of an earlier run behind
    write_text(fit_path(build), "garbled\n");
    EXPECT_FALSE(error_of([&] { command_direction({"sg13g2", "nand2_2", "tt_025C", "--build", build.string()}); }).empty());
    EXPECT_FALSE(fs::exists(check_file(build, "sg13g2", "tt_025C", "nand2_2", "direction")));
}
