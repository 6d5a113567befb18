#include "fits.hpp"
#include "interpolation.hpp"
#include "kit.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <iostream>

namespace ecmis {

using json = nlohmann::json;

namespace {

constexpr long terms = 4;    // longer a, longer b, shorter a, shorter b

void design_row(Eigen::MatrixXd& design, long row, size_t device, double move)
{
    double longer = std::max(move, 0.0), shorter = std::min(move, 0.0);
    long column = long(device) * terms;
    design(row, column) = longer;
    design(row, column + 1) = longer * longer;
    design(row, column + 2) = shorter;
    design(row, column + 3) = shorter * shorter;
}

// least squares of one table point: four unknowns a device, in the order of design_row
Eigen::VectorXd solve_point(const Sweep& sweep, const std::map<std::string, Eigen::MatrixXd>& tables, long s, long l, double& residual)
{
    size_t devices = sweep.devices.size();
    std::vector<const SweepSplit*> moved;
    for (const auto& split : sweep.splits)
        if (!split.moves.empty())
            moved.push_back(&split);
    Eigen::MatrixXd design = Eigen::MatrixXd::Zero(long(moved.size()), terms * long(devices));
    Eigen::VectorXd change(long(moved.size()));
    double nominal = tables.at("nominal")(s, l);
    for (size_t k = 0; k < moved.size(); ++k) {
        for (size_t d = 0; d < devices; ++d) {
            auto found = moved[k]->moves.find(sweep.devices[d].device);
            design_row(design, long(k), d, found == moved[k]->moves.end() ? 0 : found->second);
        }
        change(long(k)) = tables.at(moved[k]->name)(s, l) - nominal;
    }
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
    if (solver.rank() < terms * long(devices))
        throw Error(sweep.cell + ": the sweep's splits do not determine both sides of every device");
    Eigen::VectorXd solution = solver.solve(change);
    residual = std::sqrt((design * solution - change).squaredNorm() / double(moved.size()));
    return solution;
}

DeviceFit empty_device(long slews, long loads)
{
    Eigen::MatrixXd zero = Eigen::MatrixXd::Zero(slews, loads);
    return {{zero, zero}, {zero, zero}, zero};
}

json side_json(const SideFit& side)
{
    return {{"a", table_json(side.a)}, {"b", table_json(side.b)}};
}

SideFit read_side(const json& data, size_t slews, size_t loads, const std::string& where)
{
    return {table_from_json(data.at("a"), slews, loads, where), table_from_json(data.at("b"), slews, loads, where)};
}

}

json quantity_json(const QuantityFit& fit)
{
    json sensitivity = json::object(), longer = json::object(), shorter = json::object();
    for (const auto& [name, device] : fit.devices) {
        sensitivity[name] = table_json(device.sensitivity);
        longer[name] = side_json(device.longer);
        shorter[name] = side_json(device.shorter);
    }
    return {{"nominal", table_json(fit.nominal)}, {"sensitivity", sensitivity}, {"longer", longer}, {"shorter", shorter},
            {"residual", table_json(fit.residual)}};
}

QuantityFit read_quantity(const json& data, const std::vector<DeviceGroup>& devices, size_t slews, size_t loads, double step,
                          const std::string& where)
{
    QuantityFit fit;
    fit.nominal = table_from_json(data.at("nominal"), slews, loads, where);
    fit.residual = table_from_json(data.at("residual"), slews, loads, where);
    for (const char* key : {"sensitivity", "longer", "shorter"})
        for (const auto& [device, table] : data.at(key).items()) {
            bool known = false;
            for (const auto& group : devices)
                known = known || group.device == device;
            if (!known)
                throw Error(where + ": the fit names device " + device + ", which its device list does not hold");
        }
    for (const auto& device : devices) {
        const auto& name = device.device;
        if (!data.at("sensitivity").contains(name) || !data.at("longer").contains(name) || !data.at("shorter").contains(name))
            throw Error(where + ": the fit has no table for device " + name);
        DeviceFit read{read_side(data.at("longer").at(name), slews, loads, where), read_side(data.at("shorter").at(name), slews, loads, where),
                       table_from_json(data.at("sensitivity").at(name), slews, loads, where)};
        if (!read.sensitivity.isApprox(central_difference(read.longer, read.shorter, step), 1e-6))
            throw Error(where + ": the sensitivity of device " + name + " is not the central difference of its two sides");
        fit.devices[name] = read;
    }
    return fit;
}

namespace {

ArcFit read_arc(const json& arc, const std::vector<DeviceGroup>& devices, double step, const std::string& where)
{
    ArcFit fit;
    fit.input = arc.at("input");
    fit.output = arc.at("output");
    fit.output_rise = arc.at("output_rise");
    fit.side = arc.at("side");
    fit.slews = arc.at("slews_ps").get<std::vector<double>>();
    fit.loads = arc.at("loads_ff").get<std::vector<double>>();
    if (fit.slews.size() < 2 || fit.loads.size() < 2)
        throw Error(where + ": arc " + fit.name() + " has fewer than two points on an axis");
    fit.delay = read_quantity(arc.at("delay"), devices, fit.slews.size(), fit.loads.size(), step, where);
    fit.transition = read_quantity(arc.at("transition"), devices, fit.slews.size(), fit.loads.size(), step, where);
    return fit;
}

}

double sensitivity_step(double drawn_length)
{
    return 0.01 * drawn_length;
}

Eigen::MatrixXd central_difference(const SideFit& longer, const SideFit& shorter, double step)
{
    return (longer.a + shorter.a) / 2 + (longer.b - shorter.b) * (step / 2);
}

QuantityFit fit_quantity(const Sweep& sweep, const std::map<std::string, Eigen::MatrixXd>& tables)
{
    long slews = long(sweep.slews.size()), loads = long(sweep.loads.size());
    QuantityFit fit;
    fit.nominal = tables.at("nominal");
    fit.residual = Eigen::MatrixXd::Zero(slews, loads);
    for (const auto& device : sweep.devices)
        fit.devices[device.device] = empty_device(slews, loads);
    for (long s = 0; s < slews; ++s)
        for (long l = 0; l < loads; ++l) {
            Eigen::VectorXd solution = solve_point(sweep, tables, s, l, fit.residual(s, l));
            for (size_t d = 0; d < sweep.devices.size(); ++d) {
                auto& device = fit.devices[sweep.devices[d].device];
                long at = long(d) * terms;
                device.longer.a(s, l) = solution(at);
                device.longer.b(s, l) = solution(at + 1);
                device.shorter.a(s, l) = solution(at + 2);
                device.shorter.b(s, l) = solution(at + 3);
            }
        }
    double step = sensitivity_step(sweep.drawn_length);
    for (auto& [name, device] : fit.devices)
        device.sensitivity = central_difference(device.longer, device.shorter, step);
    return fit;
}

DeviceFit symmetric_device(const Eigen::MatrixXd& a, const Eigen::MatrixXd& b)
{
    return {{a, b}, {a, b}, a};
}

fs::path fit_file(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell)
{
    return build / "fit" / kit / corner / (cell + ".json");
}

std::string ArcFit::name() const
{
    return input + "-" + output + "/" + (output_rise ? "rise" : "fall");
}

const QuantityFit& ArcFit::quantity(bool transition_table) const
{
    return transition_table ? transition : delay;
}

const ArcFit& Fit::arc(const std::string& arc_name) const
{
    for (const auto& found : arcs)
        if (found.name() == arc_name)
            return found;
    throw Error("the fit of " + cell + " at " + corner + " has no arc " + arc_name);
}

const DeviceFit& device_fit(const ArcFit& arc, bool transition, const std::string& device)
{
    const auto& devices = arc.quantity(transition).devices;
    auto found = devices.find(device);
    if (found == devices.end())
        throw Error("arc " + arc.name() + " has no sensitivity to device " + device);
    return found->second;
}

double sensitivity(const ArcFit& arc, bool transition, const std::string& device, double slew, double load)
{
    return bilinear(arc.slews, arc.loads, device_fit(arc, transition, device).sensitivity, slew, load);
}

double predicted_change(const ArcFit& arc, bool transition, const std::map<std::string, double>& moves, double slew, double load)
{
    double change = 0;
    for (const auto& [device, move] : moves) {
        const auto& fitted = device_fit(arc, transition, device);
        const SideFit& side = move >= 0 ? fitted.longer : fitted.shorter;
        double a = bilinear(arc.slews, arc.loads, side.a, slew, load);
        double b = bilinear(arc.slews, arc.loads, side.b, slew, load);
        change += a * move + b * move * move;
    }
    return change;
}

Fit fit_sweep(const Sweep& sweep)
{
    Fit fit{sweep.kit, sweep.cell, sweep.corner, sweep.drawn_length, sweep.devices, {}};
    for (const auto& arc : sweep.arcs) {
        ArcFit fitted{arc.input, arc.output, arc.output_rise, arc.side, sweep.slews, sweep.loads, {}, {}};
        fitted.delay = fit_quantity(sweep, arc.delay);
        fitted.transition = fit_quantity(sweep, arc.transition);
        fit.arcs.push_back(fitted);
    }
    return fit;
}

std::string fit_json(const Fit& fit)
{
    json devices = json::array(), arcs = json::array();
    for (const auto& device : fit.devices)
        devices.push_back({{"device", device.device}, {"type", std::string(1, device.type)}, {"gate", device.gate}, {"group", device.group}});
    for (const auto& arc : fit.arcs)
        arcs.push_back({{"input", arc.input}, {"output", arc.output}, {"output_rise", arc.output_rise}, {"side", arc.side},
                        {"slews_ps", arc.slews}, {"loads_ff", arc.loads}, {"delay", quantity_json(arc.delay)},
                        {"transition", quantity_json(arc.transition)}});
    json data = {{"generator", "ecmis fit, from the per-transistor sweep"}, {"kit", fit.kit}, {"cell", fit.cell}, {"corner", fit.corner},
                 {"units", {{"slew", "ps"}, {"load", "fF"}, {"nominal", "ps"}, {"sensitivity", "ps/nm"}, {"a", "ps/nm"}, {"b", "ps/nm^2"},
                            {"residual", "ps"}, {"length", "nm"}}},
                 {"model", "change = sum over devices of a dL + b dL^2, dL in nm, with a and b of the longer side where dL >= 0 "
                           "and of the shorter side where dL < 0"},
                 {"sensitivity", "central difference of the fitted change at +-1% of the drawn length: (f(h) - f(-h)) / 2h"},
                 {"drawn_length_nm", fit.drawn_length}, {"devices", devices}, {"arcs", arcs}};
    return data.dump(1) + "\n";
}

Fit read_fit(const fs::path& file)
{
    std::string where = file.string();
    if (!fs::exists(file))
        throw Error(where + ": no fit was written");
    try {
        json data = json::parse(read_text(file));
        Fit fit{data.at("kit"), data.at("cell"), data.at("corner"), data.at("drawn_length_nm"), {}, {}};
        for (const auto& device : data.at("devices"))
            fit.devices.push_back({device.at("device"), device.at("type").get<std::string>().at(0), device.at("gate"), device.at("group")});
        if (fit.devices.empty() || data.at("arcs").empty())
            throw Error(where + ": the fit holds no device or no arc");
        for (const auto& arc : data.at("arcs"))
            fit.arcs.push_back(read_arc(arc, fit.devices, sensitivity_step(fit.drawn_length), where));
        return fit;
    } catch (const Error&) {
        throw;
    } catch (const std::exception& error) {
        throw Error(where + ": garbled fit (" + error.what() + ")");
    }
}

int command_fit(const std::vector<std::string>& args)
{
    auto words = cell_words(args, "ecmis fit KIT CELL CORNER [--build DIR]");
    std::string cell = load_kit(words.kit).cell(words.cell).short_name;
    Sweep sweep = read_sweep(words.build / "sweep" / words.kit / words.corner / (cell + ".json"));
    Fit fit = fit_sweep(sweep);
    write_text(fit_file(words.build, words.kit, words.corner, cell), fit_json(fit));
    double worst = 0;
    for (const auto& arc : fit.arcs)
        worst = std::max({worst, arc.delay.residual.maxCoeff(), arc.transition.residual.maxCoeff()});
    std::cout << words.kit << " " << fit.cell << " " << words.corner << " fit: " << fit.arcs.size() << " arcs, " << fit.devices.size()
              << " devices, largest rms residual " << format_number(worst, 3) << " ps\n";
    return 0;
}

}
