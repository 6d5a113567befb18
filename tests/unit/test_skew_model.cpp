#include "helpers.hpp"
#include "skew_tables.hpp"
#include "skew_model.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

using namespace ecmis;
using json = nlohmann::json;

namespace {

// a21oi's parallel pull-down pair: B1 causes the fall where it leads (skew < 0), A1 where it leads
Pair parallel_pair()
{
    return {"A1", "B1", true, "Y", false, {{"A2", true}}, "B1", "A1"};
}

// every corner differs, and the last interval of each axis is the widest
Eigen::MatrixXd skew_table()
{
    Eigen::MatrixXd values(4, 3);
    values << 71, 83, 121,
              52, 57, 78,
              33, 40, 60,
              44, 50, 90;
    return values;
}

// X1 (group 1) on skews -200, 0, 100, 300 ps and loads 1, 2, 6 fF, straight on each side through its runs at -6 and +6%:
// 0.1 ps/nm longer, rising to 1.0 ps/nm in the last corner, and a flat 2 ps/nm shorter; X2 (group 2) 0.5 ps/nm, and
// the interaction 0.002 ps/nm^2 of group 1 moving longer and C only in the last cell
SkewTable hand_table()
{
    SkewTable table;
    table.pair = parallel_pair();
    table.fit = {"A1", "Y", false, "A2=1", {-200, 0, 100, 300}, {1, 2, 6}, {}, {}, 150, {{"X1", 1}, {"X2", 2}}};
    Eigen::MatrixXd a = Eigen::MatrixXd::Constant(4, 3, 0.1);
    a(2, 1) = 0.2;
    a(2, 2) = 0.4;
    a(3, 1) = 0.6;
    a(3, 2) = 1.0;
    table.fit.delay = ecmis::testing::linear_quantity(skew_table(), {{"X2", Eigen::MatrixXd::Constant(4, 3, 0.5)}}, 150);
    table.fit.delay.devices["X1"] = device_from_runs({-6, 6}, {Eigen::MatrixXd::Constant(4, 3, -18), 9 * a}, 150, true);
    table.fit.delay.interaction.a_longer = Eigen::MatrixXd::Constant(4, 3, 0.002);
    Eigen::MatrixXd c = Eigen::MatrixXd::Zero(4, 3);
    c(2, 1) = 0.001;
    c(2, 2) = 0.002;
    c(3, 1) = 0.003;
    c(3, 2) = 0.005;
    table.fit.delay.interaction.c = c;
    Eigen::MatrixXd zero = Eigen::MatrixXd::Zero(4, 3);
    table.fit.transition = ecmis::testing::linear_quantity(Eigen::MatrixXd::Constant(4, 3, 30), {{"X1", zero}, {"X2", zero}}, 150);
    ecmis::testing::nominal_on_fit_axes(table);
    return table;
}

// the delay slopes, ps/nm: X1 0.2 + 0.05 k - 0.01 l, past the change floor; X2 -0.01 - 0.001 k l, within it
double delay_slope(const std::string& device, long k, long l)
{
    return device == "X1" ? 0.2 + 0.05 * double(k) - 0.01 * double(l) : -0.01 - 0.001 * double(k * l);
}

// and of the transition: X1 0.3 (l + 1), X2 0.002 k - 0.01
double transition_slope(const std::string& device, long k, long l)
{
    return device == "X1" ? 0.3 * double(l + 1) : 0.002 * double(k) - 0.01;
}

PairSweep linear_sweep()
{
    PairSweep sweep{"sky130", "test_cell", "tt_025C", 150, 120, {{"X1", 'p', "A1", 1}, {"X2", 'n', "B1", 2}}, {}, {}, {}};
    sweep.splits = sweep_splits(sweep.devices, sweep.drawn_length);
    ecmis::testing::LinearRuns runs{[](long k, long l) { return 60 + 7 * double(k * k) + 11 * double(l); },
                                    [](long k, long l) { return 25 + 3 * double(l) - double(k); }, delay_slope, transition_slope};
    PairTable table = ecmis::testing::linear_pair_table(sweep, parallel_pair(), {-300, -100, 0, 100, 300}, {1, 4, 9}, runs);
    table.ends = {{false, 1, -600, "B1", 1, 70.5, 71.25, 20.5, 21.0, true}, {true, 9, 600, "A1", 3, 99.5, 98.0, 40.25, 41.0, true}};
    table.rounds = {"round 1: every centre within half the change bound"};
    sweep.tables.push_back(table);
    sweep.left_out.push_back({"A1,A2-Y/fall@B1=0", "the positive end at 9 fF is 4.1 ps off the single-input arc after 4 doublings"});
    return sweep;
}

const SweepSplit& split_named_in(const PairSweep& sweep, const std::string& name)
{
    for (const auto& split : sweep.splits)
        if (split.name == name)
            return split;
    throw Error("no split " + name);
}

void expect_same(const QuantityFit& read, const QuantityFit& written)
{
    EXPECT_EQ(read.nominal, written.nominal);
    EXPECT_EQ(read.residual, written.residual);
    EXPECT_EQ(read.interaction.a_longer, written.interaction.a_longer);
    EXPECT_EQ(read.interaction.a_shorter, written.interaction.a_shorter);
    EXPECT_EQ(read.interaction.b_longer, written.interaction.b_longer);
    EXPECT_EQ(read.interaction.b_shorter, written.interaction.b_shorter);
    EXPECT_EQ(read.interaction.c, written.interaction.c);
    ASSERT_EQ(read.devices.size(), written.devices.size());
    for (const auto& [name, device] : written.devices) {
        const auto& other = read.devices.at(name);
        EXPECT_EQ(other.steps, device.steps);
        ASSERT_EQ(other.changes.size(), device.changes.size());
        for (size_t k = 0; k < device.changes.size(); ++k)
            EXPECT_EQ(other.changes[k], device.changes[k]);
        EXPECT_EQ(other.screened_out, device.screened_out);
        EXPECT_EQ(other.sensitivity, device.sensitivity);
        EXPECT_EQ(other.slope_longer, device.slope_longer);
        EXPECT_EQ(other.slope_shorter, device.slope_shorter);
    }
}

void expect_same_end(const AxisEnd& read, const AxisEnd& written)
{
    EXPECT_EQ(read.positive, written.positive);
    EXPECT_EQ(read.load, written.load);
    EXPECT_EQ(read.skew, written.skew);
    EXPECT_EQ(read.causing, written.causing);
    EXPECT_EQ(read.doublings, written.doublings);
    EXPECT_EQ(read.pair_delay, written.pair_delay);
    EXPECT_EQ(read.single_delay, written.single_delay);
    EXPECT_EQ(read.pair_transition, written.pair_transition);
    EXPECT_EQ(read.single_transition, written.single_transition);
    EXPECT_EQ(read.converged, written.converged);
}

// the message of reading a model text written to folder/file
std::string read_error(const fs::path& folder, const std::string& file, const std::string& text)
{
    write_text(folder / file, text);
    return ecmis::testing::error_of([&] { read_skew_model(folder / file); });
}

std::string edited(const SkewModel& model, const std::function<void(json&)>& edit)
{
    json data = json::parse(skew_model_json(model));
    edit(data);
    return data.dump(1);
}

}

