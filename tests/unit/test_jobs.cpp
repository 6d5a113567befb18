#include "characterise.hpp"
#include "golden.hpp"
#include "jobs.hpp"
#include "logic.hpp"
#include "splits.hpp"

#include <gtest/gtest.h>

#include <functional>

using namespace ecmis;

TEST(Logic, A21oiEvents)
{
    auto events = sensitised_events({"A1", "A2", "B1"}, {{"Y", "!((A1&A2)|B1)"}});
    ASSERT_EQ(events.size(), 10u);
    EXPECT_EQ(events[0].id(), "A1r_Yf_A21_B10");
    int b1 = 0;
    for (const auto& event : events) {
        EXPECT_NE(event.input_rise, event.output_rise);
        b1 += event.input == "B1";
    }
    EXPECT_EQ(b1, 6);
    auto xor_events = sensitised_events({"A", "B"}, {{"X", "A^B"}});
    EXPECT_EQ(xor_events.size(), 8u);
    EXPECT_THROW(Function("(A&B"), Error);
    EXPECT_THROW(Function("A&&"), Error);
}

TEST(Splits, SessionAssignmentByHand)
{
    std::vector<DeviceGroup> devices = {{"X0", 'n', "A", 1}, {"X1", 'p', "B", 2}};
    auto lengths = split_lengths(split_named("g1l_12"), devices, 150e-9);
    EXPECT_NEAR(lengths["X0"], 9e-9, 1e-15);
    EXPECT_NEAR(lengths["X1"], -9e-9, 1e-15);
    lengths = split_lengths(split_named("g1s_04"), devices, 150e-9);
    EXPECT_NEAR(lengths["X0"], -3e-9, 1e-15);
    EXPECT_NEAR(lengths["X1"], 3e-9, 1e-15);
    EXPECT_THROW(split_named("g1l_10"), Error);
    devices[0].group = 3;
    EXPECT_THROW(split_lengths(split_named("nominal"), devices, 150e-9), Error);
}

TEST(Golden, LengthsByHand)
{
    auto longer = golden_lengths("tt_025C_g1l_08", 130e-9);
    EXPECT_NEAR(longer.group1, 135.2e-9, 1e-15);
    EXPECT_NEAR(longer.group2, 124.8e-9, 1e-15);
    auto shorter = golden_lengths("tt_025C_g1s_12", 150e-9);
    EXPECT_NEAR(shorter.group1, 141e-9, 1e-15);
    EXPECT_NEAR(shorter.group2, 159e-9, 1e-15);
    auto nominal = golden_lengths("tt_025C", 150e-9);
    EXPECT_EQ(nominal.group1, 150e-9);
    EXPECT_THROW(golden_lengths("tt_025C_g1l_10", 150e-9), Error);
}

TEST(Golden, C21SwapsTheGroups)
{
    Kit kit = load_kit("sg13g2");
    Subcircuit cell = parse_subcircuit(".subckt c A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130.00n\n"
                                       "XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130.00n\n.ends\n",
                                       "c", {"sg13_lv_nmos", "sg13_lv_pmos"});
    std::map<std::string, int> groups = {{"XN0", 1}, {"XP0", 2}};
    auto c12 = parse_subcircuit(golden_netlist(kit, cell, groups, "tt_025C_g1l_12", false), "c", {"sg13_lv_nmos", "sg13_lv_pmos"});
    auto c21 = parse_subcircuit(golden_netlist(kit, cell, groups, "tt_025C_g1l_12", true), "c_c21", {"sg13_lv_nmos", "sg13_lv_pmos"});
    EXPECT_NEAR(spice_number(c12.transistor("XN0").param("l")), 137.8e-9, 1e-15);
    EXPECT_NEAR(spice_number(c12.transistor("XP0").param("l")), 122.2e-9, 1e-15);
    EXPECT_NEAR(spice_number(c21.transistor("XN0").param("l")), 122.2e-9, 1e-15);
    EXPECT_NEAR(spice_number(c21.transistor("XP0").param("l")), 137.8e-9, 1e-15);
    Subcircuit longer = cell;
    longer.transistors[1].set_param("l", "150.00n");
    EXPECT_THROW(golden_netlist(kit, longer, groups, "tt_025C_g1l_12", false), Error);
    groups.erase("XP0");
    EXPECT_THROW(golden_netlist(kit, cell, groups, "tt_025C_g1l_12", false), Error);
}

