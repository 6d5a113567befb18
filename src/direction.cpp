#include "direction.hpp"
#include "characterise.hpp"
#include "fingers.hpp"
#include "jobs.hpp"
#include "logic.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <regex>
#include <set>

namespace ecmis {

namespace {

constexpr int drives = 2;      // half, full
constexpr int steps = 3;       // -6%, 0, +6%

std::vector<std::string> gated(const std::vector<DeviceGroup>& devices, const std::string& net, char type)
{
    std::vector<std::string> found;
    for (const auto& device : devices)
        if (device.type == type && lower(device.gate) == lower(net))
            found.push_back(device.device);
    return found;
}

std::string joined(const std::vector<std::string>& names, const std::string& between = "+")
{
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : between) + name;
    return text;
}

// +1 when |Id| falls from the side's shorter end to its longer end
int side_trend(const std::array<double, 3>& current, Side side)
{
    size_t shorter_end = side == Side::longer ? 1 : 0;
    double from = current[shorter_end], to = current[shorter_end + 1];
    return (from > to) - (from < to);
}

std::string side_name(Side side)
{
    return side == Side::longer ? "longer" : "shorter";
}

std::string sign_text(int sign)
{
    return sign > 0 ? "+" : sign < 0 ? "-" : "none";
}

std::string percent_text(double step)
{
    return (step > 0 ? "+" : "") + format_number(step) + "%";
}

std::string probe_name(const std::string& device, int drive, int step)
{
    return device + "_" + "hf"[drive] + "msp"[step];
}

double probe_length(const Kit& kit, int step)
{
    return (step - 1) * dc_step * kit.drawn_length;
}

char device_type(const DcRun& run, const Transistor& device)
{
    auto found = run.types.find(device.name);
    if (found == run.types.end())
        throw Error(run.cell.name + ": device " + device.name + " of the netlist has no type in the groups");
    auto kind = run.kit.devices.find(device.model);
    if (kind == run.kit.devices.end() || kind->second.polarity != found->second)
        throw Error(run.cell.name + ": device " + device.name + " is type " + std::string(1, found->second) + " in the groups but model " +
                    device.model + " is not of that polarity in the kit file");
    return found->second;
}

std::string probe_instance(const Subcircuit& probes)
{
    std::string text = "xprobes";
    for (size_t k = 0; k < probes.ports.size(); ++k)
        text += (k % 12 == 11 ? "\n+ " : " ") + probes.ports[k];
    return text + " " + probes.name + "\n";
}

std::string model_lines(const DcRun& run)
{
    std::string text = expand(replace_all(run.kit.models, "{process}", run.corner.process)) + "\n";
    if (run.kit.length_mode == "xl") {
        if (!fs::exists(run.device_copies))
            throw Error("no device copies " + run.device_copies.string() + " (ecmis devices " + run.kit.name + " writes them)");
        text += ".include " + fs::absolute(run.device_copies).string() + "\n";
    }
    for (const auto& extra : run.kit.model_includes)
        text += ".include " + expand(extra) + "\n";
    return text;
}

double read_value(const std::string& text, const std::string& line)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0')
        throw Error("DC sign run: cannot read the value of '" + line + "'");
    if (!std::isfinite(value))
        throw Error("DC sign run: the value of '" + line + "' is not finite");
    return value;
}

struct ProbeValues {
    std::map<size_t, double> currents, lengths;     // by probe
};

ProbeValues probe_values(const std::vector<std::pair<char, std::string>>& lines, const std::string& where)
{
    static const std::regex value_line(R"(^(i\(vd|v\(rb)([0-9]+)\)\s*=\s*(\S+)$)");
    ProbeValues values;
    bool done = false;
    for (const auto& [stream, raw] : lines) {
        std::string line = trim(raw);
        if (stream != 'o')
            continue;
        if (line == "@@done") {
            done = true;
            continue;
        }
        if (!starts_with(line, "i(vd") && !starts_with(line, "v(rb"))
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, value_line))
            throw Error(where + ": cannot read '" + line + "'");
        auto& found = match[1].str() == "i(vd" ? values.currents : values.lengths;
        if (!found.emplace(std::stoul(match[2].str()), read_value(match[3].str(), line)).second)
            throw Error(where + ": '" + match[1].str() + match[2].str() + ")' appears twice");
    }
    if (!done)
        throw Error(where + ": ngspice stopped before the end of the run");
    return values;
}

