#include "logic.hpp"
#include "util.hpp"

#include <cctype>

namespace ecmis {

namespace {

struct Parser {
    const std::string& text;
    const std::map<std::string, bool>* levels;
    size_t at = 0;

    void blank()
    {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at])))
            ++at;
    }

    bool peek(char c)
    {
        blank();
        return at < text.size() && text[at] == c;
    }

    bool expression()
    {
        bool value = term_xor();
        while (peek('|') || peek('+')) {
            ++at;
            bool right = term_xor();
            value = value || right;
        }
        return value;
    }

    bool term_xor()
    {
        bool value = term_and();
        while (peek('^')) {
            ++at;
            bool right = term_and();
            value = value != right;
        }
        return value;
    }

    bool term_and()
    {
        bool value = factor();
        while (true) {
            blank();
            if (peek('&') || peek('*'))
                ++at;
            else if (!(at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '(' || text[at] == '!' || text[at] == '_')))
                break;
            bool right = factor();
            value = value && right;
        }
        return value;
    }

    bool factor()
    {
        blank();
        if (at >= text.size())
            throw Error("function '" + text + "' ends early");
        bool value;
        if (text[at] == '!') {
            ++at;
            value = !factor();
        } else if (text[at] == '(') {
            ++at;
            value = expression();
            if (!peek(')'))
                throw Error("function '" + text + "' misses a ')'");
            ++at;
        } else if (text[at] == '0' || text[at] == '1') {
            value = text[at++] == '1';
        } else {
            size_t start = at;
            while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_'))
                ++at;
            if (start == at)
                throw Error("function '" + text + "': unexpected '" + text.substr(at, 1) + "'");
            std::string name = text.substr(start, at - start);
            if (levels) {
                auto found = levels->find(name);
                if (found == levels->end())
                    throw Error("function '" + text + "' names " + name + ", which is no input");
                value = found->second;
            } else {
                value = false;
            }
        }
        while (peek('\'')) {
            ++at;
            value = !value;
        }
        return value;
    }
};

}

Function::Function(const std::string& text) : text_(text)
{
    Parser parser{text_, nullptr};
    parser.expression();
    parser.blank();
    if (parser.at != text_.size())
        throw Error("function '" + text_ + "': cannot read past position " + std::to_string(parser.at));
}

bool Function::evaluate(const std::map<std::string, bool>& levels) const
{
    Parser parser{text_, &levels};
    return parser.expression();
}

std::string Event::side_text() const
{
    std::string text;
    for (const auto& [pin, level] : side)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text;
}

std::map<std::string, bool> side_levels(const std::string& text)
{
    std::map<std::string, bool> levels;
    for (const auto& word : split_words(text)) {
        auto equals = word.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 2 != word.size() || (word.back() != '0' && word.back() != '1'))
            throw Error("side state '" + text + "' is not of the form A=1 B=0");
        levels[word.substr(0, equals)] = word.back() == '1';
    }
    return levels;
}

std::string Event::id() const
{
    std::string text = input + (input_rise ? "r" : "f") + "_" + output + (output_rise ? "r" : "f");
    for (const auto& [pin, level] : side)
        text += "_" + pin + (level ? "1" : "0");
    return text;
}

std::vector<Event> sensitised_events(const std::vector<std::string>& inputs, const std::map<std::string, std::string>& functions)
{
    std::vector<Event> events;
    std::map<std::string, Function> parsed;
    for (const auto& [output, text] : functions)
        parsed.emplace(output, Function(text));
    for (const auto& input : inputs) {
        std::vector<std::string> others;
        for (const auto& other : inputs)
            if (other != input)
                others.push_back(other);
        for (const auto& [output, function] : parsed) {
            for (int rise = 1; rise >= 0; --rise) {
                for (unsigned code = 0; code < (1u << others.size()); ++code) {
                    std::map<std::string, bool> side;
                    for (size_t k = 0; k < others.size(); ++k)
                        side[others[k]] = (code >> (others.size() - 1 - k)) & 1u;
                    auto before = side, after = side;
                    before[input] = !rise;
                    after[input] = rise;
                    bool from = function.evaluate(before), to = function.evaluate(after);
                    if (from != to)
                        events.push_back({input, bool(rise), output, to, side});
                }
            }
        }
    }
    return events;
}

}
