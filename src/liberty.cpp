#include "liberty.hpp"
#include "logic.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <set>
#include <sstream>

namespace ecmis {

namespace {

// liberty reading

struct Token {
    enum Kind { word, string, punct, end } kind = end;
    std::string text;
    size_t line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const fs::path& file) : text_(text), file_(file) {}

    Token next()
    {
        if (has_peeked_) {
            has_peeked_ = false;
            return peeked_;
        }
        return read();
    }

    const Token& peek()
    {
        if (!has_peeked_) {
            peeked_ = read();
            has_peeked_ = true;
        }
        return peeked_;
    }

    [[noreturn]] void fail(size_t line, const std::string& message) const
    {
        throw Error(file_.string() + " line " + std::to_string(line) + ": " + message);
    }

private:
    static bool is_punct(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

    void skip_space()
    {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
                ++at_;
            } else if (c == '\\') {
                ++at_;
            } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                size_t start = line_;
                size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos)
                    fail(start, "comment is not closed");
                line_ += std::count(text_.begin() + at_, text_.begin() + close, '\n');
                at_ = close + 2;
            } else {
                return;
            }
        }
    }

    Token read()
    {
        skip_space();
        Token token;
        token.line = line_;
        if (at_ >= text_.size())
            return token;
        char c = text_[at_];
        if (is_punct(c)) {
            token.kind = Token::punct;
            token.text = std::string(1, c);
            ++at_;
            return token;
        }
        if (c == '"') {
            // a string runs to the next quote; a newline inside it is allowed only after a backslash
            token.kind = Token::string;
            ++at_;
            while (true) {
                if (at_ >= text_.size())
                    fail(token.line, "string is not closed");
                char d = text_[at_];
                if (d == '"')
                    break;
                if (d == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                    ++at_;
                    while (at_ < text_.size() && text_[at_] == '\r')
                        ++at_;
                    if (at_ < text_.size() && text_[at_] == '\n') {
                        ++line_;
                        ++at_;
                    }
                    continue;
                }
                if (d == '\n')
                    fail(token.line, "string is not closed on its line");
                token.text += d;
                ++at_;
            }
            ++at_;
            return token;
        }
        token.kind = Token::word;
        while (at_ < text_.size()) {
            char d = text_[at_];
            if (is_punct(d) || d == '"' || d == '\\' || std::isspace(static_cast<unsigned char>(d)))
                break;
            token.text += d;
            ++at_;
        }
        return token;
    }

    const std::string& text_;
    fs::path file_;
    size_t at_ = 0;
    size_t line_ = 1;
    Token peeked_;
    bool has_peeked_ = false;
};

struct Statement {
    enum Kind { simple, complex, group } kind = simple;
    std::string name;
    std::vector<std::string> args;     // complex attribute or group arguments; the value of a simple one
    size_t line = 0;
};

class Parser {
public:
    Parser(const std::string& text, const fs::path& file) : lexer_(text, file) {}

    // the next statement of the open group; false at its closing brace or at the end of the text
    bool next(Statement& statement)
    {
        Token token = lexer_.next();
        while (token.kind == Token::punct && token.text == ";")
            token = lexer_.next();
        if (token.kind == Token::end) {
            if (depth_ > 0)
                lexer_.fail(token.line, "the text ends inside a group");
            return false;
        }
        if (token.kind == Token::punct && token.text == "}") {
            if (depth_ == 0)
                lexer_.fail(token.line, "'}' closes no group");
            --depth_;
            return false;
        }
        if (token.kind != Token::word)
            lexer_.fail(token.line, "expected an attribute or group name, found '" + token.text + "'");

        statement = {};
        statement.name = token.text;
        statement.line = token.line;
        Token mark = lexer_.next();
        if (mark.kind == Token::punct && mark.text == ":") {
            statement.kind = Statement::simple;
            std::string value;
            while ((lexer_.peek().kind == Token::word || lexer_.peek().kind == Token::string) &&
                   lexer_.peek().line == mark.line) {
                if (!value.empty())
                    value += ' ';
                value += lexer_.next().text;
            }
            if (value.empty())
                lexer_.fail(mark.line, "attribute " + statement.name + " has no value");
            statement.args.push_back(value);
            if (lexer_.peek().kind == Token::punct && lexer_.peek().text == ";")
                lexer_.next();
            return true;
        }
        if (!(mark.kind == Token::punct && mark.text == "("))
            lexer_.fail(mark.line, "expected ':' or '(' after " + statement.name);

        // table values are passed over, never kept
        bool keep = statement.name != "values";
        while (true) {
            Token arg = lexer_.next();
            if (arg.kind == Token::end)
                lexer_.fail(statement.line, statement.name + " ( is not closed");
            if (arg.kind == Token::punct && arg.text == ")")
                break;
            if (arg.kind == Token::punct && arg.text == ",")
                continue;
            if (arg.kind == Token::punct)
                lexer_.fail(arg.line, "unexpected '" + arg.text + "' in the arguments of " + statement.name);
            if (keep)
                statement.args.push_back(arg.text);
        }
        if (lexer_.peek().kind == Token::punct && lexer_.peek().text == "{") {
            lexer_.next();
            ++depth_;
            statement.kind = Statement::group;
            return true;
        }
        statement.kind = Statement::complex;
        if (lexer_.peek().kind == Token::punct && lexer_.peek().text == ";")
            lexer_.next();
        return true;
    }

