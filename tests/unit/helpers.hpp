#pragma once

#include "logic.hpp"
#include "util.hpp"

#include <functional>
#include <map>
#include <string>
#include <unistd.h>

namespace ecmis::testing {

// an empty folder of the test's own under the system's temporary folder
inline fs::path scratch_folder(const std::string& prefix, const std::string& name)
{
    fs::path folder = fs::temp_directory_path() / ("ecmis_" + prefix + "_" + name + "_" + std::to_string(getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// the message of the Error that action throws, or empty when it throws none
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

inline Event make_event(const std::string& input, bool input_rise, const std::string& output, bool output_rise,
                        const std::map<std::string, bool>& side = {})
{
    Event event;
    event.input = input;
    event.input_rise = input_rise;
    event.output = output;
    event.output_rise = output_rise;
    event.side = side;
    return event;
}

}
