#pragma once

#include "kit.hpp"

#include <string>
#include <vector>

namespace ecmis {

// The copy takes one more parameter dl (metres) that sets xl of every model card, so the drawn l
// still picks the bin. Its model cards are renamed after the copy, because the kit's stay loaded.
std::string copy_device(const std::string& library, const std::string& model, const std::string& copy);

// folder/ecmis_fets.spice with one copy for each of kit.devices; only for length_mode "xl"
fs::path write_device_copies(const Kit& kit, const fs::path& folder);

// ecmis devices KIT FOLDER
int command_devices(const std::vector<std::string>& args);

}