    // passes over the body of the group that next() has just opened
    void skip_body()
    {
        int open = 1;
        while (open > 0) {
            Token token = lexer_.next();
            if (token.kind == Token::end)
                lexer_.fail(token.line, "the text ends inside a group");
            if (token.kind == Token::punct && token.text == "{")
                ++open;
            else if (token.kind == Token::punct && token.text == "}")
                --open;
        }
        --depth_;
    }

    [[noreturn]] void fail(size_t line, const std::string& message) const { lexer_.fail(line, message); }

private:
    Lexer lexer_;
    int depth_ = 0;
};

struct Template {
    std::string variable_1, variable_2;
    std::vector<std::string> index_1, index_2;
};

// the library group up to its first cell
struct Head {
    std::map<std::string, Statement> attributes;
    std::vector<Statement> voltage_map;
    std::map<std::string, Template> templates;
    bool has_cell = false;
    Statement first_cell;
};

Head read_head(Parser& parser, const fs::path& file)
{
    Statement statement;
    if (!parser.next(statement) || statement.kind != Statement::group || statement.name != "library")
        throw Error(file.string() + " does not begin with a library group");

    Head head;
    while (parser.next(statement)) {
        if (statement.kind == Statement::group) {
            if (statement.name == "cell") {
                head.has_cell = true;
                head.first_cell = statement;
                return head;
            }
            if (statement.name != "lu_table_template" || statement.args.empty()) {
                parser.skip_body();
                continue;
            }
            Template& entry = head.templates[statement.args[0]];
            Statement inner;
            while (parser.next(inner)) {
                if (inner.kind == Statement::group)
                    parser.skip_body();
                else if (inner.name == "variable_1" && !inner.args.empty())
                    entry.variable_1 = inner.args[0];
                else if (inner.name == "variable_2" && !inner.args.empty())
                    entry.variable_2 = inner.args[0];
                else if (inner.name == "index_1")
                    entry.index_1 = inner.args;
                else if (inner.name == "index_2")
                    entry.index_2 = inner.args;
            }
            continue;
        }
        if (statement.name == "voltage_map")
            head.voltage_map.push_back(statement);
        else
            head.attributes[statement.name] = statement;
    }
    return head;
}

// leaves the parser inside the named cell's group; false when the library has no such cell
bool find_cell(Parser& parser, const Head& head, const std::string& cell)
{
    if (!head.has_cell)
        return false;
    Statement statement = head.first_cell;
    while (true) {
        if (statement.kind == Statement::group) {
            if (statement.name == "cell" && !statement.args.empty() && statement.args[0] == cell)
                return true;
            parser.skip_body();
        }
        if (!parser.next(statement))
            return false;
    }
}

double parse_number(const std::string& text, const fs::path& file, size_t line, const std::string& what)
{
    std::string word = trim(text);
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw Error(file.string() + " line " + std::to_string(line) + ": " + what + " '" + text + "' is not a number");
    return value;
}

std::vector<double> parse_index(const std::vector<std::string>& args, const fs::path& file, size_t line,
                                const std::string& what)
{
    std::vector<double> values;
    for (const auto& arg : args)
        for (auto& word : split_words(replace_all(arg, ",", " ")))
            values.push_back(parse_number(word, file, line, what));
    if (values.empty())
        throw Error(file.string() + " line " + std::to_string(line) + ": " + what + " is empty");
    return values;
}

double prefix_scale(const std::string& prefix)
{
    static const std::map<std::string, double> scale = {
        {"", 1.0}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3}, {"K", 1e3}, {"M", 1e6}};
    auto found = scale.find(prefix);
    return found == scale.end() ? 0.0 : found->second;
}

