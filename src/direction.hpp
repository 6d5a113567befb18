#pragma once

#include "checks.hpp"
#include "fits.hpp"
#include "kit.hpp"
#include "netlist.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace ecmis {

// Y negative unate in X, and X ANDed with its partners inside the inversion
struct NandInput {
    std::string input, output;
    std::vector<std::string> partners;
};

// from the outputs' Liberty functions, in the order of the cell's inputs and then its outputs
std::vector<NandInput> nand_inputs(const std::vector<std::string>& inputs, const std::map<std::string, std::string>& functions);

// devices by gate net and type; a NAND-type input without a pull-up, a pull-down or a partner pull-up is an Error
struct ArcDevices {
    std::vector<std::string> pull_up, pull_down;
    std::map<std::string, std::vector<std::string>> partner_pull_ups;
};
ArcDevices arc_devices(const NandInput& nand, const std::vector<DeviceGroup>& devices);

enum class Side { longer, shorter };

// |Id| in A at |Vds| = VDD, at dL = -6%, 0 and +6% of the kit's drawn length
struct DeviceCurrents {
    std::string device;
    char type = 'n';
    std::array<double, 3> half{};      // |Vgs| = VDD/2
    std::array<double, 3> full{};      // |Vgs| = VDD

    // at half drive, where the arc's input crosses its threshold: +1 when |Id| falls toward the side's longer
    // end (+6% against 0 on the longer side, 0 against -6% on the shorter), -1 when it rises, 0 when it is flat
    int expected_sign(Side side) const;
    int full_drive_sign(Side side) const;      // the same at full drive, for the notes only
    std::string reason(Side side) const;       // why there is no expected sign, empty when there is one
};

constexpr double dc_step = 0.06;       // length steps of the DC run, fraction of the drawn length

struct DcRun {
    Kit kit;
    Corner corner;
    Subcircuit cell;
    std::map<std::string, char> types;     // device -> 'n' or 'p', from the groups
    fs::path device_copies;                // sky130 only
    fs::path run_folder;
};

std::string dc_deck(const DcRun& run);

// ngspice's tagged output of the deck; an error line, a missing, repeated, garbled or non-finite value,
// a read-back off its length, or a device that conducts less at full drive is an Error
std::map<std::string, DeviceCurrents> parse_dc_output(const DcRun& run, const std::vector<std::pair<char, std::string>>& lines,
                                                      int status);

// one ngspice run in run_folder
std::map<std::string, DeviceCurrents> dc_sign_run(const DcRun& run);

constexpr double other_share = 0.10;           // partner pull-up against the driving pull-up
constexpr double sensitivity_floor = 0.02;     // ps/nm

// moves of the rules in percent of the drawn length, each taken on both sides: 1 and the group moves of
// the written offsets
std::vector<double> judged_steps();

// rules at one point and move; slopes in ps/nm, expected sign +1, -1 or 0
CheckRow order_row(double rise_pull_up, double fall_pull_down);
CheckRow other_row(double rise_pull_up, double rise_partner);
CheckRow sign_row(double fitted, int expected);

// every NAND-type input of the fit's cell on its delay tables, on each side and at each judged step; an
// input whose rise or fall arc the fit does not hold is noted and not judged, and a fit that holds both
// arcs of no NAND-type input is an Error
CheckResult direction_check(const Fit& fit, const std::vector<NandInput>& nands, const std::map<std::string, DeviceCurrents>& currents);

// the result of a cell without a NAND-type input: no rows, applies false and the reason as its one note
CheckResult direction_not_applying(const Fit& fit);

// a direction result that does not apply to a cell with a NAND-type input, or applies to a cell without
// one, is an Error naming the file
void check_applies(const CheckResult& direction, const CellSpec& cell, const fs::path& file);

// ecmis direction KIT CELL CORNER [--build DIR]
int command_direction(const std::vector<std::string>& args);

}
