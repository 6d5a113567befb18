#include "costs.hpp"
#include "device_models.hpp"
#include "direction.hpp"
#include "differences.hpp"
#include "fits.hpp"
#include "gate.hpp"
#include "pair_gate.hpp"
#include "sweeps.hpp"
#include "pairs.hpp"
#include "playback.hpp"
#include "unseen.hpp"
#include "value_rows.hpp"
#include "groups.hpp"
#include "jobs.hpp"
#include "kit.hpp"
#include "report.hpp"

#include <functional>
#include <iostream>
#include <map>

namespace {

const char* usage = R"(usage: ecmis COMMAND ARGS
  kit KIT                          list the kit's cells
  devices KIT FOLDER               write the FET copies with a dl parameter (sky130)
  groups KIT CELL NETLIST OUT RUN  exposure groups from the layout
  characterise KIT CELL CORNER     ngspice sessions over the corner's splits
  golden KIT CELL CORNER           golden split netlists for signoff
  liberty KIT CORNER --cells a,b   the corner's nominal and split libraries
  rates KIT CELL CORNER            the session's rates: model load, reset, transients
  sweep KIT CELL CORNER            each device alone and the group splits on the sensitivity grid
  pairs KIT CELL CORNER            two inputs switching together over skew and load, nominal and splits
  skew KIT CELL CORNER             the candidate skew model: the fit of the pair sweep
  fit KIT CELL CORNER              per-transistor sensitivities from the sweep
  unseen KIT CELL CORNER           the fit against direct runs at splits it never saw
  differences KIT CELL CORNER      the fit's sensitivities against central differences
  playback KIT CELL CORNER         the candidate skew model against ngspice on golden split netlists
  pair-differences KIT CELL CORNER the skew model's sensitivities against central differences
  value-rows BEFORE AFTER          the tables whose playback value rows passed in BEFORE, judged in AFTER
  direction KIT CELL CORNER        the NAND direction check of the fit, with the DC sign run
  gate KIT CORNER --cells a,b      the own checks against signoff/pending, and the published sensitivities
  pair-gate KIT CORNER --cells a,b the pair checks against signoff/pending, and the published skew model
  costs KIT CORNER --cells a,b     build/costs/KIT/CORNER.csv: the coloring cost rules against the fits
  report --kits a,b --corners c    reports/KIT_CORNER.txt from the build and signoff's report
)";

}

int main(int argc, char** argv)
{
    std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty() || words[0] == "help") {
        std::cout << usage;
        return words.empty() ? 2 : 0;
    }
    std::map<std::string, std::function<int(const std::vector<std::string>&)>> commands = {
        {"devices", ecmis::command_devices},
        {"groups", ecmis::command_groups},
        {"characterise", ecmis::command_characterise},
        {"golden", ecmis::command_golden},
        {"liberty", ecmis::command_liberty},
        {"rates", ecmis::command_rates},
        {"sweep", ecmis::command_sweep},
        {"pairs", ecmis::command_pairs},
        {"skew", ecmis::command_skew},
        {"fit", ecmis::command_fit},
        {"unseen", ecmis::command_unseen},
        {"differences", ecmis::command_differences},
        {"playback", ecmis::command_playback},
        {"pair-differences", ecmis::command_pair_differences},
        {"value-rows", ecmis::command_value_rows},
        {"direction", ecmis::command_direction},
        {"gate", ecmis::command_gate},
        {"pair-gate", ecmis::command_pair_gate},
        {"costs", ecmis::command_costs},
        {"report", ecmis::command_report},
        {"kit", [](const std::vector<std::string>& args) {
             if (args.size() != 1)
                 throw ecmis::Error("usage: ecmis kit KIT");
             for (const auto& cell : ecmis::load_kit(args[0]).cells)
                 std::cout << cell.name << "\n";
             return 0;
         }},
    };
    try {
        auto found = commands.find(words[0]);
        if (found == commands.end()) {
            std::cerr << "ecmis: unknown command " << words[0] << "\n" << usage;
            return 2;
        }
        return found->second(std::vector<std::string>(words.begin() + 1, words.end()));
    } catch (const std::exception& error) {
        std::cerr << "ecmis: " << error.what() << "\n";
        return 1;
    }
}
