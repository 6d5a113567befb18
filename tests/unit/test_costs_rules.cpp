#include "cost_rules.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

using namespace ecmis;
using ecmis::testing::error_of;
using ecmis::testing::make_event;

namespace {

fs::path cases()
{
    return project_root() / "tests/cases/costs";
}

CostRails slide_rails()
{
    CostRails rails;
    rails.high = {"VDD"};
    rails.low = {"VSS"};
    rails.polarity = {{"nmos", 'n'}, {"pmos", 'p'}};
    return rails;
}

Subcircuit read_cell(const std::string& file, const std::string& name)
{
    return read_subcircuit(cases() / (file + ".sp"), name, {"nmos", "pmos"});
}

// "DEVICE GROUP" lines
std::map<std::string, int> read_cell_groups(const std::string& file)
{
    std::map<std::string, int> groups;
    for (const auto& line : split_lines(read_text(cases() / (file + ".groups")))) {
        auto words = split_words(line);
        if (words.empty())
            continue;
        if (words.size() != 2 || (words[1] != "1" && words[1] != "2"))
            throw Error(file + ".groups: cannot read '" + line + "'");
        groups[words[0]] = std::stoi(words[1]);
    }
    return groups;
}

struct CellCase {
    std::string file;
    std::string name;
};

ArcRuleCost cost_of(const CellCase& cell, const Event& event)
{
    return rule_cost(read_cell(cell.file, cell.name), slide_rails(), read_cell_groups(cell.file), event);
}

std::string error_for(const CellCase& cell, const Event& event)
{
    return error_of([&] { cost_of(cell, event); });
}

const CellCase nand2{"nand2", "NAND2"};
const CellCase and2{"and2", "AND2"};
const CellCase buffer{"buf", "BUF"};

// every arc of the slide-14 examples with the slide's cost
struct SlideArc {
    CellCase cell;
    Event event;
    double cost;
};

std::vector<SlideArc> slide_arcs()
{
    return {
        {nand2, make_event("A1", false, "ZN", true, {{"A2", true}}), -1},
        {nand2, make_event("A2", false, "ZN", true, {{"A1", true}}), 1},
        {nand2, make_event("A1", true, "ZN", false, {{"A2", true}}), 0},
        {nand2, make_event("A2", true, "ZN", false, {{"A1", true}}), 0},
        {and2, make_event("A1", false, "Z", false, {{"A2", true}}), -2},
        {and2, make_event("A1", true, "Z", true, {{"A2", true}}), -1},
        {and2, make_event("A2", false, "Z", false, {{"A1", true}}), 0},
        {and2, make_event("A2", true, "Z", true, {{"A1", true}}), -1},
        {buffer, make_event("A", false, "Z", false), 0},
        {buffer, make_event("A", true, "Z", true), 0},
    };
}

std::vector<std::string> outputs_of(const ArcRuleCost& cost)
{
    std::vector<std::string> outputs;
    for (const auto& stage : cost.stages)
        outputs.push_back(stage.output);
    return outputs;
}

}

TEST(CostRules, SlideValues)
{
    for (const auto& arc : slide_arcs())
        EXPECT_DOUBLE_EQ(cost_of(arc.cell, arc.event).cost, arc.cost) << arc.cell.name << " " << arc.event.id();
}

TEST(CostRules, Nand2Devices)
{
    auto rise = cost_of(nand2, make_event("A1", false, "ZN", true, {{"A2", true}}));
    ASSERT_EQ(rise.stages.size(), 1u);
    EXPECT_EQ(rise.stages[0].devices, std::vector<std::string>({"MP1"}));
    EXPECT_TRUE(rise.stages[0].rise);

    auto fall = cost_of(nand2, make_event("A2", true, "ZN", false, {{"A1", true}}));
    ASSERT_EQ(fall.stages.size(), 1u);
    EXPECT_EQ(fall.stages[0].devices, std::vector<std::string>({"MN1", "MN2"}));
    EXPECT_FALSE(fall.stages[0].rise);
}

TEST(CostRules, StagesFromTheInput)
{
    auto fall = cost_of(and2, make_event("A1", false, "Z", false, {{"A2", true}}));
    EXPECT_EQ(outputs_of(fall), std::vector<std::string>({"ZN", "Z"}));
    ASSERT_EQ(fall.stages.size(), 2u);
    EXPECT_DOUBLE_EQ(fall.stages[0].cost, -1);
    EXPECT_DOUBLE_EQ(fall.stages[1].cost, -1);
    EXPECT_EQ(fall.stages[1].devices, std::vector<std::string>({"MN3"}));

    auto rise = cost_of(buffer, make_event("A", true, "Z", true));
    ASSERT_EQ(rise.stages.size(), 2u);
    EXPECT_EQ(rise.stages[0].devices, std::vector<std::string>({"MN1"}));
    EXPECT_DOUBLE_EQ(rise.stages[0].cost, -1);
    EXPECT_EQ(rise.stages[1].devices, std::vector<std::string>({"MP2"}));
    EXPECT_DOUBLE_EQ(rise.stages[1].cost, 1);
}