// "1ns" against base "s"; capacitive_load_unit passes its two arguments apart
Unit parse_unit(const std::string& number, const std::string& symbol, const std::string& base, const fs::path& file,
                size_t line, const std::string& what)
{
    Unit unit;
    unit.value = parse_number(number, file, line, what);
    unit.symbol = symbol;
    std::string low = lower(symbol);
    double scale = 0;
    if (low.size() >= base.size() && low.compare(low.size() - base.size(), base.size(), base) == 0)
        scale = prefix_scale(symbol.substr(0, symbol.size() - base.size()));
    if (scale == 0 || !(unit.value > 0))
        throw Error(file.string() + " line " + std::to_string(line) + ": " + what + " '" + number + symbol +
                    "' is not a unit of " + base);
    unit.si = unit.value * scale;
    return unit;
}

const Statement& attribute(const Head& head, const std::string& name, const fs::path& file)
{
    auto found = head.attributes.find(name);
    if (found == head.attributes.end())
        throw Error(file.string() + ": library attribute " + name + " is missing");
    return found->second;
}

double number_attribute(const Head& head, const std::string& name, const fs::path& file)
{
    const Statement& statement = attribute(head, name, file);
    if (statement.kind != Statement::simple)
        throw Error(file.string() + " line " + std::to_string(statement.line) + ": " + name + " is not a simple attribute");
    return parse_number(statement.args[0], file, statement.line, name);
}

Unit unit_attribute(const Head& head, const std::string& name, const std::string& base, const fs::path& file)
{
    const Statement& statement = attribute(head, name, file);
    if (statement.kind != Statement::simple)
        throw Error(file.string() + " line " + std::to_string(statement.line) + ": " + name + " is not a simple attribute");
    std::string text = trim(statement.args[0]);
    size_t split = 0;
    while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.'))
        ++split;
    return parse_unit(text.substr(0, split), text.substr(split), base, file, statement.line, name);
}

Header header_from(const Head& head, const fs::path& file)
{
    Header header;
    header.time = unit_attribute(head, "time_unit", "s", file);
    header.voltage = unit_attribute(head, "voltage_unit", "v", file);
    header.leakage = unit_attribute(head, "leakage_power_unit", "w", file);
    header.current = unit_attribute(head, "current_unit", "a", file);
    header.resistance = unit_attribute(head, "pulling_resistance_unit", "ohm", file);

    const Statement& load = attribute(head, "capacitive_load_unit", file);
    if (load.kind != Statement::complex || load.args.size() != 2)
        throw Error(file.string() + " line " + std::to_string(load.line) + ": capacitive_load_unit is not (value, unit)");
    header.capacitance = parse_unit(load.args[0], load.args[1], "f", file, load.line, "capacitive_load_unit");

    header.input_threshold_rise = number_attribute(head, "input_threshold_pct_rise", file);
    header.input_threshold_fall = number_attribute(head, "input_threshold_pct_fall", file);
    header.output_threshold_rise = number_attribute(head, "output_threshold_pct_rise", file);
    header.output_threshold_fall = number_attribute(head, "output_threshold_pct_fall", file);
    header.slew_lower_rise = number_attribute(head, "slew_lower_threshold_pct_rise", file);
    header.slew_lower_fall = number_attribute(head, "slew_lower_threshold_pct_fall", file);
    header.slew_upper_rise = number_attribute(head, "slew_upper_threshold_pct_rise", file);
    header.slew_upper_fall = number_attribute(head, "slew_upper_threshold_pct_fall", file);
    header.slew_derate = number_attribute(head, "slew_derate_from_library", file);
    header.default_max_transition = number_attribute(head, "default_max_transition", file) * header.time.si;
    header.nom_process = number_attribute(head, "nom_process", file);
    if (head.attributes.count("nom_voltage"))
        header.nom_voltage = number_attribute(head, "nom_voltage", file);
    if (head.attributes.count("nom_temperature"))
        header.nom_temperature = number_attribute(head, "nom_temperature", file);

    for (double percent : {header.input_threshold_rise, header.input_threshold_fall, header.output_threshold_rise,
                           header.output_threshold_fall, header.slew_lower_rise, header.slew_lower_fall,
                           header.slew_upper_rise, header.slew_upper_fall})
        if (percent <= 0 || percent >= 100)
            throw Error(file.string() + ": a threshold of " + format_number(percent) + "% is outside 0 to 100");
    if (header.slew_lower_rise >= header.slew_upper_rise || header.slew_lower_fall >= header.slew_upper_fall)
        throw Error(file.string() + ": a lower slew threshold is not below the upper one");
    if (!(header.slew_derate > 0))
        throw Error(file.string() + ": slew_derate_from_library is not positive");

    for (const auto& entry : head.voltage_map) {
        if (entry.kind != Statement::complex || entry.args.size() != 2)
            throw Error(file.string() + " line " + std::to_string(entry.line) + ": voltage_map is not (name, value)");
        header.voltage_map.emplace_back(entry.args[0],
                                        parse_number(entry.args[1], file, entry.line, "voltage_map " + entry.args[0]) *
                                            header.voltage.si);
    }
    return header;
}

