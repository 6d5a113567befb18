#pragma once

#include "lef.hpp"
#include "util.hpp"

#include <Eigen/Dense>

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace ecmis {

// tables and capacitances are in SI units (seconds, farads); the writer converts to the header's units
struct Table {
    std::vector<double> slews;     // seconds
    std::vector<double> loads;     // farads
    Eigen::MatrixXd values;        // seconds, rows = slews
};

struct StateTable {
    std::string side_state;        // "A2=1 B1=0"
    Table delay;
    Table transition;
    std::string sense;             // this state's own sense, which a non_unate arc's when group takes
};

struct ArcTables {
    std::string input, output;
    bool output_rise = true;
    std::string sense;             // negative_unate, positive_unate, non_unate
    std::vector<StateTable> states;
};

struct PinCapacitance {
    double rise = 0, fall = 0;     // farads
};

struct CellTables {
    std::string name;
    std::vector<std::string> inputs;
    std::map<std::string, std::string> functions;          // output -> Liberty function
    std::map<std::string, PinCapacitance> capacitance;     // input -> capacitance
    std::vector<ArcTables> arcs;
    double area = 0;                                       // um2
    std::vector<std::string> pg_pins;                      // each must be in Header::pg_pins
};

// a Liberty unit such as "1ns" or capacitive_load_unit (1, pf)
struct Unit {
    double value = 1;
    std::string symbol;            // ns, pf, V, nW, mA, kohm as the kit spells it
    double si = 0;                 // one unit in SI: 1e-9 for "1ns"
};

struct PgPin {
    std::string name;
    std::string pg_type;           // primary_power, primary_ground, nwell, pwell
    std::string voltage_name;
};

struct Header {
    Unit time, capacitance, voltage, leakage, current, resistance;
    double input_threshold_rise = 0, input_threshold_fall = 0;      // percent
    double output_threshold_rise = 0, output_threshold_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 1;
    std::vector<std::pair<std::string, double>> voltage_map;          // volts, in the file's order
    double default_max_transition = 0;                                // seconds
    double nom_process = 1;
    double nom_voltage = 0, nom_temperature = 0;                      // of the shipped file, 0 where absent
    std::map<std::string, PgPin> pg_pins;                             // filled by add_pg_pins
};

// library-level attributes only, up to the first cell group; a missing file, a missing unit,
// threshold, slew derate, default_max_transition or nom_process, or text that does not parse
// is an Error naming it
Header read_header(const fs::path& shipped_lib);

// the cell's pg_pin groups in the shipped library; a kit whose Liberty has none (SG13G2) gets
// the LEF macro's USE POWER and USE GROUND pins as primary_power and primary_ground
std::vector<PgPin> read_pg_pins(const fs::path& shipped_lib, const fs::path& lef, const std::string& cell);

// adds pins to header.pg_pins; one name with two different definitions is an Error
void add_pg_pins(Header& header, const std::vector<PgPin>& pins);

struct KitIndex {
    std::vector<double> slews, loads;   // seconds, farads
};

// index_1 and index_2 of the cell's first cell_rise or cell_fall table on that output pin, in SI;
// the table's values are never read
KitIndex read_kit_index(const fs::path& shipped_lib, const std::string& cell, const std::string& output);

struct LibraryInfo {
    std::string name;              // ecmis_KIT__CORNER
    std::string corner;
    double vdd = 0, temp = 0;
    std::string process_name;
};

// over the arc's side states, the largest value at every point (delay or transition chosen apart)
Table largest_over_states(const ArcTables& arc, bool transition);

std::string write_library(const Header& header, const LibraryInfo& info, const std::vector<CellTables>& cells);

}
