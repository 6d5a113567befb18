#pragma once

#include "checks.hpp"

#include <string>
#include <vector>

namespace ecmis {

// the words a playback table is matched by: the two inputs in sorted order, the output, its edge and the
// side state, so that A1,B1-Y/fall@A2=1 and B1,A1-Y/fall@A2=1 match; a name that is not a pair table's is an Error
std::string unordered_table_key(const std::string& name);

// one table whose value rows all passed in the first playback, judged in the second
struct ValueVerdict {
    std::string before;            // the table's name in the first playback
    std::string after;             // the matching name in the second, empty when none matched
    size_t rows = 0;               // the second playback's value rows of the table
    bool miss = false;             // a value row of the second misses 5% or 2 ps
    CheckRow worst;                // the second's value row furthest past its allowance
};

struct ValueRows {
    std::vector<ValueVerdict> tables;
    std::vector<std::string> skipped;  // the tables of before that missed there, with their worst row
    std::vector<std::string> faults;   // no table to judge, a table without a match, rows lost on the way
};

// the tables of before whose value rows all pass, each judged on the value rows of its match in after;
// playbacks of another kit, cell or corner, no such table in before, a table of before matched by none
// or by several tables of after, and a match that holds another count of value rows for a quantity
// table and split are faults
ValueRows judge_value_rows(const CheckResult& before, const CheckResult& after);

// "value rows passed before and miss now: TABLE as NAME, worst ..." for a miss, one line for a pass
std::string value_verdict_line(const ValueVerdict& verdict);

// ecmis value-rows BEFORE AFTER: two playback files of one cell; exit 1 on a value miss or a fault
int command_value_rows(const std::vector<std::string>& args);

}
