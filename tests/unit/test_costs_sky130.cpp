#include "cost_rules.hpp"
#include "fingers.hpp"
#include "groups.hpp"
#include "helpers.hpp"
#include "jobs.hpp"
#include "kit.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <set>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::make_event;

namespace {

fs::path netlist_file(const std::string& cell)
{
    return project_root() / "tests/fixtures/costs" / ("sky130_fd_sc_hd__" + cell + ".spice");
}

fs::path groups_file(const std::string& cell)
{
    return project_root() / "tests/cases/costs" / ("sky130_fd_sc_hd__" + cell + ".groups");
}

// rails and polarity from the kit file, as ecmis costs builds them
CostRails kit_rails(const Kit& kit)
{
    CostRails rails;
    for (const auto& [port, level] : kit.supplies)
        (level == "0" ? rails.low : rails.high).insert(port);
    for (const auto& [model, kind] : kit.devices)
        rails.polarity[model] = kind.polarity;
    return rails;
}

std::vector<std::string> kit_models(const Kit& kit)
{
    std::vector<std::string> models;
    for (const auto& [model, kind] : kit.devices)
        models.push_back(model);
    return models;
}

// one entry a finger, as ecmis costs reads the groups file
std::map<std::string, int> finger_groups(const fs::path& file)
{
    std::map<std::string, int> groups;
    for (const auto& row : read_groups(file).rows)
        groups[row.device] = row.group;
    return groups;
}

struct Sky130Cell {
    Kit kit;
    CellSpec spec;
    Subcircuit netlist;
    std::map<std::string, int> groups;
};

Sky130Cell load_cell(const std::string& name)
{
    Sky130Cell cell{load_kit("sky130"), {}, {}, {}};
    cell.spec = cell.kit.cell(name);
    cell.netlist = read_subcircuit(netlist_file(name), cell.spec.name, kit_models(cell.kit));
    cell.groups = finger_groups(groups_file(name));
    return cell;
}

// the devices of each stage once its fingers are merged, stages apart by '|'
std::string merged_stages(const ArcRuleCost& rule, const Subcircuit& netlist)
{
    auto owners = finger_owners(netlist);
    std::string text;
    for (const auto& stage : rule.stages) {
        text += text.empty() ? "" : "|";
        auto devices = owners_of(stage.devices, owners);
        for (size_t k = 0; k < devices.size(); ++k)
            text += (k ? " " : "") + devices[k];
    }
    return text;
}

struct ArcValue {
    Event event;
    double cost;
    std::string devices;
};

std::set<std::string> sensitised_ids(const CellSpec& spec)
{
    std::set<std::string> ids;
    for (const auto& event : sensitised_events(spec.inputs, spec.functions))
        ids.insert(event.id());
    return ids;
}

void check_every_arc(const std::string& name, const std::vector<ArcValue>& arcs)
{
    Sky130Cell cell = load_cell(name);
    CostRails rails = kit_rails(cell.kit);

    std::set<std::string> listed;
    for (const auto& arc : arcs) {
        auto rule = rule_cost(cell.netlist, rails, cell.groups, arc.event);
        EXPECT_DOUBLE_EQ(rule.cost, arc.cost) << name << " " << arc.event.id();
        EXPECT_EQ(merged_stages(rule, cell.netlist), arc.devices) << name << " " << arc.event.id();
        listed.insert(arc.event.id());
    }
    EXPECT_EQ(listed, sensitised_ids(cell.spec)) << name;
}

size_t merged_count(const std::string& name)
{
    Sky130Cell cell = load_cell(name);
    return merged_devices(device_groups(groups_file(name)), cell.netlist).size();
}

// type, gate net and finger counted from the left, as tests/cases/groups/*.expected lists them
std::map<std::string, int> keyed_groups(const fs::path& file)
{
    std::map<std::string, std::vector<GroupRow>> alike;
    for (const auto& row : read_groups(file).rows)
        alike[std::string(1, row.type) + " " + row.gate_net].push_back(row);
    std::map<std::string, int> keyed;
    for (auto& [key, rows] : alike) {
        std::stable_sort(rows.begin(), rows.end(), [](const auto& a, const auto& b) { return a.gate_x < b.gate_x; });
        for (size_t k = 0; k < rows.size(); ++k)
            keyed[key + " " + std::to_string(k)] = rows[k].group;
    }
    return keyed;
}

std::map<std::string, int> labelled_groups(const std::string& cell)
{
    std::map<std::string, int> labelled;
    for (const auto& line : split_lines(read_text(project_root() / "tests/cases/groups" / ("sky130_fd_sc_hd__" + cell + ".expected")))) {
        auto words = split_words(line);
        if (words.size() == 4 && words[0][0] != '#')
            labelled[words[0] + " " + words[1] + " " + words[2]] = std::stoi(words[3]);
    }
    return labelled;
}

}

