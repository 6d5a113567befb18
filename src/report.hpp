#pragma once

#include "util.hpp"

#include <optional>
#include <string>
#include <vector>

namespace ecmis {

// one row of signoff's models/reference.CORNER.csv
struct ReferenceEntry {
    std::string corner;
    std::string cell;
    std::string arc;
    std::string timing_type;
    std::string table;         // cell_rise, cell_fall, rise_transition, fall_transition
    std::string index;
    double own_ps = 0;
    double kit_ps = 0;
    double error_pct = 0;      // |own - kit| / |kit|
};

// a malformed line, a wrong header or a zero kit value is an error that names the line
std::vector<ReferenceEntry> read_reference(const fs::path& file, const std::string& corner);

double median(std::vector<double> values);

struct ClassSummary {
    std::string table;         // arc class, or "all" for every delay and slew entry
    size_t entries = 0;
    double median_pct = 0;
    double worst_pct = 0;
};

// the four delay and slew classes first, any other table kind after them, then "all"
std::vector<ClassSummary> summarise_classes(const std::vector<ReferenceEntry>& entries);

// bins 0-2, 2-5, 5-10, 10-25, 25-50 and >50 percent; each bin holds its upper edge
const std::vector<std::string>& histogram_labels();
size_t histogram_bin(double error_pct);

// counts[bin][class] over the classes given and then "all", which counts every entry; an entry of
// another class is an Error
std::vector<std::vector<size_t>> histogram_counts(const std::vector<std::pair<std::string, double>>& errors,
                                                  const std::vector<std::string>& classes);

struct SignoffItem {
    std::string check;
    std::string name;
    std::string status;
    std::string text;
};

struct SignoffReport {
    std::string verdict;
    std::vector<std::string> not_run;
    std::vector<std::pair<std::string, double>> figures;
    std::vector<SignoffItem> failing;        // items of any check whose status is neither pass nor n/a
    std::vector<SignoffItem> failed_checks;  // failed checks that name no failing item, with their first note
    std::vector<SignoffItem> faults;
    std::vector<std::string> reference_notes;
    std::vector<std::pair<std::string, std::string>> inputs;   // path -> sha256
};

// nothing when the file is absent; an unreadable or garbled file is an error
std::optional<SignoffReport> read_signoff_report(const fs::path& file);

// kit_median_error_CORNER_KIND_pct, with KIND extracted or plain
std::optional<std::pair<std::string, double>> median_figure(const SignoffReport& report, const std::string& corner);

// own median against signoff's figure, in percentage points
constexpr double median_tolerance_pct = 0.01;
void check_median(const std::string& corner, double own_pct, const std::string& figure, double figure_pct);

struct ReportSetup {
    fs::path build = "build";
    fs::path root = project_root();
    fs::path published_before = project_root() / "reports" / "published_before.txt";
    std::optional<std::string> ci_seconds;
};

// date, commit and the hash of the kit's configuration, as a line
std::string run_id(const std::string& kit, const ReportSetup& setup);

// the own checks of the fitted cells, one folder each under build/checks/KIT/BASE, and each arc's grid, stepped
// devices and rounds of the change grid from build/sweep; a missing or garbled check or sweep file, a direction
// row without its step_percent, a cell the kit does not hold, or a direction file whose applies disagrees with
// the cell's function in the kit is an Error
std::string own_checks_section(const std::string& kit, const std::string& base, const fs::path& build);

// playback and the pair finite differences of every cell with a candidate skew model under
// build/pairs/KIT/BASE, by pair class, with the skew axis ends and each table's change axes, stepped devices
// and rounds from the pair sweep; a model without its check files or its pair sweep is an Error
std::string pair_checks_section(const std::string& kit, const std::string& base, const fs::path& build);

// one row of reports/published_before.txt: how much of one model one kit and base corner published
struct PublishedCount {
    std::string kit, corner, model;            // model: sensitivities (arcs) or skew_model (pair tables)
    size_t fitted = 0, left_out = 0, published = 0;
};

struct PublishedBefore {
    std::string commit;                        // the commit that the first line names
    std::vector<PublishedCount> rows;
};

// the first line must name scripts/published-before.sh and its commit; a missing file, a row of other fields,
// a count that is not a whole number, left out and published that do not add up to fitted, a row given twice
// or no row at all is an Error
PublishedBefore read_published_before(const fs::path& file);

// the arcs published out of those fitted (build/fit, build/sensitivities) and the pair tables published out of
// those in the candidate models (build/pairs, build/skew), now and in before_file; a published file that does
// not match its fit or candidate, or a before_file without the kit and corner, is an Error
std::string published_section(const std::string& kit, const std::string& base, const fs::path& build, const fs::path& before_file);

std::string corner_report(const std::string& kit, const std::string& base, const ReportSetup& setup);

// ecmis report --kits sky130,sg13g2 --corners tt_025C [--build DIR] [--out DIR]
int command_report(const std::vector<std::string>& args);

}