// stderr lines, less a gmin stepping that ngspice reports as completed
std::vector<std::string> error_lines(const std::vector<std::pair<char, std::string>>& lines)
{
    std::vector<std::string> errors;
    for (const auto& [stream, raw] : lines)
        if (stream == 'e' && !trim(raw).empty())
            errors.push_back(trim(raw));
    std::vector<std::string> left;
    for (size_t at = 0; at < errors.size(); ++at) {
        if (at + 1 < errors.size() && errors[at] == "Note: Starting dynamic gmin stepping" &&
            errors[at + 1] == "Note: Dynamic gmin stepping completed") {
            ++at;
            continue;
        }
        left.push_back(errors[at]);
    }
    return left;
}

int combined_sign(const std::vector<std::string>& devices, const std::map<std::string, DeviceCurrents>& currents, Side side,
                  std::string& reason)
{
    std::set<int> signs;
    reason.clear();
    for (const auto& device : devices) {
        auto found = currents.find(device);
        if (found == currents.end())
            throw Error("the DC sign run holds no device " + device);
        signs.insert(found->second.expected_sign(side));
        if (reason.empty() && !found->second.reason(side).empty())
            reason = "no expected sign, " + (devices.size() > 1 ? device + " " : "") + found->second.reason(side);
    }
    if (signs.size() == 1 && *signs.begin() != 0)
        return *signs.begin();
    if (reason.empty())
        reason = "no expected sign, the devices' expected signs disagree";
    return 0;
}

// the fit's arc, or none when the fit does not hold it
const ArcFit* held_arc(const Fit& fit, const NandInput& nand, bool output_rise)
{
    const ArcFit* found = nullptr;
    for (const auto& arc : fit.arcs) {
        if (arc.input != nand.input || arc.output != nand.output || arc.output_rise != output_rise)
            continue;
        if (found)
            throw Error(fit.cell + ": the fit holds the arc " + arc.name() + " twice");
        found = &arc;
    }
    return found;
}

std::string arc_name(const NandInput& nand, bool output_rise)
{
    return nand.input + "-" + nand.output + "/" + (output_rise ? "rise" : "fall");
}

// the secant slope R(move) / move of a device set, its devices' responses summed
double set_slope(const ArcFit& arc, const std::vector<std::string>& devices, double move, double slew, double load)
{
    double total = 0;
    for (const auto& device : devices) {
        auto found = arc.delay.devices.find(device);
        if (found == arc.delay.devices.end())
            throw Error(arc.name() + ": the fit holds no delay response of device " + device);
        for (const auto& table : found->second.changes)
            if (table.rows() != long(arc.slews.size()) || table.cols() != long(arc.loads.size()))
                throw Error(arc.name() + ": the delay changes of " + device + " are off the arc's axes");
        total += side_slope(arc, false, device, move, slew, load);
    }
    return total;
}

CheckRow placed(CheckRow row, const ArcFit& arc, const std::string& item, double slew, double load, double step)
{
    row.arc = arc.name();
    row.table = arc.output_rise ? "cell_rise" : "cell_fall";
    row.item = item + " at " + percent_text(step);
    row.slew = slew;
    row.load = load;
    row.extra["step_percent"] = step;
    return row;
}

// the values both axes hold; each arc's change grid refines the library's grid on its own
std::vector<double> common_points(const std::vector<double>& first, const std::vector<double>& second)
{
    std::vector<double> common;
    for (double value : first)
        for (double other : second)
            if (std::fabs(value - other) <= 1e-9 * std::max(1.0, std::fabs(value))) {
                common.push_back(value);
                break;
            }
    return common;
}

