#include "lef.hpp"
#include "liberty.hpp"

#include "helpers.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <sstream>
#include <unistd.h>

using namespace ecmis;

namespace {

fs::path sky130_lib()
{
    return expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

fs::path sky130_lef()
{
    return expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
}

fs::path sg13g2_lib()
{
    return expand("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
}

fs::path sg13g2_lef()
{
    return expand("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
}

fs::path scratch(const std::string& name)
{
    return ecmis::testing::scratch_folder("liberty", name);
}

using ecmis::testing::error_of;

bool on_path(const std::string& program)
{
    const char* path = std::getenv("PATH");
    if (!path)
        return false;
    std::stringstream folders(path);
    for (std::string folder; std::getline(folders, folder, ':');)
        if (!folder.empty() && access((fs::path(folder) / program).c_str(), X_OK) == 0)
            return true;
    return false;
}

// a small library text with the attributes read_header needs, edited by each test
const std::string made_up_header = R"(library (nokit_header) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  default_max_transition : 900;
  nom_process : 1;
  nom_voltage : 1.5;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 0.8;
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("3, 4, 5");
  }
  cell (nokit_inv) {
    area : 1;
    pin (A) { direction : input; capacitance : 1; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        rise_transition (load_first) {
          index_1 ("7, 8");
          index_2 ("9, 10, 11");
          values ("0, 0, 0", "0, 0, 0");
        }
        cell_fall (load_first) {
          index_1 ("2, 20");
          values ("0, 0, 0", "0, 0, 0");
        }
      }
    }
  }
}
)";

fs::path write_case(const std::string& name, const std::string& text)
{
    fs::path file = scratch(name) / "case.lib";
    write_text(file, text);
    return file;
}

Table grid_table(const std::vector<double>& slews, const std::vector<double>& loads,
                 const std::vector<std::vector<double>>& rows)
{
    Table table{slews, loads, Eigen::MatrixXd(rows.size(), rows.front().size())};
    for (size_t i = 0; i < rows.size(); ++i)
        for (size_t j = 0; j < rows[i].size(); ++j)
            table.values(i, j) = rows[i][j];
    return table;
}

// made-up tables: an intrinsic delay, a slew term and a drive resistance
Table linear_table(double intrinsic, double slew_factor, double resistance)
{
    std::vector<double> slews = {10e-12, 40e-12, 160e-12, 640e-12};
    std::vector<double> loads = {1e-15, 4e-15, 16e-15, 64e-15};
    Table table{slews, loads, Eigen::MatrixXd(4, 4)};
    for (int i = 0; i < 4; ++i)
        for (int j = 0; j < 4; ++j)
            table.values(i, j) = intrinsic + slew_factor * slews[i] + resistance * loads[j];
    return table;
}

StateTable state(const std::string& side, double intrinsic, double resistance)
{
    return {side, linear_table(intrinsic, 0.2, resistance), linear_table(intrinsic / 2, 0.1, 2 * resistance)};
}

ArcTables arc(const std::string& input, const std::string& output, bool rise, const std::string& sense,
              std::vector<StateTable> states)
{
    return {input, output, rise, sense, std::move(states)};
}

