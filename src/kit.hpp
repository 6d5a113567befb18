#pragma once

#include "util.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ecmis {

struct DeviceKind {
    std::string model;         // as the netlist names it
    std::string copy;          // sky130: the subcircuit copy with a dl parameter, else empty
    char polarity = 'n';
};

struct Corner {
    std::string name;          // tt_025C
    std::string process;       // tt
    double vdd = 0;
    double temp = 0;
    std::string kit_lib;       // the shipped Liberty of the same conditions, for the reference check, or empty
};

struct CellSpec {
    std::string name;          // the kit's full name
    std::string short_name;    // a21oi_1
    std::vector<std::string> inputs;
    std::map<std::string, std::string> functions;   // output -> Liberty function
    bool mapping = false;      // only there so that Yosys can map
};

struct Kit {
    std::string name;                    // sky130, sg13g2
    std::string library;                 // sky130_fd_sc_hd
    std::string signoff_kit;             // sky130hd, ihp-sg13g2
    std::string length_mode;             // "xl" (binned copy with dl) or "l" (l = L0 + dl)
    double drawn_length = 0;             // metres
    double nominal_vdd = 0;
    int session_transients = 0;          // most transients one session may run; sweeps split into device blocks
    std::string models;                  // .lib line template, {process} filled in
    std::vector<std::string> model_includes;
    std::vector<std::string> spiceinit;
    std::string device_file;             // sky130: the kit file holding the FET subcircuits
    std::map<std::string, DeviceKind> devices;
    std::map<std::string, std::string> supplies;   // port -> "vdd" or "0"
    std::string header_lib;              // shipped Liberty whose header is read
    std::string lef;
    std::string netlist;                 // "extracted" or a path
    std::string layout;                  // path pattern with {cell}
    std::string layout_format;           // mag or gds
    std::vector<Corner> corners;
    std::vector<CellSpec> cells;
    fs::path file;

    const CellSpec& cell(const std::string& name) const;
    const Corner& corner(const std::string& name) const;
    std::string full_name(const std::string& name) const;
};

// an unknown kit name, a missing file or a missing path under $PDK_ROOT is an error that names it
Kit load_kit(const std::string& name, const fs::path& folder = project_root() / "kits");
Kit parse_kit(const fs::path& file, bool check_paths = true);

}
