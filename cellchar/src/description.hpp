#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace cellchar {

enum class Edge { rise, fall };

// what an output must do in a constraint or pulse trial; pulse is one pulse of the same sense as the clock's,
// at least a set share as wide
enum class Expect { rise, fall, keep, pulse };

struct Assignment {
    std::string pin;
    int level = 0;
};

// the first step sets every input, each later one changes some of them
using Step = std::vector<Assignment>;

struct DelayArc {
    std::string output;
    Edge output_edge = Edge::rise;
    std::string related;
    Edge related_edge = Edge::rise;
    std::string timing_type;
    std::string timing_sense;
    std::vector<Step> steps;  // the last step is the measured edge
    int line = 0;
};

struct Constraint {
    std::string timing_type;  // setup_falling, hold_falling, recovery_falling, removal_falling, ...
    std::string pin;
    Edge pin_edge = Edge::rise;
    std::string related;
    Edge related_edge = Edge::fall;
    std::string output;
    Expect expect = Expect::keep;
    std::vector<Step> steps;  // the state before both edges
    int line = 0;
};

struct Pulse {
    std::string pin;
    Edge first_edge = Edge::rise;  // rise: a high pulse
    std::string output;
    Expect expect = Expect::keep;
    std::vector<Step> steps;
    int line = 0;
};

struct CapacitanceState {
    std::string pin;
    std::vector<Step> steps;  // the pin must be low after them
    int line = 0;
};

struct LeakageState {
    std::string when;
    Step inputs;
    std::vector<std::pair<std::string, int>> nodes;  // nodesets, and the levels the state check wants
    int line = 0;
};

// a sleep state written by edges and held for a long transient, against the operating point of the leakage
// state of the same name
struct HoldState {
    std::string when;
    std::vector<Step> steps;
    std::size_t state = 0;  // into leakages, set by bind()
    int line = 0;
};

// an integrated clock gate: its Liberty type and pins, the name of its statetable node, and the netlist
// node that holds the enable, which every sleep state must hold at 0. The latch stores the AND of the
// enable pins.
struct ClockGate {
    std::string type;    // latch_posedge or latch_negedge with one enable, generic_posedge or generic_negedge
    std::string clock;
    std::vector<std::string> enables;
    std::string output;
    std::string state;   // the statetable's internal node
    std::string node;    // the enable latch's output in the netlist
    int line = 0;

    bool negedge() const;  // the latch is transparent while the clock is high
};

struct Description {
    std::string cell;
    std::string file;
    std::string kit_cell;                                // nearest kit cell, whose index values are used
    std::vector<std::string> latch;                      // Liberty latch group: two names, then key value pairs
    std::vector<std::string> clocks;
    std::vector<ClockGate> clock_gate;                   // none, or one
    std::vector<std::pair<std::string, std::string>> functions;  // output pin and its Liberty function
    std::vector<std::string> inputs;                     // signal inputs in port order, set by bind()
    std::vector<std::string> ports;                      // every port in the netlist's order, set by bind()
    std::vector<DelayArc> delays;
    std::vector<Constraint> constraints;
    std::vector<Pulse> pulses;
    std::vector<CapacitanceState> capacitances;
    std::vector<LeakageState> leakages;
    std::vector<HoldState> holds;                        // none, or one

    bool is_output(const std::string& pin) const;
    bool is_clock(const std::string& pin) const;
};

bool is_supply(const std::string& port);
const char* edge_name(Edge edge);
const char* expect_name(Expect expect);

Description read_description(const std::string& path, const std::string& cell);
Description parse_description(const std::string& text, const std::string& cell, const std::string& file = "<string>");

// checks the description against the netlist's ports and fills inputs and ports
void bind(Description& description, const std::vector<std::string>& ports);

// What a Liberty file needs beyond bind(): no measurement said twice (CC-019), one sense and both output
// edges for every delay arc (CC-018, CC-016), setup with hold and recovery with removal (CC-017), a type
// suffix that names the reference edge (CC-033), one sleep state for each when string (CC-034), and a hold
// state to check the leakage against (CC-015). The job tests' descriptions hold single measurements, so
// only cellchar liberty asks for this.
void require_liberty(const Description& description);

}  // namespace cellchar
