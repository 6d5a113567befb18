#include "characterise.hpp"
#include "golden.hpp"
#include "jobs.hpp"
#include "logic.hpp"
#include "splits.hpp"

#include <gtest/gtest.h>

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