// one NAND-type input whose rise and fall arcs the fit holds
struct JudgedInput {
    const ArcFit& rise;
    const ArcFit& fall;
    ArcDevices devices;
    std::string up, down;
    std::vector<double> slews, loads;          // the points of both arcs' grids
    int up_sign = 0, down_sign = 0;
};

// every point at one signed step, in percent of the drawn length
void add_step_rows(const JudgedInput& input, double step, CheckResult& result)
{
    const ArcFit &rise = input.rise, &fall = input.fall;
    double move = step / 100 * rise.drawn_length;
    for (double s : input.slews)
        for (double l : input.loads) {
            double rise_up = set_slope(rise, input.devices.pull_up, move, s, l);
            double fall_down = set_slope(fall, input.devices.pull_down, move, s, l);
            CheckRow order = placed(order_row(rise_up, fall_down), rise, input.up + " over " + input.down, s, l, step);
            order.extra["rise_pull_up"] = rise_up;
            order.extra["fall_pull_down"] = fall_down;
            result.rows.push_back(order);

            for (const auto& [partner, partner_devices] : input.devices.partner_pull_ups) {
                double other = set_slope(rise, partner_devices, move, s, l);
                CheckRow row = placed(other_row(rise_up, other), rise, "partner " + partner + ": " + joined(partner_devices), s, l, step);
                row.extra["rise_partner"] = other;
                result.rows.push_back(row);
            }

            // a device set without an expected sign is not judged, so it gets a note and no row
            if (input.up_sign)
                result.rows.push_back(placed(sign_row(rise_up, input.up_sign), rise, input.up, s, l, step));
            if (input.down_sign)
                result.rows.push_back(placed(sign_row(fall_down, input.down_sign), fall, input.down, s, l, step));
        }
}

void add_input_rows(const Fit& fit, const NandInput& nand, const ArcFit& rise, const ArcFit& fall,
                    const std::map<std::string, DeviceCurrents>& currents, CheckResult& result)
{
    JudgedInput input{rise, fall, arc_devices(nand, fit.devices), "", "", common_points(rise.slews, fall.slews),
                      common_points(rise.loads, fall.loads)};
    if (input.slews.empty() || input.loads.empty())
        throw Error(fit.cell + ": the arcs " + rise.name() + " and " + fall.name() + " share no point of their grids");
    for (const ArcFit* arc : {&rise, &fall})
        if (arc->drawn_length != fit.drawn_length)
            throw Error(fit.cell + ": the arc " + arc->name() + " has a drawn length of " + format_number(arc->drawn_length) +
                        " nm, the fit " + format_number(fit.drawn_length) + " nm");
    input.up = joined(input.devices.pull_up);
    input.down = joined(input.devices.pull_down);

    for (Side side : {Side::longer, Side::shorter}) {
        std::string up_reason, down_reason;
        input.up_sign = combined_sign(input.devices.pull_up, currents, side, up_reason);
        input.down_sign = combined_sign(input.devices.pull_down, currents, side, down_reason);
        for (double step : judged_steps())
            add_step_rows(input, side == Side::longer ? step : -step, result);

        std::string on_side = " on the " + side_name(side) + " side not judged: ";
        if (!input.up_sign)
            result.notes.push_back("sign of " + rise.name() + " to " + input.up + on_side + up_reason);
        if (!input.down_sign)
            result.notes.push_back("sign of " + fall.name() + " to " + input.down + on_side + down_reason);
    }
}

// "+1, +2, +4 and +6%"
std::string step_list(int sign)
{
    std::vector<std::string> texts;
    for (double step : judged_steps())
        texts.push_back((sign > 0 ? "+" : "-") + format_number(step));
    std::string last = texts.back();
    texts.pop_back();
    return joined(texts, ", ") + " and " + last + "%";
}

std::vector<std::string> method_notes()
{
    return {"judged on the delay tables at the secant slope R(m) / m of each device set, R summed over its devices, for moves m of " +
                step_list(1) + " of the drawn length on the longer side and " + step_list(-1) +
                " on the shorter side; each row's item and step_percent give its move",
            "the expected sign of each side comes from the DC run at |Vgs| = VDD/2, where the arc's input crosses its threshold: |Id| at "
            "+6% against 0 on the longer side and at 0 against -6% on the shorter side; the full-drive run is listed for reference only"};
}

