#include "netlist.hpp"

#include <algorithm>
#include <sstream>

namespace ecmis {

std::string Transistor::param(const std::string& key) const
{
    for (const auto& [name, value] : params)
        if (lower(name) == lower(key))
            return value;
    throw Error("device " + name + " has no parameter " + key);
}

void Transistor::set_param(const std::string& key, const std::string& value)
{
    for (auto& [name, old] : params)
        if (lower(name) == lower(key)) {
            old = value;
            return;
        }
    params.emplace_back(key, value);
}

const Transistor& Subcircuit::transistor(const std::string& device) const
{
    for (const auto& found : transistors)
        if (found.name == device)
            return found;
    throw Error("cell " + name + " has no device " + device);
}

Subcircuit parse_subcircuit(const std::string& text, const std::string& name, const std::vector<std::string>& models)
{
    std::vector<std::string> lines;
    for (auto line : split_lines(text)) {
        std::string stripped = trim(line);
        if (stripped.empty() || stripped[0] == '*')
            continue;
        if (stripped[0] == '+' && !lines.empty())
            lines.back() += " " + stripped.substr(1);
        else
            lines.push_back(stripped);
    }
    Subcircuit cell;
    bool inside = false, found = false;
    for (const auto& line : lines) {
        auto words = split_words(line);
        std::string first = lower(words[0]);
        if (!inside) {
            if (first == ".subckt" && words.size() >= 2 && lower(words[1]) == lower(name)) {
                inside = found = true;
                cell.name = words[1];
                for (size_t i = 2; i < words.size() && words[i].find('=') == std::string::npos; ++i)
                    cell.ports.push_back(words[i]);
            }
            continue;
        }
        if (first == ".ends")
            break;
        if (first == ".subckt")
            throw Error("nested .subckt in " + name);
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(first[0])));
        if ((kind == 'x' || kind == 'm') && words.size() >= 6) {
            std::vector<std::string> nodes;
            size_t at = 1;
            while (at < words.size() && words[at].find('=') == std::string::npos)
                nodes.push_back(words[at++]);
            std::string model = nodes.empty() ? "" : nodes.back();
            if (std::find(models.begin(), models.end(), model) != models.end()) {
                if (nodes.size() != 5)
                    throw Error("device " + words[0] + " of " + name + " has " + std::to_string(nodes.size() - 1) + " nodes, not 4");
                Transistor device{words[0], nodes[0], nodes[1], nodes[2], nodes[3], model, {}};
                for (; at < words.size(); ++at) {
                    auto equals = words[at].find('=');
                    if (equals == std::string::npos || equals == 0)
                        throw Error("device " + words[0] + " of " + name + ": cannot read '" + words[at] + "'");
                    device.params.emplace_back(words[at].substr(0, equals), words[at].substr(equals + 1));
                }
                cell.transistors.push_back(device);
                continue;
            }
            if (kind == 'x')
                throw Error("device " + words[0] + " of " + name + " uses the unknown model " + model);
        }
        cell.others.push_back(line);
    }
    if (!found)
        throw Error("no subcircuit " + name);
    if (cell.transistors.empty())
        throw Error("subcircuit " + name + " has no transistor of a known model");
    return cell;
}

Subcircuit read_subcircuit(const fs::path& file, const std::string& name, const std::vector<std::string>& models)
{
    return parse_subcircuit(read_text(file), name, models);
}

std::string write_subcircuit(const Subcircuit& cell, const std::string& title)
{
    std::ostringstream text;
    if (!title.empty())
        text << "* " << title << "\n";
    text << ".subckt " << cell.name;
    for (const auto& port : cell.ports)
        text << " " << port;
    text << "\n";
    for (const auto& device : cell.transistors) {
        text << device.name << " " << device.drain << " " << device.gate << " " << device.source << " " << device.bulk << " " << device.model;
        for (const auto& [key, value] : device.params)
            text << " " << key << "=" << value;
        text << "\n";
    }
    for (const auto& line : cell.others)
        text << line << "\n";
    text << ".ends " << cell.name << "\n";
    return text.str();
}

}
