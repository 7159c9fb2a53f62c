#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "corner.hpp"
#include "description.hpp"

namespace cellchar {

// index values in Liberty units (ns, pF), taken from the nearest kit cell
struct Grids {
    std::vector<double> transition;              // delay tables, index_1
    std::vector<double> load;                    // delay tables, index_2
    std::vector<double> related_transition;      // constraint tables, index_1
    std::vector<double> constrained_transition;  // constraint tables, index_2
    std::vector<double> pulse_transition;        // pulse width tables, index_1
    std::vector<double> power_transition;        // input pin power tables, index_1
};

// stimulus timing; times in seconds, loads in farads
struct Timing {
    double preamble_ramp = 50e-12;   // full-swing ramp of every edge before the one measured
    double step_base = 2e-9;         // settling time of a step with no load
    double step_per_farad = 5e4;     // and its growth with the load (50 ns/pF)
    double max_step_base = 10e-12;   // largest time step at no load
    double max_step_per_farad = 1e3; // and its growth with the load (1 ns/pF)
    double search_step = 0x1.6p-38;  // largest time step of a constraint or pulse trial (5.00 ps)
    double bracket = 64e-12;         // first bracket of a constraint search
    int widen_limit = 8;             // times a bracket may double on either side
    int bisect_limit = 16;           // bisection steps after bracketing
    double stop_fraction = 0.05;     // a search ends below this share of the value
    double stop_floor = 0.05e-12;    // or below this width, whichever is larger
    double delay_margin = 1.10;      // an expected edge may be this much later than nominal
    double rail_margin = 0.10;       // an output with no edge stays this close to its rail
    double relaxed = 2e-9;           // constraint and pulse values far from the boundary
    double clock_pulse = 2e-9;       // flat top of the reference pin's pulse where a trial expects an output pulse
    double pulse_share = 0.90;       // an expected output pulse is at least this share of its input pulse
    double gmin = 1e-17;
    double gmin_check = 1e-18;
    double gmin_tolerance = 0.01;
    double hold_time = 1e-3;         // a hold state's inputs are held this long after its last step
    double hold_window = 1e-4;       // and its power is the mean over this end of the hold
    double hold_step = 1e-6;         // largest time step of the hold
    double hold_tolerance = 0.05;    // agreement of the hold with the operating point
};

struct Job {
    Description description;
    Corner corner;
    Grids grids;
    Timing timing;
    std::string netlist;  // the extracted netlist, absolute path
    std::string models;   // sky130.lib.spice, absolute path
    std::string spinit;   // the kit's ngspice settings, copied into the folder as .spiceinit; empty for none
    std::string folder;   // build/char/CORNER/CELL
};

// one ngspice deck that runs every measurement of a cell at a corner in its control block
std::string write_deck(const Job& job);

// the largest number of transients the deck can run, from its fixed loop counts
int transient_limit(const Job& job);

struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;  // [index_1][index_2]; one row for one-index tables
};

struct DelayTables {
    std::string output;
    Edge output_edge = Edge::rise;
    std::string related;
    std::string timing_type;
    std::string timing_sense;
    Table delay;   // ns, the slowest side state at each point
    Table slew;    // ns, the slowest side state at each point
    Table energy;  // pJ, mean over side states
};

struct ConstraintTable {
    std::string pin;
    Edge pin_edge = Edge::rise;
    std::string related;
    std::string timing_type;
    Table value;  // ns, the greatest over the lines of one key
};

struct PulseTable {
    std::string pin;
    Edge first_edge = Edge::rise;
    std::string output;
    Table value;  // ns
};

struct PinFigures {
    double rise_capacitance = 0;  // pF
    double fall_capacitance = 0;
    Table rise_energy;            // pJ over power_transition
    Table fall_energy;
};

struct LeakageFigure {
    std::string when;
    double power = 0;  // W, from every source
};

struct HoldFigure {
    std::string when;
    double power = 0;  // W, from every source
};

struct CellResults {
    std::vector<DelayTables> delays;
    std::vector<ConstraintTable> constraints;
    std::vector<PulseTable> pulses;
    std::map<std::string, PinFigures> pins;
    std::vector<LeakageFigure> leakages;  // from the leakage solve, not from this job's deck
    std::optional<HoldFigure> hold;
    int transients = 0;
};

// A hold's power from the mean currents of its supply and then of its inputs in port order, each input at
// its level in the state. The ground source carries the same current at 0 V and adds nothing.
double hold_power(const Description& description, const LeakageState& state, const std::vector<double>& currents,
                  double vdd);

// the hold state's power against the operating point of the same state, within the tolerance; fails naming
// the cell, the state and both figures
void check_hold(const Job& job, const HoldFigure& hold, const std::vector<LeakageFigure>& leakages);

// reads ngspice's output of write_deck; every line cellchar printed must parse, and any ngspice error fails
CellResults parse_results(const Job& job, const std::string& log);

// the pick of a worst or least figure, kept apart so that its order can be tested
double worst_of(const std::vector<double>& values);
double least_of(const std::vector<double>& values);

// VALUE to DIGITS significant digits; 17 gives back the same double
std::string format_number(double value, int digits = 9);

// control-block lines that give PIN's source its fixed points and then one pulse from BASE_LEVEL whose 50%
// points lie at FIRST and FIRST plus the vector width, with straight full-swing ramps of RAMP seconds; they
// leave moved, p0 and p3, the pulse's last point, as vectors
std::string pulse_wave(const std::string& pin, const std::vector<std::pair<std::string, std::string>>& fixed,
                       int base_level, double vdd, double first, double ramp);

}  // namespace cellchar
