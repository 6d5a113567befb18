#pragma once

#include "checks.hpp"
#include "kit.hpp"
#include "skew_model.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ecmis {

// playback, pair_differences
const std::vector<std::string>& pair_checks();

// the pending kinds of a pair table: the two checks and skew_axis_ends, the sweep's own leaving out
const std::vector<std::string>& pair_pending_checks();

// FIRST,SECOND-OUTPUT/rise or /fall, with @SIDE when other inputs are held; anything else is an Error
void check_pair_name(const std::string& name);

struct PairGatedCell {
    std::string cell;                               // the kit's full name
    std::string short_name;
    std::map<std::string, CheckResult> results;     // by check, the files that read
    std::optional<SkewModel> model;                 // the candidate, absent when it did not read
    std::vector<std::string> unread;                // a fault for each file that did not
};

// a missing, garbled or empty file, one about another kit, corner or cell, or a check row about a
// table that the candidate model does not hold, is recorded as unread
PairGatedCell read_pair_gated_cell(const fs::path& build, const Kit& kit, const std::string& corner, const CellSpec& cell);

// a table left out of the published model, with the worst row of each check it missed
struct LeftOutTable {
    std::string table;
    std::map<std::string, CheckRow> worst;          // by check
};

// tables that missed playback or the pair finite differences, by name; a check without a result is an Error
std::vector<LeftOutTable> left_out_tables(const std::map<std::string, CheckResult>& results);

// "missed the playback check, worst 8% (...)", the worst row of each check it missed
std::string left_out_reason(const LeftOutTable& out);

// the candidate without the tables that missed, each named in left_out after the tables the sweep left out
SkewModel published_model(const SkewModel& candidate, const std::map<std::string, CheckResult>& results);

// the published model as skew_model_json writes it, its generator naming ecmis pair-gate as well
std::string published_skew_json(const SkewModel& candidate, const std::map<std::string, CheckResult>& results);

// every table of the candidate has rows in both checks, and every row is about a table of the candidate
std::vector<std::string> pair_coverage_faults(const SkewModel& candidate, const std::map<std::string, CheckResult>& results);

// a published model that holds a table that missed or one the candidate does not hold, lacks a table
// that passed, or does not name each left-out table with a reason
std::vector<std::string> published_model_faults(const SkewModel& candidate, const std::map<std::string, CheckResult>& results,
                                                const SkewModel& published);

// the same for a published file, read back with read_skew_model; a file that does not read is a fault
std::vector<std::string> published_file_faults(const SkewModel& candidate, const std::map<std::string, CheckResult>& results,
                                               const fs::path& file);

struct PairGateInputs {
    std::string kit, corner;                        // kit name and base corner
    std::vector<PairGatedCell> cells;
    std::string pending;                            // the pending list's text
};

std::vector<std::string> pair_gate_faults(const PairGateInputs& inputs);

// ecmis pair-gate KIT CORNER --cells a,b [--build DIR] [--pending FILE]
int command_pair_gate(const std::vector<std::string>& args);

}