TEST(SkewModel, OffGridInBothAxesAndLastIntervals)
{
    auto table = hand_table();
    // last skew interval 100..300 and last load interval 2..6, both 3/4 through: corners 40, 60, 50, 90
    EXPECT_NEAR(model_value(table, false, {}, 250, 5), 73.75, 1e-12);
    // longer side: the slope from corners 0.2, 0.4, 0.6, 1.0 is 0.7625
    EXPECT_NEAR(model_value(table, false, {{"X1", 4}}, 250, 5), 73.75 + 3.05, 1e-12);
    // shorter side: a flat 2 ps/nm
    EXPECT_NEAR(model_value(table, false, {{"X1", -2}}, 250, 5), 73.75 - 4, 1e-12);
    // first intervals, a quarter through the skews and half through the loads: corners 71, 83, 52, 57
    EXPECT_NEAR(model_value(table, false, {}, -150, 1.5), 71.375, 1e-12);
    // the far corner and the zero skew lie on the table
    EXPECT_NEAR(model_value(table, false, {}, 300, 6), 90, 1e-12);
    EXPECT_NEAR(model_value(table, false, {}, 0, 2), 57, 1e-12);
    EXPECT_NEAR(model_value(table, true, {{"X1", 4}}, 250, 5), 30, 1e-12);
}