// an input with an arc that the fit does not hold, or empty
std::string unfitted_note(const NandInput& nand, const ArcFit* rise, const ArcFit* fall)
{
    if (rise && fall)
        return "";
    std::vector<std::string> missing;
    if (!rise)
        missing.push_back(arc_name(nand, true));
    if (!fall)
        missing.push_back(arc_name(nand, false));
    return nand.input + ": " + joined(missing, " and ") + " not in the fit, not judged";
}

std::string microamps(const std::array<double, 3>& current)
{
    return format_number(current[0] * 1e6, 4) + ", " + format_number(current[1] * 1e6, 4) + ", " + format_number(current[2] * 1e6, 4);
}

std::string current_note(const DeviceCurrents& found, double vdd, double drawn_length)
{
    std::string step = format_number(dc_step * drawn_length * 1e9, 4);
    std::string text = found.device + " (" + std::string(1, found.type) + "): |Id| " + microamps(found.half) + " uA at |Vgs| " +
                       format_number(vdd / 2, 4) + " V and " + microamps(found.full) + " uA at " + format_number(vdd, 4) + " V, for dL -" +
                       step + ", 0 and +" + step + " nm; expected sign";
    for (Side side : {Side::longer, Side::shorter}) {
        int sign = found.expected_sign(side);
        text += (side == Side::longer ? " " : ", ") + side_name(side) + " " + sign_text(sign) + (sign ? "" : " (" + found.reason(side) + ")");
    }
    return text + "; at full drive, for reference: longer " + sign_text(found.full_drive_sign(Side::longer)) + ", shorter " +
           sign_text(found.full_drive_sign(Side::shorter));
}

std::vector<std::string> command_words(const std::vector<std::string>& args, fs::path& build)
{
    std::vector<std::string> words;
    for (size_t k = 0; k < args.size(); ++k) {
        if (args[k] == "--build" && k + 1 < args.size())
            build = args[++k];
        else if (starts_with(args[k], "--"))
            throw Error("ecmis direction: unknown option " + args[k]);
        else
            words.push_back(args[k]);
    }
    if (words.size() != 3)
        throw Error("usage: ecmis direction KIT CELL CORNER [--build DIR]");
    return words;
}

// the fit of the cell and corner named, which must be about them
Fit named_fit(const fs::path& build, const Kit& kit, const CellSpec& spec, const Corner& corner)
{
    fs::path file = fit_file(build, kit.name, corner.name, spec.short_name);
    Fit fit = read_fit(file);
    if (fit.kit != kit.name || fit.cell != spec.name || fit.corner != corner.name)
        throw Error(file.string() + " holds " + fit.kit + " " + fit.cell + " at " + fit.corner);
    return fit;
}

CheckResult subject_result(const Fit& fit)
{
    CheckResult result;
    result.check = "direction";
    result.generator = "ecmis direction";
    result.kit = fit.kit;
    result.cell = fit.cell;
    result.corner = fit.corner;
    return result;
}

DcRun cell_run(const Kit& kit, const CellSpec& spec, const Corner& corner, const Fit& fit, const fs::path& build)
{
    DcRun run;
    run.kit = kit;
    run.corner = corner;
    std::vector<std::string> models;
    for (const auto& [model, kind] : kit.devices)
        models.push_back(model);
    run.cell = read_subcircuit(characterised_netlist(kit, spec.name, build), spec.name, models);
    // one probe a device: the fit moves its fingers together
    auto owners = finger_owners(run.cell);
    auto& transistors = run.cell.transistors;
    transistors.erase(std::remove_if(transistors.begin(), transistors.end(),
                                     [&](const Transistor& device) { return owners.at(device.name) != device.name; }),
                      transistors.end());
    for (const auto& device : fit.devices)
        run.types[device.device] = device.type;
    run.device_copies = build / "models" / kit.name / "ecmis_fets.spice";
    run.run_folder = build / "run" / kit.name / corner.name / spec.short_name / "direction";
    return run;
}

}

