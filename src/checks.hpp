#pragma once

#include "util.hpp"

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// one judged comparison; measured and model are in the row's unit (ps for the unseen splits,
// ps/nm for the finite differences and the direction rules)
struct CheckRow {
    std::string arc;           // A1-Y/fall, by output edge
    std::string table;         // cell_rise, cell_fall, rise_transition, fall_transition
    std::string kind;          // unseen: value or change; differences: sensitivity; direction: order, other, sign
    std::string item;          // the split or device the row is about
    double slew = 0;           // ps
    double load = 0;           // fF
    double measured = 0;
    double model = 0;
    double allowed = 0;        // the largest |model - measured| that passes, or the rule's bound
    bool pass = false;
    std::map<std::string, double> extra;
};

struct CheckResult {
    std::string check;         // unseen, differences, direction
    std::string kit, cell, corner;
    std::string generator;
    std::vector<CheckRow> rows;
    std::vector<std::string> notes;
    bool applies = true;       // direction only: false for a cell without a NAND-type input, with no rows and the reason in the notes

    std::vector<std::string> missed_arcs() const;      // arcs with a failing row, sorted, each once
};

// |model - measured| / |measured| in percent
double error_pct(const CheckRow& row);

// build/checks/KIT/CORNER/CELL/CHECK.json, CELL in short
fs::path check_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell,
                    const std::string& check);

void write_check(const CheckResult& result, const fs::path& file);

// a missing or garbled file, another check than expected, a row without a field, a number that is
// not finite, or no rows at all is an Error naming the file; a direction file must say whether it
// applies, and one that does not apply must hold no rows and give its reason in the notes
CheckResult read_check(const fs::path& file, const std::string& check);

}