// liberty writing

std::string number(double value, int digits = 7)
{
    // no "-0" in the file
    if (value == 0)
        value = 0;
    std::ostringstream text;
    text << std::setprecision(digits) << value;
    return text.str();
}

std::string unit_text(const Unit& unit)
{
    return number(unit.value) + unit.symbol;
}

std::string quote(const std::string& name)
{
    return "\"" + name + "\"";
}

bool same_axis(const std::vector<double>& a, const std::vector<double>& b)
{
    if (a.size() != b.size())
        return false;
    for (size_t i = 0; i < a.size(); ++i)
        if (std::abs(a[i] - b[i]) > 1e-9 * std::max(std::abs(a[i]), std::abs(b[i])))
            return false;
    return true;
}

void check_table(const Table& table, const std::string& where)
{
    if (table.slews.empty() || table.loads.empty())
        throw Error(where + ": the table has no index");
    if (table.values.rows() != Eigen::Index(table.slews.size()) || table.values.cols() != Eigen::Index(table.loads.size()))
        throw Error(where + ": the table is " + std::to_string(table.values.rows()) + " by " +
                    std::to_string(table.values.cols()) + " for " + std::to_string(table.slews.size()) + " slews and " +
                    std::to_string(table.loads.size()) + " loads");
    for (size_t i = 0; i < table.slews.size(); ++i)
        if (!(table.slews[i] > 0) || (i > 0 && !(table.slews[i] > table.slews[i - 1])))
            throw Error(where + ": the slews are not positive and increasing");
    for (size_t i = 0; i < table.loads.size(); ++i)
        if (!(table.loads[i] >= 0) || (i > 0 && !(table.loads[i] > table.loads[i - 1])))
            throw Error(where + ": the loads are not increasing from zero or more");
    if (!table.values.allFinite())
        throw Error(where + ": the table holds a value that is not finite");
}

std::string arc_name(const std::string& cell, const ArcTables& arc)
{
    return cell + " " + arc.input + " -> " + arc.output + (arc.output_rise ? " rise" : " fall");
}

Table largest_of(const std::string& where, const ArcTables& arc, bool transition)
{
    if (arc.states.empty())
        throw Error(where + ": the arc has no side state");
    Table result;
    for (const auto& state : arc.states) {
        const Table& table = transition ? state.transition : state.delay;
        std::string place = where + " [" + state.side_state + "] " + (transition ? "transition" : "delay");
        check_table(table, place);
        if (&state == &arc.states.front()) {
            result = table;
            continue;
        }
        if (!same_axis(table.slews, result.slews) || !same_axis(table.loads, result.loads))
            throw Error(place + ": the side states do not share one grid");
        result.values = result.values.cwiseMax(table.values);
    }
    return result;
}

struct TimingGroup {
    std::string input, output, sense;
    const ArcTables* rise = nullptr;
    const ArcTables* fall = nullptr;
};

std::string template_name(const Table& table)
{
    return "ecmis_delay_" + std::to_string(table.slews.size()) + "x" + std::to_string(table.loads.size());
}

std::string index_text(const std::vector<double>& axis, double scale)
{
    std::string text;
    for (double value : axis)
        text += (text.empty() ? "" : ", ") + number(value / scale);
    return quote(text);
}

void write_table(std::ostringstream& out, const std::string& kind, const Table& table, const Header& header)
{
    const std::string pad = "        ";
    out << pad << kind << " (" << quote(template_name(table)) << ") {\n";
    out << pad << "  index_1 (" << index_text(table.slews, header.time.si) << ");\n";
    out << pad << "  index_2 (" << index_text(table.loads, header.capacitance.si) << ");\n";
    out << pad << "  values ( \\\n";
    for (Eigen::Index row = 0; row < table.values.rows(); ++row) {
        std::string line;
        for (Eigen::Index column = 0; column < table.values.cols(); ++column)
            line += (column ? ", " : "") + number(table.values(row, column) / header.time.si);
        out << pad << "    " << quote(line) << (row + 1 < table.values.rows() ? ", \\\n" : " \\\n");
    }
    out << pad << "  );\n";
    out << pad << "}\n";
}

// "A0=0 A1=1" as Liberty's "!A0&A1"
std::string when_text(const std::string& side_state)
{
    std::string text;
    for (const auto& [pin, level] : side_levels(side_state))
        text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    if (text.empty())
        throw Error("side state '" + side_state + "' names no pin");
    return text;
}

const StateTable* state_named(const ArcTables* arc, const std::string& side_state)
{
    if (!arc)
        return nullptr;
    for (const auto& state : arc->states)
        if (state.side_state == side_state)
            return &state;
    return nullptr;
}

