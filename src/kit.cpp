#include "kit.hpp"

#include <toml++/toml.hpp>

namespace ecmis {

namespace {

std::string need_string(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<std::string>();
    if (!value)
        throw Error(where + ": missing string '" + key + "'");
    return *value;
}

double need_number(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<double>();
    if (!value)
        throw Error(where + ": missing number '" + key + "'");
    return *value;
}

template <typename View>
std::vector<std::string> strings(const View& node, const std::string& where)
{
    std::vector<std::string> found;
    if (!node)
        return found;
    const auto* array = node.as_array();
    if (!array)
        throw Error(where + " is not a list");
    for (const auto& item : *array) {
        auto text = item.template value<std::string>();
        if (!text)
            throw Error(where + " holds something other than a string");
        found.push_back(*text);
    }
    return found;
}

void check_path(const std::string& pattern, const std::string& what, const std::string& kit)
{
    std::string path = expand(pattern);
    if (path.find('{') != std::string::npos)
        return;
    if (!fs::exists(path))
        throw Error("kit " + kit + ": " + what + " " + path + " does not exist");
}

}

const CellSpec& Kit::cell(const std::string& cell_name) const
{
    for (const auto& cell : cells)
        if (cell.name == cell_name || cell.short_name == cell_name)
            return cell;
    throw Error("kit " + name + " has no cell " + cell_name);
}

const Corner& Kit::corner(const std::string& corner_name) const
{
    for (const auto& corner : corners)
        if (corner.name == corner_name)
            return corner;
    throw Error("kit " + name + " has no corner " + corner_name);
}

std::string Kit::full_name(const std::string& cell_name) const
{
    return cell(cell_name).name;
}

Kit parse_kit(const fs::path& file, bool check_paths)
{
    if (!fs::exists(file))
        throw Error("kit file " + file.string() + " does not exist");
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error("kit file " + file.string() + ": " + std::string(error.description()));
    }
    std::string where = file.filename().string();
    Kit kit;
    kit.file = file;
    kit.name = need_string(root, "name", where);
    kit.library = need_string(root, "library", where);
    kit.signoff_kit = need_string(root, "signoff_kit", where);
    kit.length_mode = need_string(root, "length_mode", where);
    if (kit.length_mode != "xl" && kit.length_mode != "l")
        throw Error(where + ": length_mode is xl or l");
    kit.drawn_length = need_number(root, "drawn_length", where);
    kit.nominal_vdd = need_number(root, "nominal_vdd", where);
    kit.session_transients = int(need_number(root, "session_transients", where));
    if (kit.session_transients < 1)
        throw Error(where + ": session_transients must be positive");
    kit.models = need_string(root, "models", where);
    kit.model_includes = strings(root["model_includes"], where + " model_includes");
    kit.spiceinit = strings(root["spiceinit"], where + " spiceinit");
    kit.device_file = root["device_file"].value_or(std::string());
    kit.header_lib = need_string(root, "header_lib", where);
    kit.lef = need_string(root, "lef", where);
    kit.netlist = need_string(root, "netlist", where);
    kit.layout = need_string(root, "layout", where);
    kit.layout_format = need_string(root, "layout_format", where);

    const auto* devices = root["devices"].as_table();
    if (!devices || devices->empty())
        throw Error(where + ": no [devices]");
    for (const auto& [model, node] : *devices) {
        const auto* table = node.as_table();
        if (!table)
            throw Error(where + ": devices." + std::string(model.str()) + " is not a table");
        DeviceKind kind;
        kind.model = std::string(model.str());
        kind.copy = (*table)["copy"].value_or(std::string());
        std::string polarity = need_string(*table, "polarity", where + " devices." + kind.model);
        if (polarity != "n" && polarity != "p")
            throw Error(where + ": devices." + kind.model + ".polarity is n or p");
        kind.polarity = polarity[0];
        if (kit.length_mode == "xl" && kind.copy.empty())
            throw Error(where + ": devices." + kind.model + " needs a copy name in xl mode");
        kit.devices[kind.model] = kind;
    }

    const auto* supplies = root["supplies"].as_table();
    if (!supplies || supplies->empty())
        throw Error(where + ": no [supplies]");
    for (const auto& [port, node] : *supplies) {
        auto level = node.value<std::string>();
        if (!level || (*level != "vdd" && *level != "0"))
            throw Error(where + ": supplies." + std::string(port.str()) + " is \"vdd\" or \"0\"");
        kit.supplies[std::string(port.str())] = *level;
    }

    const auto* corners = root["corner"].as_array();
    if (!corners || corners->empty())
        throw Error(where + ": no [[corner]]");
    for (const auto& node : *corners) {
        const auto* table = node.as_table();
        Corner corner;
        corner.name = need_string(*table, "name", where + " corner");
        corner.process = need_string(*table, "process", where + " corner " + corner.name);
        corner.vdd = need_number(*table, "vdd", where + " corner " + corner.name);
        corner.temp = need_number(*table, "temp", where + " corner " + corner.name);
        corner.kit_lib = (*table)["kit_lib"].value_or(std::string());
        kit.corners.push_back(corner);
    }

    const auto* cells = root["cell"].as_array();
    if (!cells || cells->empty())
        throw Error(where + ": no [[cell]]");
    std::string prefix = root["cell_prefix"].value_or(std::string());
    for (const auto& node : *cells) {
        const auto* table = node.as_table();
        CellSpec cell;
        cell.short_name = need_string(*table, "name", where + " cell");
        cell.name = prefix + cell.short_name;
        cell.inputs = strings((*table)["inputs"], where + " cell " + cell.short_name + " inputs");
        cell.mapping = (*table)["mapping"].value_or(false);
        const auto* functions = (*table)["functions"].as_table();
        if (cell.inputs.empty() || !functions || functions->empty())
            throw Error(where + ": cell " + cell.short_name + " needs inputs and functions");
        for (const auto& [output, value] : *functions) {
            auto text = value.value<std::string>();
            if (!text)
                throw Error(where + ": cell " + cell.short_name + " function of " + std::string(output.str()) + " is not a string");
            cell.functions[std::string(output.str())] = *text;
        }
        kit.cells.push_back(cell);
    }

    if (check_paths) {
        std::string models_path = split_words(kit.models).size() > 1 ? split_words(kit.models)[1] : "";
        check_path(models_path, "model library", kit.name);
        for (const auto& include : kit.model_includes)
            check_path(include, "model file", kit.name);
        if (!kit.device_file.empty())
            check_path(kit.device_file, "device file", kit.name);
        check_path(kit.header_lib, "Liberty header", kit.name);
        check_path(kit.lef, "LEF", kit.name);
        if (kit.netlist != "extracted")
            check_path(kit.netlist, "netlist", kit.name);
        for (const auto& corner : kit.corners)
            if (!corner.kit_lib.empty())
                check_path(corner.kit_lib, "Liberty of corner " + corner.name, kit.name);
        for (const auto& cell : kit.cells)
            check_path(replace_all(kit.layout, "{cell}", cell.name), "layout", kit.name);
    }
    return kit;
}

Kit load_kit(const std::string& name, const fs::path& folder)
{
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-')
            throw Error("unknown kit '" + name + "'");
    fs::path file = folder / (name + ".toml");
    if (!fs::exists(file))
        throw Error("unknown kit '" + name + "': there is no " + file.string());
    return parse_kit(file);
}

}
