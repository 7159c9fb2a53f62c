#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "corner.hpp"
#include "liberty_reader.hpp"

namespace cellchar {

struct LeakageClaim {
    std::string cell;
    std::string when;
    double nanowatts = 0;
};

// every leakage_power group of the cells named, in file order, converted from the library's leakage_power_unit
std::vector<LeakageClaim> leakage_claims(const liberty::Group& library, const std::vector<std::string>& cells);

// "RESET_B&!D&!GATE&!Q" gives {RESET_B 1, D 0, GATE 0, Q 0}
std::map<std::string, int> parse_when(const std::string& when, const std::string& cell);

struct LeakageCell {
    std::string cell;
    std::vector<std::string> ports;    // in the netlist's order
    std::vector<std::string> outputs;
    std::string netlist;               // absolute path
    std::string enable;                // a clock gate's enable node, held at 0 in every sleep state; else empty
};

// One instance per claim, each on its own supply and input sources, and every input must have a level in the
// when string. Each output it names is set to its level with .nodeset, and so are the inverters between that
// output and the storage node, found in the netlist, because the output alone does not decide the loop's state.
// A clock gate's enable node is set to 0 and must settle there, because a clock gate sleeps only with EN = 0.
std::string leakage_deck(const std::vector<LeakageCell>& cells, const std::vector<LeakageClaim>& claims,
                         const Corner& corner, const std::string& models, double gmin = 1e-17);

// each claim's power in watts, summed as -V*I over its own sources
std::vector<double> parse_leakage_log(const std::string& log, std::size_t claims, const std::string& folder);

// one line for every claim more than the tolerance (a share of the operating point's figure) away from it
std::vector<std::string> leakage_mismatches(const std::vector<LeakageClaim>& claims, const std::vector<double>& watts,
                                            double tolerance = 0.05);

}  // namespace cellchar
