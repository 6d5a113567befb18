#include "device_models.hpp"
#include "direction.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <functional>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::scratch_folder;
using json = nlohmann::json;

namespace {

const std::vector<DeviceGroup> nand2_devices = {
    {"XP1", 'p', "B", 1}, {"XP0", 'p', "A", 2}, {"XN1", 'n', "B", 1}, {"XN0", 'n', "A", 2}};

const std::vector<DeviceGroup> a21oi_devices = {{"X0", 'n', "A1", 2}, {"X1", 'p', "A2", 1}, {"X2", 'n', "B1", 1},
                                                {"X3", 'p', "A1", 2}, {"X4", 'p', "B1", 1}, {"X5", 'n', "A2", 1}};

constexpr double drawn_length = 130;
const std::vector<double> run_steps = {-6, -4, -2, -1, 1, 2, 4, 6};
const std::vector<double> slews = {10, 100}, loads = {1, 5};

// the secant slope R(move) / move in ps/nm at a step in percent and a point
using Slope = std::function<double(double step, long slew, long load)>;

Slope constant(double slope)
{
    return [slope](double, long, long) { return slope; };
}

Slope sided(double longer, double shorter)
{
    return [longer, shorter](double step, long, long) { return step > 0 ? longer : shorter; };
}

// made-up change tables, R = slope * move at every run
DeviceFit made_up_device(const Slope& slope, double length)
{
    std::vector<Eigen::MatrixXd> changes;
    for (double step : run_steps) {
        Eigen::MatrixXd change(long(slews.size()), long(loads.size()));
        for (long s = 0; s < change.rows(); ++s)
            for (long l = 0; l < change.cols(); ++l)
                change(s, l) = slope(step, s, l) * step / 100 * length;
        changes.push_back(change);
    }
    return device_from_runs(run_steps, changes, length, false);
}

QuantityFit made_up_quantity(const std::vector<DeviceGroup>& devices, const std::map<std::string, Slope>& slopes, double length)
{
    QuantityFit quantity;
    Eigen::MatrixXd zero = Eigen::MatrixXd::Zero(long(slews.size()), long(loads.size()));
    quantity.nominal = Eigen::MatrixXd::Constant(zero.rows(), zero.cols(), 50);
    quantity.residual = zero;
    quantity.interaction = {zero, zero, zero, zero, zero};
    for (const auto& device : devices)
        quantity.devices[device.device] = made_up_device(slopes.count(device.device) ? slopes.at(device.device) : constant(0), length);
    return quantity;
}

ArcFit made_up_arc(const std::string& input, bool rise, const std::string& side, const std::vector<DeviceGroup>& devices,
                   const std::map<std::string, Slope>& slopes, double length = drawn_length)
{
    ArcFit arc{input, "Y", rise, side, slews, loads, {}, {}, length, {}};
    for (const auto& device : devices)
        arc.groups[device.device] = device.group;
    arc.delay = made_up_quantity(devices, slopes, length);
    arc.transition = made_up_quantity(devices, slopes, length);
    return arc;
}

// the rise through A or B sees its own pull-up and the other pull-up, the fall its pull-down
Fit nand2_fit(const Slope& pull_up, const Slope& partner, const Slope& pull_down)
{
    Fit fit{"sg13g2", "sg13g2_nand2_2", "tt_025C", drawn_length, nand2_devices, {}};
    for (const std::string input : {"A", "B"}) {
        std::string other = input == "A" ? "B" : "A";
        std::string up = input == "A" ? "XP0" : "XP1", other_up = input == "A" ? "XP1" : "XP0";
        std::string down = input == "A" ? "XN0" : "XN1";
        fit.arcs.push_back(made_up_arc(input, true, other + "=1", nand2_devices, {{up, pull_up}, {other_up, partner}}));
        fit.arcs.push_back(made_up_arc(input, false, other + "=1", nand2_devices, {{down, pull_down}}));
    }
    return fit;
}

Fit nand2_fit(double pull_up, double partner, double pull_down)
{
    return nand2_fit(constant(pull_up), constant(partner), constant(pull_down));
}

const std::vector<NandInput> nand2_inputs = nand_inputs({"A", "B"}, {{"Y", "!(A&B)"}});

// the arcs of CI's sweep of a21oi_1: A1-Y/rise, A1-Y/fall and B1-Y/rise
Fit a21oi_fit(const std::vector<std::string>& arcs)
{
    Fit fit{"sky130", "sky130_fd_sc_hd__a21oi_1", "tt_025C", 150, a21oi_devices, {}};
    std::map<std::string, Slope> rise = {{"X3", constant(1.2)}, {"X1", constant(0.01)}, {"X4", constant(0.3)}};
    std::map<std::string, Slope> fall = {{"X0", constant(0.5)}};
    for (const auto& name : arcs) {
        bool output_rise = name.find("rise") != std::string::npos;
        std::string input = name.substr(0, name.find('-'));
        std::string side = input == "B1" ? "A1=0 A2=0" : "A2=1 B1=0";
        fit.arcs.push_back(made_up_arc(input, output_rise, side, a21oi_devices, output_rise ? rise : fall, fit.drawn_length));
    }
    return fit;
}

std::vector<NandInput> a21oi_inputs()
{
    Kit sky130 = load_kit("sky130");
    const auto& cell = sky130.cell("a21oi_1");
    return nand_inputs(cell.inputs, cell.functions);
}

DeviceCurrents made_up_currents(const std::string& device, char type, std::array<double, 3> half, std::array<double, 3> full)
{
    DeviceCurrents currents;
    currents.device = device;
    currents.type = type;
    currents.half = half;
    currents.full = full;
    return currents;
}

// |Id| falls (trend +1) or rises (-1) with length on both sides
DeviceCurrents made_up_currents(const std::string& device, char type, int trend_half, int trend_full)
{
    std::array<double, 3> half, full;
    for (int step = 0; step < 3; ++step) {
        half[size_t(step)] = 50e-6 * (1 - 0.05 * trend_half * (step - 1));
        full[size_t(step)] = 300e-6 * (1 - 0.05 * trend_full * (step - 1));
    }
    return made_up_currents(device, type, half, full);
}

// pull-ups slower when longer at both drives, pull-downs faster when longer at half drive
std::map<std::string, DeviceCurrents> nand2_currents()
{
    return {{"XP0", made_up_currents("XP0", 'p', 1, 1)},
            {"XP1", made_up_currents("XP1", 'p', 1, 1)},
            {"XN0", made_up_currents("XN0", 'n', -1, 1)},
            {"XN1", made_up_currents("XN1", 'n', -1, 1)}};
}

std::map<std::string, DeviceCurrents> a21oi_currents()
{
    std::map<std::string, DeviceCurrents> currents;
    for (const auto& device : a21oi_devices)
        currents[device.device] = made_up_currents(device.device, device.type, 1, 1);
    return currents;
}

bool noted(const CheckResult& result, const std::string& words)
{
    for (const auto& note : result.notes)
        if (note.find(words) != std::string::npos)
            return true;
    return false;
}

std::vector<CheckRow> rows_of(const CheckResult& result, const std::string& kind, const std::string& arc)
{
    std::vector<CheckRow> found;
    for (const auto& row : result.rows)
        if (row.kind == kind && row.arc == arc)
            found.push_back(row);
    return found;
}

std::vector<CheckRow> rows_of(const CheckResult& result, const std::string& kind, const std::string& arc, double step)
{
    std::vector<CheckRow> found;
    for (const auto& row : rows_of(result, kind, arc))
        if (row.extra.at("step_percent") == step)
            found.push_back(row);
    return found;
}

std::pair<size_t, size_t> counts(size_t passing, size_t missed)
{
    return {passing, missed};
}

// passing and missed rows of one kind and arc by signed step
std::map<double, std::pair<size_t, size_t>> verdicts(const CheckResult& result, const std::string& kind, const std::string& arc)
{
    std::map<double, std::pair<size_t, size_t>> found;
    for (const auto& row : rows_of(result, kind, arc))
        (row.pass ? found[row.extra.at("step_percent")].first : found[row.extra.at("step_percent")].second)++;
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

// nand2's made-up fit under the name of a sky130 cell
Fit renamed_fit(const std::string& cell)
{
    Fit fit = nand2_fit(2.0, 0.05, 0.4);
    fit.kit = "sky130";
    fit.cell = load_kit("sky130").full_name(cell);
    return fit;
}

// the message of reading a written check file after an edit of its JSON
std::string edited_error(const fs::path& file, const CheckResult& result, const std::function<void(json&)>& edit)
{
    write_check(result, file);
    json data = json::parse(read_text(file));
    edit(data);
    write_text(file, data.dump(1));
    return error_of([&] { read_check(file, data.at("check").get<std::string>()); });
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

TEST(Direction, JudgedStepsAreOnePercentAndTheWrittenGroupMoves)
{
    EXPECT_EQ(judged_steps(), (std::vector<double>{1, 2, 4, 6}));
}

TEST(Direction, ExpectedSignOfEachSideFromHalfDrive)
{
    auto falling = made_up_currents("X", 'p', 1, 1);
    EXPECT_EQ(falling.expected_sign(Side::longer), 1);
    EXPECT_EQ(falling.expected_sign(Side::shorter), 1);
    EXPECT_TRUE(falling.reason(Side::longer).empty());
    auto rising = made_up_currents("X", 'n', -1, -1);
    EXPECT_EQ(rising.expected_sign(Side::longer), -1);
    EXPECT_EQ(rising.expected_sign(Side::shorter), -1);

    // the full drive is noted only, even where it disagrees
    auto half_decides = made_up_currents("X", 'n', -1, 1);
    EXPECT_EQ(half_decides.expected_sign(Side::longer), -1);
    EXPECT_EQ(half_decides.full_drive_sign(Side::longer), 1);
    EXPECT_EQ(half_decides.full_drive_sign(Side::shorter), 1);

    // sky130's nfet below 0.9 V: the current falls steeply toward the bend and rises just above it
    auto bend = made_up_currents("X", 'n', {60e-6, 50e-6, 51e-6}, {3.2e-4, 3.0e-4, 2.9e-4});
    EXPECT_EQ(bend.expected_sign(Side::longer), -1);
    EXPECT_EQ(bend.expected_sign(Side::shorter), 1);

    // not monotone over the run the other way: a peak at the drawn length
    auto peak = made_up_currents("X", 'n', {50e-6, 55e-6, 51e-6}, {3.2e-4, 3.0e-4, 2.9e-4});
    EXPECT_EQ(peak.expected_sign(Side::longer), 1);
    EXPECT_EQ(peak.expected_sign(Side::shorter), -1);

    // a side whose |Id| does not change has no expected sign
    auto flat_longer = made_up_currents("X", 'n', {55e-6, 50e-6, 50e-6}, {3.2e-4, 3.0e-4, 2.9e-4});
    EXPECT_EQ(flat_longer.expected_sign(Side::longer), 0);
    EXPECT_EQ(flat_longer.reason(Side::longer), "|Id| at half drive is the same at 0 and +6%");
    EXPECT_EQ(flat_longer.expected_sign(Side::shorter), 1);
    EXPECT_TRUE(flat_longer.reason(Side::shorter).empty());
    auto flat_shorter = made_up_currents("X", 'n', {50e-6, 50e-6, 55e-6}, {3.2e-4, 3.0e-4, 2.9e-4});
    EXPECT_EQ(flat_shorter.expected_sign(Side::shorter), 0);
    EXPECT_EQ(flat_shorter.reason(Side::shorter), "|Id| at half drive is the same at -6% and 0");
    EXPECT_EQ(flat_shorter.expected_sign(Side::longer), -1);
}

TEST(Direction, CheckOnMadeUpFit)
{
    auto result = direction_check(nand2_fit(2.0, 0.05, -0.4), nand2_inputs, nand2_currents());
    EXPECT_EQ(result.check, "direction");
    EXPECT_EQ(result.generator, "ecmis direction");
    // per input, side, step and point: order, other, a rise sign and a fall sign
    ASSERT_EQ(result.rows.size(), 2u * 2u * 4u * 4u * 4u);
    for (const auto& row : result.rows)
        EXPECT_TRUE(row.pass) << row.arc << " " << row.kind << " " << row.item;
    auto order = rows_of(result, "order", "A-Y/rise");
    ASSERT_EQ(order.size(), 32u);
    EXPECT_EQ(order[0].table, "cell_rise");
    EXPECT_EQ(order[0].item, "XP0 over XN0 at +1%");
    EXPECT_DOUBLE_EQ(order[0].extra.at("step_percent"), 1);
    EXPECT_NEAR(order[0].extra.at("fall_pull_down"), -0.4, 1e-12);
    EXPECT_NEAR(order[0].model, 2.0, 1e-12);
    for (double step : {1, 2, 4, 6, -1, -2, -4, -6}) {
        auto at_step = rows_of(result, "order", "A-Y/rise", step);
        ASSERT_EQ(at_step.size(), 4u) << step;
        EXPECT_EQ(at_step[0].item, "XP0 over XN0 at " + std::string(step > 0 ? "+" : "") + format_number(step) + "%");
    }
    EXPECT_EQ(rows_of(result, "other", "B-Y/rise", -6)[0].item, "partner A: XP0 at -6%");
    EXPECT_NEAR(rows_of(result, "other", "B-Y/rise", -6)[0].extra.at("rise_partner"), 0.05, 1e-12);
    EXPECT_EQ(rows_of(result, "sign", "A-Y/fall", 4)[0].item, "XN0 at +4%");
    EXPECT_DOUBLE_EQ(rows_of(result, "sign", "A-Y/fall", 4)[0].model, -1);
    EXPECT_DOUBLE_EQ(rows_of(result, "sign", "A-Y/rise", -2)[0].model, 1);
    EXPECT_TRUE(noted(result, "for moves m of +1, +2, +4 and +6% of the drawn length on the longer side and -1, -2, -4 and -6% on "
                              "the shorter side"));
    EXPECT_TRUE(noted(result, "|Id| at +6% against 0 on the longer side and at 0 against -6% on the shorter side"));
    EXPECT_FALSE(noted(result, "not judged"));
}

TEST(Direction, OrderOnEachSideInBothOrders)
{
    auto up_larger = direction_check(nand2_fit(sided(0.9, 0.8), constant(0), sided(0.5, 0.7)), nand2_inputs, nand2_currents());
    auto down_larger = direction_check(nand2_fit(sided(0.5, 0.7), constant(0), sided(0.9, 0.8)), nand2_inputs, nand2_currents());
    for (const char* arc : {"A-Y/rise", "B-Y/rise"})
        for (double step : {1, 2, 4, 6, -1, -2, -4, -6}) {
            EXPECT_EQ(verdicts(up_larger, "order", arc)[step], counts(4, 0)) << arc << " " << step;
            EXPECT_EQ(verdicts(down_larger, "order", arc)[step], counts(0, 4)) << arc << " " << step;
        }
    auto longer = rows_of(down_larger, "order", "A-Y/rise", 1)[0];
    EXPECT_NEAR(longer.model, 0.5, 1e-12);
    EXPECT_NEAR(longer.measured, 0.9, 1e-12);
    auto shorter = rows_of(down_larger, "order", "A-Y/rise", -1)[0];
    EXPECT_NEAR(shorter.model, 0.7, 1e-12);
    EXPECT_NEAR(shorter.measured, 0.8, 1e-12);
}

TEST(Direction, SidesAreJudgedApart)
{
    // the pull-up outweighs the pull-down on the longer side only
    auto result = direction_check(nand2_fit(sided(1.0, 0.3), constant(0), sided(-0.4, -0.5)), nand2_inputs, nand2_currents());
    for (const char* arc : {"A-Y/rise", "B-Y/rise"})
        for (double step : {1, 2, 4, 6}) {
            EXPECT_EQ(verdicts(result, "order", arc)[step], counts(4, 0)) << arc << " " << step;
            EXPECT_EQ(verdicts(result, "order", arc)[-step], counts(0, 4)) << arc << " " << -step;
        }
    EXPECT_EQ(rows_of(result, "order", "A-Y/rise", -1)[0].item, "XP0 over XN0 at -1%");
    EXPECT_EQ(result.missed_arcs(), (std::vector<std::string>{"A-Y/rise", "B-Y/rise"}));
}

TEST(Direction, StepDependentVerdict)
{
    // the pull-down's secant grows with the step and passes the pull-up's 2.0 ps/nm at 6% only
    Slope growing = [](double step, long, long) {
        double size = std::fabs(step);
        return size == 6 ? 2.1 : size == 4 ? 1.9 : 0.4;
    };
    auto result = direction_check(nand2_fit(constant(2.0), constant(0), growing), nand2_inputs, nand2_currents());
    for (double step : {1, 2, 4, -1, -2, -4})
        EXPECT_EQ(verdicts(result, "order", "A-Y/rise")[step], counts(4, 0)) << step;
    for (double step : {6, -6})
        EXPECT_EQ(verdicts(result, "order", "A-Y/rise")[step], counts(0, 4)) << step;
    auto missed = rows_of(result, "order", "A-Y/rise", 6)[0];
    EXPECT_EQ(missed.item, "XP0 over XN0 at +6%");
    EXPECT_NEAR(missed.measured, 2.1, 1e-12);

    // the partner rule at its bound: 0.2 of 2.0 ps/nm passes at 1% and misses at 6%
    Slope partner = [](double step, long, long) { return std::fabs(step) == 6 ? 0.2001 : 0.2; };
    auto other = direction_check(nand2_fit(constant(2.0), partner, constant(-0.4)), nand2_inputs, nand2_currents());
    EXPECT_EQ(verdicts(other, "other", "A-Y/rise")[1], counts(4, 0));
    EXPECT_EQ(verdicts(other, "other", "A-Y/rise")[-6], counts(0, 4));
}

TEST(Direction, SignRowsOfEachSideFromHalfDrive)
{
    // X4's shape in A-Y/fall: a move either way speeds the arc
    Fit fit = nand2_fit(constant(2.0), constant(0), sided(-0.3, 0.4));
    auto with_pull_downs = [](std::array<double, 3> half) {
        auto currents = nand2_currents();
        for (const char* device : {"XN0", "XN1"})
            currents[device] = made_up_currents(device, 'n', half, {3.2e-4, 3.0e-4, 2.9e-4});
        return currents;
    };
    auto bend = with_pull_downs({60e-6, 50e-6, 51e-6});
    auto result = direction_check(fit, nand2_inputs, bend);
    for (double step : {1, 2, 4, 6}) {
        EXPECT_EQ(verdicts(result, "sign", "A-Y/fall")[step], counts(4, 0)) << step;
        EXPECT_EQ(verdicts(result, "sign", "A-Y/fall")[-step], counts(4, 0)) << -step;
    }
    EXPECT_DOUBLE_EQ(rows_of(result, "sign", "A-Y/fall", 1)[0].model, -1);
    EXPECT_NEAR(rows_of(result, "sign", "A-Y/fall", 1)[0].measured, -0.3, 1e-12);
    EXPECT_DOUBLE_EQ(rows_of(result, "sign", "A-Y/fall", -1)[0].model, 1);
    EXPECT_NEAR(rows_of(result, "sign", "A-Y/fall", -1)[0].measured, 0.4, 1e-12);

    // the mirrored currents expect the opposite sign on each side, so every row of XN0 misses
    auto mirrored = with_pull_downs({49e-6, 50e-6, 40e-6});
    auto missed = direction_check(fit, nand2_inputs, mirrored);
    for (double step : {1, 2, 4, 6, -1, -2, -4, -6})
        EXPECT_EQ(verdicts(missed, "sign", "A-Y/fall")[step], counts(0, 4)) << step;
    EXPECT_EQ(missed.missed_arcs(), (std::vector<std::string>{"A-Y/fall", "B-Y/fall"}));

    // a flat side has no expected sign: no rows there, and a note with the reason
    auto flat = with_pull_downs({55e-6, 50e-6, 50e-6});
    auto unsigned_side = direction_check(fit, nand2_inputs, flat);
    EXPECT_TRUE(rows_of(unsigned_side, "sign", "A-Y/fall", 1).empty());
    EXPECT_EQ(rows_of(unsigned_side, "sign", "A-Y/fall", -1).size(), 4u);
    EXPECT_TRUE(noted(unsigned_side, "sign of A-Y/fall to XN0 on the longer side not judged: no expected sign, |Id| at half drive "
                                     "is the same at 0 and +6%"));
    EXPECT_FALSE(noted(unsigned_side, "on the shorter side not judged"));
}

TEST(Direction, CheckSumsTheDevicesOfASet)
{
    Fit fit = nand2_fit(2.0, 0.05, -0.4);
    fit.devices.push_back({"XP0b", 'p', "A", 1});
    for (auto& arc : fit.arcs)
        arc.delay.devices["XP0b"] = made_up_device(constant(arc.name() == "A-Y/rise" ? -1.5 : 0), drawn_length);
    auto currents = nand2_currents();
    currents["XP0b"] = made_up_currents("XP0b", 'p', 1, 1);
    auto result = direction_check(fit, nand2_inputs, currents);
    auto order = rows_of(result, "order", "A-Y/rise", -4);
    ASSERT_EQ(order.size(), 4u);
    EXPECT_EQ(order[0].item, "XP0+XP0b over XN0 at -4%");
    EXPECT_NEAR(order[0].model, 0.5, 1e-12);
    EXPECT_TRUE(order[0].pass);
    EXPECT_NEAR(rows_of(result, "other", "A-Y/rise", 2)[0].allowed, 0.05, 1e-12);
    EXPECT_NEAR(rows_of(result, "sign", "A-Y/rise", 6)[0].measured, 0.5, 1e-12);

    currents["XP0b"] = made_up_currents("XP0b", 'p', -1, -1);
    auto mixed = direction_check(fit, nand2_inputs, currents);
    EXPECT_TRUE(rows_of(mixed, "sign", "A-Y/rise").empty());
    for (const char* side : {"longer", "shorter"})
        EXPECT_TRUE(noted(mixed, std::string("sign of A-Y/rise to XP0+XP0b on the ") + side +
                                     " side not judged: no expected sign, the devices' expected signs disagree"));
}

TEST(Direction, CheckMissesAtOnePoint)
{
    // A-Y/fall at slew 100 ps and load 1 fF on the longer side: the pull-down outweighs the pull-up and turns positive;
    // B-Y/rise at 10 ps and 5 fF at -6%: the partner XP0 moves the rise
    Slope down = [](double step, long s, long l) { return step > 0 && s == 1 && l == 0 ? 2.5 : -0.4; };
    Slope partner = [](double step, long s, long l) { return step == -6 && s == 0 && l == 1 ? 0.25 : 0.05; };
    Fit fit = nand2_fit(2.0, 0.05, -0.4);
    for (auto& arc : fit.arcs)
        if (arc.name() == "A-Y/fall")
            arc.delay.devices["XN0"] = made_up_device(down, drawn_length);
        else if (arc.name() == "B-Y/rise")
            arc.delay.devices["XP0"] = made_up_device(partner, drawn_length);
    auto result = direction_check(fit, nand2_inputs, nand2_currents());
    std::vector<std::string> missed;
    for (const auto& row : result.rows)
        if (!row.pass)
            missed.push_back(row.kind + " " + row.arc + " " + format_number(row.slew) + " " + format_number(row.load) + " " +
                             format_number(row.extra.at("step_percent")));
    // XN0 expects a negative sign, which its fitted -0.4 ps/nm has, except where it was moved to +2.5
    std::vector<std::string> expected;
    for (const char* step : {"1", "2", "4", "6"})
        expected.insert(expected.end(), {std::string("order A-Y/rise 100 1 ") + step, std::string("sign A-Y/fall 100 1 ") + step});
    expected.push_back("other B-Y/rise 10 5 -6");
    EXPECT_EQ(missed, expected);
    EXPECT_EQ(result.missed_arcs(), (std::vector<std::string>{"A-Y/fall", "A-Y/rise", "B-Y/rise"}));
}

TEST(Direction, InputWithoutItsArcsInTheFitIsNotedNotJudged)
{
    auto result = direction_check(a21oi_fit({"A1-Y/rise", "A1-Y/fall", "B1-Y/rise"}), a21oi_inputs(), a21oi_currents());
    EXPECT_TRUE(noted(result, "A2: A2-Y/rise and A2-Y/fall not in the fit, not judged"));
    ASSERT_EQ(result.rows.size(), 2u * 4u * 4u * 4u);
    for (const auto& row : result.rows) {
        EXPECT_TRUE(row.arc == "A1-Y/rise" || row.arc == "A1-Y/fall") << row.arc;
        EXPECT_TRUE(row.pass) << row.arc << " " << row.kind << " " << row.item;
    }
    EXPECT_EQ(rows_of(result, "other", "A1-Y/rise", 1)[0].item, "partner A2: X1 at +1%");

    // one arc missing leaves the input out as well
    auto no_fall = direction_check(a21oi_fit({"A1-Y/rise", "A1-Y/fall", "A2-Y/rise"}), a21oi_inputs(), a21oi_currents());
    EXPECT_TRUE(noted(no_fall, "A2: A2-Y/fall not in the fit, not judged"));
    EXPECT_TRUE(rows_of(no_fall, "order", "A2-Y/rise").empty());
    EXPECT_EQ(rows_of(no_fall, "order", "A1-Y/rise").size(), 32u);
}

TEST(Direction, FitWithoutTheArcsOfAnyNandInputFails)
{
    auto message = error_of([] { direction_check(a21oi_fit({"B1-Y/rise"}), a21oi_inputs(), a21oi_currents()); });
    EXPECT_NE(message.find("holds both arcs of no NAND-type input"), std::string::npos) << message;
    EXPECT_NE(message.find("A1: A1-Y/rise and A1-Y/fall not in the fit"), std::string::npos) << message;
    EXPECT_NE(message.find("A2: A2-Y/rise and A2-Y/fall not in the fit"), std::string::npos) << message;

    // each input holds one of its arcs only
    message = error_of([] { direction_check(a21oi_fit({"A1-Y/rise", "A2-Y/fall"}), a21oi_inputs(), a21oi_currents()); });
    EXPECT_NE(message.find("A1: A1-Y/fall not in the fit"), std::string::npos) << message;
    EXPECT_NE(message.find("A2: A2-Y/rise not in the fit"), std::string::npos) << message;
}

TEST(Direction, CheckOnBrokenFitIsAnError)
{
    Fit twice = nand2_fit(2.0, 0.05, 0.4);
    twice.arcs.push_back(twice.arcs[1]);
    EXPECT_NE(error_of([&] { direction_check(twice, nand2_inputs, nand2_currents()); }).find("A-Y/fall twice"), std::string::npos);

    Fit no_table = nand2_fit(2.0, 0.05, 0.4);
    no_table.arcs[0].delay.devices.erase("XP1");
    EXPECT_NE(error_of([&] { direction_check(no_table, nand2_inputs, nand2_currents()); }).find("device XP1"), std::string::npos);

    Fit off_axes = nand2_fit(2.0, 0.05, 0.4);
    off_axes.arcs[0].delay.devices["XP0"].changes[3] = Eigen::MatrixXd::Zero(3, 2);
    EXPECT_NE(error_of([&] { direction_check(off_axes, nand2_inputs, nand2_currents()); }).find("off the arc's axes"), std::string::npos);

    // each arc's change grid refines the library's grid on its own, so only a grid without a common point fails
    Fit other_grid = nand2_fit(2.0, 0.05, 0.4);
    other_grid.arcs[1].loads = {1.5, 6};
    EXPECT_NE(error_of([&] { direction_check(other_grid, nand2_inputs, nand2_currents()); }).find("share no point"), std::string::npos);

    Fit other_length = nand2_fit(2.0, 0.05, 0.4);
    other_length.arcs[1].drawn_length = 0;
    EXPECT_NE(error_of([&] { direction_check(other_length, nand2_inputs, nand2_currents()); }).find("drawn length"), std::string::npos);

    // runs at +-4% only give no slope at +-6%
    Fit short_runs = nand2_fit(2.0, 0.05, 0.4);
    short_runs.arcs[0].delay.devices["XP0"] =
        device_from_runs({-4, 4}, {Eigen::MatrixXd::Constant(2, 2, -5.2), Eigen::MatrixXd::Constant(2, 2, 5.2)}, drawn_length, false);
    EXPECT_NE(error_of([&] { direction_check(short_runs, nand2_inputs, nand2_currents()); }).find("outside the runs"), std::string::npos);

    auto no_current = nand2_currents();
    no_current.erase("XN1");
    EXPECT_NE(error_of([&] { direction_check(nand2_fit(2.0, 0.05, 0.4), nand2_inputs, no_current); }).find("XN1"), std::string::npos);
    EXPECT_FALSE(error_of([&] { direction_check(nand2_fit(2.0, 0.05, 0.4), {}, nand2_currents()); }).empty());
}

TEST(Direction, DcOutputRead)
{
    DcRun run = one_device_run();
    auto found = parse_dc_output(run, one_device_output(good_currents), 0);
    ASSERT_EQ(found.count("XN"), 1u);
    EXPECT_DOUBLE_EQ(found["XN"].half[2], 3.4e-5);
    EXPECT_DOUBLE_EQ(found["XN"].full[0], 3.0e-4);
    EXPECT_EQ(found["XN"].expected_sign(Side::longer), -1);
    EXPECT_EQ(found["XN"].expected_sign(Side::shorter), -1);
    EXPECT_EQ(found["XN"].full_drive_sign(Side::longer), 1);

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
        for (Side side : {Side::longer, Side::shorter})
            EXPECT_EQ(currents.expected_sign(side), 1) << device << ": " << currents.reason(side);
        EXPECT_GT(currents.half[0], currents.half[1]) << device;
        EXPECT_GT(currents.half[1], currents.half[2]) << device;
        EXPECT_GT(currents.full[0], currents.full[2]) << device;
    }
    EXPECT_GT(found.at("XN").full[0], found.at("XN").full[1]);
    // the hvt pfet at full drive conducts less at -6% than at drawn length, and least at +6%
    EXPECT_LT(found.at("XP").full[0], found.at("XP").full[1]);
    EXPECT_GT(found.at("XP").full[1], found.at("XP").full[2]);
    EXPECT_EQ(found.at("XP").full_drive_sign(Side::shorter), -1);
    EXPECT_EQ(found.at("XP").full_drive_sign(Side::longer), 1);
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
    for (Side side : {Side::longer, Side::shorter}) {
        EXPECT_EQ(nmos.expected_sign(side), -1);
        EXPECT_EQ(found.at("XP").expected_sign(side), 1) << found.at("XP").reason(side);
    }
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
    for (Side side : {Side::longer, Side::shorter}) {
        EXPECT_EQ(found.at("XN0").expected_sign(side), -1);
        EXPECT_EQ(found.at("XN1").expected_sign(side), -1);
        EXPECT_EQ(found.at("XP0").expected_sign(side), 1);
        EXPECT_EQ(found.at("XP1").expected_sign(side), 1);
    }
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
    // a cell without a NAND-type input still needs its fit
    EXPECT_NE(error_of([&] { command_direction({"sg13g2", "inv_1", "tt_025C", "--build", build.string()}); }).find("no fit"),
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
    Slope turned = [](double, long s, long l) { return s == 1 && l == 1 ? -0.3 : 2.0; };
    Fit fit = nand2_fit(2.0, 0.05, -0.4);
    for (auto& arc : fit.arcs)
        if (arc.name() == "B-Y/rise")
            arc.delay.devices["XP1"] = made_up_device(turned, drawn_length);
    write_text(fit_path(build), fit_json(fit));
    EXPECT_EQ(command_direction({"sg13g2", "nand2_2", "tt_025C", "--build", build.string()}), 0);

    auto result = read_check(check_file(build, "sg13g2", "tt_025C", "nand2_2", "direction"), "direction");
    EXPECT_EQ(result.generator, "ecmis direction");
    EXPECT_EQ(result.cell, "sg13g2_nand2_2");
    // every device has an expected sign on both sides at half drive, so each input, side, step and point holds four rows
    EXPECT_EQ(result.rows.size(), 256u);
    // the pull-ups expect +, so B's rise slope of -0.3 ps/nm at one point misses its sign, its order against 0.4 and its partner's
    // 0.05 against 0.03 at every move
    EXPECT_EQ(result.missed_arcs(), std::vector<std::string>{"B-Y/rise"});
    std::map<double, size_t> missed;
    for (const auto& row : result.rows)
        if (!row.pass) {
            EXPECT_EQ(row.slew, 100);
            EXPECT_EQ(row.load, 5);
            missed[row.extra.at("step_percent")]++;
        }
    EXPECT_EQ(missed, (std::map<double, size_t>{{-6, 3}, {-4, 3}, {-2, 3}, {-1, 3}, {1, 3}, {2, 3}, {4, 3}, {6, 3}}));
    ASSERT_EQ(result.notes.size(), 6u);
    size_t pull_downs = 0, pull_ups = 0;
    for (const auto& note : result.notes) {
        pull_downs += note.find("(n): ") != std::string::npos && note.find("expected sign longer -, shorter -; at full drive, for reference") != std::string::npos;
        pull_ups += note.find("(p): ") != std::string::npos && note.find("expected sign longer +, shorter +; at full drive, for reference") != std::string::npos;
    }
    EXPECT_EQ(pull_downs, 2u);
    EXPECT_EQ(pull_ups, 2u);
    EXPECT_TRUE(fs::exists(build / "run" / "sg13g2" / "tt_025C" / "nand2_2" / "direction" / "direction.log"));

    // a run that fails leaves no check of an earlier run behind
    write_text(fit_path(build), "garbled\n");
    EXPECT_FALSE(error_of([&] { command_direction({"sg13g2", "nand2_2", "tt_025C", "--build", build.string()}); }).empty());
    EXPECT_FALSE(fs::exists(check_file(build, "sg13g2", "tt_025C", "nand2_2", "direction")));
}

TEST(Direction, CommandOnCellsWithoutANandInput)
{
    for (const std::string cell : {"nor2_8", "mux2_1"}) {
        fs::path build = scratch_folder("direction", "not_applying_" + cell);
        std::vector<std::string> args = {"sky130", cell, "tt_025C", "--build", build.string()};
        fs::path file = check_file(build, "sky130", "tt_025C", cell, "direction");
        write_text(file, "an earlier result");
        EXPECT_NE(error_of([&] { command_direction(args); }).find("no fit"), std::string::npos) << cell;
        EXPECT_FALSE(fs::exists(file)) << cell;
        write_text(fit_file(build, "sky130", "tt_025C", cell), fit_json(renamed_fit("a21oi_1")));
        EXPECT_NE(error_of([&] { command_direction(args); }).find("holds sky130 sky130_fd_sc_hd__a21oi_1"), std::string::npos) << cell;

        Fit fit = renamed_fit(cell);
        write_text(fit_file(build, "sky130", "tt_025C", cell), fit_json(fit));
        EXPECT_EQ(command_direction(args), 0) << cell;
        auto result = read_check(file, "direction");
        EXPECT_FALSE(result.applies) << cell;
        EXPECT_TRUE(result.rows.empty()) << cell;
        EXPECT_EQ(result.generator, "ecmis direction");
        EXPECT_EQ(result.kit, "sky130");
        EXPECT_EQ(result.cell, fit.cell);
        EXPECT_EQ(result.corner, "tt_025C");
        EXPECT_EQ(result.notes, std::vector<std::string>{"no input of " + fit.cell +
                                                         " is NAND-type, so the NAND direction of ICCAD 2009, slide 12, is not judged"});
        // no DC sign run
        EXPECT_FALSE(fs::exists(build / "run")) << cell;
        fs::remove_all(build);
    }
}

TEST(Direction, FileThatDoesNotApplyReads)
{
    fs::path file = scratch_folder("direction", "applies") / "direction.json";
    write_check(direction_not_applying(renamed_fit("nor2_8")), file);
    EXPECT_NE(read_text(file).find("\"applies\": false"), std::string::npos);
    auto result = read_check(file, "direction");
    EXPECT_FALSE(result.applies);
    EXPECT_TRUE(result.rows.empty());
    ASSERT_EQ(result.notes.size(), 1u);
    EXPECT_NE(result.notes[0].find("no input of sky130_fd_sc_hd__nor2_8 is NAND-type"), std::string::npos) << result.notes[0];

    write_check(direction_check(nand2_fit(2.0, 0.05, 0.4), nand2_inputs, nand2_currents()), file);
    EXPECT_NE(read_text(file).find("\"applies\": true"), std::string::npos);
    EXPECT_TRUE(read_check(file, "direction").applies);
    fs::remove_all(file.parent_path());
}

TEST(Direction, GarbledAppliesFlagFails)
{
    fs::path folder = scratch_folder("direction", "applies_garbled");
    fs::path file = folder / "direction.json";
    CheckResult judged = direction_check(nand2_fit(2.0, 0.05, 0.4), nand2_inputs, nand2_currents());
    CheckResult not_judged = direction_not_applying(renamed_fit("nor2_8"));
    auto fails = [&](const CheckResult& result, const std::function<void(json&)>& edit, const std::string& words) {
        std::string message = edited_error(file, result, edit);
        EXPECT_EQ(message.rfind(file.string() + ": ", 0), 0u) << message;
        EXPECT_NE(message.find(words), std::string::npos) << message;
    };

    fails(judged, [](json& data) { data["applies"] = false; }, "does not apply, but it holds " + std::to_string(judged.rows.size()) + " rows");
    fails(not_judged, [](json& data) { data.erase("applies"); }, "does not say whether it applies");
    for (const json& garbled : {json("false"), json(0), json(nullptr)})
        fails(not_judged, [&](json& data) { data["applies"] = garbled; }, "does not say whether it applies");
    fails(judged, [](json& data) { data.erase("applies"); }, "does not say whether it applies");
    fails(not_judged, [](json& data) { data["applies"] = true; }, "the check has no rows");
    fails(not_judged, [](json& data) { data["notes"] = json::array(); }, "does not apply and gives no reason");

    // another check keeps refusing no rows, whatever it says of applying
    file = folder / "unseen.json";
    fails(not_judged, [](json& data) { data["check"] = "unseen"; }, "the check has no rows");
    fs::remove_all(folder);
}

TEST(Direction, AppliesAgainstTheKitsFunction)
{
    Kit sky130 = load_kit("sky130");
    CheckResult judged, not_judged;
    not_judged.applies = false;
    fs::path file = "made_up/direction.json";
    for (const char* name : {"a21oi_1", "nand2_1", "nand3_2"}) {
        EXPECT_EQ(error_of([&] { check_applies(judged, sky130.cell(name), file); }), "") << name;
        std::string message = error_of([&] { check_applies(not_judged, sky130.cell(name), file); });
        EXPECT_NE(message.find("made_up/direction.json: the direction check does not apply, but " + sky130.full_name(name) +
                               " has the NAND-type inputs"),
                  std::string::npos) << message;
    }
    EXPECT_NE(error_of([&] { check_applies(not_judged, sky130.cell("a21oi_1"), file); }).find("inputs A1, A2"), std::string::npos);

    for (const char* name : {"nor2_8", "mux2_1", "inv_1"}) {
        EXPECT_EQ(error_of([&] { check_applies(not_judged, sky130.cell(name), file); }), "") << name;
        EXPECT_NE(error_of([&] { check_applies(judged, sky130.cell(name), file); })
                      .find("made_up/direction.json: the direction check applies, but no input of " + sky130.full_name(name) + " is NAND-type"),
                  std::string::npos) << name;
    }
}
