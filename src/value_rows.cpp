#include "value_rows.hpp"
#include "gate.hpp"
#include "pair_gate.hpp"
#include "unseen.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>

namespace ecmis {

namespace {

// judged against the specification's bound, whatever allowance the file carries
double value_excess(const CheckRow& row)
{
    CheckRow judged = row;
    judged.allowed = allowed_value(row.measured);
    return excess(judged);
}

std::map<std::string, std::vector<const CheckRow*>> value_rows_by_table(const CheckResult& result)
{
    std::map<std::string, std::vector<const CheckRow*>> tables;
    for (const auto& row : result.rows)
        if (row.kind == "value")
            tables[row.arc].push_back(&row);
    return tables;
}

std::string row_text(const CheckRow& row)
{
    return "worst " + format_number(error_pct(row), 3) + "% (value " + row.item + " " + row.table + " at skew " + format_number(row.slew, 4)
           + " ps, load " + format_number(row.load, 4) + " fF: model " + format_number(row.model, 4) + ", measured "
           + format_number(row.measured, 4) + ", allowed " + format_number(allowed_value(row.measured), 4) + ")";
}

// value rows by quantity table and split, the split read from the item "g1l_04 from A1"
std::map<std::string, size_t> row_counts(const std::vector<const CheckRow*>& rows)
{
    std::map<std::string, size_t> counts;
    for (const auto* row : rows)
        ++counts[row->table + " at " + row->item.substr(0, row->item.find(" from "))];
    return counts;
}

// a match must hold as many value rows of every quantity table and split as the table it is judged for
std::vector<std::string> lost_rows(const std::string& name, const std::vector<const CheckRow*>& before,
                                   const std::vector<const CheckRow*>& after)
{
    std::vector<std::string> faults;
    auto held = row_counts(after);
    for (const auto& [key, count] : row_counts(before))
        if (held[key] != count)
            faults.push_back("table " + name + ": the second playback holds " + std::to_string(held[key]) + " value rows of " + key
                             + " where the first holds " + std::to_string(count));
    return faults;
}

const CheckRow& worst_row(const std::vector<const CheckRow*>& rows)
{
    const CheckRow* worst = rows.front();
    for (const auto* row : rows)
        if (value_excess(*row) > value_excess(*worst))
            worst = row;
    return *worst;
}

void check_same_subject(const CheckResult& before, const CheckResult& after)
{
    if (before.check != "playback" || after.check != "playback")
        throw Error("the value rows are judged on two playbacks, not " + before.check + " and " + after.check);
    if (before.kit != after.kit || before.cell != after.cell || before.corner != after.corner)
        throw Error("the playbacks are of " + before.kit + " " + before.corner + " " + before.cell + " and " + after.kit + " "
                    + after.corner + " " + after.cell);
}

}

std::string unordered_table_key(const std::string& name)
{
    check_pair_name(name);
    size_t comma = name.find(','), dash = name.find('-');
    std::string first = name.substr(0, comma), second = name.substr(comma + 1, dash - comma - 1);
    if (second < first)
        std::swap(first, second);
    return first + "," + second + name.substr(dash);
}

ValueRows judge_value_rows(const CheckResult& before, const CheckResult& after)
{
    check_same_subject(before, after);
    ValueRows judged;
    std::map<std::string, std::vector<std::string>> after_names;
    auto after_tables = value_rows_by_table(after);
    for (const auto& [name, rows] : after_tables)
        after_names[unordered_table_key(name)].push_back(name);
    for (const auto& [name, rows] : value_rows_by_table(before)) {
        size_t missed = std::count_if(rows.begin(), rows.end(), [](const CheckRow* row) { return value_excess(*row) > 1; });
        if (missed) {
            judged.skipped.push_back(name + ", " + std::to_string(missed) + " of " + std::to_string(rows.size())
                                     + " value rows miss in the first playback, " + row_text(worst_row(rows)));
            continue;
        }
        const auto& matches = after_names[unordered_table_key(name)];
        if (matches.size() != 1) {
            judged.faults.push_back("table " + name + " is matched by " + std::to_string(matches.size()) + " tables of the second playback");
            continue;
        }
        const auto& matched = after_tables.at(matches.front());
        for (const auto& fault : lost_rows(name, rows, matched))
            judged.faults.push_back(fault);
        const CheckRow& worst = worst_row(matched);
        judged.tables.push_back({name, matches.front(), matched.size(), value_excess(worst) > 1, worst});
    }
    if (judged.tables.empty() && judged.faults.empty())
        judged.faults.push_back("no table of the first playback passes on every value row, so there is nothing to judge");
    return judged;
}

std::string value_verdict_line(const ValueVerdict& verdict)
{
    std::string as = verdict.after == verdict.before ? "" : " as " + verdict.after;
    if (verdict.miss)
        return "value rows passed before and miss now: " + verdict.before + as + ", " + row_text(verdict.worst) + ", "
               + format_number(value_excess(verdict.worst), 3) + " times its allowance";
    return "value rows pass again: " + verdict.before + as + ", " + std::to_string(verdict.rows) + " rows, "
           + row_text(verdict.worst);
}

int command_value_rows(const std::vector<std::string>& args)
{
    if (args.size() != 2)
        throw Error("usage: ecmis value-rows BEFORE AFTER (two playback files of one cell)");
    auto judged = judge_value_rows(read_check(args[0], "playback"), read_check(args[1], "playback"));
    bool failed = !judged.faults.empty();
    for (const auto& verdict : judged.tables) {
        std::cout << value_verdict_line(verdict) << "\n";
        failed = failed || verdict.miss;
    }
    for (const auto& table : judged.skipped)
        std::cout << "not judged: " << table << "\n";
    for (const auto& fault : judged.faults)
        std::cout << "fault: " << fault << "\n";
    std::cout << judged.tables.size() << " tables judged, " << judged.faults.size() << " faults\n";
    return failed ? 1 : 0;
}

}