TEST(SkewModel, GroupMoveAddsTheInteractionOffTheGrid)
{
    auto table = hand_table();
    // C from corners 0.001, 0.002, 0.003, 0.005 at 3/4 through both last intervals is 0.0038125; x = +3, y = -3 nm
    double own = 0.7625 * 3 - 0.5 * 3, interaction = 0.002 * 9 - 0.0038125 * 9;
    EXPECT_NEAR(model_value(table, false, {{"X1", 3}, {"X2", -3}}, 250, 5), 73.75 + own + interaction, 1e-12);
    // group 1 shorter takes A of its own side, which is zero
    EXPECT_NEAR(model_value(table, false, {{"X1", -3}, {"X2", 3}}, 250, 5), 73.75 - 6 + 1.5 - 0.0038125 * 9, 1e-12);
}

TEST(SkewModel, PointsOffTheAxesRefused)
{
    auto table = hand_table();
    for (auto [skew, load] : std::vector<std::pair<double, double>>{{300.5, 3}, {-200.5, 3}, {50, 6.01}, {50, 0.99}}) {
        auto message = ecmis::testing::error_of([&] { model_value(table, false, {}, skew, load); });
        EXPECT_NE(message.find("A1,B1-Y/fall@A2=1"), std::string::npos) << skew << " " << load;
        bool refused = message.find("not extrapolated") != std::string::npos || message.find("off the skew scale") != std::string::npos;
        EXPECT_TRUE(refused) << message;
        EXPECT_NE(ecmis::testing::error_of([&] { model_value(table, false, {{"X1", 1}}, skew, load); }), "") << skew << " " << load;
    }
    EXPECT_NE(ecmis::testing::error_of([&] { model_value(table, false, {{"X9", 1}}, 50, 3); }).find("X9"), std::string::npos);
    // past the runs at +-6% of 150 nm
    EXPECT_NE(ecmis::testing::error_of([&] { model_value(table, false, {{"X1", 9.5}}, 50, 3); }), "");
}