TEST(Jobs, MirrorSplit)
{
    EXPECT_EQ(mirror_split("g1l_04"), "g1s_04");
    EXPECT_EQ(mirror_split("g1s_12"), "g1l_12");
    EXPECT_EQ(mirror_split("nominal"), "nominal");
    EXPECT_THROW(mirror_split("nokit"), Error);
}

TEST(Jobs, ArcMissingFromOneSplitLeavesBoth)
{
    auto arc = [](const std::string& input, bool rise) {
        ArcTables tables;
        tables.input = input;
        tables.output = "Y";
        tables.output_rise = rise;
        return tables;
    };
    CellTables first, second;
    first.arcs = {arc("A", true), arc("A", false), arc("B", true)};
    second.arcs = {arc("A", true), arc("B", true), arc("B", false)};
    keep_shared_arcs(first, second);
    ASSERT_EQ(first.arcs.size(), 2u);
    ASSERT_EQ(second.arcs.size(), 2u);
    for (const auto* cell : {&first, &second})
        for (const auto& kept : cell->arcs)
            EXPECT_TRUE(kept.output_rise);
}

TEST(Jobs, CellTablesNameMissingArcs)
{
    nlohmann::json split = {
        {"inputs", {"A"}}, {"functions", {{"Y", "!A"}}}, {"slews", {1e-11}}, {"loads", {1e-15}}, {"vdd", 1.2}, {"failed", ""}, {"split", "nominal"},
        {"events",
         {{{"id", "Ar_Yf"}, {"input", "A"}, {"input_rise", true}, {"output", "Y"}, {"output_rise", false}, {"side", ""},
           {"delay", {{1e-11}}}, {"transition", {{2e-11}}}, {"missing", nlohmann::json::array()}, {"charge", -3.6e-15}},
          {{"id", "Af_Yr"}, {"input", "A"}, {"input_rise", false}, {"output", "Y"}, {"output_rise", true}, {"side", ""},
           {"delay", {{nullptr}}}, {"transition", {{nullptr}}}, {"missing", {"Af_Yr_s0_l0: measurement d failed"}}, {"charge", nullptr}}}}};
    std::vector<std::string> missing;
    auto cell = cell_tables(split, "inv", missing);
    ASSERT_EQ(cell.arcs.size(), 1u);
    EXPECT_FALSE(cell.arcs[0].output_rise);
    EXPECT_EQ(cell.arcs[0].sense, "negative_unate");
    ASSERT_EQ(missing.size(), 2u);
    EXPECT_NE(missing[0].find("A to Y rise"), std::string::npos);
    EXPECT_EQ(cell.capacitance.count("A"), 0u);

    split["failed"] = "after reset: could not find a valid modelname";
    EXPECT_THROW(cell_tables(split, "inv", missing), Error);
}

namespace {

// a made-up sg13g2 inv_1 characterisation on a 2 x 1 grid; the charge is measured at slew 0
nlohmann::json inverter_split(const std::string& split)
{
    auto event = [](const std::string& id, bool input_rise) {
        return nlohmann::json{{"id", id}, {"input", "A"}, {"input_rise", input_rise}, {"output", "Y"}, {"output_rise", !input_rise},
                              {"side", ""}, {"delay", {{2e-11}, {3e-11}}}, {"transition", {{4e-11}, {5e-11}}},
                              {"missing", nlohmann::json::array()}, {"charge", input_rise ? -4.4e-15 : 4.4e-15}};
    };
    return {{"kit", "sg13g2"}, {"cell", "sg13g2_inv_1"}, {"corner", "tt_025C"}, {"split", split}, {"vdd", 1.2},
            {"inputs", {"A"}}, {"functions", {{"Y", "!A"}}}, {"slews", {2e-11, 1e-10}}, {"loads", {1e-15}}, {"failed", ""},
            {"events", {event("Ar_Yf", true), event("Af_Yr", false)}}};
}

fs::path write_splits(const std::string& name, const std::function<void(const std::string&, nlohmann::json&)>& change)
{
    fs::path build = fs::temp_directory_path() / ("ecmis_liberty_" + name);
    fs::remove_all(build);
    for (const auto& split : base_splits()) {
        auto data = inverter_split(split.name);
        change(split.name, data);
        write_text(build / "char/sg13g2/tt_025C/inv_1" / (split.name + ".json"), data.dump());
    }
    return build;
}

bool holds(const fs::path& lib, const std::string& cell)
{
    return fs::exists(lib) && read_text(lib).find("cell (\"" + cell + "\")") != std::string::npos;
}

}

