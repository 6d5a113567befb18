#pragma once

#include <filesystem>
#include <map>
#include <utility>
#include <stdexcept>
#include <string>
#include <vector>

namespace ecmis {

namespace fs = std::filesystem;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string read_text(const fs::path& path);
void write_text(const fs::path& path, const std::string& text);
std::string expand(const std::string& text);
std::vector<std::string> split_words(const std::string& line);
std::vector<std::string> split_lines(const std::string& text);
std::string lower(std::string text);
std::string trim(const std::string& text);

// the items of a comma-separated list, each trimmed, empty items left out
std::vector<std::string> comma_list(const std::string& text);
bool starts_with(const std::string& text, const std::string& start);
std::string replace_all(std::string text, const std::string& from, const std::string& to);
std::string sha256_hex(const std::string& data);
double spice_number(const std::string& text);
std::string format_number(double value, int digits = 6);

struct Outcome {
    int status = -1;
    std::string out;
    std::string err;
};

// stdout and stderr of a command, each line tagged 'o' or 'e'; the two streams are read as they come,
// so their lines are in order within a stream but not across the two
std::vector<std::pair<char, std::string>> run_tagged(const std::vector<std::string>& argv, const fs::path& folder, int& status,
                                                     const std::map<std::string, std::string>& environment = {});

// argv[0] is looked up on PATH
Outcome run_command(const std::vector<std::string>& argv, const fs::path& folder,
                    const std::map<std::string, std::string>& environment = {});

fs::path project_root();

}
