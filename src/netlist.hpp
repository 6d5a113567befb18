#pragma once

#include "util.hpp"

#include <map>
#include <string>
#include <vector>

namespace ecmis {

struct Transistor {
    std::string name;                      // X0, XN1
    std::string drain, gate, source, bulk;
    std::string model;
    std::vector<std::pair<std::string, std::string>> params;   // in the netlist's order

    std::string param(const std::string& key) const;
    void set_param(const std::string& key, const std::string& value);
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Transistor> transistors;
    std::vector<std::string> others;       // capacitors and anything else, as written

    const Transistor& transistor(const std::string& name) const;
};

// the subcircuit of that name from a SPICE file; transistors are X or M lines whose model is in models
Subcircuit read_subcircuit(const fs::path& file, const std::string& name, const std::vector<std::string>& models);
Subcircuit parse_subcircuit(const std::string& text, const std::string& name, const std::vector<std::string>& models);
std::string write_subcircuit(const Subcircuit& cell, const std::string& title = "");

}