// a binate arc: one group for each side state, with its when and the state's own sense and tables
void write_when_groups(std::ostringstream& out, const TimingGroup& group, const Header& header)
{
    std::vector<std::string> sides;
    for (const ArcTables* arc : {group.rise, group.fall})
        if (arc)
            for (const auto& state : arc->states)
                if (std::find(sides.begin(), sides.end(), state.side_state) == sides.end())
                    sides.push_back(state.side_state);
    for (const auto& side : sides) {
        const StateTable* rise = state_named(group.rise, side);
        const StateTable* fall = state_named(group.fall, side);
        std::string where = group.input + " -> " + group.output + " [" + side + "]";
        std::string sense = (rise ? rise : fall)->sense;
        if (sense != "positive_unate" && sense != "negative_unate")
            throw Error(where + ": the side state has no unate sense of its own");
        if (rise && fall && rise->sense != fall->sense)
            throw Error(where + ": the rise and fall of one side state disagree on the timing sense");
        out << "      timing () {\n";
        out << "        related_pin : " << quote(group.input) << ";\n";
        out << "        when : " << quote(when_text(side)) << ";\n";
        out << "        timing_sense : " << sense << ";\n";
        out << "        timing_type : combinational;\n";
        if (rise)
            write_table(out, "cell_rise", rise->delay, header);
        if (fall)
            write_table(out, "cell_fall", fall->delay, header);
        if (rise)
            write_table(out, "rise_transition", rise->transition, header);
        if (fall)
            write_table(out, "fall_transition", fall->transition, header);
        out << "      }\n";
    }
}

double supply_voltage(const Header& header, const PgPin& pin, double vdd)
{
    // the shipped map holds the kit corner's supply; a nonzero entry is taken at this corner's vdd
    for (const auto& [name, volts] : header.voltage_map)
        if (name == pin.voltage_name)
            return volts == 0 ? 0.0 : vdd;
    if (pin.pg_type == "primary_power" || pin.pg_type == "nwell")
        return vdd;
    if (pin.pg_type == "primary_ground" || pin.pg_type == "pwell")
        return 0.0;
    throw Error("supply " + pin.voltage_name + " of pg pin " + pin.name + " (" + pin.pg_type +
                ") is not in the header's voltage_map");
}

}

Header read_header(const fs::path& shipped_lib)
{
    if (!fs::is_regular_file(shipped_lib))
        throw Error("Liberty header file " + shipped_lib.string() + " does not exist");
    std::string text = read_text(shipped_lib);
    Parser parser(text, shipped_lib);
    Head head = read_head(parser, shipped_lib);
    return header_from(head, shipped_lib);
}

std::vector<PgPin> read_pg_pins(const fs::path& shipped_lib, const fs::path& lef, const std::string& cell)
{
    if (!fs::is_regular_file(shipped_lib))
        throw Error("Liberty file " + shipped_lib.string() + " does not exist");
    std::string text = read_text(shipped_lib);
    Parser parser(text, shipped_lib);
    Head head = read_head(parser, shipped_lib);
    if (!find_cell(parser, head, cell))
        throw Error(shipped_lib.string() + " has no cell " + cell);

    std::vector<PgPin> pins;
    Statement statement;
    while (parser.next(statement)) {
        if (statement.kind != Statement::group)
            continue;
        if (statement.name != "pg_pin" || statement.args.empty()) {
            parser.skip_body();
            continue;
        }
        PgPin pin{statement.args[0], "", ""};
        Statement inner;
        while (parser.next(inner)) {
            if (inner.kind == Statement::group)
                parser.skip_body();
            else if (inner.name == "pg_type" && inner.kind == Statement::simple)
                pin.pg_type = inner.args[0];
            else if (inner.name == "voltage_name" && inner.kind == Statement::simple)
                pin.voltage_name = inner.args[0];
        }
        if (pin.pg_type.empty() || pin.voltage_name.empty())
            throw Error(shipped_lib.string() + " line " + std::to_string(statement.line) + ": pg_pin " + pin.name +
                        " of " + cell + " lacks pg_type or voltage_name");
        pins.push_back(pin);
    }
    if (!pins.empty())
        return pins;

    for (const auto& pin : lef_pins(lef, cell)) {
        if (pin.use == "POWER")
            pins.push_back({pin.name, "primary_power", pin.name});
        else if (pin.use == "GROUND")
            pins.push_back({pin.name, "primary_ground", pin.name});
    }
    if (pins.empty())
        throw Error("neither " + shipped_lib.string() + " nor " + lef.string() + " names a supply pin of " + cell);
    return pins;
}

