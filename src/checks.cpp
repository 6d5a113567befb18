#include "checks.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <set>

namespace ecmis {

using json = nlohmann::json;

namespace {

double finite(const json& row, const char* key, const fs::path& file)
{
    if (!row.contains(key) || !row.at(key).is_number())
        throw Error(file.string() + ": a row has no number " + key);
    double value = row.at(key).get<double>();
    if (!std::isfinite(value))
        throw Error(file.string() + ": a row's " + key + " is not finite");
    return value;
}

std::string text(const json& row, const char* key, const fs::path& file)
{
    if (!row.contains(key) || !row.at(key).is_string())
        throw Error(file.string() + ": a row or the header has no text " + key);
    return row.at(key).get<std::string>();
}

CheckRow read_row(const json& row, const fs::path& file)
{
    CheckRow found;
    found.arc = text(row, "arc", file);
    found.table = text(row, "table", file);
    found.kind = text(row, "kind", file);
    found.item = text(row, "item", file);
    found.slew = finite(row, "slew_ps", file);
    found.load = finite(row, "load_ff", file);
    found.measured = finite(row, "measured", file);
    found.model = finite(row, "model", file);
    found.allowed = finite(row, "allowed", file);
    if (!row.contains("pass") || !row.at("pass").is_boolean())
        throw Error(file.string() + ": a row has no verdict");
    found.pass = row.at("pass").get<bool>();
    if (row.contains("extra"))
        for (const auto& [key, value] : row.at("extra").items())
            found.extra[key] = finite(row.at("extra"), key.c_str(), file);
    return found;
}

// only the direction check can leave a cell out, and its file must say whether it did
bool applies(const json& data, const std::string& check, const fs::path& file)
{
    if (check != "direction")
        return true;
    if (!data.contains("applies") || !data.at("applies").is_boolean())
        throw Error(file.string() + ": the direction check does not say whether it applies");
    return data.at("applies").get<bool>();
}

}

std::vector<std::string> CheckResult::missed_arcs() const
{
    std::set<std::string> missed;
    for (const auto& row : rows)
        if (!row.pass)
            missed.insert(row.arc);
    return {missed.begin(), missed.end()};
}

double error_pct(const CheckRow& row)
{
    if (row.measured == 0)
        return row.model == 0 ? 0 : INFINITY;
    return std::fabs(row.model - row.measured) / std::fabs(row.measured) * 100;
}

fs::path check_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell,
                    const std::string& check)
{
    return build / "checks" / kit / corner / cell / (check + ".json");
}

void write_check(const CheckResult& result, const fs::path& file)
{
    json rows = json::array();
    for (const auto& row : result.rows)
        rows.push_back({{"arc", row.arc}, {"table", row.table}, {"kind", row.kind}, {"item", row.item}, {"slew_ps", row.slew},
                        {"load_ff", row.load}, {"measured", row.measured}, {"model", row.model}, {"allowed", row.allowed},
                        {"pass", row.pass}, {"extra", row.extra}});
    json data = {{"generator", result.generator}, {"check", result.check}, {"kit", result.kit}, {"cell", result.cell},
                 {"corner", result.corner}, {"rows", rows}, {"notes", result.notes}};
    if (result.check == "direction")
        data["applies"] = result.applies;
    write_text(file, data.dump(1) + "\n");
}

CheckResult read_check(const fs::path& file, const std::string& check)
{
    if (!fs::exists(file))
        throw Error(file.string() + ": no " + check + " check was written");
    json data;
    try {
        data = json::parse(read_text(file));
    } catch (const json::exception& error) {
        throw Error(file.string() + ": garbled JSON (" + error.what() + ")");
    }
    CheckResult result;
    result.check = text(data, "check", file);
    if (result.check != check)
        throw Error(file.string() + ": holds the " + result.check + " check, not " + check);
    result.generator = text(data, "generator", file);
    result.kit = text(data, "kit", file);
    result.cell = text(data, "cell", file);
    result.corner = text(data, "corner", file);
    result.applies = applies(data, check, file);
    if (!data.contains("rows") || !data.at("rows").is_array() || (result.applies && data.at("rows").empty()))
        throw Error(file.string() + ": the check has no rows");
    if (!result.applies && !data.at("rows").empty())
        throw Error(file.string() + ": the direction check does not apply, but it holds " + std::to_string(data.at("rows").size())
                    + " rows");
    for (const auto& row : data.at("rows"))
        result.rows.push_back(read_row(row, file));
    if (data.contains("notes"))
        for (const auto& note : data.at("notes"))
            result.notes.push_back(note.get<std::string>());
    if (!result.applies && result.notes.empty())
        throw Error(file.string() + ": the direction check does not apply and gives no reason");
    return result;
}

}