std::vector<NandInput> nand_inputs(const std::vector<std::string>& inputs, const std::map<std::string, std::string>& functions)
{
    auto events = sensitised_events(inputs, functions);
    std::vector<NandInput> found;
    for (const auto& input : inputs)
        for (const auto& [output, text] : functions) {
            bool switches = false, negative = true;
            std::map<std::string, bool> always_high;
            for (const auto& other : inputs)
                if (other != input)
                    always_high[other] = true;
            for (const auto& event : events) {
                if (event.input != input || event.output != output)
                    continue;
                switches = true;
                negative = negative && event.input_rise != event.output_rise;
                for (auto& [other, high] : always_high)
                    high = high && event.side.at(other);
            }
            NandInput nand{input, output, {}};
            for (const auto& other : inputs)
                if (other != input && always_high.at(other))
                    nand.partners.push_back(other);
            if (switches && negative && !nand.partners.empty())
                found.push_back(nand);
        }
    return found;
}

ArcDevices arc_devices(const NandInput& nand, const std::vector<DeviceGroup>& devices)
{
    std::string where = "NAND-type input " + nand.input + " of " + nand.output;
    ArcDevices found;
    found.pull_up = gated(devices, nand.input, 'p');
    found.pull_down = gated(devices, nand.input, 'n');
    if (found.pull_up.empty())
        throw Error(where + ": no p device is gated by " + nand.input);
    if (found.pull_down.empty())
        throw Error(where + ": no n device is gated by " + nand.input);
    for (const auto& partner : nand.partners) {
        found.partner_pull_ups[partner] = gated(devices, partner, 'p');
        if (found.partner_pull_ups[partner].empty())
            throw Error(where + ": no p device is gated by its partner " + partner);
    }
    return found;
}

int DeviceCurrents::expected_sign(Side side) const
{
    return side_trend(half, side);
}

int DeviceCurrents::full_drive_sign(Side side) const
{
    return side_trend(full, side);
}

std::string DeviceCurrents::reason(Side side) const
{
    if (expected_sign(side))
        return "";
    return std::string("|Id| at half drive is the same at ") + (side == Side::longer ? "0 and +6%" : "-6% and 0");
}

std::vector<double> judged_steps()
{
    std::set<double> steps = {1};
    for (const auto& split : base_splits())
        if (split.group1 != 0)
            steps.insert(std::round(std::fabs(split.group1) * 100 * 1e6) / 1e6);
    return {steps.begin(), steps.end()};
}

std::string dc_deck(const DcRun& run)
{
    double vdd = run.corner.vdd;
    auto volts = [](double value) { return format_number(value, 9); };
    Subcircuit probes;
    probes.name = "ecmis_direction_probes";
    probes.ports = {"vdd", "gnh", "gnf", "gph", "gpf"};
    std::string parameters, sources, readbacks, prints;
    int probe = 0;
    for (const auto& device : run.cell.transistors) {
        char type = device_type(run, device);
        for (int drive = 0; drive < drives; ++drive)
            for (int step = 0; step < steps; ++step, ++probe) {
                Transistor copy = device;
                copy.name = probe_name(device.name, drive, step);
                copy.drain = "d" + std::to_string(probe);
                copy.gate = std::string("g") + type + "hf"[drive];
                copy.source = copy.bulk = type == 'n' ? "0" : "vdd";
                probes.ports.push_back(copy.drain);
                probes.transistors.push_back(copy);
                std::string index = std::to_string(probe);
                parameters += "dl_" + copy.name + "=" + format_number(probe_length(run.kit, step), 12) + " ";
                sources += "vd" + index + " d" + index + " 0 " + volts(type == 'n' ? vdd : 0) + "\n";
                readbacks += "vrb" + index + " rb" + index + " 0 dc {dl_" + copy.name + "}\n";
                prints += "print i(vd" + index + ")\nprint v(rb" + index + ")\n";
            }
    }

    std::string deck = "* ecmis direction " + run.cell.name + " " + run.corner.name + "\n" + model_lines(run);
    deck += ".param " + parameters + "\n.temp " + format_number(run.corner.temp) + "\n\n";
    deck += session_netlist(run.kit, probes) + "\n" + probe_instance(probes);
    deck += "vsupply vdd 0 " + volts(vdd) + "\nvgnh gnh 0 " + volts(vdd / 2) + "\nvgnf gnf 0 " + volts(vdd) + "\nvgph gph 0 " +
            volts(vdd / 2) + "\nvgpf gpf 0 0\n";
    deck += sources + readbacks;
    deck += "\n.control\nset num_threads=1\nop\n" + prints + "echo @@done\nquit\n.endc\n.end\n";
    return deck;
}