void add_pg_pins(Header& header, const std::vector<PgPin>& pins)
{
    for (const auto& pin : pins) {
        auto [entry, added] = header.pg_pins.emplace(pin.name, pin);
        if (!added && (entry->second.pg_type != pin.pg_type || entry->second.voltage_name != pin.voltage_name))
            throw Error("pg pin " + pin.name + " is both " + entry->second.pg_type + " on " +
                        entry->second.voltage_name + " and " + pin.pg_type + " on " + pin.voltage_name);
    }
}

KitIndex read_kit_index(const fs::path& shipped_lib, const std::string& cell, const std::string& output)
{
    if (!fs::is_regular_file(shipped_lib))
        throw Error("Liberty file " + shipped_lib.string() + " does not exist");
    std::string text = read_text(shipped_lib);
    Parser parser(text, shipped_lib);
    Head head = read_head(parser, shipped_lib);
    Header header = header_from(head, shipped_lib);
    if (!find_cell(parser, head, cell))
        throw Error(shipped_lib.string() + " has no cell " + cell);

    // cell, then pin, then timing, then the first cell_rise or cell_fall
    Statement statement;
    bool found_pin = false;
    while (parser.next(statement)) {
        if (statement.kind != Statement::group)
            continue;
        if (statement.name != "pin" ||
            std::find(statement.args.begin(), statement.args.end(), output) == statement.args.end()) {
            parser.skip_body();
            continue;
        }
        found_pin = true;
        Statement timing;
        while (parser.next(timing)) {
            if (timing.kind != Statement::group)
                continue;
            if (timing.name != "timing") {
                parser.skip_body();
                continue;
            }
            Statement table;
            while (parser.next(table)) {
                if (table.kind != Statement::group)
                    continue;
                if (table.name != "cell_rise" && table.name != "cell_fall") {
                    parser.skip_body();
                    continue;
                }
                if (table.args.empty())
                    parser.fail(table.line, table.name + " names no template");
                auto known = head.templates.find(table.args[0]);
                if (known == head.templates.end())
                    parser.fail(table.line, "template " + table.args[0] + " is not defined before the cells");
                Template layout = known->second;
                Statement inner;
                while (parser.next(inner)) {
                    if (inner.kind == Statement::group)
                        parser.skip_body();
                    else if (inner.name == "index_1")
                        layout.index_1 = inner.args;
                    else if (inner.name == "index_2")
                        layout.index_2 = inner.args;
                }

                std::string where = cell + " " + output + " " + table.name;
                auto index_1 = parse_index(layout.index_1, shipped_lib, table.line, where + " index_1");
                auto index_2 = parse_index(layout.index_2, shipped_lib, table.line, where + " index_2");
                KitIndex index;
                if (layout.variable_1 == "input_net_transition" && layout.variable_2 == "total_output_net_capacitance") {
                    index.slews = index_1;
                    index.loads = index_2;
                } else if (layout.variable_1 == "total_output_net_capacitance" &&
                           layout.variable_2 == "input_net_transition") {
                    index.slews = index_2;
                    index.loads = index_1;
                } else {
                    parser.fail(table.line, "template " + table.args[0] + " is not over input_net_transition and "
                                            "total_output_net_capacitance");
                }
                for (double& slew : index.slews)
                    slew *= header.time.si;
                for (double& load : index.loads)
                    load *= header.capacitance.si;
                return index;
            }
        }
    }
    if (!found_pin)
        throw Error(shipped_lib.string() + ": cell " + cell + " has no pin " + output);
    throw Error(shipped_lib.string() + ": pin " + output + " of " + cell + " has no cell_rise or cell_fall table");
}

Table largest_over_states(const ArcTables& arc, bool transition)
{
    return largest_of(arc.input + " -> " + arc.output + (arc.output_rise ? " rise" : " fall"), arc, transition);
}

