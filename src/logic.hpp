#pragma once

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// Liberty function syntax: ! ' & * | + ^ and parentheses, 0 and 1
class Function {
public:
    explicit Function(const std::string& text);
    bool evaluate(const std::map<std::string, bool>& levels) const;
    const std::string& text() const { return text_; }

private:
    std::string text_;
};

struct Event {
    std::string input;
    bool input_rise = true;
    std::string output;
    bool output_rise = true;
    std::map<std::string, bool> side;       // levels of the other inputs

    std::string side_text() const;
    std::string id() const;                 // A1r_Yf_A2=1_B1=0
};

// the levels of a side_text ("A2=1 B1=0"); a word of another form is an Error
std::map<std::string, bool> side_levels(const std::string& text);

// every single-input change that moves an output, in a fixed order
std::vector<Event> sensitised_events(const std::vector<std::string>& inputs, const std::map<std::string, std::string>& functions);

}
