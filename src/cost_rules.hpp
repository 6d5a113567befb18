#pragma once

#include "logic.hpp"
#include "netlist.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace ecmis {

// the coloring cost rules of ICCAD 2009, slides 13 and 14, derived from a cell's transistor netlist

struct CostRails {
    std::set<std::string> high;        // nets tied to the supply (VPWR, VPB, VDD)
    std::set<std::string> low;         // nets tied to ground (VGND, VNB, VSS)
    std::map<std::string, char> polarity;   // transistor model -> 'n' or 'p'
};

// one channel-connected stage that switches in an arc
struct StageCost {
    std::string output;                // the stage's output net
    bool rise = true;                  // edge of that net
    std::vector<std::string> devices;  // devices of the conducting network after the switch, netlist order
    double cost = 0;                   // the rule's cost of the stage in coloring C12
    std::string rule;                  // "single", "series", "fingers", "parallel", or several joined by '+'
};

struct ArcRuleCost {
    Event event;
    std::vector<StageCost> stages;     // from the input towards the output
    double cost = 0;                   // sum over the stages, coloring C12
    std::string rule;                  // the stages' rules joined by '+', with "stages" where there are several
};

// group 1 costs -1 and group 2 costs +1 in coloring C12, and the reverse in C21
double device_cost(int group, bool c21);

// the rule's cost of one event, summed over the stages that count. The output's stage counts, and walking back
// towards the input a switching stage counts when holding its output at its level before the switch keeps a
// counted stage whose conducting devices it gates from its level after, at switch level. The stages are listed
// from the input. Each counted stage's conducting network after the switch, with the stages left out still at
// their level before, is reduced as series sets (averaged over their devices) and parallel sets (averaged over the
// branches). A device missing from groups, a stage that is not series-parallel, a floating or fighting net, or an
// event that moves no output is an Error.
ArcRuleCost rule_cost(const Subcircuit& cell, const CostRails& rails, const std::map<std::string, int>& groups, const Event& event);

}