TEST(CostRules, StagesOffThePathDoNotCount)
{
    // Z switches with Y but does not drive it
    auto fall = cost_of({"fanout", "FANOUT"}, make_event("A", true, "Y", false));
    EXPECT_DOUBLE_EQ(fall.cost, -1);
    EXPECT_EQ(outputs_of(fall), std::vector<std::string>({"Y"}));

    auto other = cost_of({"fanout", "FANOUT"}, make_event("A", true, "Z", false));
    EXPECT_DOUBLE_EQ(other.cost, 1);
    EXPECT_EQ(outputs_of(other), std::vector<std::string>({"Z"}));
}

TEST(CostRules, BufferedCopyBesideThePathDoesNotCount)
{
    // Y falls through MN3 as soon as A rises, while n2 still holds MN4 off
    auto fall = cost_of({"redundant", "REDUNDANT"}, make_event("A", true, "Y", false));
    EXPECT_EQ(outputs_of(fall), std::vector<std::string>({"Y"}));
    EXPECT_EQ(fall.stages.at(0).devices, std::vector<std::string>({"MN3"}));
    EXPECT_DOUBLE_EQ(fall.cost, -1);
    EXPECT_EQ(fall.rule, "single");

    // with A falling the pull-up needs both A and n2, so the buffer counts
    auto rise = cost_of({"redundant", "REDUNDANT"}, make_event("A", false, "Y", true));
    EXPECT_EQ(outputs_of(rise), std::vector<std::string>({"n1", "n2", "Y"}));
    EXPECT_DOUBLE_EQ(rise.cost, 0);
}

TEST(CostRules, C21NegatesEachCost)
{
    EXPECT_DOUBLE_EQ(device_cost(1, false), -1);
    EXPECT_DOUBLE_EQ(device_cost(2, false), 1);
    EXPECT_DOUBLE_EQ(device_cost(1, true), 1);
    EXPECT_DOUBLE_EQ(device_cost(2, true), -1);

    // C21 prints every unit in the other exposure, so swapping the groups gives the C21 cost
    for (const auto& arc : slide_arcs()) {
        auto groups = read_cell_groups(arc.cell.file);
        for (auto& [device, group] : groups)
            group = 3 - group;
        auto swapped = rule_cost(read_cell(arc.cell.file, arc.cell.name), slide_rails(), groups, arc.event);
        EXPECT_DOUBLE_EQ(swapped.cost, -arc.cost) << arc.cell.name << " " << arc.event.id();
    }
}

TEST(CostRules, FingersAverageAndOffDevicesDoNotCount)
{
    CellCase fingers{"fingers", "FINGERS"};
    auto both = cost_of(fingers, make_event("A", false, "Y", true, {{"B", true}}));
    EXPECT_DOUBLE_EQ(both.cost, 0);
    EXPECT_EQ(both.rule, "fingers");
    EXPECT_EQ(both.stages.at(0).devices, std::vector<std::string>({"MPA1", "MPA2"}));

    auto alone = cost_of(fingers, make_event("B", false, "Y", true, {{"A", true}}));
    EXPECT_DOUBLE_EQ(alone.cost, 1);
    EXPECT_EQ(alone.rule, "single");
    EXPECT_EQ(alone.stages.at(0).devices, std::vector<std::string>({"MPB"}));
}

TEST(CostRules, ThreeDeviceStackIsTheMeanOfThree)
{
    // groups 1, 2, 2 from the output: pairs would give 0 or 0.5
    auto fall = cost_of({"nand3", "NAND3"}, make_event("A", true, "Y", false, {{"B", true}, {"C", true}}));
    EXPECT_DOUBLE_EQ(fall.cost, 1.0 / 3);
    EXPECT_EQ(fall.rule, "series");
    EXPECT_EQ(fall.stages.at(0).devices, std::vector<std::string>({"MNA", "MNB", "MNC"}));
}

TEST(CostRules, ParallelSetInSeries)
{
    // MNB (group 1) in series with MNA1 || MNA2 (groups 1 and 2, mean 0): the set holds one place, (-1 + 0) / 2
    auto fall = cost_of({"oai21", "OAI21"}, make_event("B", true, "Y", false, {{"A1", true}, {"A2", true}}));
    EXPECT_DOUBLE_EQ(fall.cost, -0.5);
    EXPECT_EQ(fall.rule, "series+parallel");
    EXPECT_EQ(fall.stages.at(0).rule, "series+parallel");

    auto rise = cost_of({"oai21", "OAI21"}, make_event("A1", false, "Y", true, {{"A2", false}, {"B", true}}));
    EXPECT_DOUBLE_EQ(rise.cost, 0);
    EXPECT_EQ(rise.rule, "series");
}

