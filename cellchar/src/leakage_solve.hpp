#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "corner.hpp"
#include "description.hpp"

namespace cellchar {

// named apart from the leakage check's LeakageCell, which is a different record in the same namespace
struct SleepCell {
    const Description* description = nullptr;  // bound to the netlist's ports
    std::string netlist;                       // absolute path
};

struct LeakageSettings {
    Corner corner;
    std::string models;   // sky130.lib.spice, absolute path
    std::string spinit;   // the kit's ngspice settings, copied in as .spiceinit; empty for none
    std::string folder;   // build/char/CORNER/sleep
    double gmin = 1e-17;
    double gmin_check = 1e-18;
    double gmin_tolerance = 0.01;
    double rail_margin = 0.10;
    double rshunt = 1e15;
};

struct SolvedState {
    std::string cell;
    std::string when;
    double power = 0;   // W, summed over the state's own sources
    std::string route;  // joint, alone or seeded
};

// every leakage state of every cell, in the order of the cells and of their descriptions
std::vector<std::vector<SolvedState>> solve_leakage(const std::vector<SleepCell>& cells,
                                                    const LeakageSettings& settings,
                                                    const std::string& ngspice = "ngspice");

// one state placed in a deck; index numbers its sources, nets and instance in every deck it goes into
struct SleepState {
    const SleepCell* cell = nullptr;
    std::size_t state = 0;  // into description->leakages
    std::size_t index = 0;
};

std::vector<SleepState> sleep_states(const std::vector<SleepCell>& cells);

// starting voltages by net name as ngspice spells it (q_0, x0.m)
using Seeds = std::map<std::string, double>;

// The states side by side, each on its own supply and input sources, operating points at gmin and then
// gmin_check. Each state prints "cellchar sleep INDEX PASS POWER NODE..." and the deck ends with
// "cellchar end". Seeds replace the description's levels as nodesets where they name the same net.
std::string sleep_deck(const std::vector<SleepState>& states, const LeakageSettings& settings,
                       const Seeds& seeds = {});

// one state with .option rshunt, writing the operating point to raw (an ASCII raw file) in the deck's folder
std::string shunt_deck(const SleepState& state, const LeakageSettings& settings, const std::string& raw);

// false when the log shows an operating point that ngspice gave up on or reached only by its transient op
bool op_converged(const std::string& log);

// the first line of the log that op_converged objects to, empty if none
std::string convergence_failure(const std::string& log);

struct SleepReading {
    double power[2] = {0, 0};          // W, at gmin and at gmin_check
    std::vector<double> nodes[2];      // V, in the order of the state's nodes
};

// Every state's reading, in the order of states. An ngspice error, a cellchar line that does not parse, a
// missing or repeated result and a missing end line each fail naming the folder.
std::vector<SleepReading> parse_sleep_log(const std::string& log, const std::vector<SleepState>& states,
                                          const std::string& folder);

// empty when every node of the state lies within the rail margin of its level at both gmins
std::string settle_fault(const SleepReading& reading, const SleepState& state, const LeakageSettings& settings);

// the power at gmin, once it is above zero and moves by less than the tolerance at gmin_check
double leakage_figure(const SleepReading& reading, const SleepState& state, const LeakageSettings& settings,
                      const std::string& folder);

// every vector of a one-point ASCII raw file, keyed as written (v(q_0), i(vvpwr_0))
std::map<std::string, double> parse_raw(const std::string& text, const std::string& folder);

// the nets of the state's instance that the raw file holds, less those its sources drive and the models'
// own internal nodes, which .nodeset cannot reach
Seeds shunt_seeds(const std::map<std::string, double>& vectors, const SleepState& state);

}  // namespace cellchar