std::vector<CellTables> sample_cells(const std::vector<std::string>& pg_pins, double c21_factor)
{
    std::vector<CellTables> cells;
    for (double factor : {1.0, c21_factor}) {
        std::string suffix = factor == 1.0 ? "" : "_c21";

        CellTables inv;
        inv.name = "sample_inv" + suffix;
        inv.inputs = {"A"};
        inv.functions = {{"Y", "!A"}};
        inv.capacitance = {{"A", {1.9e-15, 1.7e-15}}};
        inv.arcs = {arc("A", "Y", true, "negative_unate", {state("", 18e-12 * factor, 5e3)}),
                    arc("A", "Y", false, "negative_unate", {state("", 14e-12 * factor, 3e3)})};
        inv.area = 3.75;
        inv.pg_pins = pg_pins;
        cells.push_back(inv);

        CellTables buf = inv;
        buf.name = "sample_buf" + suffix;
        buf.functions = {{"X", "A"}};
        buf.arcs = {arc("A", "X", true, "positive_unate", {state("", 60e-12 * factor, 4e3)}),
                    arc("A", "X", false, "positive_unate", {state("", 55e-12 * factor, 3e3)})};
        cells.push_back(buf);

        CellTables aoi;
        aoi.name = "sample_a21oi" + suffix;
        aoi.inputs = {"A1", "A2", "B1"};
        aoi.functions = {{"Y", "!((A1&A2)|B1)"}};
        aoi.capacitance = {{"A1", {2.3e-15, 2.2e-15}}, {"A2", {2.4e-15, 2.3e-15}}, {"B1", {2.5e-15, 2.3e-15}}};
        aoi.arcs = {
            arc("A1", "Y", true, "negative_unate", {state("A2=1 B1=0", 30e-12 * factor, 9e3)}),
            arc("A1", "Y", false, "negative_unate", {state("A2=1 B1=0", 25e-12 * factor, 6e3)}),
            arc("A2", "Y", true, "negative_unate", {state("A1=1 B1=0", 33e-12 * factor, 9e3)}),
            arc("A2", "Y", false, "negative_unate", {state("A1=1 B1=0", 27e-12 * factor, 6e3)}),
            arc("B1", "Y", true, "negative_unate",
                {state("A1=0 A2=0", 40e-12 * factor, 9e3), state("A1=0 A2=1", 38e-12 * factor, 9.5e3),
                 state("A1=1 A2=0", 36e-12 * factor, 9.2e3)}),
            arc("B1", "Y", false, "negative_unate",
                {state("A1=0 A2=0", 20e-12 * factor, 4e3), state("A1=0 A2=1", 22e-12 * factor, 4e3),
                 state("A1=1 A2=0", 21e-12 * factor, 4e3)}),
        };
        aoi.area = 7.5;
        aoi.pg_pins = pg_pins;
        cells.push_back(aoi);
    }
    return cells;
}

}

TEST(LibertyHeader, Sky130)
{
    Header header = read_header(sky130_lib());
    EXPECT_EQ(header.time.symbol, "ns");
    EXPECT_DOUBLE_EQ(header.time.si, 1e-9);
    EXPECT_EQ(header.capacitance.symbol, "pf");
    EXPECT_DOUBLE_EQ(header.capacitance.si, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage.si, 1.0);
    EXPECT_DOUBLE_EQ(header.leakage.si, 1e-9);
    EXPECT_DOUBLE_EQ(header.current.si, 1e-3);
    EXPECT_DOUBLE_EQ(header.resistance.si, 1e3);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 20);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 20);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 80);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 80);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5e-9);
    EXPECT_DOUBLE_EQ(header.nom_process, 1);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
    std::map<std::string, double> supplies(header.voltage_map.begin(), header.voltage_map.end());
    EXPECT_EQ(header.voltage_map.size(), 8u);
    EXPECT_DOUBLE_EQ(supplies.at("VPWR"), 1.8);
    EXPECT_DOUBLE_EQ(supplies.at("VPB"), 1.8);
    EXPECT_DOUBLE_EQ(supplies.at("VGND"), 0);
    EXPECT_DOUBLE_EQ(supplies.at("VNB"), 0);
}

TEST(LibertyHeader, Sg13g2)
{
    Header header = read_header(sg13g2_lib());
    EXPECT_EQ(header.time.symbol, "ns");
    EXPECT_DOUBLE_EQ(header.time.si, 1e-9);
    EXPECT_EQ(header.capacitance.symbol, "pf");
    EXPECT_DOUBLE_EQ(header.capacitance.si, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage.si, 1.0);
    EXPECT_DOUBLE_EQ(header.leakage.si, 1e-12);
    EXPECT_DOUBLE_EQ(header.current.si, 1e-6);
    EXPECT_DOUBLE_EQ(header.resistance.si, 1e3);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 20);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 80);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 2.5074e-9);
    EXPECT_DOUBLE_EQ(header.nom_process, 1);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);
    EXPECT_TRUE(header.voltage_map.empty());
}

