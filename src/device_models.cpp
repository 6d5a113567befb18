#include "device_models.hpp"

#include <cctype>
#include <iostream>
#include <map>
#include <sstream>

namespace ecmis {

namespace {

bool is_space(char c)
{
    return std::isspace(static_cast<unsigned char>(c)) != 0;
}

std::string first_word(const std::string& line)
{
    auto words = split_words(line);
    return words.empty() ? "" : lower(words[0]);
}

// whole words only, so that other text keeps its spacing
std::string rename_words(const std::string& line, const std::map<std::string, std::string>& names, int& count)
{
    std::string result;
    size_t at = 0;
    while (at < line.size()) {
        if (is_space(line[at])) {
            result += line[at++];
            continue;
        }
        size_t end = at;
        while (end < line.size() && !is_space(line[end]))
            ++end;
        std::string word = line.substr(at, end - at);
        auto found = names.find(lower(word));
        if (found != names.end()) {
            result += found->second;
            ++count;
        } else {
            result += word;
        }
        at = end;
    }
    return result;
}

bool is_zero(const std::string& value)
{
    try {
        return spice_number(value) == 0.0;
    } catch (const Error&) {
        return false;
    }
}

// every "xl = 0" of one card line becomes "xl = {dl}"; a nonzero xl is an error
std::string offset_xl(const std::string& line, const std::string& card, int& count)
{
    std::string folded = lower(line);
    std::string result;
    size_t copied = 0;
    for (size_t at = folded.find("xl"); at != std::string::npos; at = folded.find("xl", at + 2)) {
        bool starts = at == 0 || is_space(folded[at - 1]) || folded[at - 1] == '+';
        size_t next = at + 2;
        while (next < folded.size() && is_space(folded[next]))
            ++next;
        if (!starts || next >= folded.size() || folded[next] != '=')
            continue;
        size_t value_start = next + 1;
        while (value_start < folded.size() && is_space(folded[value_start]))
            ++value_start;
        size_t value_end = value_start;
        while (value_end < folded.size() && !is_space(folded[value_end]))
            ++value_end;
        std::string value = line.substr(value_start, value_end - value_start);
        if (!is_zero(value))
            throw Error("model card " + card + " sets xl = " + value + ", not 0");
        result += line.substr(copied, at - copied) + "xl = {dl}";
        copied = value_end;
        at = value_end - 2;
        ++count;
    }
    return result + line.substr(copied);
}

}

std::string copy_device(const std::string& library, const std::string& model, const std::string& copy)
{
    auto lines = split_lines(library);

    // subcircuit bounds
    size_t start = lines.size();
    for (size_t i = 0; i < lines.size() && start == lines.size(); ++i) {
        auto words = split_words(lines[i]);
        if (words.size() >= 2 && lower(words[0]) == ".subckt" && lower(words[1]) == lower(model))
            start = i;
    }
    if (start == lines.size())
        throw Error("no subcircuit " + model);
    size_t end = start + 1;
    while (end < lines.size() && first_word(lines[end]) != ".ends") {
        if (first_word(lines[end]) == ".subckt")
            throw Error("subcircuit " + model + " has no .ends before the next .subckt");
        ++end;
    }
    if (end == lines.size())
        throw Error("subcircuit " + model + " has no .ends");

    // new model names
    std::map<std::string, std::string> names;
    for (size_t i = start + 1; i < end; ++i) {
        auto words = split_words(lines[i]);
        if (words.size() < 2 || lower(words[0]) != ".model")
            continue;
        std::string name = lower(words[1]);
        names[name] = copy + "__" + name;
        auto dot = name.rfind('.');
        if (dot != std::string::npos && dot + 1 < name.size() &&
            name.find_first_not_of("0123456789", dot + 1) == std::string::npos)
            names[name.substr(0, dot)] = copy + "__" + name.substr(0, dot);
    }
    if (names.empty())
        throw Error("subcircuit " + model + " holds no model card");

    for (const auto& word : split_words(lower(lines[start])))
        if (word == "dl" || starts_with(word, "dl="))
            throw Error("subcircuit " + model + " already has a parameter dl");

    std::vector<std::string> result;
    std::string header = lines[start];
    size_t name_at = lower(header).find(lower(model), lower(header).find(".subckt") + 7);
    header.replace(name_at, model.size(), copy);
    result.push_back(header + " dl=0");

    std::string card;
    int card_offsets = 0, uses = 0;
    auto close_card = [&]() {
        if (!card.empty() && card_offsets == 0)
            throw Error("model card " + card + " of " + model + " has no xl = 0");
        card.clear();
        card_offsets = 0;
    };

    bool in_header = true;
    for (size_t i = start + 1; i < end; ++i) {
        const std::string& line = lines[i];
        std::string stripped = trim(line);
        if (stripped.empty() || stripped[0] == '*') {
            result.push_back(line);
            continue;
        }
        if (stripped[0] == '+') {
            if (in_header) {
                for (const auto& word : split_words(lower(stripped.substr(1))))
                    if (word == "dl" || starts_with(word, "dl="))
                        throw Error("subcircuit " + model + " already has a parameter dl");
                result.push_back(line);
            } else if (!card.empty()) {
                result.push_back(offset_xl(line, card, card_offsets));
            } else {
                result.push_back(rename_words(line, names, uses));
            }
            continue;
        }
        in_header = false;
        close_card();
        if (first_word(line) == ".model") {
            auto words = split_words(line);
            card = words[1];
            std::string renamed = line;
            renamed.replace(renamed.find(words[1], lower(line).find(".model") + 6), words[1].size(), names.at(lower(words[1])));
            result.push_back(offset_xl(renamed, card, card_offsets));
            continue;
        }
        result.push_back(rename_words(line, names, uses));
    }
    close_card();
    if (uses == 0)
        throw Error("no device of subcircuit " + model + " uses its model cards");
    result.push_back(".ends " + copy);

    std::string text;
    for (const auto& line : result)
        text += line + "\n";
    return text;
}

fs::path write_device_copies(const Kit& kit, const fs::path& folder)
{
    if (kit.length_mode != "xl")
        throw Error("kit " + kit.name + " has length_mode " + kit.length_mode + ", so it has no device copies");
    if (kit.device_file.empty())
        throw Error("kit " + kit.name + " names no device_file");
    fs::path source = expand(kit.device_file);
    if (!fs::exists(source))
        throw Error("kit " + kit.name + ": device file " + source.string() + " does not exist");
    std::string library = read_text(source);

    std::ostringstream text;
    text << "* " << kit.name << " FET subcircuits with a length offset dl (metres) on xl\n";
    text << "* copied from " << source.string() << "\n";
    for (const auto& [model, device] : kit.devices) {
        if (device.copy.empty())
            throw Error("kit " + kit.name + ": device " + model + " has no copy name");
        try {
            text << "\n" << copy_device(library, model, device.copy);
        } catch (const Error& error) {
            throw Error(std::string(error.what()) + " in " + source.string());
        }
    }

    // an unchanged copy keeps its time stamp for make
    fs::path file = folder / "ecmis_fets.spice";
    if (!fs::exists(file) || read_text(file) != text.str())
        write_text(file, text.str());
    return file;
}

int command_devices(const std::vector<std::string>& args)
{
    if (args.size() != 2) {
        std::cerr << "usage: ecmis devices KIT FOLDER\n";
        return 2;
    }
    try {
        std::cout << write_device_copies(load_kit(args[0]), args[1]).string() << "\n";
        return 0;
    } catch (const Error& error) {
        std::cerr << "ecmis devices: " << error.what() << "\n";
        return 1;
    }
}

}
