#pragma once

#include <string>
#include <vector>

namespace cellchar {

struct Corner {
    std::string name;     // tt_025C_1v80
    std::string process;  // the section of sky130.lib.spice
    double vdd = 0;
    double temp = 0;
};

// the [[corner]] tables of a sign-off limits file; other tables and keys are passed over
std::vector<Corner> read_corners(const std::string& path);
std::vector<Corner> parse_corners(const std::string& text, const std::string& file = "<string>");

}  // namespace cellchar