TEST(LibertyHeader, MadeUpUnitsAndThresholds)
{
    Header header = read_header(write_case("units", made_up_header));
    EXPECT_DOUBLE_EQ(header.time.si, 1e-12);
    EXPECT_DOUBLE_EQ(header.capacitance.si, 1e-15);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 900e-12);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.8);
}

TEST(LibertyHeader, MissingFileFails)
{
    auto message = error_of([] { read_header("/nonexistent/nokit_tt.lib"); });
    EXPECT_NE(message.find("nokit_tt.lib"), std::string::npos) << message;
}

TEST(LibertyHeader, MissingThresholdNamesIt)
{
    auto text = replace_all(made_up_header, "  slew_upper_threshold_pct_rise : 90;\n", "");
    auto message = error_of([&] { read_header(write_case("missing", text)); });
    EXPECT_NE(message.find("slew_upper_threshold_pct_rise"), std::string::npos) << message;

    text = replace_all(made_up_header, "  slew_derate_from_library : 0.8;\n", "");
    message = error_of([&] { read_header(write_case("missing", text)); });
    EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos) << message;
}

TEST(LibertyHeader, GarbledFails)
{
    std::vector<std::string> garbled = {
        replace_all(made_up_header, "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;"),
        replace_all(made_up_header, "time_unit : \"1ps\";", "time_unit : \"1parsec\";"),
        replace_all(made_up_header, "time_unit : \"1ps\";", "time_unit : \"1ps;"),
        replace_all(made_up_header, "capacitive_load_unit (1, ff);", "capacitive_load_unit (1, ff;"),
        replace_all(made_up_header, "slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 95;"),
        made_up_header.substr(0, made_up_header.find("  input_threshold_pct_rise")),
        "this is not a Liberty file\n",
        "",
    };
    for (size_t i = 0; i < garbled.size(); ++i)
        EXPECT_THROW(read_header(write_case("garbled", garbled[i])), Error) << "case " << i;
}

