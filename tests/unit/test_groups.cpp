#include "fingers.hpp"
#include "groups.hpp"
#include "kit.hpp"
#include "netlist.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <set>
#include <unistd.h>

using namespace ecmis;

namespace {

fs::path cases()
{
    return project_root() / "tests/cases/groups";
}

fs::path scratch()
{
    static fs::path folder = fs::temp_directory_path() / ("ecmis_groups_" + std::to_string(getpid()));
    return folder;
}

// type, gate net and finger position from the left survive device renumbering
std::map<std::string, int> keyed(const Groups& groups)
{
    std::map<std::string, std::vector<const GroupRow*>> alike;
    for (const auto& row : groups.rows)
        alike[std::string(1, row.type) + " " + row.gate_net].push_back(&row);
    std::map<std::string, int> result;
    for (auto& [key, rows] : alike) {
        std::stable_sort(rows.begin(), rows.end(), [](auto a, auto b) { return a->gate_x < b->gate_x; });
        for (size_t i = 0; i < rows.size(); ++i)
            result[key + " " + std::to_string(i)] = rows[i]->group;
    }
    return result;
}

std::map<std::string, int> expected(const std::string& cell)
{
    std::map<std::string, int> result;
    for (const auto& line : split_lines(read_text(cases() / (cell + ".expected")))) {
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        EXPECT_EQ(words.size(), 4u) << line;
        if (words.size() == 4)
            result[words[0] + " " + words[1] + " " + words[2]] = std::stoi(words[3]);
    }
    return result;
}

std::vector<DeviceGroup> device_rows(const Groups& groups)
{
    std::vector<DeviceGroup> rows;
    for (const auto& row : groups.rows)
        rows.push_back({row.device, row.type, row.gate_net, row.group});
    return rows;
}

std::string failure(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error";
    return "";
}

// each test extracts the cells it reads, once, since ctest runs every test in a process of its own
fs::path extracted(const std::string& cell)
{
    fs::path folder = scratch() / ("signoff_" + cell);
    fs::path file = folder / "build/extracted" / (cell + ".spice");
    if (fs::exists(file))
        return file;
    fs::create_directories(folder);
    write_text(folder / "extract.toml",
               "kind = \"models\"\nkit = \"sky130hd\"\n[[corner]]\nname = \"tt_025C\"\nprocess = \"tt\"\nvdd = 1.8\n"
               "temp = 25\nlib = [\"build/lib/x.lib\"]\n[library]\ncells = [\"" + cell + "\"]\nparasitics = \"c\"\n");
    auto outcome = run_command({"signoff", "extract", "extract.toml", cell}, folder);
    if (outcome.status != 0)
        throw Error("signoff extract " + cell + " failed: " + outcome.out + outcome.err);
    return file;
}

class Sky130Groups : public ::testing::Test {
protected:
    static void TearDownTestSuite()
    {
        fs::remove_all(scratch());
    }

    static fs::path netlist(const std::string& cell)
    {
        return extracted(cell);
    }

    Kit kit = load_kit("sky130");
};

class Sg13g2Groups : public ::testing::Test {
protected:
    static void TearDownTestSuite()
    {
        fs::remove_all(scratch());
    }

    Kit kit = load_kit("sg13g2");
    fs::path netlist = expand(kit.netlist);
};

}

