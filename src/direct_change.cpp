#include "direct_change.hpp"
#include "interpolation.hpp"
#include "splits.hpp"

#include <cmath>

namespace ecmis {

using json = nlohmann::json;

namespace {

bool same_event(const json& event, const Event& wanted)
{
    return event.at("input") == wanted.input && event.at("output") == wanted.output && event.at("input_rise") == wanted.input_rise
           && event.at("output_rise") == wanted.output_rise && event.at("side") == wanted.side_text();
}

const json& found_event(const json& split, const Event& event, const std::string& name)
{
    if (!split.at("failed").get<std::string>().empty())
        throw Error("split " + name + " failed: " + split.at("failed").get<std::string>());
    for (const auto& candidate : split.at("events"))
        if (same_event(candidate, event)) {
            if (!candidate.at("missing").empty())
                throw Error("split " + name + " event " + event.id() + " has a point without a value");
            return candidate;
        }
    throw Error("split " + name + " holds no event " + event.id());
}

// each device's move in nm at a base split, by its group
std::map<std::string, double> group_split_moves(const ArcFit& arc, const std::string& name)
{
    Split split = split_named(name);
    std::map<std::string, double> moves;
    for (const auto& [device, group] : arc.groups)
        moves[device] = (group == 1 ? split.group1 : split.group2) * arc.drawn_length;
    return moves;
}

// the fit's middle slew and load, ps and fF
std::pair<double, double> middle_point(const ArcFit& arc)
{
    return {arc.slews.at((arc.slews.size() - 1) / 2), arc.loads.at((arc.loads.size() - 1) / 2)};
}

}

double split_delay(const json& split, const Event& event, double slew, double load)
{
    try {
        std::string name = split.at("split").get<std::string>();
        const json& found = found_event(split, event, name);
        auto slews = split.at("slews").get<std::vector<double>>(), loads = split.at("loads").get<std::vector<double>>();
        Eigen::MatrixXd values(slews.size(), loads.size());
        for (size_t s = 0; s < slews.size(); ++s)
            for (size_t l = 0; l < loads.size(); ++l)
                values(long(s), long(l)) = found.at("delay").at(s).at(l).get<double>();
        return bilinear(slews, loads, values, slew * 1e-12, load * 1e-15) * 1e12;
    } catch (const json::exception& error) {
        throw Error(std::string("a split characterisation does not read: ") + error.what());
    }
}

double direct_change(const json& longer, const json& shorter, const Event& event, const ArcFit& arc)
{
    if (longer.value("split", "") != "g1l_08" || shorter.value("split", "") != "g1s_08")
        throw Error("the direct change is taken between g1l_08 and g1s_08, not " + longer.value("split", "?") + " and "
                    + shorter.value("split", "?"));
    auto [slew, load] = middle_point(arc);
    return split_delay(longer, event, slew, load) - split_delay(shorter, event, slew, load);
}

double fitted_direct_change(const ArcFit& arc)
{
    auto [slew, load] = middle_point(arc);
    return predicted_change(arc, false, group_split_moves(arc, "g1l_08"), slew, load)
           - predicted_change(arc, false, group_split_moves(arc, "g1s_08"), slew, load);
}

double direct_as_cost(double direct)
{
    return -direct;
}

bool direct_disagrees(double cost, double direct)
{
    return cost != 0 && cost * direct_as_cost(direct) <= 0;
}

}
