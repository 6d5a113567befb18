#include "characterise.hpp"
#include "fingers.hpp"
#include "groups.hpp"
#include "helpers.hpp"
#include "jobs.hpp"
#include "kit.hpp"

#include <gtest/gtest.h>

using namespace ecmis;
using ecmis::testing::error_of;

namespace {

// two fingers of A's pull-down with drain and source swapped and other diffusion areas, one of another width,
// and two fingers of B that sit in two stacks and so are two devices
const char* stack_text = R"(.subckt nokit_fingers A B Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.42 l=0.15
X4 Y B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 Y B n2 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 n1 B Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
.ends
)";

Subcircuit stack()
{
    return parse_subcircuit(stack_text, "nokit_fingers", {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"});
}

std::vector<DeviceGroup> finger_rows(int x2_group)
{
    return {{"X0", 'n', "A", 1}, {"X1", 'p', "A", 1}, {"X2", 'n', "A", x2_group}, {"X3", 'n', "A", 1},
            {"X4", 'n', "B", 2}, {"X5", 'n', "B", 2}, {"X6", 'n', "B", 2}};
}

}

TEST(Fingers, ParallelFingersOfOneGateShareTheFirst)
{
    auto owners = finger_owners(stack());
    EXPECT_EQ(owners.at("X2"), "X0");
    EXPECT_EQ(owners.at("X6"), "X4");
    for (const char* own : {"X0", "X1", "X3", "X4", "X5"})
        EXPECT_EQ(owners.at(own), own);
    EXPECT_EQ(owner_names(stack()), (std::vector<std::string>{"X0", "X1", "X3", "X4", "X5"}));
}

TEST(Fingers, MergedRowsKeepTheOwnersInNetlistOrder)
{
    auto devices = merged_devices(finger_rows(1), stack());
    std::vector<std::string> names;
    for (const auto& device : devices)
        names.push_back(device.device);
    EXPECT_EQ(names, (std::vector<std::string>{"X0", "X1", "X3", "X4", "X5"}));
    EXPECT_EQ(devices[3].group, 2);
}

TEST(Fingers, FingerInAnotherGroupOrWithoutRowFails)
{
    EXPECT_NE(error_of([] { merged_devices(finger_rows(2), stack()); }).find("X2 is a finger of X0"), std::string::npos);
    auto rows = finger_rows(1);
    rows.erase(rows.begin() + 2);
    EXPECT_NE(error_of([&] { merged_devices(rows, stack()); }).find("X2"), std::string::npos);
    rows = finger_rows(1);
    rows.push_back({"X9", 'n', "A", 1});
    EXPECT_NE(error_of([&] { merged_devices(rows, stack()); }).find("X9"), std::string::npos);
}

TEST(Fingers, OwnersOfAStageListEachDeviceOnce)
{
    auto owners = finger_owners(stack());
    EXPECT_EQ(owners_of({"X2", "X4", "X0", "X6"}, owners), (std::vector<std::string>{"X0", "X4"}));
    EXPECT_EQ(owners_of({"X6", "X2"}, owners), (std::vector<std::string>{"X4", "X0"}));
    EXPECT_NE(error_of([&] { owners_of({"X0", "X9"}, owners); }).find("X9"), std::string::npos);
}

TEST(Fingers, SessionNetlistGivesFingersTheirDevicesLength)
{
    std::string text = session_netlist(load_kit("sky130"), stack());
    auto line_of = [&](const std::string& name) {
        size_t at = text.find("\n" + name + " ");
        return at == std::string::npos ? std::string() : text.substr(at, text.find('\n', at + 1) - at);
    };
    EXPECT_NE(line_of("X2").find("dl={dl_X0}"), std::string::npos) << text;
    EXPECT_NE(line_of("X6").find("dl={dl_X4}"), std::string::npos) << text;
    EXPECT_NE(line_of("X3").find("dl={dl_X3}"), std::string::npos) << text;
    EXPECT_NE(line_of("X5").find("dl={dl_X5}"), std::string::npos) << text;
}

TEST(Fingers, ParameterOrderAndSpellingDoNotSplitADevice)
{
    const char* text = R"(.subckt nokit_order A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 L=150000u W=650000u as=0.2
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 mult=2
.ends
)";
    auto owners = finger_owners(parse_subcircuit(text, "nokit_order", {"sky130_fd_pr__nfet_01v8"}));
    EXPECT_EQ(owners.at("X1"), "X0");
    EXPECT_EQ(owners.at("X2"), "X2");
}

// a build folder with the stack written as a kit cell of the same ports, and its groups file
TEST(Fingers, CellJobAndSessionCarryOneRowAndOneReadBackADevice)
{
    fs::path build = ecmis::testing::scratch_folder("fingers", "job");
    std::string text = stack_text;
    text.replace(text.find("nokit_fingers"), 13, "sky130_fd_sc_hd__nor2_8");
    write_text(build / "extracted/sky130_fd_sc_hd__nor2_8.spice", text);
    Groups groups;
    groups.cell = "sky130_fd_sc_hd__nor2_8";
    for (const auto& row : finger_rows(1))
        groups.rows.push_back({row.device, row.type, row.gate, 0.1, 0, row.group - 1, row.group});
    write_groups(groups, build / "groups/sky130/nor2_8.groups");

    CellJob job = cell_job("sky130", "nor2_8", "tt_025C", build);
    std::vector<std::string> names;
    for (const auto& device : job.devices)
        names.push_back(device.device);
    EXPECT_EQ(names, (std::vector<std::string>{"X0", "X1", "X3", "X4", "X5"}));
    SessionSetup setup = cell_session(job);
    EXPECT_EQ(setup.readbacks, (std::vector<std::string>{"dl_X0", "dl_X1", "dl_X3", "dl_X4", "dl_X5"}));
    EXPECT_EQ(setup.shared.find("dl_X2"), std::string::npos);
    EXPECT_EQ(setup.shared.find("dl_X6"), std::string::npos);
    fs::remove_all(build);
}
