#include "kit.hpp"
#include "netlist.hpp"

#include <gtest/gtest.h>

using namespace ecmis;

TEST(Kit, LoadsBothKits)
{
    auto sky = load_kit("sky130");
    EXPECT_EQ(sky.cell("a21oi_1").name, "sky130_fd_sc_hd__a21oi_1");
    EXPECT_DOUBLE_EQ(sky.drawn_length, 0.15e-6);
    auto ihp = load_kit("sg13g2");
    EXPECT_EQ(ihp.cell("nand2_2").name, "sg13g2_nand2_2");
    EXPECT_EQ(ihp.corner("tt_025C").vdd, 1.2);
}

TEST(Kit, UnknownKitNamesIt)
{
    try {
        load_kit("nokit");
        FAIL();
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
    }
}

TEST(Kit, MissingPathUnderPdkRootNamesIt)
{
    auto text = read_text(project_root() / "kits/sky130.toml");
    text = replace_all(text, "sky130_fd_sc_hd__tt_025C_1v80.lib\"\nlef", "nokit_header.lib\"\nlef");
    auto file = fs::temp_directory_path() / "ecmis_kit_missing.toml";
    write_text(file, text);
    try {
        parse_kit(file);
        FAIL();
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("nokit_header.lib"), std::string::npos);
    }
    fs::remove(file);
}

TEST(Kit, GarbledFileFails)
{
    auto file = fs::temp_directory_path() / "ecmis_kit_garbled.toml";
    write_text(file, "name = \"nokit\"\n[devices\n");
    EXPECT_THROW(parse_kit(file), Error);
    fs::remove(file);
}

TEST(Netlist, ReadsContinuationsAndParameters)
{
    std::string text = ".subckt inv A Y VDD VSS\n"
                       "XN0 Y A VSS VSS nmos_x w=740.00n\n+ l=130.00n ng=1\n"
                       "XP0 Y A VDD VDD pmos_x w=1.12u l=130.00n ng=1\n"
                       "C0 Y VSS 1f\n.ends\n";
    auto cell = parse_subcircuit(text, "inv", {"nmos_x", "pmos_x"});
    ASSERT_EQ(cell.transistors.size(), 2u);
    EXPECT_EQ(cell.transistor("XN0").param("l"), "130.00n");
    EXPECT_EQ(cell.others.size(), 1u);
    EXPECT_DOUBLE_EQ(spice_number("130.00n"), 130e-9);
    EXPECT_THROW(parse_subcircuit(text, "nokit_cell", {"nmos_x"}), Error);
    EXPECT_THROW(parse_subcircuit(".subckt inv A\nX0 a b c nmos_x w=1\n.ends\n", "inv", {"nmos_x"}), Error);
}