TEST(SkewModel, FitRecoversLinearSlopes)
{
    PairSweep sweep = linear_sweep();
    ASSERT_EQ(sweep.tables[0].stepped, std::vector<std::string>{"X1"});
    SkewModel model = fit_pairs(sweep);
    ASSERT_EQ(model.tables.size(), 1u);
    const auto& table = model.table("A1,B1-Y/fall@A2=1");
    EXPECT_EQ(table.fit.input, "A1");
    EXPECT_EQ(table.fit.side, "A2=1");
    EXPECT_EQ(table.fit.slews, sweep.tables[0].skews);
    EXPECT_EQ(table.fit.loads, sweep.tables[0].loads);
    EXPECT_DOUBLE_EQ(table.fit.drawn_length, 150);
    EXPECT_EQ(table.fit.groups.at("X2"), 2);
    // the stepped device holds every step, the other only its runs at -6 and +6%
    for (bool transition : {false, true}) {
        const auto& quantity = table.fit.quantity(transition);
        EXPECT_EQ(quantity.devices.at("X1").steps, device_steps());
        EXPECT_FALSE(quantity.devices.at("X1").screened_out);
        EXPECT_EQ(quantity.devices.at("X2").steps, (std::vector<double>{-6, 6}));
        EXPECT_TRUE(quantity.devices.at("X2").screened_out);
        EXPECT_LT(quantity.residual.cwiseAbs().maxCoeff(), 1e-9);
        EXPECT_LT(quantity.interaction.c.cwiseAbs().maxCoeff(), 1e-9);
    }
    for (long k = 0; k < 5; ++k)
        for (long l = 0; l < 3; ++l)
            for (const char* device : {"X1", "X2"}) {
                const auto& delay = table.fit.delay.devices.at(device);
                const auto& transition = table.fit.transition.devices.at(device);
                EXPECT_NEAR(delay.slope_longer(k, l), delay_slope(device, k, l), 1e-9);
                EXPECT_NEAR(delay.slope_shorter(k, l), delay_slope(device, k, l), 1e-9);
                EXPECT_NEAR(delay.sensitivity(k, l), delay_slope(device, k, l), 1e-9);
                EXPECT_NEAR(transition.sensitivity(k, l), transition_slope(device, k, l), 1e-9);
            }
    // by hand: X2's delay slope at skew 100 ps and 9 fF is -0.01 - 0.001 * 3 * 2
    EXPECT_NEAR(table.fit.delay.devices.at("X2").sensitivity(3, 2), -0.016, 1e-9);

    // every run of the table is the model's value at its grid points
    const PairTable& swept = sweep.tables[0];
    for (const auto& [name, values] : swept.delay) {
        const auto& moves = split_named_in(sweep, name).moves;
        for (long k = 0; k < 5; ++k)
            for (long l = 0; l < 3; ++l) {
                double skew = swept.skews[size_t(k)], load = swept.loads[size_t(l)];
                EXPECT_NEAR(model_value(table, false, moves, skew, load), values(k, l), 1e-9) << name;
                EXPECT_NEAR(model_value(table, true, moves, skew, load), swept.transition.at(name)(k, l), 1e-9) << name;
            }
    }
    ASSERT_EQ(table.ends.size(), 2u);
    expect_same_end(table.ends[1], sweep.tables[0].ends[1]);
    ASSERT_EQ(model.left_out.size(), 1u);
    EXPECT_EQ(model.left_out[0].pair, "A1,A2-Y/fall@B1=0");
    EXPECT_DOUBLE_EQ(model.slew, 120);
    EXPECT_NE(ecmis::testing::error_of([&] { model.table("A1,B1-Y/rise@A2=1"); }).find("A1,B1-Y/rise@A2=1"), std::string::npos);
}

TEST(SkewModel, FitLeavesOutWhatTheSweepLeftOut)
{
    PairSweep sweep = linear_sweep();
    sweep.tables[0].ends[1].converged = false;
    EXPECT_NE(ecmis::testing::error_of([&] { fit_pairs(sweep); }).find("did not converge"), std::string::npos);
    sweep.left_out.push_back({"A1,B1-Y/fall@A2=1", "the positive end at 9 fF is 1.5 ps off the single-input arc after 3 doublings"});
    SkewModel model = fit_pairs(sweep);
    EXPECT_TRUE(model.tables.empty());
    ASSERT_EQ(model.left_out.size(), 2u);
    EXPECT_EQ(model.left_out[1].pair, "A1,B1-Y/fall@A2=1");
    EXPECT_THROW(model.table("A1,B1-Y/fall@A2=1"), Error);
}