std::string write_library(const Header& header, const LibraryInfo& info, const std::vector<CellTables>& cells)
{
    if (info.name.empty() || info.corner.empty())
        throw Error("a library needs a name and a corner");
    if (cells.empty())
        throw Error("library " + info.name + " has no cell");
    for (const Unit* unit : {&header.time, &header.capacitance, &header.voltage, &header.leakage, &header.current,
                             &header.resistance})
        if (!(unit->si > 0))
            throw Error("library " + info.name + ": the header has a unit that was not read");

    // checks and the reduction over side states
    struct Prepared {
        std::vector<TimingGroup> groups;
        std::map<const ArcTables*, std::pair<Table, Table>> tables;   // delay, transition
    };
    std::vector<Prepared> prepared(cells.size());
    std::map<std::string, const Table*> templates;
    std::set<std::string> names, voltages;
    for (size_t c = 0; c < cells.size(); ++c) {
        const CellTables& cell = cells[c];
        if (cell.name.empty() || !names.insert(cell.name).second)
            throw Error("library " + info.name + ": cell name '" + cell.name + "' is empty or repeated");
        if (!(cell.area > 0))
            throw Error(cell.name + ": the area is not positive");
        if (cell.functions.empty())
            throw Error(cell.name + ": the cell has no output");
        for (const auto& input : cell.inputs) {
            auto found = cell.capacitance.find(input);
            if (found == cell.capacitance.end() || !(found->second.rise > 0) || !(found->second.fall > 0))
                throw Error(cell.name + ": input " + input + " has no positive rise and fall capacitance");
            if (cell.functions.count(input))
                throw Error(cell.name + ": pin " + input + " is both input and output");
        }
        for (const auto& [output, function] : cell.functions)
            if (function.empty() || function.find('"') != std::string::npos)
                throw Error(cell.name + ": the function of " + output + " is empty or quoted");
        for (const auto& pg : cell.pg_pins) {
            auto found = header.pg_pins.find(pg);
            if (found == header.pg_pins.end())
                throw Error(cell.name + ": pg pin " + pg + " is not in the header");
            voltages.insert(found->second.voltage_name);
        }

        auto& groups = prepared[c].groups;
        for (const auto& arc : cell.arcs) {
            std::string where = arc_name(cell.name, arc);
            if (std::find(cell.inputs.begin(), cell.inputs.end(), arc.input) == cell.inputs.end())
                throw Error(where + ": " + arc.input + " is not an input");
            if (!cell.functions.count(arc.output))
                throw Error(where + ": " + arc.output + " is not an output");
            if (arc.sense != "negative_unate" && arc.sense != "positive_unate" && arc.sense != "non_unate")
                throw Error(where + ": timing sense '" + arc.sense + "' is unknown");
            auto group = std::find_if(groups.begin(), groups.end(), [&](const TimingGroup& entry) {
                return entry.input == arc.input && entry.output == arc.output;
            });
            if (group == groups.end()) {
                groups.push_back({arc.input, arc.output, arc.sense, nullptr, nullptr});
                group = groups.end() - 1;
            }
            if (group->sense != arc.sense)
                throw Error(where + ": the rise and fall arcs disagree on the timing sense");
            const ArcTables*& slot = arc.output_rise ? group->rise : group->fall;
            if (slot)
                throw Error(where + ": the arc is given twice");
            slot = &arc;
            auto& pair = prepared[c].tables[&arc] = {largest_of(where, arc, false), largest_of(where, arc, true)};
            for (const Table* table : {&pair.first, &pair.second})
                templates.emplace(template_name(*table), table);
        }

        // timing groups by output, then by the cell's input order
        std::stable_sort(groups.begin(), groups.end(), [&](const TimingGroup& a, const TimingGroup& b) {
            if (a.output != b.output)
                return a.output < b.output;
            auto rank = [&](const std::string& input) {
                return std::find(cell.inputs.begin(), cell.inputs.end(), input) - cell.inputs.begin();
            };
            return rank(a.input) < rank(b.input);
        });
    }

    std::ostringstream out;
    out << "library (" << quote(info.name) << ") {\n";
    out << "  technology (cmos);\n";
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : " << quote(unit_text(header.time)) << ";\n";
    out << "  voltage_unit : " << quote(unit_text(header.voltage)) << ";\n";
    out << "  current_unit : " << quote(unit_text(header.current)) << ";\n";
    out << "  pulling_resistance_unit : " << quote(unit_text(header.resistance)) << ";\n";
    out << "  leakage_power_unit : " << quote(unit_text(header.leakage)) << ";\n";
    out << "  capacitive_load_unit (" << number(header.capacitance.value) << ", " << header.capacitance.symbol << ");\n";
    out << "  input_threshold_pct_rise : " << number(header.input_threshold_rise) << ";\n";
    out << "  input_threshold_pct_fall : " << number(header.input_threshold_fall) << ";\n";
    out << "  output_threshold_pct_rise : " << number(header.output_threshold_rise) << ";\n";
    out << "  output_threshold_pct_fall : " << number(header.output_threshold_fall) << ";\n";
    out << "  slew_lower_threshold_pct_rise : " << number(header.slew_lower_rise) << ";\n";
    out << "  slew_lower_threshold_pct_fall : " << number(header.slew_lower_fall) << ";\n";
    out << "  slew_upper_threshold_pct_rise : " << number(header.slew_upper_rise) << ";\n";
    out << "  slew_upper_threshold_pct_fall : " << number(header.slew_upper_fall) << ";\n";
    out << "  slew_derate_from_library : " << number(header.slew_derate) << ";\n";
    if (header.default_max_transition > 0)
        out << "  default_max_transition : " << number(header.default_max_transition / header.time.si) << ";\n";
    out << "  nom_process : " << number(header.nom_process) << ";\n";
    out << "  nom_voltage : " << number(info.vdd / header.voltage.si) << ";\n";
    out << "  nom_temperature : " << number(info.temp) << ";\n";
    out << "  operating_conditions (" << quote(info.corner) << ") {\n";
    if (!info.process_name.empty())
        out << "    process_corner : " << quote(info.process_name) << ";\n";
    out << "    process : " << number(header.nom_process) << ";\n";
    out << "    voltage : " << number(info.vdd / header.voltage.si) << ";\n";
    out << "    temperature : " << number(info.temp) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << quote(info.corner) << ";\n";

    // supplies in use
    for (const auto& voltage : voltages) {
        const PgPin* pin = nullptr;
        for (const auto& [name, entry] : header.pg_pins)
            if (entry.voltage_name == voltage) {
                pin = &entry;
                break;
            }
        out << "  voltage_map (" << voltage << ", " << number(supply_voltage(header, *pin, info.vdd) / header.voltage.si)
            << ");\n";
    }

    for (const auto& [name, table] : templates) {
        out << "  lu_table_template (" << quote(name) << ") {\n";
        out << "    variable_1 : input_net_transition;\n";
        out << "    variable_2 : total_output_net_capacitance;\n";
        out << "    index_1 (" << index_text(table->slews, header.time.si) << ");\n";
        out << "    index_2 (" << index_text(table->loads, header.capacitance.si) << ");\n";
        out << "  }\n";
    }

    for (size_t c = 0; c < cells.size(); ++c) {
        const CellTables& cell = cells[c];
        out << "  cell (" << quote(cell.name) << ") {\n";
        out << "    area : " << number(cell.area, 9) << ";\n";

        std::string power, ground;
        int powers = 0, grounds = 0;
        for (const auto& pg : cell.pg_pins) {
            const PgPin& pin = header.pg_pins.at(pg);
            out << "    pg_pin (" << quote(pin.name) << ") {\n";
            out << "      pg_type : " << pin.pg_type << ";\n";
            out << "      voltage_name : " << quote(pin.voltage_name) << ";\n";
            out << "    }\n";
            if (pin.pg_type == "primary_power") {
                power = pin.name;
                ++powers;
            } else if (pin.pg_type == "primary_ground") {
                ground = pin.name;
                ++grounds;
            }
        }
        std::string related;
        if (powers == 1 && grounds == 1)
            related = "      related_power_pin : " + quote(power) + ";\n      related_ground_pin : " + quote(ground) + ";\n";

        for (const auto& input : cell.inputs) {
            const PinCapacitance& load = cell.capacitance.at(input);
            out << "    pin (" << quote(input) << ") {\n";
            out << "      direction : input;\n" << related;
            out << "      capacitance : " << number((load.rise + load.fall) / 2 / header.capacitance.si) << ";\n";
            out << "      rise_capacitance : " << number(load.rise / header.capacitance.si) << ";\n";
            out << "      fall_capacitance : " << number(load.fall / header.capacitance.si) << ";\n";
            out << "    }\n";
        }

        for (const auto& [output, function] : cell.functions) {
            out << "    pin (" << quote(output) << ") {\n";
            out << "      direction : output;\n" << related;
            out << "      function : " << quote(function) << ";\n";

            // the smallest last load over the pin's tables, so that no table is read past its grid
            double max_load = 0;
            bool any = false;
            for (const auto& [arc, pair] : prepared[c].tables)
                if (arc->output == output)
                    for (const Table* table : {&pair.first, &pair.second}) {
                        max_load = any ? std::min(max_load, table->loads.back()) : table->loads.back();
                        any = true;
                    }
            if (any)
                out << "      max_capacitance : " << number(max_load / header.capacitance.si) << ";\n";

            for (const auto& group : prepared[c].groups) {
                if (group.output != output)
                    continue;
                out << "      timing () {\n";
                out << "        related_pin : " << quote(group.input) << ";\n";
                out << "        timing_sense : " << group.sense << ";\n";
                out << "        timing_type : combinational;\n";
                if (group.rise)
                    write_table(out, "cell_rise", prepared[c].tables.at(group.rise).first, header);
                if (group.fall)
                    write_table(out, "cell_fall", prepared[c].tables.at(group.fall).first, header);
                if (group.rise)
                    write_table(out, "rise_transition", prepared[c].tables.at(group.rise).second, header);
                if (group.fall)
                    write_table(out, "fall_transition", prepared[c].tables.at(group.fall).second, header);
                out << "      }\n";
                if (group.sense == "non_unate")
                    write_when_groups(out, group, header);
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

}