TEST(Jobs, FailedChargeLeavesTheCellOutOfBothLibrariesOfTheOffset)
{
    auto build = write_splits("charge", [](const std::string& split, nlohmann::json& data) {
        if (split == "g1s_04") {
            data["events"][0]["delay"][0][0] = nullptr;
            data["events"][0]["charge"] = nullptr;
            data["events"][0]["missing"] = {"Ar_Yf_s0_l0: measurement d failed"};
        }
    });
    ASSERT_EQ(command_liberty({"sg13g2", "tt_025C", "--cells", "inv_1", "--build", build.string()}), 0);
    for (const char* corner : {"tt_025C_g1l_04", "tt_025C_g1s_04"}) {
        fs::path lib = build / "lib/sg13g2" / (std::string(corner) + ".lib");
        EXPECT_FALSE(holds(lib, "sg13g2_inv_1")) << corner;
        EXPECT_FALSE(holds(lib, "sg13g2_inv_1_c21")) << corner;
        EXPECT_NE(read_text(build / "lib/sg13g2" / (std::string(corner) + ".missing")).find("sg13g2_inv_1: left out"), std::string::npos);
    }
    for (const char* corner : {"tt_025C", "tt_025C_g1l_08", "tt_025C_g1s_12"}) {
        fs::path lib = build / "lib/sg13g2" / (std::string(corner) + ".lib");
        EXPECT_TRUE(holds(lib, "sg13g2_inv_1")) << corner;
        EXPECT_TRUE(holds(lib, "sg13g2_inv_1_c21")) << corner;
    }
    fs::remove_all(build);
}

TEST(Jobs, FailedArcLeavesBothColoringsOfBothLibrariesAndIsNamed)
{
    auto build = write_splits("arc", [](const std::string& split, nlohmann::json& data) {
        if (split == "g1l_08") {
            data["events"][1]["delay"][1][0] = nullptr;
            data["events"][1]["missing"] = {"Af_Yr_s1_l0: measurement d failed"};
        }
    });
    ASSERT_EQ(command_liberty({"sg13g2", "tt_025C", "--cells", "inv_1", "--build", build.string()}), 0);
    for (const char* corner : {"tt_025C_g1l_08", "tt_025C_g1s_08"}) {
        std::string lib = read_text(build / "lib/sg13g2" / (std::string(corner) + ".lib"));
        EXPECT_TRUE(holds(build / "lib/sg13g2" / (std::string(corner) + ".lib"), "sg13g2_inv_1"));
        EXPECT_TRUE(holds(build / "lib/sg13g2" / (std::string(corner) + ".lib"), "sg13g2_inv_1_c21"));
        EXPECT_EQ(lib.find("cell_rise"), std::string::npos) << corner;
        EXPECT_NE(lib.find("cell_fall"), std::string::npos) << corner;
        std::string missing = read_text(build / "lib/sg13g2" / (std::string(corner) + ".missing"));
        EXPECT_NE(missing.find("A to Y rise"), std::string::npos) << corner;
    }
    EXPECT_NE(read_text(build / "lib/sg13g2/tt_025C_g1l_04.lib").find("cell_rise"), std::string::npos);
    fs::remove_all(build);
}

TEST(Logic, SideLevelsReadTheSideText)
{
    Event event{"A1", true, "Y", false, {{"A2", true}, {"B1", false}}};
    EXPECT_EQ(side_levels(event.side_text()), event.side);
    EXPECT_TRUE(side_levels("").empty());
    EXPECT_THROW(side_levels("A2=1 B1"), Error);
    EXPECT_THROW(side_levels("A2=2"), Error);
    EXPECT_THROW(side_levels("=1"), Error);
}
