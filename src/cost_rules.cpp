#include "cost_rules.hpp"

#include <algorithm>

namespace ecmis {

namespace {

using Levels = std::map<std::string, bool>;

struct Stage {
    std::vector<size_t> devices;       // indices into the cell's transistors
    std::set<std::string> nets;        // drain and source nets other than rails
    std::set<std::string> gates;
    std::string output;
};

struct Network {
    const Subcircuit& cell;
    const CostRails& rails;
    std::vector<char> types;
    std::vector<size_t> stage_of;
    std::vector<Stage> stages;
};

// a series-parallel element of a conducting network between two nodes
struct Element {
    std::string from, to;
    double cost = 0;
    int devices = 1;                   // places in a series chain: a device or a parallel set holds one
    int branches = 1;                  // above 1 only for a parallel set that can still take more branches
    std::set<std::string> gates;
    std::set<size_t> members;
    std::set<std::string> labels;      // of the parts; a parallel set's own label comes from own_labels
};

const std::vector<std::string> label_order = {"single", "series", "fingers", "parallel", "stages"};

bool is_rail(const CostRails& rails, const std::string& net)
{
    return rails.high.count(net) || rails.low.count(net);
}

std::string join_labels(const std::set<std::string>& labels)
{
    std::string text;
    for (const auto& label : label_order)
        if (labels.count(label))
            text += (text.empty() ? "" : "+") + label;
    return text;
}

// polarity and stages

std::vector<char> device_types(const Subcircuit& cell, const CostRails& rails)
{
    std::vector<char> types;
    for (const auto& device : cell.transistors) {
        auto found = rails.polarity.find(device.model);
        if (found == rails.polarity.end() || (found->second != 'n' && found->second != 'p'))
            throw Error(cell.name + ": device " + device.name + " uses the model " + device.model + " of no known polarity");
        types.push_back(found->second);
    }
    return types;
}

size_t root(std::vector<size_t>& parent, size_t index)
{
    while (parent[index] != index)
        index = parent[index] = parent[parent[index]];
    return index;
}

std::vector<size_t> channel_roots(const Subcircuit& cell, const CostRails& rails)
{
    std::vector<size_t> parent(cell.transistors.size());
    for (size_t k = 0; k < parent.size(); ++k)
        parent[k] = k;
    std::map<std::string, size_t> first_on;
    for (size_t k = 0; k < cell.transistors.size(); ++k)
        for (const auto& net : {cell.transistors[k].drain, cell.transistors[k].source}) {
            if (is_rail(rails, net))
                continue;
            auto [found, added] = first_on.emplace(net, k);
            if (!added)
                parent[root(parent, k)] = root(parent, found->second);
        }
    for (size_t k = 0; k < parent.size(); ++k)
        parent[k] = root(parent, k);
    return parent;
}

void find_stages(Network& network)
{
    auto roots = channel_roots(network.cell, network.rails);
    std::map<size_t, size_t> stage_of_root;
    for (size_t k = 0; k < roots.size(); ++k) {
        auto [found, added] = stage_of_root.emplace(roots[k], network.stages.size());
        if (added)
            network.stages.emplace_back();
        Stage& stage = network.stages[found->second];
        const Transistor& device = network.cell.transistors[k];
        stage.devices.push_back(k);
        stage.gates.insert(device.gate);
        for (const auto& net : {device.drain, device.source})
            if (!is_rail(network.rails, net))
                stage.nets.insert(net);
        network.stage_of.push_back(found->second);
    }
}

std::string stage_output(const Network& network, size_t index)
{
    const Subcircuit& cell = network.cell;
    std::set<std::string> outputs;
    for (const auto& net : network.stages[index].nets) {
        bool port = std::find(cell.ports.begin(), cell.ports.end(), net) != cell.ports.end();
        for (size_t k = 0; k < cell.transistors.size() && !port; ++k)
            port = network.stage_of[k] != index && cell.transistors[k].gate == net;
        if (port)
            outputs.insert(net);
    }
    const Transistor& first = cell.transistors[network.stages[index].devices.front()];
    if (outputs.empty())
        throw Error(cell.name + ": the stage of " + first.name + " drives no port and no gate");
    if (outputs.size() > 1)
        throw Error(cell.name + ": the stage of " + first.name + " has several outputs (" + *outputs.begin() + ", "
                    + *std::next(outputs.begin()) + ")");
    return *outputs.begin();
}

Network build_network(const Subcircuit& cell, const CostRails& rails)
{
    Network network{cell, rails, device_types(cell, rails), {}, {}};
    find_stages(network);
    for (size_t k = 0; k < network.stages.size(); ++k)
        network.stages[k].output = stage_output(network, k);
    return network;
}

// levels

bool is_on(const Network& network, size_t device, const Levels& levels)
{
    bool gate = levels.at(network.cell.transistors[device].gate);
    return network.types[device] == 'n' ? gate : !gate;
}

// whether ON devices of one type join net to a rail of the level they pass
bool reaches_rail(const Network& network, const Stage& stage, char type, const std::string& net, const Levels& levels)
{
    const auto& targets = type == 'p' ? network.rails.high : network.rails.low;
    std::set<std::string> seen{net};
    std::vector<std::string> open{net};
    while (!open.empty()) {
        std::string at = open.back();
        open.pop_back();
        for (size_t device : stage.devices) {
            const Transistor& transistor = network.cell.transistors[device];
            if (network.types[device] != type || !is_on(network, device, levels))
                continue;
            std::string other = transistor.drain == at ? transistor.source : transistor.source == at ? transistor.drain : "";
            if (other.empty())
                continue;
            if (targets.count(other))
                return true;
            if (!is_rail(network.rails, other) && seen.insert(other).second)
                open.push_back(other);
        }
    }
    return false;
}

bool stage_level(const Network& network, const Stage& stage, const Levels& levels)
{
    bool high = reaches_rail(network, stage, 'p', stage.output, levels);
    bool low = reaches_rail(network, stage, 'n', stage.output, levels);
    if (high && low)
        throw Error(network.cell.name + ": " + stage.output + " is driven both high and low");
    if (!high && !low)
        throw Error(network.cell.name + ": " + stage.output + " floats");
    return high;
}

Levels input_levels(const CostRails& rails, const Event& event, bool input)
{
    Levels levels = event.side;
    levels[event.input] = input;
    for (const auto& net : rails.high)
        levels[net] = true;
    for (const auto& net : rails.low)
        levels[net] = false;
    return levels;
}

// stages in an order in which every gate is known before its stage
std::vector<size_t> evaluation_order(const Network& network, const Levels& known_levels)
{
    std::set<std::string> known;
    for (const auto& [net, level] : known_levels)
        known.insert(net);
    std::vector<size_t> order;
    std::vector<bool> done(network.stages.size(), false);
    while (order.size() < network.stages.size()) {
        size_t next = 0;
        while (next < done.size() && (done[next] || !std::includes(known.begin(), known.end(), network.stages[next].gates.begin(),
                                                                   network.stages[next].gates.end())))
            ++next;
        if (next == done.size())
            break;
        done[next] = true;
        order.push_back(next);
        known.insert(network.stages[next].output);
    }
    for (size_t k = 0; k < done.size(); ++k)
        for (const auto& gate : network.stages[k].gates)
            if (!done[k] && !known.count(gate))
                throw Error(network.cell.name + ": gate net " + gate + " has no level before " + network.stages[k].output);
    return order;
}

Levels evaluate(const Network& network, const std::vector<size_t>& order, Levels levels)
{
    for (size_t index : order)
        levels[network.stages[index].output] = stage_level(network, network.stages[index], levels);
    return levels;
}

// switching stages

std::set<size_t> fan_in(const Network& network, size_t last)
{
    std::set<size_t> found{last};
    std::vector<size_t> open{last};
    while (!open.empty()) {
        const Stage& stage = network.stages[open.back()];
        open.pop_back();
        for (size_t k = 0; k < network.stages.size(); ++k)
            if (stage.gates.count(network.stages[k].output) && found.insert(k).second)
                open.push_back(k);
    }
    return found;
}

// the stages that move between before and after and drive the event's output, from the input
std::vector<size_t> switching_stages(const Network& network, const std::vector<size_t>& order, const Levels& before, const Levels& after,
                                     const Event& event)
{
    auto last = std::find_if(order.begin(), order.end(), [&](size_t k) { return network.stages[k].output == event.output; });
    if (last == order.end())
        throw Error(network.cell.name + ": no stage drives " + event.output);
    if (before.at(event.output) == after.at(event.output))
        throw Error(network.cell.name + ": event " + event.id() + " moves no output, " + event.output + " stays at "
                    + (after.at(event.output) ? "1" : "0"));
    if (after.at(event.output) != event.output_rise)
        throw Error(network.cell.name + ": event " + event.id() + " gives " + event.output + " a " + (event.output_rise ? "fall" : "rise"));
    auto wanted = fan_in(network, *last);
    std::vector<size_t> path;
    for (size_t index : order) {
        const std::string& net = network.stages[index].output;
        if (wanted.count(index) && before.at(net) != after.at(net))
            path.push_back(index);
    }
    return path;
}

// series-parallel reduction

std::set<std::string> own_labels(const Element& element)
{
    std::set<std::string> labels = element.labels;
    if (element.branches > 1)
        labels.insert(element.gates.size() == 1 ? "fingers" : "parallel");
    if (labels.empty())
        labels.insert("single");
    return labels;
}

bool joins(const Element& element, const std::string& first, const std::string& second)
{
    return (element.from == first && element.to == second) || (element.from == second && element.to == first);
}

// parallel branches weigh the same; a parallel set met again is opened, so its branches join the new set one by one
Element parallel(const std::vector<Element>& parts)
{
    Element merged{parts.front().from, parts.front().to, 0, 1, 0, {}, {}, {}};
    double total = 0;
    for (const auto& part : parts) {
        total += part.cost * part.branches;
        merged.branches += part.branches;
        merged.gates.insert(part.gates.begin(), part.gates.end());
        merged.members.insert(part.members.begin(), part.members.end());
        auto labels = part.branches > 1 ? part.labels : own_labels(part);
        labels.erase("single");
        merged.labels.insert(labels.begin(), labels.end());
    }
    merged.cost = total / merged.branches;
    return merged;
}

// a series chain is the mean over its places, so a stack of three devices is the mean of three
Element series(const Element& first, const Element& second, const std::string& node)
{
    Element merged;
    merged.from = first.from == node ? first.to : first.from;
    merged.to = second.from == node ? second.to : second.from;
    merged.devices = first.devices + second.devices;
    merged.cost = (first.cost * first.devices + second.cost * second.devices) / merged.devices;
    for (const auto* part : {&first, &second}) {
        merged.gates.insert(part->gates.begin(), part->gates.end());
        merged.members.insert(part->members.begin(), part->members.end());
        auto labels = own_labels(*part);
        merged.labels.insert(labels.begin(), labels.end());
    }
    merged.labels.erase("single");
    merged.labels.insert("series");
    return merged;
}

bool merge_parallel(std::vector<Element>& elements)
{
    for (size_t k = 0; k < elements.size(); ++k) {
        std::vector<Element> same;
        std::vector<Element> rest;
        for (const auto& element : elements)
            (joins(element, elements[k].from, elements[k].to) ? same : rest).push_back(element);
        if (same.size() > 1) {
            rest.push_back(parallel(same));
            elements = rest;
            return true;
        }
    }
    return false;
}

std::map<std::string, int> node_degrees(const std::vector<Element>& elements)
{
    std::map<std::string, int> degrees;
    for (const auto& element : elements) {
        ++degrees[element.from];
        ++degrees[element.to];
    }
    return degrees;
}

// a loop or a branch that ends at an inner node carries no current between output and rail
bool drop_dead_ends(std::vector<Element>& elements, const std::string& output, const std::string& rail)
{
    auto degrees = node_degrees(elements);
    auto dead = [&](const Element& element) {
        if (element.from == element.to)
            return true;
        for (const auto& node : {element.from, element.to})
            if (node != output && node != rail && degrees[node] == 1)
                return true;
        return false;
    };
    auto kept = std::remove_if(elements.begin(), elements.end(), dead);
    bool changed = kept != elements.end();
    elements.erase(kept, elements.end());
    return changed;
}

bool merge_series(std::vector<Element>& elements, const std::string& output, const std::string& rail)
{
    for (const auto& [node, degree] : node_degrees(elements)) {
        if (degree != 2 || node == output || node == rail)
            continue;
        std::vector<Element> pair, rest;
        for (const auto& element : elements)
            (element.from == node || element.to == node ? pair : rest).push_back(element);
        rest.push_back(series(pair[0], pair[1], node));
        elements = rest;
        return true;
    }
    return false;
}

Element reduce(std::vector<Element> elements, const std::string& output, const std::string& rail, const std::string& cell)
{
    while (merge_parallel(elements) || drop_dead_ends(elements, output, rail) || merge_series(elements, output, rail))
        ;
    if (elements.size() != 1 || !joins(elements.front(), output, rail))
        throw Error(cell + ": the network that drives " + output + " is not series-parallel");
    return elements.front();
}

// stage cost

// rails of the conducting type become one node, named by an empty string that no net can have
std::vector<Element> conducting_elements(const Network& network, const Stage& stage, bool rise, const Levels& after,
                                         const std::map<std::string, int>& groups)
{
    const auto& rails = rise ? network.rails.high : network.rails.low;
    auto node = [&](const std::string& net) { return rails.count(net) ? std::string() : net; };
    std::vector<Element> elements;
    for (size_t device : stage.devices) {
        if (network.types[device] != (rise ? 'p' : 'n') || !is_on(network, device, after))
            continue;
        const Transistor& transistor = network.cell.transistors[device];
        Element element{node(transistor.drain), node(transistor.source), device_cost(groups.at(transistor.name), false), 1, 1,
                        {transistor.gate}, {device}, {}};
        elements.push_back(element);
    }
    return elements;
}

StageCost stage_cost(const Network& network, const Stage& stage, const Levels& after, const std::map<std::string, int>& groups,
                     std::set<std::string>& labels)
{
    bool rise = after.at(stage.output);
    Element reduced = reduce(conducting_elements(network, stage, rise, after, groups), stage.output, "", network.cell.name);
    auto own = own_labels(reduced);
    labels.insert(own.begin(), own.end());
    StageCost result{stage.output, rise, {}, reduced.cost, join_labels(own)};
    for (size_t device : reduced.members)
        result.devices.push_back(network.cell.transistors[device].name);
    return result;
}

// levels after the switch with the held stages at their level before. A stage that the hold leaves floating or
// fighting keeps its level before, because nothing drives it to the new one.
Levels held_levels(const Network& network, const std::vector<size_t>& order, const std::set<size_t>& held, const Levels& before,
                   const Levels& after)
{
    Levels levels = after;
    for (size_t index : order) {
        const Stage& stage = network.stages[index];
        bool high = reaches_rail(network, stage, 'p', stage.output, levels);
        bool low = reaches_rail(network, stage, 'n', stage.output, levels);
        levels[stage.output] = held.count(index) || high == low ? before.at(stage.output) : high;
    }
    return levels;
}

// whether holding the stage as well keeps a counted stage whose conducting devices it gates from its level after
bool holds_back(const Network& network, const std::vector<size_t>& order, size_t index, std::set<size_t> held,
                const std::vector<StageCost>& kept, const Levels& before, const Levels& after)
{
    const std::string& net = network.stages[index].output;
    held.insert(index);
    Levels levels = held_levels(network, order, held, before, after);
    for (const auto& stage : kept) {
        bool gated = std::any_of(stage.devices.begin(), stage.devices.end(),
                                 [&](const std::string& device) { return network.cell.transistor(device).gate == net; });
        if (gated && levels.at(stage.output) != after.at(stage.output))
            return true;
    }
    return false;
}

// walking back from the output, a stage counts only when it holds back a stage that counts, so a stage that
// switches beside the path is left out (mux2_1's S inverter while S alone turns on the select network). The
// counted stages are then costed with the stages beside the path still at their level before, because the
// output has moved through the counted ones without them.
std::vector<StageCost> stages_on_the_way(const Network& network, const std::vector<size_t>& order, const std::vector<size_t>& path,
                                         const Levels& before, const Levels& after, const std::map<std::string, int>& groups,
                                         std::set<std::string>& labels)
{
    std::vector<StageCost> kept;
    std::set<size_t> beside;
    std::set<std::string> walk_labels;
    for (auto index = path.rbegin(); index != path.rend(); ++index) {
        if (kept.empty() || holds_back(network, order, *index, beside, kept, before, after))
            kept.push_back(stage_cost(network, network.stages[*index], after, groups, walk_labels));
        else
            beside.insert(*index);
    }

    Levels during = held_levels(network, order, beside, before, after);
    std::vector<StageCost> costs;
    for (size_t index : path)
        if (!beside.count(index))
            costs.push_back(stage_cost(network, network.stages[index], during, groups, labels));
    return costs;
}

void check_groups(const Subcircuit& cell, const std::map<std::string, int>& groups)
{
    for (const auto& device : cell.transistors) {
        auto found = groups.find(device.name);
        if (found == groups.end())
            throw Error(cell.name + ": device " + device.name + " has no exposure group");
        device_cost(found->second, false);
    }
}

}

double device_cost(int group, bool c21)
{
    if (group != 1 && group != 2)
        throw Error("exposure group " + std::to_string(group) + " is neither 1 nor 2");
    double cost = group == 1 ? -1 : 1;
    return c21 ? -cost : cost;
}

ArcRuleCost rule_cost(const Subcircuit& cell, const CostRails& rails, const std::map<std::string, int>& groups, const Event& event)
{
    check_groups(cell, groups);
    Network network = build_network(cell, rails);

    Levels start = input_levels(rails, event, !event.input_rise);
    auto order = evaluation_order(network, start);
    Levels before = evaluate(network, order, start);
    Levels after = evaluate(network, order, input_levels(rails, event, event.input_rise));

    ArcRuleCost result{event, {}, 0, ""};
    std::set<std::string> labels;
    auto path = switching_stages(network, order, before, after, event);
    result.stages = stages_on_the_way(network, order, path, before, after, groups, labels);
    for (const auto& stage : result.stages)
        result.cost += stage.cost;
    if (result.stages.size() > 1)
        labels.insert("stages");
    result.rule = join_labels(labels);
    return result;
}

}
