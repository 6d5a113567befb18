#pragma once

#include "cost_rules.hpp"
#include "fits.hpp"

#include <nlohmann/json.hpp>

#include <map>
#include <string>
#include <vector>

namespace ecmis {

// one arc, side state and coloring of build/costs/KIT/CORNER.csv
struct CostRow {
    std::string cell;                  // full name
    std::string coloring;              // C12 or C21
    std::string arc;                   // A1-Y
    std::string edge;                  // rise or fall of the output
    std::string side;                  // A2=1 B1=0
    int stages = 1;
    double rule = 0;
    double fitted = 0;
    std::string decided;               // the rule that decided, as ArcRuleCost::rule
    std::string devices;               // the conducting devices, stages apart by '|'
    std::string kind;                  // both_groups: a stage holds devices of both groups, so the arc tests the
                                       // rule; one_group: every stage is of one group, and the costs agree in size
    double direct = 0;                 // ps, the arc's delay at G1L-G2S minus G1S-G2L (8%) in this coloring
    double fit_change = 0;             // ps, the fit's prediction of the same change
};

// both_groups when a stage's conducting devices lie in both groups, one_group otherwise
std::string cost_kind(const ArcRuleCost& rule, const std::map<std::string, int>& groups);

// Pearson's correlation as the report gives it: a number, or "undefined" with its reason, such as fewer than
// three arcs (two always correlate by +-1) or every rule cost the same
std::string correlation_text(const std::vector<double>& rule, const std::vector<double>& fitted);

// a rule misses when the two costs differ in sign or by more than 0.5
bool cost_misses(double rule, double fitted);

// Pearson correlation; fewer than two pairs, unequal lengths or a constant series is an Error
double pearson(const std::vector<double>& first, const std::vector<double>& second);

// per stage, the sum over its devices of a_i times the device's cost over the sum of |a_i|, summed over
// the stages; a_i is the delay sensitivity at the fit's middle slew and load, the central difference at
// +-1% of L0 and so the mean of the longer and shorter slopes at 1%; a device the fit does not hold or a
// stage whose devices all have a zero a_i is an Error
double fitted_cost(const ArcFit& arc, const ArcRuleCost& rule, const std::map<std::string, int>& groups, bool c21);

// the two 8% split characterisations of a cell in coloring C12, g1l_08 and g1s_08
struct SplitRuns {
    nlohmann::json longer, shorter;
};

// build/char/KIT/CORNER/CELL/g1l_08.json and g1s_08.json; a missing or garbled file is an Error
SplitRuns split_runs(const fs::path& build, const std::string& kit, const std::string& corner, const std::string& cell);

// the rows of one fitted cell at both colorings, for the fit's arcs and written side states
std::vector<CostRow> cell_costs(const Subcircuit& netlist, const CostRails& rails, const std::map<std::string, int>& groups,
                                const Fit& fit, const std::map<std::string, std::string>& functions, const SplitRuns& runs);

std::string costs_csv(const std::vector<CostRow>& rows);
std::vector<CostRow> read_costs(const fs::path& file);

// the report's section of one kit and corner from build/costs/KIT/CORNER.csv
std::string costs_section(const std::string& kit, const std::string& corner, const fs::path& build, bool fitted);

// KIT CORNER --cells a,b [--build DIR]
int command_costs(const std::vector<std::string>& args);

}
