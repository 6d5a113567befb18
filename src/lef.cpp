#include "lef.hpp"

#include <cstdlib>

namespace ecmis {

namespace {

struct Statement {
    std::vector<std::string> words;
    size_t line = 0;
};

// LEF statements end with ';' except the MACRO, PIN, PORT and END lines, so the text is split on
// both, and '#' starts a comment
std::vector<Statement> lef_statements(const std::string& text)
{
    std::vector<Statement> statements;
    size_t number = 0;
    Statement current;
    for (const auto& raw : split_lines(text)) {
        ++number;
        std::string line = raw.substr(0, raw.find('#'));
        for (auto& word : split_words(line)) {
            if (current.words.empty())
                current.line = number;
            if (word == ";") {
                statements.push_back(current);
                current = {};
                continue;
            }
            bool closes = word.back() == ';';
            if (closes)
                word.pop_back();
            current.words.push_back(word);
            if (closes) {
                statements.push_back(current);
                current = {};
            }
        }
        if (!current.words.empty()) {
            const std::string& first = current.words.front();
            if (first == "MACRO" || first == "PIN" || first == "PORT" || first == "END" || first == "OBS") {
                statements.push_back(current);
                current = {};
            }
        }
    }
    if (!current.words.empty())
        statements.push_back(current);
    return statements;
}

double lef_number(const std::string& word, const fs::path& lef, size_t line)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0')
        throw Error(lef.string() + " line " + std::to_string(line) + ": '" + word + "' is not a number");
    return value;
}

// the statements between MACRO name and END name
std::vector<Statement> macro_statements(const fs::path& lef, const std::string& macro)
{
    auto statements = lef_statements(read_text(lef));
    std::vector<Statement> body;
    bool inside = false;
    for (const auto& statement : statements) {
        const auto& words = statement.words;
        if (!inside) {
            if (words.size() == 2 && words[0] == "MACRO" && words[1] == macro)
                inside = true;
            continue;
        }
        if (words.size() == 2 && words[0] == "END" && words[1] == macro)
            return body;
        if (!words.empty() && words[0] == "MACRO")
            break;
        body.push_back(statement);
    }
    if (!inside)
        throw Error(lef.string() + " has no MACRO " + macro);
    throw Error(lef.string() + ": MACRO " + macro + " has no END " + macro);
}

}

double lef_area(const fs::path& lef, const std::string& macro)
{
    for (const auto& statement : macro_statements(lef, macro)) {
        const auto& words = statement.words;
        if (words.empty() || words[0] != "SIZE")
            continue;
        if (words.size() != 4 || words[2] != "BY")
            throw Error(lef.string() + " line " + std::to_string(statement.line) + ": SIZE of " + macro +
                        " is not 'SIZE w BY h'");
        double width = lef_number(words[1], lef, statement.line);
        double height = lef_number(words[3], lef, statement.line);
        if (!(width > 0) || !(height > 0))
            throw Error(lef.string() + " line " + std::to_string(statement.line) + ": SIZE of " + macro +
                        " is not positive");
        return width * height;
    }
    throw Error(lef.string() + ": MACRO " + macro + " has no SIZE");
}

std::vector<LefPin> lef_pins(const fs::path& lef, const std::string& macro)
{
    std::vector<LefPin> pins;
    std::string open_pin;
    int depth = 0;
    for (const auto& statement : macro_statements(lef, macro)) {
        const auto& words = statement.words;
        if (words.empty())
            continue;
        if (open_pin.empty()) {
            if (words[0] == "PIN" && words.size() == 2) {
                open_pin = words[1];
                pins.push_back({words[1], "", ""});
            }
            continue;
        }

        // inside a pin: PORT blocks nest one level
        if (words[0] == "PORT") {
            ++depth;
        } else if (words[0] == "END") {
            if (depth > 0)
                --depth;
            else if (words.size() == 2 && words[1] == open_pin)
                open_pin.clear();
            else
                throw Error(lef.string() + " line " + std::to_string(statement.line) + ": PIN " + open_pin +
                            " of " + macro + " is not closed");
        } else if (depth == 0 && words[0] == "DIRECTION" && words.size() >= 2) {
            pins.back().direction = words[1];
        } else if (depth == 0 && words[0] == "USE" && words.size() >= 2) {
            pins.back().use = words[1];
        }
    }
    if (!open_pin.empty())
        throw Error(lef.string() + ": PIN " + open_pin + " of " + macro + " is not closed");
    return pins;
}

}