TEST(LibertyPgPins, Sky130FromLiberty)
{
    auto pins = read_pg_pins(sky130_lib(), sky130_lef(), "sky130_fd_sc_hd__a21oi_1");
    std::map<std::string, std::string> types;
    for (const auto& pin : pins) {
        types[pin.name] = pin.pg_type;
        EXPECT_EQ(pin.voltage_name, pin.name);
    }
    std::map<std::string, std::string> expected = {
        {"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};
    EXPECT_EQ(types, expected);
}

TEST(LibertyPgPins, Sg13g2FromLef)
{
    auto pins = read_pg_pins(sg13g2_lib(), sg13g2_lef(), "sg13g2_a21oi_1");
    std::map<std::string, std::string> types;
    for (const auto& pin : pins)
        types[pin.name] = pin.pg_type;
    std::map<std::string, std::string> expected = {{"VDD", "primary_power"}, {"VSS", "primary_ground"}};
    EXPECT_EQ(types, expected);
    EXPECT_THROW(read_pg_pins(sg13g2_lib(), sg13g2_lef(), "nokit_cell"), Error);
}

TEST(LibertyPgPins, ConflictingDefinitionFails)
{
    Header header;
    add_pg_pins(header, {{"VDD", "primary_power", "VDD"}});
    add_pg_pins(header, {{"VDD", "primary_power", "VDD"}});
    EXPECT_THROW(add_pg_pins(header, {{"VDD", "nwell", "VDD"}}), Error);
}

TEST(KitIndex, Sky130A21oiConverted)
{
    KitIndex index = read_kit_index(sky130_lib(), "sky130_fd_sc_hd__a21oi_1", "Y");
    ASSERT_EQ(index.slews.size(), 7u);
    ASSERT_EQ(index.loads.size(), 7u);
    EXPECT_NEAR(index.slews.front(), 0.01e-9, 1e-18);
    EXPECT_NEAR(index.slews.back(), 1.5e-9, 1e-18);
    EXPECT_NEAR(index.loads.front(), 0.0005e-12, 1e-22);
    EXPECT_NEAR(index.loads.back(), 0.0741677e-12, 1e-22);
    for (size_t i = 1; i < 7; ++i) {
        EXPECT_GT(index.slews[i], index.slews[i - 1]);
        EXPECT_GT(index.loads[i], index.loads[i - 1]);
    }
}

TEST(KitIndex, Sg13g2A21oiConverted)
{
    KitIndex index = read_kit_index(sg13g2_lib(), "sg13g2_a21oi_1", "Y");
    ASSERT_EQ(index.slews.size(), 7u);
    ASSERT_EQ(index.loads.size(), 7u);
    EXPECT_NEAR(index.slews.front(), 0.0186e-9, 1e-18);
    EXPECT_NEAR(index.loads.front(), 0.001e-12, 1e-22);
    EXPECT_NEAR(index.loads.back(), 0.3e-12, 1e-22);
}

TEST(KitIndex, LoadFirstTemplateAndPicoseconds)
{
    // the first delay table takes index_2 from its template, and the template puts loads first
    KitIndex index = read_kit_index(write_case("load_first", made_up_header), "nokit_inv", "Y");
    ASSERT_EQ(index.slews.size(), 3u);
    ASSERT_EQ(index.loads.size(), 2u);
    EXPECT_NEAR(index.slews[0], 3e-12, 1e-24);
    EXPECT_NEAR(index.slews[2], 5e-12, 1e-24);
    EXPECT_NEAR(index.loads[0], 2e-15, 1e-27);
    EXPECT_NEAR(index.loads[1], 20e-15, 1e-27);
}

TEST(KitIndex, MissingCellOrPinFails)
{
    auto message = error_of([] { read_kit_index(sky130_lib(), "nokit_a21oi_1", "Y"); });
    EXPECT_NE(message.find("nokit_a21oi_1"), std::string::npos) << message;
    message = error_of([] { read_kit_index(sky130_lib(), "sky130_fd_sc_hd__a21oi_1", "Q"); });
    EXPECT_NE(message.find("pin Q"), std::string::npos) << message;
    EXPECT_THROW(read_kit_index("/nonexistent/nokit_tt.lib", "nokit_inv", "Y"), Error);
}

TEST(Lef, Sky130A21oiArea)
{
    EXPECT_NEAR(lef_area(sky130_lef(), "sky130_fd_sc_hd__a21oi_1"), 5.0048, 1e-9);
    EXPECT_NEAR(lef_area(sg13g2_lef(), "sg13g2_a21oi_1"), 9.072, 1e-9);
}

TEST(Lef, MissingOrGarbledFails)
{
    auto message = error_of([] { lef_area(sky130_lef(), "nokit_cell"); });
    EXPECT_NE(message.find("nokit_cell"), std::string::npos) << message;
    EXPECT_THROW(lef_area("/nonexistent/nokit.lef", "nokit_cell"), Error);

    fs::path folder = scratch("lef");
    write_text(folder / "bad.lef", "MACRO nokit_cell\n  SIZE 1.0 BY ;\nEND nokit_cell\n");
    EXPECT_THROW(lef_area(folder / "bad.lef", "nokit_cell"), Error);
    write_text(folder / "open.lef", "MACRO nokit_cell\n  SIZE 1.0 BY 2.0 ;\n");
    EXPECT_THROW(lef_area(folder / "open.lef", "nokit_cell"), Error);
    write_text(folder / "none.lef", "MACRO nokit_cell\n  CLASS CORE ;\nEND nokit_cell\n");
    EXPECT_THROW(lef_area(folder / "none.lef", "nokit_cell"), Error);
}

TEST(Writer, SlowestStateInBothOrders)
{
    std::vector<double> slews = {10e-12, 100e-12}, loads = {1e-15, 10e-15};
    StateTable first{"A2=0", grid_table(slews, loads, {{50e-12, 60e-12}, {70e-12, 80e-12}}),
                     grid_table(slews, loads, {{30e-12, 31e-12}, {32e-12, 33e-12}})};
    StateTable second{"A2=1", grid_table(slews, loads, {{40e-12, 65e-12}, {70e-12, 85e-12}}),
                      grid_table(slews, loads, {{35e-12, 29e-12}, {32e-12, 34e-12}})};

    // first is larger at (0,0), second at (0,1) and (1,1); the transitions pick apart from the delays
    Eigen::MatrixXd delay(2, 2), transition(2, 2);
    delay << 50e-12, 65e-12, 70e-12, 85e-12;
    transition << 35e-12, 31e-12, 32e-12, 34e-12;
    for (bool swapped : {false, true}) {
        ArcTables tables = arc("B1", "Y", true, "negative_unate", swapped ? std::vector<StateTable>{second, first}
                                                                          : std::vector<StateTable>{first, second});
        EXPECT_TRUE(largest_over_states(tables, false).values.isApprox(delay)) << "swapped " << swapped;
        EXPECT_TRUE(largest_over_states(tables, true).values.isApprox(transition)) << "swapped " << swapped;

        Header header = read_header(sky130_lib());
        CellTables cell;
        cell.name = "nokit_cell";
        cell.inputs = {"B1"};
        cell.functions = {{"Y", "!B1"}};
        cell.capacitance = {{"B1", {2e-15, 1e-15}}};
        cell.arcs = {tables};
        cell.area = 1;
        std::string text = write_library(header, {"ecmis_nokit__tt_025C", "tt_025C", 1.8, 25, "tt"}, {cell});
        EXPECT_NE(text.find("\"0.05, 0.065\", \\\n"), std::string::npos) << text;
        EXPECT_NE(text.find("\"0.07, 0.085\" \\\n"), std::string::npos) << text;
        EXPECT_NE(text.find("\"0.035, 0.031\", \\\n"), std::string::npos) << text;
        EXPECT_NE(text.find("\"0.032, 0.034\" \\\n"), std::string::npos) << text;
        EXPECT_NE(text.find("capacitance : 0.0015;"), std::string::npos) << text;
        EXPECT_NE(text.find("rise_capacitance : 0.002;"), std::string::npos) << text;
        EXPECT_NE(text.find("fall_capacitance : 0.001;"), std::string::npos) << text;
        EXPECT_NE(text.find("max_capacitance : 0.01;"), std::string::npos) << text;
    }
}

// the timing group of a library text that names this when, or the default group when when is empty
std::string timing_group(const std::string& text, const std::string& pin, const std::string& when)
{
    size_t at = 0;
    while ((at = text.find("timing () {", at)) != std::string::npos) {
        size_t end = text.find("\n      }\n", at);
        std::string group = text.substr(at, end - at);
        bool has_when = group.find("when : ") != std::string::npos;
        if (group.find("related_pin : \"" + pin + "\"") != std::string::npos &&
            (when.empty() ? !has_when : group.find("when : \"" + when + "\";") != std::string::npos))
            return group;
        at = end;
    }
    return "";
}

CellTables mux_cell(const StateTable& up, const StateTable& down, bool swapped)
{
    CellTables cell;
    cell.name = "nokit_mux";
    cell.inputs = {"A0", "A1", "S"};
    cell.functions = {{"X", "(A0&!S)|(A1&S)"}};
    cell.capacitance = {{"A0", {2e-15, 2e-15}}, {"A1", {2e-15, 2e-15}}, {"S", {3e-15, 3e-15}}};
    auto states = swapped ? std::vector<StateTable>{down, up} : std::vector<StateTable>{up, down};
    cell.arcs = {arc("S", "X", true, "non_unate", states), arc("S", "X", false, "non_unate", states)};
    cell.area = 1;
    return cell;
}

TEST(Writer, BinateArcWritesEachStateWithWhen)
{
    std::vector<double> slews = {10e-12, 100e-12}, loads = {1e-15, 10e-15};
    StateTable up{"A0=0 A1=1", grid_table(slews, loads, {{50e-12, 60e-12}, {70e-12, 80e-12}}),
                  grid_table(slews, loads, {{30e-12, 31e-12}, {32e-12, 33e-12}}), "positive_unate"};
    StateTable down{"A0=1 A1=0", grid_table(slews, loads, {{40e-12, 65e-12}, {75e-12, 79e-12}}),
                    grid_table(slews, loads, {{35e-12, 29e-12}, {32e-12, 34e-12}}), "negative_unate"};
    Header header = read_header(sky130_lib());
    for (bool swapped : {false, true}) {
        std::string text = write_library(header, {"ecmis_nokit__tt_025C", "tt_025C", 1.8, 25, "tt"},
                                         {mux_cell(up, down, swapped)});
        std::string slowest = timing_group(text, "S", ""), positive = timing_group(text, "S", "!A0&A1"),
                    negative = timing_group(text, "S", "A0&!A1");
        EXPECT_NE(slowest.find("timing_sense : non_unate;"), std::string::npos) << text;
        EXPECT_NE(slowest.find("\"0.05, 0.065\", \\\n            \"0.075, 0.08\""), std::string::npos) << slowest;
        EXPECT_NE(slowest.find("\"0.035, 0.031\", \\\n            \"0.032, 0.034\""), std::string::npos) << slowest;
        EXPECT_NE(positive.find("timing_sense : positive_unate;"), std::string::npos) << text;
        EXPECT_NE(positive.find("\"0.05, 0.06\", \\\n            \"0.07, 0.08\""), std::string::npos) << positive;
        EXPECT_NE(negative.find("timing_sense : negative_unate;"), std::string::npos) << text;
        EXPECT_NE(negative.find("\"0.04, 0.065\", \\\n            \"0.075, 0.079\""), std::string::npos) << negative;
        EXPECT_NE(negative.find("\"0.035, 0.029\", \\\n            \"0.032, 0.034\""), std::string::npos) << negative;
    }
}

TEST(Writer, BinateStateWithoutOwnSenseFails)
{
    std::vector<double> slews = {10e-12, 100e-12}, loads = {1e-15, 10e-15};
    Table table = grid_table(slews, loads, {{50e-12, 60e-12}, {70e-12, 80e-12}});
    StateTable up{"A0=0 A1=1", table, table, "positive_unate"}, down{"A0=1 A1=0", table, table, ""};
    Header header = read_header(sky130_lib());
    LibraryInfo info{"ecmis_nokit__tt_025C", "tt_025C", 1.8, 25, "tt"};
    EXPECT_THROW(write_library(header, info, {mux_cell(up, down, false)}), Error);
    down.sense = "positive_unate";
    CellTables disagree = mux_cell(up, down, false);
    disagree.arcs[1].states[1].sense = "negative_unate";
    EXPECT_THROW(write_library(header, info, {disagree}), Error);
    disagree.arcs[1].states[1].side_state = "nokit";
    EXPECT_THROW(write_library(header, info, {disagree}), Error);
}

// a slow state of 200 ps and a fast one of 50 ps: OpenSTA's latest arrival takes the slow state and its earliest the fast
TEST(Writer, OpenStaTimesTheWhenGroups)
{
    std::vector<double> slews = {10e-12, 100e-12}, loads = {1e-15, 10e-15};
    auto flat = [&](double value) { return grid_table(slews, loads, {{value, value}, {value, value}}); };
    StateTable slow{"A0=0 A1=1", flat(200e-12), flat(30e-12), "positive_unate"};
    StateTable fast{"A0=1 A1=0", flat(50e-12), flat(30e-12), "negative_unate"};
    Header header = read_header(sky130_lib());
    ASSERT_TRUE(on_path("sta")) << "sta is not on PATH, so the library cannot be timed";
    for (bool swapped : {false, true}) {
        std::string text = write_library(header, {"ecmis_nokit__tt_025C", "tt_025C", 1.8, 25, "tt"}, {mux_cell(slow, fast, swapped)});
        fs::path folder = scratch(swapped ? "sky130_when_swapped" : "sky130_when");
        write_text(folder / "sample.lib", text);
        write_text(folder / "top.v", "module top (a0, a1, s, x);\n  input a0, a1, s;\n  output x;\n"
                                     "  nokit_mux m (.A0(a0), .A1(a1), .S(s), .X(x));\nendmodule\n");
        write_text(folder / "time.tcl", "read_liberty sample.lib\nread_verilog top.v\nlink_design top\n"
                                        "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [get_ports x]\n"
                                        "report_checks -unconstrained -digits 4 -path_delay max -from [get_ports s]\n"
                                        "report_checks -unconstrained -digits 4 -path_delay min -from [get_ports s]\n");
        auto sta = run_command({"sta", "-no_init", "-no_splash", "-exit", "time.tcl"}, folder);
        EXPECT_EQ(sta.status, 0) << sta.out << sta.err;
        EXPECT_EQ(lower(sta.out + sta.err).find("warning"), std::string::npos) << sta.out << sta.err;
        size_t min_report = sta.out.find("Path Type: min");
        ASSERT_NE(min_report, std::string::npos) << sta.out;
        EXPECT_NE(sta.out.substr(0, min_report).find("0.2000"), std::string::npos) << sta.out;
        EXPECT_NE(sta.out.substr(min_report).find("0.0500"), std::string::npos) << sta.out;
    }
}

TEST(Writer, ValuesInHeaderUnits)
{
    Header header = read_header(write_case("ps_units", made_up_header));
    CellTables cell;
    cell.name = "nokit_cell";
    cell.inputs = {"A"};
    cell.functions = {{"Y", "!A"}};
    cell.capacitance = {{"A", {2e-15, 2e-15}}};
    Table table = grid_table({10e-12, 100e-12}, {1e-15, 10e-15}, {{5e-12, 6e-12}, {7e-12, 8e-12}});
    cell.arcs = {arc("A", "Y", false, "negative_unate", {{"", table, table}})};
    cell.area = 1;
    std::string text = write_library(header, {"ecmis_nokit__tt_025C", "tt_025C", 1.5, 25, "tt"}, {cell});
    EXPECT_NE(text.find("time_unit : \"1ps\";"), std::string::npos) << text;
    EXPECT_NE(text.find("capacitive_load_unit (1, ff);"), std::string::npos) << text;
    EXPECT_NE(text.find("index_1 (\"10, 100\");"), std::string::npos) << text;
    EXPECT_NE(text.find("index_2 (\"1, 10\");"), std::string::npos) << text;
    EXPECT_NE(text.find("\"5, 6\", \\\n"), std::string::npos) << text;
    EXPECT_NE(text.find("slew_derate_from_library : 0.8;"), std::string::npos) << text;
    EXPECT_NE(text.find("slew_lower_threshold_pct_rise : 10;"), std::string::npos) << text;
    EXPECT_NE(text.find("default_max_transition : 900;"), std::string::npos) << text;
    EXPECT_EQ(text.find("cell_rise"), std::string::npos) << text;
}

TEST(Writer, BadInputFails)
{
    Header header = read_header(sky130_lib());
    LibraryInfo info{"ecmis_nokit__tt_025C", "tt_025C", 1.8, 25, "tt"};
    CellTables good = sample_cells({}, 1.1).front();
    EXPECT_NO_THROW(write_library(header, info, {good}));
    EXPECT_THROW(write_library(header, info, {}), Error);
    EXPECT_THROW(write_library(header, info, {good, good}), Error);

    auto broken = good;
    broken.arcs[0].states[0].delay.values.resize(3, 4);
    broken.arcs[0].states[0].delay.values.setZero();
    EXPECT_THROW(write_library(header, info, {broken}), Error);

    broken = good;
    broken.arcs[0].states.push_back(broken.arcs[0].states[0]);
    broken.arcs[0].states[1].delay.loads.back() *= 2;
    EXPECT_THROW(write_library(header, info, {broken}), Error);

    broken = good;
    broken.arcs[1].sense = "positive_unate";
    EXPECT_THROW(write_library(header, info, {broken}), Error);

    broken = good;
    broken.arcs.push_back(broken.arcs[0]);
    EXPECT_THROW(write_library(header, info, {broken}), Error);

    broken = good;
    broken.pg_pins = {"VPWR"};
    EXPECT_THROW(write_library(header, info, {broken}), Error);

    broken = good;
    broken.capacitance.clear();
    EXPECT_THROW(write_library(header, info, {broken}), Error);
}

TEST(Writer, Sky130SampleSupplies)
{
    Header header = read_header(sky130_lib());
    auto pins = read_pg_pins(sky130_lib(), sky130_lef(), "sky130_fd_sc_hd__a21oi_1");
    add_pg_pins(header, pins);
    std::vector<std::string> names;
    for (const auto& pin : pins)
        names.push_back(pin.name);

    auto cells = sample_cells(names, 1.1);
    std::string text = write_library(header, {"ecmis_sky130__tt_025C_g1l_12", "tt_025C_g1l_12", 1.8, 25, "tt"}, cells);
    EXPECT_NE(text.find("cell (\"sample_a21oi_c21\")"), std::string::npos);
    EXPECT_NE(text.find("voltage_map (VPB, 1.8);"), std::string::npos) << text;
    EXPECT_NE(text.find("voltage_map (VNB, 0);"), std::string::npos) << text;
    EXPECT_EQ(text.find("KAPWR"), std::string::npos);
}

TEST(Writer, OpenStaTimesTheSlowestState)
{
    // B1 rise of sample_a21oi: at 1 fF the first side state is the slowest (57 ps), at 64 fF the second (654 ps)
    Header header = read_header(sky130_lib());
    std::string text = write_library(header, {"ecmis_sky130__tt_025C", "tt_025C", 1.8, 25, "tt"}, sample_cells({}, 1.1));
    fs::path folder = scratch("sky130_timing");
    write_text(folder / "sample.lib", text);
    write_text(folder / "top.v", "module top (a1, a2, b1, y1, y2);\n"
                                 "  input a1, a2, b1;\n"
                                 "  output y1, y2;\n"
                                 "  sample_a21oi light (.A1(a1), .A2(a2), .B1(b1), .Y(y1));\n"
                                 "  sample_a21oi heavy (.A1(a1), .A2(a2), .B1(b1), .Y(y2));\n"
                                 "endmodule\n");
    write_text(folder / "time.tcl", "read_liberty sample.lib\n"
                                    "read_verilog top.v\n"
                                    "link_design top\n"
                                    "set_input_transition 0.04 [all_inputs]\n"
                                    "set_load 0.001 [get_ports y1]\n"
                                    "set_load 0.064 [get_ports y2]\n"
                                    "report_checks -unconstrained -digits 4 -from [get_ports b1] -rise_to [get_ports y1]\n"
                                    "report_checks -unconstrained -digits 4 -from [get_ports b1] -rise_to [get_ports y2]\n");
    ASSERT_TRUE(on_path("sta")) << "sta is not on PATH, so the library cannot be timed";
    auto sta = run_command({"sta", "-no_init", "-no_splash", "-exit", "time.tcl"}, folder);
    EXPECT_EQ(sta.status, 0) << sta.out << sta.err;
    EXPECT_EQ(lower(sta.out + sta.err).find("warning"), std::string::npos) << sta.out << sta.err;
    EXPECT_NE(sta.out.find("0.0570 ^ light/Y (sample_a21oi)"), std::string::npos) << sta.out;
    EXPECT_NE(sta.out.find("0.6540 ^ heavy/Y (sample_a21oi)"), std::string::npos) << sta.out;
}

TEST(Writer, Sg13g2SampleSupplies)
{
    Header header = read_header(sg13g2_lib());
    auto pins = read_pg_pins(sg13g2_lib(), sg13g2_lef(), "sg13g2_a21oi_1");
    add_pg_pins(header, pins);
    std::vector<std::string> names;
    for (const auto& pin : pins)
        names.push_back(pin.name);

    auto cells = sample_cells(names, 0.9);
    std::string text = write_library(header, {"ecmis_sg13g2__tt_125C", "tt_125C", 1.2, 125, "tt"}, cells);
    EXPECT_NE(text.find("voltage_map (VDD, 1.2);"), std::string::npos) << text;
    EXPECT_NE(text.find("voltage_map (VSS, 0);"), std::string::npos) << text;
    EXPECT_NE(text.find("nom_temperature : 125;"), std::string::npos) << text;
}
