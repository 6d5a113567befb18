#include "device_models.hpp"
#include "netlist.hpp"

#include "helpers.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <regex>
#include <unistd.h>

using namespace ecmis;

namespace {

const std::string small_library =
    "* two binned cards\n"
    ".subckt  kit_nfet  d g s b  mult=1\n"
    "+ \n"
    ".param  l = 1 w = 1\n"
    "Mkit_nfet  d g s b short_model l = {l} w = {w}\n"
    "* + deltox = 0\n"
    ".model short_model.1 nmos\n"
    "+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7\n"
    "+ dwg = 0 dwb = 0 xl = 0\n"
    "+ xlref = 0 xw = 0\n"
    "\n"
    ".model short_model.2 nmos\n"
    "+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7\n"
    "+ xl = 0 xw = 0\n"
    ".ends kit_nfet\n"
    ".subckt kit_nfet_lvt d g s b\n"
    "Mkit_nfet_lvt d g s b lvt_model l = {l} w = {w}\n"
    ".model lvt_model nmos level = 54 xl = 0\n"
    ".ends kit_nfet_lvt\n";

fs::path scratch(const std::string& name)
{
    return ecmis::testing::scratch_folder("device_models", name);
}

using ecmis::testing::error_of;

int count(const std::string& text, const std::string& part)
{
    int found = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

}

TEST(DeviceModels, CopiesOneSubcircuitWithOffset)
{
    auto text = copy_device(small_library, "kit_nfet", "ecmis_nfet");
    EXPECT_TRUE(starts_with(text, ".subckt  ecmis_nfet  d g s b  mult=1 dl=0\n"));
    EXPECT_NE(text.find("Mkit_nfet  d g s b ecmis_nfet__short_model l = {l} w = {w}"), std::string::npos);
    EXPECT_NE(text.find(".model ecmis_nfet__short_model.1 nmos"), std::string::npos);
    EXPECT_NE(text.find(".model ecmis_nfet__short_model.2 nmos"), std::string::npos);
    EXPECT_EQ(count(text, "xl = {dl}"), 2);
    EXPECT_NE(text.find("+ xlref = 0 xw = 0"), std::string::npos);
    EXPECT_NE(text.find("* + deltox = 0"), std::string::npos);
    EXPECT_TRUE(text.size() > 16 && text.substr(text.size() - 17) == ".ends ecmis_nfet\n");
    EXPECT_EQ(text.find("lvt"), std::string::npos);

    auto single = copy_device(small_library, "kit_nfet_lvt", "ecmis_lvt");
    EXPECT_NE(single.find("ecmis_lvt__lvt_model l = {l}"), std::string::npos);
    EXPECT_NE(single.find(".model ecmis_lvt__lvt_model nmos level = 54 xl = {dl}"), std::string::npos);
}

TEST(DeviceModels, GarbledSubcircuitsFail)
{
    EXPECT_NE(error_of([] { copy_device(small_library, "nokit_nfet", "ecmis_nfet"); }).find("no subcircuit nokit_nfet"),
              std::string::npos);

    auto no_offset = replace_all(small_library, "+ xl = 0 xw = 0\n", "+ xw = 0\n");
    EXPECT_NE(error_of([&] { copy_device(no_offset, "kit_nfet", "ecmis_nfet"); }).find("short_model.2 of kit_nfet has no xl = 0"),
              std::string::npos);

    auto nonzero = replace_all(small_library, "+ xl = 0 xw = 0\n", "+ xl = 2e-9 xw = 0\n");
    EXPECT_NE(error_of([&] { copy_device(nonzero, "kit_nfet", "ecmis_nfet"); }).find("xl = 2e-9"), std::string::npos);

    auto no_cards = ".subckt kit_nfet d g s b\nM1 d g s b other_model l = 1\n.ends\n";
    EXPECT_NE(error_of([&] { copy_device(no_cards, "kit_nfet", "ecmis_nfet"); }).find("no model card"), std::string::npos);

    auto unused = replace_all(small_library, "b short_model l", "b other_model l");
    EXPECT_NE(error_of([&] { copy_device(unused, "kit_nfet", "ecmis_nfet"); }).find("uses its model cards"), std::string::npos);

    auto unended = small_library.substr(0, small_library.find(".ends kit_nfet\n"));
    EXPECT_NE(error_of([&] { copy_device(unended, "kit_nfet", "ecmis_nfet"); }).find("no .ends"), std::string::npos);

    auto has_dl = replace_all(small_library, "mult=1\n", "mult=1 dl=0\n");
    EXPECT_NE(error_of([&] { copy_device(has_dl, "kit_nfet", "ecmis_nfet"); }).find("already has a parameter dl"),
              std::string::npos);
}

TEST(DeviceModels, WritesKitCopies)
{
    auto kit = load_kit("sky130");
    auto folder = scratch("kit");
    auto file = write_device_copies(kit, folder);
    EXPECT_EQ(file, folder / "ecmis_fets.spice");
    auto text = read_text(file);
    EXPECT_NE(text.find(".subckt  ecmis_nfet_01v8  d g s b  mult=1 dl=0\n"), std::string::npos);
    EXPECT_NE(text.find(".subckt  ecmis_pfet_01v8_hvt  d g s b  mult=1 dl=0\n"), std::string::npos);
    EXPECT_NE(text.find("ecmis_nfet_01v8__nshort_model l = {l}"), std::string::npos);
    EXPECT_NE(text.find("ecmis_pfet_01v8_hvt__phighvt_model l = {l}"), std::string::npos);
    int cards = count(text, "\n.model ");
    std::cout << "model cards copied: " << cards << ", xl offsets: " << count(text, "xl = {dl}") << "\n";
    EXPECT_GT(cards, 2);
    EXPECT_EQ(count(text, "xl = {dl}"), cards);
    EXPECT_EQ(count(text, "\n.model ecmis_"), cards);
    EXPECT_EQ(count(text, "xl = 0"), 0);
    EXPECT_EQ(count(text, ".subckt"), 2);

    auto stamp = fs::last_write_time(file);
    write_device_copies(kit, folder);
    EXPECT_EQ(fs::last_write_time(file), stamp);
    EXPECT_EQ(command_devices({"sky130", folder.string()}), 0);
    if (!HasFailure())
        fs::remove_all(folder);
}

TEST(DeviceModels, MissingDeviceFileOrSubcircuitFails)
{
    auto kit = load_kit("sky130");
    auto folder = scratch("missing");

    kit.device_file = (folder / "nokit_models_fet.spice").string();
    EXPECT_NE(error_of([&] { write_device_copies(kit, folder); }).find("nokit_models_fet.spice"), std::string::npos);

    kit.device_file = (folder / "other_fets.spice").string();
    write_text(kit.device_file, small_library);
    auto message = error_of([&] { write_device_copies(kit, folder); });
    EXPECT_NE(message.find("no subcircuit sky130_fd_pr__"), std::string::npos) << message;
    EXPECT_NE(message.find("other_fets.spice"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(folder / "ecmis_fets.spice"));

    kit.device_file.clear();
    EXPECT_NE(error_of([&] { write_device_copies(kit, folder); }).find("no device_file"), std::string::npos);

    EXPECT_NE(error_of([&] { write_device_copies(load_kit("sg13g2"), folder); }).find("length_mode l"), std::string::npos);

    EXPECT_EQ(command_devices({"sky130"}), 2);
    EXPECT_EQ(command_devices({"nokit", folder.string()}), 1);
    fs::remove_all(folder);
}

// One session times the kit cell, the kit cell drawn longer and the copy cell at each offset.
// At -9 nm no longer kit device exists (l = 0.141 um has no bin), so the copy is only checked to be faster.
TEST(DeviceModels, CopyMatchesLongerKitDevice)
{
    auto kit = load_kit("sky130");
    auto folder = scratch("nand3_2");
    auto copies = write_device_copies(kit, folder);

    std::vector<std::string> models;
    for (const auto& [model, device] : kit.devices)
        models.push_back(model);
    auto cell = read_subcircuit(expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                                "sky130_fd_sc_hd__nand3_2", models);
    auto long_cell = cell, copy_cell = cell;
    long_cell.name += "_long";
    copy_cell.name += "_copy";
    for (auto& device : long_cell.transistors)
        device.set_param("l", "{lk}");
    for (auto& device : copy_cell.transistors) {
        device.model = kit.devices.at(device.model).copy;
        device.set_param("dl", "{dl}");
    }

    const std::vector<int> offsets_nm = {0, 6, 12, 18, -9};
    const std::vector<std::string> names = {"readback", "kit_fall", "long_fall", "copy_fall", "kit_rise", "long_rise", "copy_rise"};
    std::string control;
    for (int offset : offsets_nm) {
        double drawn = offset < 0 ? 0.15 : 0.15 + offset * 1e-3;
        control += "alterparam dl = " + std::to_string(offset) + "e-9\n";
        control += "alterparam lk = " + format_number(drawn, 6) + "\n";
        control += "reset\n";
        control += "echo @@ case " + std::to_string(offset) + "\n";
        control += "tran 1p 2n\n";
        control += "meas tran readback find v(readback) at=1n\n";
        for (std::string kind : {"kit", "long", "copy"}) {
            std::string output = "y" + kind;
            control += "meas tran " + kind + "_fall trig v(a) val=0.9 rise=1 targ v(" + output + ") val=0.9 fall=1\n";
            control += "meas tran " + kind + "_rise trig v(a) val=0.9 fall=1 targ v(" + output + ") val=0.9 rise=1\n";
        }
        control += "echo @@ end " + std::to_string(offset) + "\n";
        control += "destroy all\n";
    }

    auto deck = read_text(project_root() / "tests/cases/device_models/nand3_2_stage.sp");
    deck = replace_all(deck, "{models}", expand(replace_all(kit.models, "{process}", "tt")));
    deck = replace_all(deck, "{copies}", copies.string());
    deck = replace_all(deck, "{cells}", write_subcircuit(cell) + write_subcircuit(long_cell) + write_subcircuit(copy_cell));
    deck = replace_all(deck, "{kit_cell}", cell.name);
    deck = replace_all(deck, "{long_cell}", long_cell.name);
    deck = replace_all(deck, "{copy_cell}", copy_cell.name);
    deck = replace_all(deck, "{control}", control);
    write_text(folder / "deck.sp", deck);
    std::string spiceinit;
    for (const auto& line : kit.spiceinit)
        spiceinit += line + "\n";
    write_text(folder / ".spiceinit", spiceinit);

    auto outcome = run_command({"ngspice", "-b", "deck.sp"}, folder);
    ASSERT_EQ(outcome.status, 0) << outcome.err;
    ASSERT_EQ(trim(outcome.err), "") << "ngspice wrote to stderr";

    // one block a case; each measurement exactly once
    std::map<int, std::map<std::string, std::string>> printed;
    static const std::regex measured(R"(^(\w+)\s*=\s*(\S+))");
    int current = 0;
    bool inside = false;
    for (const auto& line : split_lines(outcome.out)) {
        if (starts_with(line, "@@ case ")) {
            current = std::stoi(line.substr(8));
            inside = true;
            EXPECT_EQ(printed.count(current), 0u) << "case " << current << " printed twice";
            printed[current];
        } else if (starts_with(line, "@@ end ")) {
            inside = false;
        } else if (std::smatch match; inside && std::regex_search(line, match, measured)) {
            auto& block = printed[current];
            EXPECT_EQ(block.count(match[1]), 0u) << match[1] << " twice in case " << current;
            block[match[1]] = match[2];
        }
    }

    std::cout << std::setw(8) << "dl (nm)" << std::setw(6) << "edge" << std::setw(14) << "kit (ps)" << std::setw(14)
              << "longer (ps)" << std::setw(14) << "copy (ps)" << std::setw(12) << "copy/longer" << "\n";
    for (int offset : offsets_nm) {
        ASSERT_EQ(printed.count(offset), 1u) << "no block for " << offset << " nm";
        auto& block = printed[offset];
        for (const auto& name : names)
            ASSERT_EQ(block.count(name), 1u) << name << " missing at " << offset << " nm";
        EXPECT_NEAR(std::stod(block["readback"]), offset * 1e-9, 1e-15) << "offset not in force at " << offset << " nm";

        for (std::string edge : {"rise", "fall"}) {
            double kit_delay = std::stod(block["kit_" + edge]);
            double long_delay = std::stod(block["long_" + edge]);
            double copy_delay = std::stod(block["copy_" + edge]);
            double error = copy_delay / long_delay - 1;
            std::cout << std::setw(8) << offset << std::setw(6) << edge << std::fixed << std::setprecision(4) << std::setw(14)
                      << kit_delay * 1e12 << std::setw(14);
            if (offset < 0)
                std::cout << "-" << std::setw(14) << copy_delay * 1e12 << std::setw(12) << "-";
            else
                std::cout << long_delay * 1e12 << std::setw(14) << copy_delay * 1e12 << std::setw(11) << std::showpos
                          << error * 100 << "%" << std::noshowpos;
            std::cout << "\n" << std::defaultfloat;
            if (offset == 0) {
                EXPECT_EQ(block["copy_" + edge], block["kit_" + edge]) << edge;
            } else if (offset > 0) {
                EXPECT_GT(long_delay, kit_delay) << edge << " at " << offset << " nm";
                EXPECT_LE(std::abs(error), 0.005) << edge << " at " << offset << " nm";
            } else {
                EXPECT_LT(copy_delay, kit_delay) << edge << " at " << offset << " nm";
            }
        }
    }
    if (!HasFailure())
        fs::remove_all(folder);
}