std::map<std::string, DeviceCurrents> parse_dc_output(const DcRun& run, const std::vector<std::pair<char, std::string>>& lines, int status)
{
    std::string where = "DC sign run of " + run.cell.name + " at " + run.corner.name;
    auto errors = error_lines(lines);
    if (!errors.empty())
        throw Error(where + ": ngspice wrote '" + errors.front() + "'" +
                    (errors.size() > 1 ? " and " + std::to_string(errors.size() - 1) + " more lines" : "") + " to stderr");
    if (status != 0)
        throw Error(where + ": ngspice exited with status " + std::to_string(status));
    ProbeValues values = probe_values(lines, where);

    std::map<std::string, DeviceCurrents> found;
    size_t probe = 0;
    for (const auto& device : run.cell.transistors) {
        DeviceCurrents& entry = found[device.name];
        entry.device = device.name;
        entry.type = device_type(run, device);
        for (int drive = 0; drive < drives; ++drive)
            for (int step = 0; step < steps; ++step, ++probe) {
                std::string name = probe_name(device.name, drive, step);
                if (!values.currents.count(probe) || !values.lengths.count(probe))
                    throw Error(where + ": no current or read-back of " + name);
                double length = values.lengths[probe], wanted = probe_length(run.kit, step);
                if (std::fabs(length - wanted) > 1e-6 * std::fabs(wanted) + 1e-15)
                    throw Error(where + ": " + name + " ran at dl " + format_number(length) + ", not " + format_number(wanted));
                (drive == 0 ? entry.half : entry.full)[step] = std::fabs(values.currents[probe]);
            }
        for (int step = 0; step < steps; ++step)
            if (!(entry.full[step] > entry.half[step]))
                throw Error(where + ": " + device.name + " conducts no more at full drive than at half drive, so it is not biased as a " +
                            std::string(1, entry.type) + " device");
    }
    if (values.currents.size() != probe || values.lengths.size() != probe)
        throw Error(where + ": ngspice printed values of probes that the deck does not hold");
    return found;
}

std::map<std::string, DeviceCurrents> dc_sign_run(const DcRun& run)
{
    for (const auto& [device, type] : run.types)
        run.cell.transistor(device);
    std::string deck = dc_deck(run);
    std::string init = "set num_threads=1\nset norefvalue\nset numdgt=10\n";
    for (const auto& line : run.kit.spiceinit)
        init += expand(line) + "\n";
    fs::create_directories(run.run_folder);
    write_text(run.run_folder / ".spiceinit", init);
    write_text(run.run_folder / "direction.sp", deck);

    int status = 0;
    auto lines = run_tagged({"ngspice", "-b", "direction.sp"}, run.run_folder, status);
    std::string log;
    for (const auto& [stream, line] : lines)
        log += std::string(1, stream) + " " + line + "\n";
    write_text(run.run_folder / "direction.log", log);
    return parse_dc_output(run, lines, status);
}

CheckRow order_row(double rise_pull_up, double fall_pull_down)
{
    CheckRow row;
    row.kind = "order";
    row.measured = std::fabs(fall_pull_down);
    row.model = std::fabs(rise_pull_up);
    row.allowed = row.measured;
    row.pass = row.model > row.measured;
    return row;
}

