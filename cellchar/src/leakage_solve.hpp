#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "corner.hpp"
#include "description.hpp"

namespace cellchar {

// a kit MOS device: the netlist's subcircuit call and the one BSIM4 instance inside the model's subcircuit
struct SleepDevice {
    std::string name;   // X2
    std::string model;  // sky130_fd_pr__pfet_01v8_hvt
    std::string inner;  // msky130_fd_pr__pfet_01v8_hvt
};

// named apart from the leakage check's LeakageCell, which is a different record in the same namespace
struct SleepCell {
    const Description* description = nullptr;  // bound to the netlist's ports
    std::string netlist;                       // absolute path
    std::vector<SleepDevice> devices;          // read out when the settings ask for device currents

    // written out so that {description, netlist} needs no device list
    SleepCell(const Description* described = nullptr, std::string path = {}, std::vector<SleepDevice> listed = {})
        : description(described), netlist(std::move(path)), devices(std::move(listed))
    {
    }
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
    bool device_currents = false;  // each listed device's BSIM4 currents at gmin
    bool klu = false;              // ngspice's KLU solver, which halves the time of a deck of many states
};

// Amperes and volts as the BSIM4 instance reports them. Its vgs, vds and vth are taken in the device's own
// sense, so they are positive for a pfet that conducts as for an nfet.
struct DeviceCurrents {
    std::string name;
    std::string model;
    double id = 0, ibd = 0, ibs = 0, igidl = 0, igisl = 0, isub = 0, igs = 0, igd = 0, igb = 0;
    double vgs = 0, vds = 0, vth = 0;

    double channel() const;  // |id|
    double bulk() const;     // drain and source to bulk: junctions, GIDL, GISL and substrate current
    double gate() const;
    bool off() const;        // the gate below vth from whichever end acts as the source
};

// the order of the numbers on a device line
const std::vector<std::string>& device_quantities();

struct SolvedState {
    std::string cell;
    std::string when;
    double power = 0;   // W, summed over the state's own sources
    std::string route;  // joint, alone or seeded
    std::vector<DeviceCurrents> devices;
    double imbalance = 0;  // A, the sum of the state's source currents, zero but for rounding; raw readout only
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

// The net that instance INDEX of a deck gives a port (vpwr_3 for VPWR and VPB, d_3 for D), and the net that
// a description's node names: the port's net, or the node inside instance xINDEX.
std::string sleep_net(const std::string& port, std::size_t index);
std::string sleep_probe(const Description& description, const std::string& node, std::size_t index);

// starting voltages by net name as ngspice spells it (q_0, x0.m)
using Seeds = std::map<std::string, double>;

// The states side by side, each on its own supply and input sources, operating points at gmin and then
// gmin_check. Each state prints "cellchar sleep INDEX PASS POWER NODE..." and the deck ends with
// "cellchar end". With device currents, the deck prints no state lines and writes each point to the ASCII raw
// file point_raw_file(pass) in its folder instead, with every listed device's quantities saved. Seeds replace
// the description's levels as nodesets where they name the same net.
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
    std::vector<DeviceCurrents> devices;  // at gmin, in the order of the cell's devices
    double imbalance[2] = {0, 0};      // A, the sum of the state's source currents; raw readout only
};

// Every state's reading, in the order of states. An ngspice error, a cellchar line that does not parse, a
// missing or repeated result and a missing end line each fail naming the folder.
std::vector<SleepReading> parse_sleep_log(const std::string& log, const std::vector<SleepState>& states,
                                          const std::string& folder);

// The readings from the ASCII raw files that a deck with device currents writes in place of its log lines,
// one for each gmin: each state's power summed as -V*I over its own sources, and its nodes, at full precision.
// The state's source currents must add up to zero, and what they do not is kept as its imbalance, because
// rounding in a netlist's sub-ohm resistors moves a supply current by tenths of a picoampere.
// A vector that a file does not hold fails naming the state.
std::vector<SleepReading> sleep_readings(const std::map<std::string, double> (&points)[2],
                                        const std::vector<SleepState>& states, double vdd, const std::string& folder);

// the raw file of the point at the first gmin (pass 0) or at gmin_check (pass 1)
std::string point_raw_file(int pass);

// every listed device's quantities into the readings, from the vectors of the first point's raw file
// (parse_raw); a quantity that it does not hold fails naming the device and state
void read_device_currents(const std::map<std::string, double>& vectors, const std::vector<SleepState>& states,
                          std::vector<SleepReading>& readings, const std::string& folder);

// empty when every node of the state lies within the rail margin of its level at both gmins
std::string settle_fault(const SleepReading& reading, const SleepState& state, const LeakageSettings& settings);

// the power at gmin, once it is above zero and moves by less than the tolerance at gmin_check; a move of
// exactly the tolerance, as ngspice prints it, fails
double leakage_figure(const SleepReading& reading, const SleepState& state, const LeakageSettings& settings,
                      const std::string& folder);

// every vector of a one-point ASCII raw file, keyed as written (v(q_0), i(vvpwr_0))
std::map<std::string, double> parse_raw(const std::string& text, const std::string& folder);

// the nets of the state's instance that the raw file holds, less those its sources drive and the models'
// own internal nodes, which .nodeset cannot reach
Seeds shunt_seeds(const std::map<std::string, double>& vectors, const SleepState& state);

}  // namespace cellchar
