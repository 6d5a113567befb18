#pragma once

#include "checks.hpp"
#include "fits.hpp"
#include "kit.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ecmis {

// a check's arc name, A1-Y/fall by output edge
struct ArcName {
    std::string input, output;
    bool output_rise = false;
};

// anything but INPUT-OUTPUT/rise or INPUT-OUTPUT/fall is an Error
ArcName parse_arc(const std::string& arc);

// a missed arc with its failing row farthest past its allowance, |model - measured| / allowed
struct ArcMiss {
    std::string arc;
    CheckRow worst;
};

// each missed arc once, in arc order; of two rows equally far past their allowance the first stands
std::vector<ArcMiss> arc_misses(const CheckResult& result);

// how many times its allowance a row is off; a relative error alone would rank a tiny simulated change first
double excess(const CheckRow& row);

// a pending row's key and the reason written after it
struct PendingRow {
    std::string key, reason;
};

// the rows of a pending list, without blank and comment lines
std::vector<PendingRow> pending_rows(const std::string& text);

// unseen, differences, direction
const std::vector<std::string>& gate_checks();

// the checks whose misses leave an arc out of the published sensitivities: unseen, differences
const std::vector<std::string>& accuracy_checks();

// ecmis:CHECK:KIT/CORNER/FULLCELL/ARC
std::string pending_key(const std::string& check, const std::string& kit, const std::string& corner, const std::string& cell,
                        const std::string& arc);

struct GatedCell {
    std::string cell;                               // the kit's full name
    std::string short_name;
    std::map<std::string, CheckResult> results;     // by check, the files that read
    std::optional<Fit> fit;                         // absent when the fit did not read
    std::vector<std::string> unread;                // a fault for each file that did not
};

// a missing, garbled or empty file, one about another kit, corner or cell, or a direction file that applies
// where the kit's function gives the cell no NAND-type input or does not apply where it gives one, is recorded as unread
GatedCell read_gated_cell(const fs::path& build, const Kit& kit, const std::string& corner, const CellSpec& cell);

// an arc left out of the published sensitivities, with the worst row of each accuracy check it missed
struct LeftOut {
    std::string arc;
    std::map<std::string, CheckRow> worst;          // by check
};

// arcs that missed an accuracy check, in arc order; an accuracy check without a result is an Error
std::vector<LeftOut> left_out_arcs(const std::map<std::string, CheckResult>& results);

// the fit in the format of fit_json without its left-out arcs, and a left_out list naming them
std::string published_json(const Fit& fit, const std::map<std::string, CheckResult>& results);

// a published text that does not parse, holds an arc that missed, lacks an arc that passed,
// or leaves out an arc that the fit does not hold
std::vector<std::string> published_faults(const Fit& fit, const std::map<std::string, CheckResult>& results, const std::string& text);

// build/sensitivities/KIT/CORNER/CELL.json, CELL in short
fs::path sensitivity_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

struct GateInputs {
    std::string kit, corner;                        // kit name and base corner
    std::vector<GatedCell> cells;
    std::string pending;                            // the pending list's text
};

std::vector<std::string> gate_faults(const GateInputs& inputs);

// the words of a gate command: KIT CORNER --cells a,b [--build DIR] [--pending FILE]; anything else is the usage as an Error
struct GateWords {
    std::string kit, corner, cells;
    fs::path build = "build", pending = "signoff/pending";
};
GateWords gate_words(const std::vector<std::string>& args, const std::string& usage);

// ecmis gate KIT CORNER --cells a,b [--build DIR] [--pending FILE]
int command_gate(const std::vector<std::string>& args);

}