TEST(SkewModel, FitTakesExactlyTheTableRuns)
{
    PairSweep sweep = linear_sweep();
    sweep.tables[0].transition.erase("X1_+2");
    EXPECT_NE(ecmis::testing::error_of([&] { fit_pairs(sweep); }).find("X1_+2"), std::string::npos);
    sweep = linear_sweep();
    sweep.tables[0].delay.erase("X2_-6");
    EXPECT_NE(ecmis::testing::error_of([&] { fit_pairs(sweep); }).find("X2_-6"), std::string::npos);
    sweep = linear_sweep();
    sweep.tables[0].delay.erase("group2_+6");
    EXPECT_NE(ecmis::testing::error_of([&] { fit_pairs(sweep); }).find("group2_+6"), std::string::npos);
    sweep = linear_sweep();
    sweep.tables[0].delay["g1l_04"] = Eigen::MatrixXd::Zero(3, 5);
    EXPECT_NE(ecmis::testing::error_of([&] { fit_pairs(sweep); }).find("g1l_04"), std::string::npos);

    // a run of a device that was not stepped would make it stepped behind the sweep's back
    sweep = linear_sweep();
    sweep.tables[0].delay["X2_+2"] = sweep.tables[0].delay.at("nominal");
    sweep.tables[0].transition["X2_+2"] = sweep.tables[0].transition.at("nominal");
    EXPECT_NE(ecmis::testing::error_of([&] { fit_pairs(sweep); }).find("X2_+2"), std::string::npos);
    sweep = linear_sweep();
    sweep.tables[0].stepped.clear();
    for (double step : {-4, -2, -1, 1, 2, 4})
        for (auto* runs : {&sweep.tables[0].delay, &sweep.tables[0].transition})
            runs->erase("X1_" + std::string(step > 0 ? "+" : "") + std::to_string(int(step)));
    EXPECT_NE(ecmis::testing::error_of([&] { fit_pairs(sweep); }).find("not stepped"), std::string::npos);
}

TEST(SkewModel, FileRoundTripKeepsEveryField)
{
    auto folder = ecmis::testing::scratch_folder("skew_model", "round_trip");
    SkewModel model = fit_pairs(linear_sweep());
    model.tables[0].fit.delay.residual(1, 2) = 0.25;
    model.tables[0].fit.transition.residual(4, 0) = 0.125;
    model.tables[0].ends[1].converged = false;
    write_text(folder / "good.model.json", skew_model_json(model));
    SkewModel read = read_skew_model(folder / "good.model.json");

    EXPECT_EQ(read.kit, "sky130");
    EXPECT_EQ(read.cell, "test_cell");
    EXPECT_EQ(read.corner, "tt_025C");
    EXPECT_EQ(read.drawn_length, 150);
    EXPECT_EQ(read.slew, 120);
    ASSERT_EQ(read.devices.size(), 2u);
    for (size_t d = 0; d < 2; ++d) {
        EXPECT_EQ(read.devices[d].device, model.devices[d].device);
        EXPECT_EQ(read.devices[d].type, model.devices[d].type);
        EXPECT_EQ(read.devices[d].gate, model.devices[d].gate);
        EXPECT_EQ(read.devices[d].group, model.devices[d].group);
    }
    ASSERT_EQ(read.tables.size(), 1u);
    const auto& table = read.tables[0];
    const auto& written = model.tables[0];
    EXPECT_EQ(table.pair.first, "A1");
    EXPECT_EQ(table.pair.second, "B1");
    EXPECT_TRUE(table.pair.input_rise);
    EXPECT_EQ(table.pair.output, "Y");
    EXPECT_FALSE(table.pair.output_rise);
    EXPECT_EQ(table.pair.side, written.pair.side);
    EXPECT_EQ(table.pair.causing_negative, "B1");
    EXPECT_EQ(table.pair.causing_positive, "A1");
    EXPECT_EQ(table.fit.input, "A1");
    EXPECT_EQ(table.fit.output, "Y");
    EXPECT_FALSE(table.fit.output_rise);
    EXPECT_EQ(table.fit.side, "A2=1");
    EXPECT_EQ(table.fit.slews, written.fit.slews);
    EXPECT_EQ(table.fit.loads, written.fit.loads);
    expect_same(table.fit.delay, written.fit.delay);
    expect_same(table.fit.transition, written.fit.transition);
    ASSERT_EQ(table.ends.size(), 2u);
    for (size_t e = 0; e < 2; ++e)
        expect_same_end(table.ends[e], written.ends[e]);
    ASSERT_EQ(read.left_out.size(), 1u);
    EXPECT_EQ(read.left_out[0].pair, model.left_out[0].pair);
    EXPECT_EQ(read.left_out[0].reason, model.left_out[0].reason);
    EXPECT_NE(read_text(folder / "good.model.json").find("ecmis skew"), std::string::npos);
}