TEST(CostRulesSky130, GroupsFilesAgreeWithTheLabelledLayouts)
{
    for (const char* cell : {"nand3_2", "nor2_8", "mux2_1"})
        EXPECT_EQ(keyed_groups(groups_file(cell)), labelled_groups(cell)) << cell;
}

TEST(CostRulesSky130, FingersMergeIntoDevices)
{
    EXPECT_EQ(load_cell("nand3_2").netlist.transistors.size(), 12u);
    EXPECT_EQ(merged_count("nand3_2"), 6u);
    EXPECT_EQ(load_cell("nor2_8").netlist.transistors.size(), 32u);
    EXPECT_EQ(merged_count("nor2_8"), 4u);
    EXPECT_EQ(load_cell("mux2_1").netlist.transistors.size(), 12u);
    EXPECT_EQ(merged_count("mux2_1"), 12u);
}

// A, B and C lie in groups 1, 2 and 1, and each input has two fingers in the pull-up and two in the stack
TEST(CostRulesSky130, Nand3EveryArc)
{
    const std::map<std::string, bool> bc = {{"B", true}, {"C", true}}, ac = {{"A", true}, {"C", true}},
                                      ab = {{"A", true}, {"B", true}};
    check_every_arc("nand3_2", {
        {make_event("A", true, "Y", false, bc), -1.0 / 3, "X0 X5 X6"},
        {make_event("A", false, "Y", true, bc), -1, "X4"},
        {make_event("B", true, "Y", false, ac), -1.0 / 3, "X0 X5 X6"},
        {make_event("B", false, "Y", true, ac), 1, "X1"},
        {make_event("C", true, "Y", false, ab), -1.0 / 3, "X0 X5 X6"},
        {make_event("C", false, "Y", true, ab), -1, "X7"},
    });
}

// A lies in group 1 and B in group 2, with eight fingers each in the pull-up stack and in the pull-down
TEST(CostRulesSky130, Nor2EveryArc)
{
    check_every_arc("nor2_8", {
        {make_event("A", true, "Y", false, {{"B", false}}), -1, "X3"},
        {make_event("A", false, "Y", true, {{"B", false}}), 0, "X0 X1"},
        {make_event("B", true, "Y", false, {{"A", false}}), 1, "X5"},
        {make_event("B", false, "Y", true, {{"A", false}}), 0, "X0 X1"},
    });
}

// stages: the S inverter to a_505_21, the select network to a_76_199 and the output inverter to X
// with A0 = 0 and A1 = 1, S turns on X9 or X2 itself and the a_505_21 devices stay out of the network, so the S
// inverter does not count
TEST(CostRulesSky130, Mux2EveryArc)
{
    check_every_arc("mux2_1", {
        {make_event("A0", true, "X", true, {{"A1", false}, {"S", false}}), 0, "X3 X6|X10"},
        {make_event("A0", true, "X", true, {{"A1", true}, {"S", false}}), 0, "X3 X6|X10"},
        {make_event("A0", false, "X", false, {{"A1", false}, {"S", false}}), 0, "X2 X4|X11"},
        {make_event("A0", false, "X", false, {{"A1", true}, {"S", false}}), 0, "X2 X4|X11"},
        {make_event("A1", true, "X", true, {{"A0", false}, {"S", true}}), -1, "X8 X9|X10"},
        {make_event("A1", true, "X", true, {{"A0", true}, {"S", true}}), -1, "X8 X9|X10"},
        {make_event("A1", false, "X", false, {{"A0", false}, {"S", true}}), -1, "X0 X7|X11"},
        {make_event("A1", false, "X", false, {{"A0", true}, {"S", true}}), -1, "X0 X7|X11"},
        {make_event("S", true, "X", false, {{"A0", true}, {"A1", false}}), -2, "X5|X0 X7|X11"},
        {make_event("S", false, "X", true, {{"A0", true}, {"A1", false}}), -1, "X1|X3 X6|X10"},
        {make_event("S", true, "X", true, {{"A0", false}, {"A1", true}}), -1, "X8 X9|X10"},
        {make_event("S", false, "X", false, {{"A0", false}, {"A1", true}}), 0, "X2 X4|X11"},
    });
}

TEST(CostRulesSky130, GarbledOrMissingGroupsFileFails)
{
    fs::path folder = ecmis::testing::scratch_folder("costs", "groups");
    std::string text = read_text(groups_file("nand3_2"));

    write_text(folder / "group.groups", replace_all(text, "row X6 n B 1.655 1 1 2", "row X6 n B 1.655 1 1 1"));
    EXPECT_NE(error_of([&] { finger_groups(folder / "group.groups"); }).find("does not follow from rank"), std::string::npos);

    write_text(folder / "cut.groups", text.substr(0, text.find("row X6")));
    EXPECT_NE(error_of([&] { finger_groups(folder / "cut.groups"); }).find("no end line"), std::string::npos);

    EXPECT_NE(error_of([&] { finger_groups(folder / "nand3_2.groups"); }).find("cannot read"), std::string::npos);
    fs::remove_all(folder);
}