CheckRow other_row(double rise_pull_up, double rise_partner)
{
    CheckRow row;
    row.kind = "other";
    row.measured = std::fabs(rise_partner);
    row.model = std::fabs(rise_pull_up);
    row.allowed = std::max(other_share * row.model, sensitivity_floor);
    row.pass = row.measured <= row.allowed;
    return row;
}

CheckRow sign_row(double fitted, int expected)
{
    CheckRow row;
    row.kind = "sign";
    row.measured = fitted;
    row.model = expected;
    row.allowed = sensitivity_floor;
    row.pass = expected == 0 || std::fabs(fitted) <= sensitivity_floor || (fitted > 0) == (expected > 0);
    return row;
}

CheckResult direction_check(const Fit& fit, const std::vector<NandInput>& nands, const std::map<std::string, DeviceCurrents>& currents)
{
    if (nands.empty())
        throw Error(fit.cell + " has no NAND-type input, so the direction check does not apply");
    CheckResult result = subject_result(fit);
    result.notes = method_notes();

    std::vector<std::string> left_out;
    for (const auto& nand : nands) {
        const ArcFit* rise = held_arc(fit, nand, true);
        const ArcFit* fall = held_arc(fit, nand, false);
        std::string unfitted = unfitted_note(nand, rise, fall);
        if (unfitted.empty()) {
            add_input_rows(fit, nand, *rise, *fall, currents, result);
            continue;
        }
        result.notes.push_back(unfitted);
        left_out.push_back(unfitted);
    }
    if (left_out.size() == nands.size())
        throw Error(fit.cell + ": the fit holds both arcs of no NAND-type input (" + joined(left_out, "; ") +
                    "), so the direction check has nothing to judge");
    return result;
}

CheckResult direction_not_applying(const Fit& fit)
{
    CheckResult result = subject_result(fit);
    result.applies = false;
    result.notes = {"no input of " + fit.cell + " is NAND-type, so the NAND direction of ICCAD 2009, slide 12, is not judged"};
    return result;
}

void check_applies(const CheckResult& direction, const CellSpec& cell, const fs::path& file)
{
    std::vector<std::string> inputs;
    for (const auto& nand : nand_inputs(cell.inputs, cell.functions))
        if (std::find(inputs.begin(), inputs.end(), nand.input) == inputs.end())
            inputs.push_back(nand.input);
    if (!direction.applies && !inputs.empty())
        throw Error(file.string() + ": the direction check does not apply, but " + cell.name + " has the NAND-type input"
                    + (inputs.size() > 1 ? "s " : " ") + joined(inputs, ", "));
    if (direction.applies && inputs.empty())
        throw Error(file.string() + ": the direction check applies, but no input of " + cell.name + " is NAND-type");
}

int command_direction(const std::vector<std::string>& args)
{
    fs::path build = "build";
    auto words = command_words(args, build);
    Kit kit = load_kit(words[0]);
    const CellSpec& spec = kit.cell(words[1]);
    const Corner& corner = kit.corner(words[2]);
    fs::path file = check_file(build, kit.name, corner.name, spec.short_name, "direction");
    fs::remove(file);

    Fit fit = named_fit(build, kit, spec, corner);
    std::string line = kit.name + " " + spec.short_name + " " + corner.name + " direction: ";
    auto nands = nand_inputs(spec.inputs, spec.functions);
    if (nands.empty()) {
        write_check(direction_not_applying(fit), file);
        std::cout << line << "does not apply, no input is NAND-type, " << file.string() << "\n";
        return 0;
    }
    auto currents = dc_sign_run(cell_run(kit, spec, corner, fit, build));

    CheckResult result = direction_check(fit, nands, currents);
    for (const auto& [device, found] : currents)
        result.notes.push_back(current_note(found, corner.vdd, kit.drawn_length));
    write_check(result, file);

    size_t missed = 0;
    for (const auto& row : result.rows)
        missed += !row.pass;
    auto arcs = result.missed_arcs();
    std::cout << line << result.rows.size() << " rows, " << missed << " missed" << (arcs.empty() ? "" : " (" + joined(arcs, ", ") + ")")
              << ", " << file.string() << "\n";
    return 0;
}

}