TEST_F(Sky130Groups, Nand3InputsAlternate)
{
    auto groups = assign_groups(kit, "nand3_2", netlist("sky130_fd_sc_hd__nand3_2"), scratch() / "nand3_2");
    EXPECT_EQ(keyed(groups), expected("sky130_fd_sc_hd__nand3_2"));
    EXPECT_EQ(groups.rows.size(), 12u);
    EXPECT_TRUE(groups.notes.empty());
    Subcircuit cell = read_subcircuit(netlist("sky130_fd_sc_hd__nand3_2"), "sky130_fd_sc_hd__nand3_2",
                                      {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"});
    EXPECT_EQ(owner_names(cell).size(), 6u);
}

TEST_F(Sky130Groups, Mux2JoggedShapes)
{
    auto groups = assign_groups(kit, "mux2_1", netlist("sky130_fd_sc_hd__mux2_1"), scratch() / "mux2_1");
    EXPECT_EQ(keyed(groups), expected("sky130_fd_sc_hd__mux2_1"));

    // one unit per jogged shape, whatever its two gates' columns
    std::map<std::string, std::set<int>> units;
    for (const auto& row : groups.rows)
        units[row.gate_net].insert(row.unit);
    EXPECT_EQ(units["A0"].size(), 1u);
    EXPECT_EQ(units["a_505_21"].size(), 1u);
    EXPECT_EQ(groups.notes.size(), 2u);
}

TEST_F(Sky130Groups, Nor2EightFingersTwoCombs)
{
    auto groups = assign_groups(kit, "nor2_8", netlist("sky130_fd_sc_hd__nor2_8"), scratch() / "nor2_8");
    EXPECT_EQ(keyed(groups), expected("sky130_fd_sc_hd__nor2_8"));
    EXPECT_EQ(groups.rows.size(), 32u);
    std::map<std::string, std::set<int>> units;
    for (const auto& row : groups.rows)
        units[row.gate_net].insert(row.unit);
    EXPECT_EQ(units["A"].size(), 1u);
    EXPECT_EQ(units["B"].size(), 1u);
    EXPECT_TRUE(groups.notes.empty());
    Subcircuit cell = read_subcircuit(netlist("sky130_fd_sc_hd__nor2_8"), "sky130_fd_sc_hd__nor2_8",
                                      {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"});
    EXPECT_EQ(owner_names(cell).size(), 4u);
    EXPECT_EQ(merged_devices(device_rows(groups), cell).size(), 4u);
}

// mux2_1's tie: two shapes share their leftmost gate edge, and the one whose poly reaches further left ranks first
TEST(ShapeOrder, TieOnGateEdgeGoesToTheFurtherPoly)
{
    ShapeKey pad{505, 481, 0, 7}, jog{505, 505, 0, 3};
    EXPECT_EQ(shape_order({pad, jog}), (std::vector<int>{7, 3}));
    EXPECT_EQ(shape_order({jog, pad}), (std::vector<int>{7, 3}));
    pad.poly_x = 520;
    pad.gate_x = jog.gate_x = 540;
    EXPECT_EQ(shape_order({pad, jog}), (std::vector<int>{3, 7}));
    EXPECT_EQ(shape_order({jog, pad}), (std::vector<int>{3, 7}));
}

TEST(ShapeOrder, GateEdgeBeforePolyThenLowerGateThenTileOrder)
{
    ShapeKey left{100, 300, 50, 2}, reach{101, 0, 0, 1};
    EXPECT_EQ(shape_order({reach, left}), (std::vector<int>{2, 1}));
    EXPECT_EQ(shape_order({left, reach}), (std::vector<int>{2, 1}));
    ShapeKey low{200, 180, 10, 9}, high{200, 180, 90, 4};
    EXPECT_EQ(shape_order({high, low}), (std::vector<int>{9, 4}));
    EXPECT_EQ(shape_order({low, high}), (std::vector<int>{9, 4}));
    ShapeKey first{300, 280, 40, 2}, second{300, 280, 40, 5};
    EXPECT_EQ(shape_order({second, first}), (std::vector<int>{2, 5}));
    EXPECT_EQ(shape_order({first, second}), (std::vector<int>{2, 5}));
}

TEST_F(Sky130Groups, A21oiThreeShapes)
{
    auto groups = assign_groups(kit, "a21oi_1", netlist("sky130_fd_sc_hd__a21oi_1"), scratch() / "a21oi_1");
    EXPECT_EQ(keyed(groups), expected("sky130_fd_sc_hd__a21oi_1"));
}

TEST_F(Sky130Groups, Nand2TwoShapes)
{
    auto groups = assign_groups(kit, "nand2_1", netlist("sky130_fd_sc_hd__nand2_1"), scratch() / "nand2_1");
    EXPECT_EQ(keyed(groups), expected("sky130_fd_sc_hd__nand2_1"));
    EXPECT_EQ(groups.rows.size(), 4u);
    EXPECT_TRUE(groups.notes.empty());

    std::map<std::string, double> edges;
    for (const auto& row : groups.rows)
        edges[std::string(1, row.type) + " " + row.gate_net] = row.gate_x;
    EXPECT_NEAR(edges["n B"], 0.415, 1e-6);
    EXPECT_NEAR(edges["p A"], 0.835, 1e-6);
}

TEST_F(Sky130Groups, ParallelFingersPairedBySize)
{
    // the two B pull-ups connect alike, and only the one at 1.655 um has a 0.26 um2 VPWR diffusion
    auto file = netlist("sky130_fd_sc_hd__nand3_2");
    auto groups = assign_groups(kit, "nand3_2", file, scratch() / "nand3_2_sizes");
    auto cell = read_subcircuit(file, "sky130_fd_sc_hd__nand3_2", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"});
    int checked = 0;
    for (const auto& row : groups.rows) {
        const auto& device = cell.transistor(row.device);
        if (row.type != 'p' || row.gate_net != "B")
            continue;
        bool wide = device.param("ad") == "0.26" || device.param("as") == "0.26";
        EXPECT_NEAR(row.gate_x, wide ? 1.655 : 1.235, 1e-6) << row.device;
        ++checked;
    }
    EXPECT_EQ(checked, 2);
}

TEST_F(Sky130Groups, ExtraNetlistDeviceNamed)
{
    auto text = read_text(netlist("sky130_fd_sc_hd__nand3_2"));
    text = replace_all(text, "Cw0 ", "X99 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nCw0 ");
    auto file = scratch() / "extra.spice";
    write_text(file, text);
    auto message = failure([&] { assign_groups(kit, "nand3_2", file, scratch() / "extra"); });
    EXPECT_NE(message.find("X99"), std::string::npos) << message;
    EXPECT_EQ(message.find("X11"), std::string::npos) << message;
}

TEST_F(Sky130Groups, MissingNetlistDeviceNamed)
{
    // X5 is the A pull-down at 0.815 um, and X11 is left with two layout fingers
    std::string text;
    for (const auto& line : split_lines(read_text(netlist("sky130_fd_sc_hd__nand3_2"))))
        if (!starts_with(line, "X5 "))
            text += line + "\n";
    auto file = scratch() / "missing.spice";
    write_text(file, text);
    auto message = failure([&] { assign_groups(kit, "nand3_2", file, scratch() / "missing"); });
    EXPECT_NE(message.find("at x 0.815 um"), std::string::npos) << message;
    EXPECT_NE(message.find("layout 2 finger(s)"), std::string::npos) << message;
}

TEST_F(Sky130Groups, MovedTerminalStops)
{
    auto text = replace_all(read_text(netlist("sky130_fd_sc_hd__nand3_2")), "X11 Y A a_27_47 ", "X11 Y A VGND ");
    auto file = scratch() / "moved.spice";
    write_text(file, text);
    auto message = failure([&] { assign_groups(kit, "nand3_2", file, scratch() / "moved"); });
    EXPECT_NE(message.find("X11"), std::string::npos) << message;
}

TEST_F(Sky130Groups, GarbledLayoutStops)
{
    auto source = fs::path(expand(replace_all(kit.layout, "{cell}", "sky130_fd_sc_hd__nand3_2")));
    auto text = read_text(source);
    fs::path folder = scratch() / "garbled_layouts";

    Kit broken = kit;
    broken.layout = (folder / "{cell}.mag").string();
    write_text(folder / "sky130_fd_sc_hd__nand3_2.mag",
               replace_all(text, "<< poly >>\nrect 79 497 109 523", "<< poly >>\nrect 79 497 109\nnot a rectangle"));
    auto message = failure([&] { assign_groups(broken, "nand3_2", netlist("sky130_fd_sc_hd__nand3_2"), scratch() / "garbled"); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__nand3_2"), std::string::npos) << message;

    // cut short after the transistors, so no diffusion is left
    write_text(folder / "sky130_fd_sc_hd__nand3_2.mag", text.substr(0, text.find("<< ndiff >>")));
    message = failure([&] { assign_groups(broken, "nand3_2", netlist("sky130_fd_sc_hd__nand3_2"), scratch() / "truncated"); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__nand3_2"), std::string::npos) << message;

    write_text(folder / "sky130_fd_sc_hd__nand3_2.mag", "");
    EXPECT_THROW(assign_groups(broken, "nand3_2", netlist("sky130_fd_sc_hd__nand3_2"), scratch() / "empty"), Error);

    fs::remove(folder / "sky130_fd_sc_hd__nand3_2.mag");
    EXPECT_THROW(assign_groups(broken, "nand3_2", netlist("sky130_fd_sc_hd__nand3_2"), scratch() / "absent"), Error);
}

TEST_F(Sky130Groups, KitLayoutLeftAlone)
{
    auto source = fs::path(expand(replace_all(kit.layout, "{cell}", "sky130_fd_sc_hd__a21oi_1")));
    assign_groups(kit, "a21oi_1", netlist("sky130_fd_sc_hd__a21oi_1"), scratch() / "alone");
    EXPECT_FALSE(fs::exists(source.parent_path() / "sky130_fd_sc_hd__a21oi_1.ext"));
    EXPECT_TRUE(fs::exists(scratch() / "alone/sky130_fd_sc_hd__a21oi_1.ext"));
}

TEST_F(Sky130Groups, MissingNetlistFails)
{
    EXPECT_THROW(assign_groups(kit, "nand3_2", scratch() / "nokit.spice", scratch() / "nonetlist"), Error);
}

// two fingers of A on separate shapes, written once in the netlist with nf=2 and once as two devices
TEST_F(Sky130Groups, FingersOfOneDeviceShareUnit)
{
    Kit test = kit;
    CellSpec cell;
    cell.name = cell.short_name = "ecmis_finger_test";
    cell.inputs = {"A", "B"};
    cell.functions = {{"Y", "!(A|B)"}};
    test.cells.push_back(cell);
    test.layout = (cases() / "{cell}.mag").string();

    auto joined = assign_groups(test, "ecmis_finger_test", cases() / "ecmis_finger_test.spice", scratch() / "fingers");
    ASSERT_EQ(joined.rows.size(), 2u);
    EXPECT_EQ(joined.group_of("X0"), 1);
    EXPECT_EQ(joined.group_of("X1"), 2);
    EXPECT_NEAR(joined.rows[0].gate_x, 0.27, 1e-9);
    ASSERT_EQ(joined.notes.size(), 2u);
    EXPECT_NE(joined.notes[0].find("2 poly shapes"), std::string::npos) << joined.notes[0];
    EXPECT_NE(joined.notes[1].find("both in group 1"), std::string::npos) << joined.notes[1];

    // written as two parallel lines, A's fingers are still one device
    auto apart = assign_groups(test, "ecmis_finger_test", cases() / "ecmis_finger_test_apart.spice", scratch() / "apart");
    EXPECT_EQ(apart.group_of("X0"), 1);
    EXPECT_EQ(apart.group_of("X1"), 1);
    EXPECT_EQ(apart.group_of("X2"), 2);
    ASSERT_EQ(apart.notes.size(), 2u);
    EXPECT_NE(apart.notes[0].find("X0 and its parallel lines X1 lie on 2 poly shapes"), std::string::npos) << apart.notes[0];
    EXPECT_NE(apart.notes[1].find("both in group 1"), std::string::npos) << apart.notes[1];
}

// the same cell mirrored about x, so B's shape is leftmost and the joined A shapes follow
TEST_F(Sky130Groups, MirroredFingersRankOtherWay)
{
    std::string mirrored;
    for (const auto& line : split_lines(read_text(cases() / "ecmis_finger_test.mag"))) {
        auto words = split_words(line);
        size_t at = words.empty() ? 0 : words[0] == "rect" ? 1 : words[0] == "flabel" ? 3 : 0;
        if (at > 0) {
            long left = std::stol(words[at]), right = std::stol(words[at + 2]);
            words[at] = std::to_string(306 - right);
            words[at + 2] = std::to_string(306 - left);
            std::string text;
            for (const auto& word : words)
                text += (text.empty() ? "" : " ") + word;
            mirrored += text + "\n";
        } else {
            mirrored += line + "\n";
        }
    }
    write_text(scratch() / "mirror/ecmis_finger_test.mag", mirrored);

    Kit test = kit;
    CellSpec cell;
    cell.name = cell.short_name = "ecmis_finger_test";
    cell.inputs = {"A", "B"};
    cell.functions = {{"Y", "!(A|B)"}};
    test.cells.push_back(cell);
    test.layout = (scratch() / "mirror/{cell}.mag").string();

    auto joined = assign_groups(test, "ecmis_finger_test", cases() / "ecmis_finger_test.spice", scratch() / "mirror_joined");
    EXPECT_EQ(joined.group_of("X1"), 1);
    EXPECT_EQ(joined.group_of("X0"), 2);
    EXPECT_NEAR(joined.rows[0].gate_x, 0.69, 1e-9);

    auto apart = assign_groups(test, "ecmis_finger_test", cases() / "ecmis_finger_test_apart.spice", scratch() / "mirror_apart");
    EXPECT_EQ(apart.group_of("X2"), 1);
    std::map<long, int> by_x;
    for (const auto& row : apart.rows)
        by_x[std::lround(row.gate_x * 1000)] = row.group;
    EXPECT_EQ(by_x, (std::map<long, int>{{270, 1}, {690, 2}, {1110, 2}}));
}

TEST_F(Sg13g2Groups, Nand2FingersInOneDevice)
{
    auto groups = assign_groups(kit, "nand2_2", netlist, scratch() / "nand2_2");
    EXPECT_EQ(keyed(groups), expected("sg13g2_nand2_2"));
    EXPECT_EQ(groups.group_of("XN1"), 1);
    EXPECT_EQ(groups.group_of("XN0"), 2);
}

TEST_F(Sg13g2Groups, A21oiThreeShapes)
{
    auto groups = assign_groups(kit, "a21oi_1", netlist, scratch() / "a21oi_1");
    EXPECT_EQ(keyed(groups), expected("sg13g2_a21oi_1"));
}

TEST_F(Sg13g2Groups, FingerWidthMismatchStops)
{
    // XN1 with its total width read as a finger width
    auto text = replace_all(read_text(netlist), "XN1 net1 B VSS VSS sg13_lv_nmos w=1.44u", "XN1 net1 B VSS VSS sg13_lv_nmos w=0.72u");
    auto file = scratch() / "narrow.spice";
    write_text(file, text);
    auto message = failure([&] { assign_groups(kit, "nand2_2", file, scratch() / "narrow"); });
    EXPECT_NE(message.find("XN1"), std::string::npos) << message;
}

TEST_F(Sg13g2Groups, GarbledGdsStops)
{
    auto text = read_text(expand(kit.layout));
    Kit broken = kit;
    broken.layout = (scratch() / "garbled/sg13g2_stdcell.gds").string();
    write_text(broken.layout, text.substr(0, text.size() / 2));
    auto message = failure([&] { assign_groups(broken, "nand2_2", netlist, scratch() / "garbled_gds"); });
    EXPECT_NE(message.find("Magic"), std::string::npos) << message;
}

TEST_F(Sg13g2Groups, CellMissingFromGds)
{
    Kit test = kit;
    CellSpec cell;
    cell.name = cell.short_name = "sg13g2_nokit";
    cell.inputs = {"A"};
    cell.functions = {{"Y", "!A"}};
    test.cells.push_back(cell);
    auto file = scratch() / "nokit.spice";
    write_text(file, ".subckt sg13g2_nokit A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n");
    auto message = failure([&] { assign_groups(test, "sg13g2_nokit", file, scratch() / "nokit"); });
    EXPECT_NE(message.find("no cell sg13g2_nokit"), std::string::npos) << message;
}

TEST(GroupsFile, RoundTrip)
{
    Groups groups;
    groups.cell = "sky130_fd_sc_hd__a21oi_1";
    groups.rows = {{"X0", 'n', "A1", 0.845, 1, 1, 2}, {"X2", 'n', "B1", 0.415, 0, 0, 1}};
    groups.notes = {"n row: neighbouring gates X0 at x 0.845 and X9 at x 1.29 um are both in group 2"};
    auto file = scratch() / "round.groups";
    write_groups(groups, file);
    auto back = read_groups(file);
    EXPECT_EQ(back.cell, groups.cell);
    ASSERT_EQ(back.rows.size(), 2u);
    EXPECT_EQ(back.rows[0].gate_net, "A1");
    EXPECT_DOUBLE_EQ(back.rows[0].gate_x, 0.845);
    EXPECT_EQ(back.group_of("X2"), 1);
    EXPECT_EQ(back.notes, groups.notes);
    EXPECT_THROW(back.group_of("X7"), Error);
    fs::remove_all(scratch());
}

TEST(GroupsFile, GarbledFails)
{
    std::string good = "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 n A 0.4 0 0 1\nend\n";
    std::vector<std::string> garbled = {
        "",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 n A 0.4 0 0 1\n",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 n A 0.4 0 0 2\nend\n",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 q A 0.4 0 0 1\nend\n",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 n A x 0 0 1\nend\n",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 n A 0.4 0 0\nend\n",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 n A 0.4 0 0 1\nrow X0 n A 0.8 1 1 2\nend\n",
        "cell c\nrow X0 n A 0.4 0 0 1\nend\n",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nend\n",
        "cell c\ncolumns device type gate_net gate_x_um unit rank group\nrow X0 n A 0.4 0 0 1\nend\nrow X1 p A 0.4 0 0 1\n",
        "row X0 n A 0.4 0 0 1\nend\n",
    };
    auto file = scratch() / "garbled.groups";
    write_text(file, good);
    EXPECT_NO_THROW(read_groups(file));
    for (const auto& text : garbled) {
        write_text(file, text);
        EXPECT_THROW(read_groups(file), Error) << text;
    }
    EXPECT_THROW(read_groups(scratch() / "nokit.groups"), Error);
    fs::remove_all(scratch());
}

TEST(GroupsCommand, ArgumentsAndKit)
{
    EXPECT_EQ(command_groups({"sky130", "nand3_2"}), 2);
    EXPECT_EQ(command_groups({"nokit", "nand3_2", "n.spice", "o.groups", (scratch() / "run").string()}), 1);
    fs::remove_all(scratch());
}