TEST(SkewModel, BadFilesFailNamingTheFile)
{
    auto folder = ecmis::testing::scratch_folder("skew_model", "bad");
    SkewModel model = fit_pairs(linear_sweep());
    std::string text = skew_model_json(model);
    auto names = [](const std::string& message, const std::string& file) {
        return message.find(file) != std::string::npos;
    };

    EXPECT_TRUE(names(ecmis::testing::error_of([&] { read_skew_model(folder / "absent.model.json"); }), "absent.model.json"));
    EXPECT_TRUE(names(read_error(folder, "garbled.json", text.substr(0, 400)), "garbled.json"));

    auto unknown = read_error(folder, "unknown.json", replace_all(text, "\"X2\": {", "\"X7\": {"));
    EXPECT_TRUE(names(unknown, "unknown.json") && names(unknown, "X7")) << unknown;

    auto causing = read_error(folder, "causing.json", replace_all(text, "\"positive\": \"A1\"", "\"positive\": \"A2\""));
    EXPECT_TRUE(names(causing, "causing.json") && names(causing, "A2")) << causing;
    auto negative = read_error(folder, "negative.json", edited(model, [](json& data) { data["tables"][0]["causing"]["negative"] = "C1"; }));
    EXPECT_TRUE(names(negative, "negative.json") && names(negative, "C1")) << negative;
    auto end = read_error(folder, "end.json", edited(model, [](json& data) { data["tables"][0]["ends"][0]["causing"] = "A2"; }));
    EXPECT_TRUE(names(end, "end.json") && names(end, "A2")) << end;

    auto missing = read_error(folder, "missing.json", edited(model, [](json& data) { data.erase("slew_ps"); }));
    EXPECT_TRUE(names(missing, "missing.json") && names(missing, "slew_ps")) << missing;
    auto end_field = read_error(folder, "end_field.json", edited(model, [](json& data) { data["tables"][0]["ends"][1].erase("converged"); }));
    EXPECT_TRUE(names(end_field, "end_field.json")) << end_field;

    auto size = read_error(folder, "size.json", edited(model, [](json& data) { data["tables"][0]["delay"]["nominal"].erase(4); }));
    EXPECT_TRUE(names(size, "size.json")) << size;
    auto columns = read_error(folder, "columns.json", edited(model, [](json& data) { data["tables"][0]["loads_ff"].push_back(12); }));
    EXPECT_TRUE(names(columns, "columns.json")) << columns;

    auto order = read_error(folder, "order.json", edited(model, [](json& data) { data["tables"][0]["relative_skews"][2] = -100; }));
    EXPECT_TRUE(names(order, "order.json") && names(order, "do not increase")) << order;
    auto decreasing = read_error(folder, "decreasing.json", edited(model, [](json& data) { data["tables"][0]["relative_skews"][4] = -400; }));
    EXPECT_TRUE(names(decreasing, "decreasing.json") && names(decreasing, "do not increase")) << decreasing;

    auto null_end = read_error(folder, "null_end.json", edited(model, [](json& data) { data["tables"][0]["ends"][0]["pair_delay_ps"] = nullptr; }));
    EXPECT_TRUE(names(null_end, "null_end.json") && names(null_end, "finite")) << null_end;
    auto huge = read_error(folder, "huge.json", replace_all(text, "\"drawn_length_nm\": 150.0", "\"drawn_length_nm\": 1e999"));
    EXPECT_TRUE(names(huge, "huge.json")) << huge;
    auto table_value = read_error(folder, "table_value.json", edited(model, [](json& data) { data["tables"][0]["transition"]["nominal"][1][1] = "x"; }));
    EXPECT_TRUE(names(table_value, "table_value.json") && names(table_value, "finite")) << table_value;

    // a sensitivity that is not the one of the device's runs: one value moved by 1 ps/nm
    auto sensitivity = read_error(folder, "sensitivity.json", edited(model, [](json& data) {
        auto& value = data["tables"][0]["delay"]["devices"]["X1"]["sensitivity"][2][1];
        value = value.get<double>() + 1;
    }));
    EXPECT_TRUE(names(sensitivity, "sensitivity.json") && names(sensitivity, "sensitivity of device X1")) << sensitivity;
    auto slope = read_error(folder, "slope.json", edited(model, [](json& data) {
        auto& value = data["tables"][0]["transition"]["devices"]["X2"]["slope_shorter"][4][0];
        value = value.get<double>() - 0.001;
    }));
    EXPECT_TRUE(names(slope, "slope.json") && names(slope, "slope_shorter of device X2")) << slope;
    auto steps = read_error(folder, "steps.json", edited(model, [](json& data) { data["tables"][0]["delay"]["devices"]["X1"]["changes"].erase(7); }));
    EXPECT_TRUE(names(steps, "steps.json") && names(steps, "7 change tables for 8 steps")) << steps;
    auto interaction = read_error(folder, "interaction.json", edited(model, [](json& data) { data["tables"][0]["transition"]["interaction"].erase("c"); }));
    EXPECT_TRUE(names(interaction, "interaction.json")) << interaction;
    auto lacking = read_error(folder, "lacking.json", edited(model, [](json& data) { data["tables"][0]["delay"]["devices"].erase("X2"); }));
    EXPECT_TRUE(names(lacking, "lacking.json") && names(lacking, "X2")) << lacking;

    auto twice = read_error(folder, "twice.json", edited(model, [](json& data) { data["tables"].push_back(data["tables"][0]); }));
    EXPECT_TRUE(names(twice, "twice.json") && names(twice, "twice")) << twice;
    auto side = read_error(folder, "side.json", edited(model, [](json& data) { data["tables"][0]["side"] = "A2=2"; }));
    EXPECT_TRUE(names(side, "side.json")) << side;
    auto renamed = read_error(folder, "renamed.json", edited(model, [](json& data) { data["tables"][0]["second"] = "A2"; }));
    EXPECT_TRUE(names(renamed, "renamed.json")) << renamed;
}

TEST(SkewModel, FilePaths)
{
    EXPECT_EQ(candidate_model_file("build", "sky130", "tt_025C", "a21oi_1"), fs::path("build/pairs/sky130/tt_025C/a21oi_1.model.json"));
    EXPECT_EQ(skew_model_file("build", "sky130", "tt_025C", "a21oi_1"), fs::path("build/skew/sky130/tt_025C/a21oi_1.json"));
}

TEST(SkewModel, RelativeSkewTakesEachHalfsScaleAtTheLoad)
{
    auto table = hand_table();
    // scale 2 ps a unit at 1 fF rising to 4 at 6 fF on the positive half, 1 everywhere on the negative half
    table.scale = {{1, 6}, {1, 1}, {2, 4}};
    // at 5 fF the positive scale is 3.6, so 360 ps lies at u = 100, the first load interval's hand value
    EXPECT_NEAR(model_value(table, false, {}, 360, 5), model_value(hand_table(), false, {}, 100, 5), 1e-9);
    EXPECT_NEAR(model_value(table, false, {}, -150, 1.5), 71.375, 1e-12);
    EXPECT_NE(ecmis::testing::error_of([&] { model_value(table, false, {}, 1300, 5); }), "");
}