TEST(CostRules, EveryBranchWeighsTheSame)
{
    // branches MN1, MN2 (group 1) and MN3-MN4 (group 2): a third each, not a half for the MN1 || MN2 pair
    auto fall = cost_of({"branches", "BRANCHES"}, make_event("A", true, "Y", false));
    EXPECT_DOUBLE_EQ(fall.cost, -1.0 / 3);
    EXPECT_EQ(fall.rule, "series+fingers");
    EXPECT_EQ(fall.stages.at(0).devices, std::vector<std::string>({"MN1", "MN2", "MN3", "MN4"}));
}

TEST(CostRules, DeviceOnNoPathIsDropped)
{
    auto rise = cost_of({"spur", "SPUR"}, make_event("A", false, "Y", true));
    EXPECT_DOUBLE_EQ(rise.cost, -1);
    EXPECT_EQ(rise.rule, "single");
    EXPECT_EQ(rise.stages.at(0).devices, std::vector<std::string>({"MP"}));
}

TEST(CostRules, RuleLabels)
{
    EXPECT_EQ(cost_of(nand2, make_event("A1", false, "ZN", true, {{"A2", true}})).rule, "single");
    EXPECT_EQ(cost_of(nand2, make_event("A1", true, "ZN", false, {{"A2", true}})).rule, "series");
    EXPECT_EQ(cost_of(and2, make_event("A1", false, "Z", false, {{"A2", true}})).rule, "single+stages");

    auto rise = cost_of(and2, make_event("A1", true, "Z", true, {{"A2", true}}));
    EXPECT_EQ(rise.rule, "single+series+stages");
    ASSERT_EQ(rise.stages.size(), 2u);
    EXPECT_EQ(rise.stages[0].rule, "series");
    EXPECT_EQ(rise.stages[1].rule, "single");
}

TEST(CostRules, DeviceWithoutGroup)
{
    auto groups = read_cell_groups("nand2");
    groups.erase("MN2");
    auto message = error_of([&] {
        rule_cost(read_cell("nand2", "NAND2"), slide_rails(), groups, make_event("A1", false, "ZN", true, {{"A2", true}}));
    });
    EXPECT_NE(message.find("MN2"), std::string::npos) << message;

    groups["MN2"] = 3;
    message = error_of([&] {
        rule_cost(read_cell("nand2", "NAND2"), slide_rails(), groups, make_event("A1", false, "ZN", true, {{"A2", true}}));
    });
    EXPECT_NE(message.find("neither 1 nor 2"), std::string::npos) << message;
}

TEST(CostRules, UnknownModel)
{
    CostRails rails = slide_rails();
    rails.polarity.erase("nmos");
    auto message = error_of([&] {
        rule_cost(read_cell("nand2", "NAND2"), rails, read_cell_groups("nand2"), make_event("A1", false, "ZN", true, {{"A2", true}}));
    });
    EXPECT_NE(message.find("nmos"), std::string::npos) << message;
}

TEST(CostRules, BridgeIsNotSeriesParallel)
{
    auto message = error_for({"bridge", "BRIDGE"}, make_event("A", true, "Y", false));
    EXPECT_NE(message.find("not series-parallel"), std::string::npos) << message;

    // the pull-up is a single device, so the rise still reduces
    EXPECT_DOUBLE_EQ(cost_of({"bridge", "BRIDGE"}, make_event("A", false, "Y", true)).cost, -1);
}

TEST(CostRules, FloatingAndFightingOutput)
{
    auto floating = error_for({"open", "OPEN"}, make_event("A", true, "Y", false, {{"EN", false}}));
    EXPECT_NE(floating.find("Y floats"), std::string::npos) << floating;

    auto fighting = error_for({"open", "OPEN"}, make_event("A", true, "Y", false, {{"EN", true}}));
    EXPECT_NE(fighting.find("driven both high and low"), std::string::npos) << fighting;
}

TEST(CostRules, EventThatMovesNoOutput)
{
    auto message = error_for(nand2, make_event("A1", true, "ZN", false, {{"A2", false}}));
    EXPECT_NE(message.find("moves no output"), std::string::npos) << message;
}

TEST(CostRules, EventWithTheWrongEdge)
{
    auto message = error_for(nand2, make_event("A1", true, "ZN", true, {{"A2", true}}));
    EXPECT_NE(message.find("gives ZN a fall"), std::string::npos) << message;
}

TEST(CostRules, EventOutputThatNoStageDrives)
{
    auto message = error_for(nand2, make_event("A1", true, "Q", false, {{"A2", true}}));
    EXPECT_NE(message.find("no stage drives Q"), std::string::npos) << message;
}

TEST(CostRules, InputWithoutLevel)
{
    auto message = error_for(nand2, make_event("A1", true, "ZN", false));
    EXPECT_NE(message.find("A2 has no level"), std::string::npos) << message;
}

TEST(CostRules, StageWithoutOneOutput)
{
    auto several = error_for({"pass", "PASS"}, make_event("A", true, "Y", false, {{"EN", true}}));
    EXPECT_NE(several.find("several outputs"), std::string::npos) << several;

    auto none = error_for({"dead", "DEAD"}, make_event("A", true, "Y", false));
    EXPECT_NE(none.find("drives no port and no gate"), std::string::npos) << none;
}
