#include "description.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include "error.hpp"
#include "leakage_check.hpp"
#include "netlist/words.hpp"

namespace cellchar {

namespace {

class LineReader {
public:
    LineReader(std::string cell, std::string file, int line, std::vector<std::string> words)
        : cell_(std::move(cell)), file_(std::move(file)), line_(line), words_(std::move(words)) {}

    [[noreturn]] void fail(const std::string& id, const std::string& what) const
    {
        throw CharError(id, cell_ + ": " + file_ + ":" + std::to_string(line_) + ": " + what);
    }

    bool done() const { return next_ >= words_.size(); }
    int line() const { return line_; }

    std::string word(const char* what)
    {
        if (done())
            fail("CC-002", std::string("missing ") + what + " in '" + joined() + "'");
        return words_[next_++];
    }

    Edge edge()
    {
        std::string text = word("edge");
        if (text == "rise")
            return Edge::rise;
        if (text == "fall")
            return Edge::fall;
        fail("CC-003", "edge must be rise or fall, not '" + text + "'");
    }

    Expect expect()
    {
        std::string text = word("expected output behaviour");
        if (text == "rise")
            return Expect::rise;
        if (text == "fall")
            return Expect::fall;
        if (text == "keep")
            return Expect::keep;
        if (text == "pulse")
            return Expect::pulse;
        fail("CC-004", "expected output behaviour must be rise, fall, keep or pulse, not '" + text + "'");
    }

    void colon()
    {
        std::string text = word("':'");
        if (text != ":")
            fail("CC-005", "expected ':' before the steps, found '" + text + "'");
    }

    Assignment assignment(const std::string& text) const
    {
        auto equals = text.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 2 != text.size()
            || (text.back() != '0' && text.back() != '1'))
            fail("CC-006", "'" + text + "' is not PIN=0 or PIN=1");
        return {text.substr(0, equals), text.back() - '0'};
    }

    std::vector<Step> steps()
    {
        std::vector<Step> steps(1);
        while (!done()) {
            std::string text = words_[next_++];
            if (text == ";") {
                if (steps.back().empty())
                    fail("CC-007", "empty step");
                steps.emplace_back();
            } else if (text == "|") {
                --next_;
                break;
            } else {
                steps.back().push_back(assignment(text));
            }
        }
        if (steps.back().empty())
            fail("CC-007", "empty step");
        return steps;
    }

    std::string joined() const
    {
        std::string text;
        for (const auto& word : words_)
            text += (text.empty() ? "" : " ") + word;
        return text;
    }

private:
    std::string cell_;
    std::string file_;
    int line_;
    std::vector<std::string> words_;
    std::size_t next_ = 1;
};

const std::set<std::string> kConstraintTypes = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling"};

const std::set<std::string> kDelayTypes = {"combinational", "rising_edge", "falling_edge", "clear", "preset"};

const std::set<std::string> kSenses = {"positive_unate", "negative_unate", "non_unate"};

}  // namespace

bool ClockGate::negedge() const
{
    return type.size() > 8 && type.compare(type.size() - 8, 8, "_negedge") == 0;
}

bool is_supply(const std::string& port)
{
    return port == "VPWR" || port == "VGND" || port == "VPB" || port == "VNB";
}

const char* edge_name(Edge edge)
{
    return edge == Edge::rise ? "rise" : "fall";
}

const char* expect_name(Expect expect)
{
    switch (expect) {
    case Expect::rise:
        return "rise";
    case Expect::fall:
        return "fall";
    case Expect::pulse:
        return "pulse";
    default:
        return "keep";
    }
}

bool Description::is_output(const std::string& pin) const
{
    return std::any_of(functions.begin(), functions.end(), [&](const auto& entry) { return entry.first == pin; });
}

bool Description::is_clock(const std::string& pin) const
{
    return std::find(clocks.begin(), clocks.end(), pin) != clocks.end();
}

Description parse_description(const std::string& text, const std::string& cell, const std::string& file)
{
    Description description;
    description.cell = cell;
    description.file = file;

    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    std::map<std::string, int> given;  // single-valued keys and their lines
    while (std::getline(stream, raw)) {
        ++number;
        auto words = netlist::words_of(raw);
        if (words.empty())
            continue;
        LineReader line(cell, file, number, words);
        const std::string& keyword = words[0];
        auto once = [&](const std::string& key, const std::string& what) {
            auto [found, fresh] = given.emplace(key, number);
            if (!fresh)
                line.fail("CC-019", what + " is given at line " + std::to_string(found->second) + " already");
        };

        if (keyword == "kit") {
            once("kit", "the kit cell");
            description.kit_cell = line.word("kit cell");
        } else if (keyword == "latch") {
            once("latch", "the latch group");
            while (!line.done())
                description.latch.push_back(line.word("latch word"));
            if (description.latch.size() < 4 || description.latch.size() % 2 != 0)
                line.fail("CC-008", "latch needs two names and key value pairs");
        } else if (keyword == "clock_gate") {
            ClockGate gate;
            gate.line = number;
            gate.type = line.word("clock-gating type");
            if (gate.type != "latch_posedge" && gate.type != "latch_negedge" && gate.type != "generic_posedge"
                && gate.type != "generic_negedge")
                line.fail("CC-009", "clock-gating type must be latch_posedge, latch_negedge, generic_posedge or "
                                    "generic_negedge, not '" + gate.type + "'");
            std::map<std::string, std::string*> keys = {{"clock", &gate.clock},   {"output", &gate.output},
                                                         {"state", &gate.state}, {"node", &gate.node}};
            while (!line.done()) {
                std::string key = line.word("clock-gate key");
                if (key == "enable") {
                    gate.enables.push_back(line.word("clock-gate value"));
                    continue;
                }
                auto found = keys.find(key);
                if (found == keys.end())
                    line.fail("CC-008", "unknown clock-gate key '" + key + "'");
                if (!found->second->empty())
                    line.fail("CC-008", "clock-gate key '" + key + "' given twice");
                *found->second = line.word("clock-gate value");
            }
            for (const auto& [key, value] : keys)
                if (value->empty())
                    line.fail("CC-008", "clock_gate needs " + key);
            if (gate.enables.empty())
                line.fail("CC-008", "clock_gate needs enable");

            // A latch_ type names a cell with one enable pin. Yosys's clockgate pass maps such a cell and ties
            // or leaves open any other input, so a second enable needs a generic_ type, which it does not map.
            bool generic = gate.type.rfind("generic_", 0) == 0;
            if (!generic && gate.enables.size() != 1)
                line.fail("CC-009", gate.type + " has one enable pin; two or more need generic_" + gate.type.substr(6));
            if (generic && gate.enables.size() < 2)
                line.fail("CC-009", gate.type + " is for two or more enable pins; one needs latch_" + gate.type.substr(8));
            if (!description.clock_gate.empty())
                line.fail("CC-008", "a cell has one clock_gate line");
            description.clock_gate.push_back(gate);
        } else if (keyword == "clock") {
            while (!line.done()) {
                std::string pin = line.word("clock pin");
                once("clock " + pin, "clock " + pin);
                description.clocks.push_back(pin);
            }
        } else if (keyword == "function") {
            std::string pin = line.word("output pin");
            once("function " + pin, "the function of " + pin);
            description.functions.emplace_back(pin, line.word("function"));
        } else if (keyword == "delay") {
            DelayArc arc;
            arc.line = number;
            arc.output = line.word("output pin");
            arc.output_edge = line.edge();
            arc.related = line.word("related pin");
            arc.related_edge = line.edge();
            arc.timing_type = line.word("timing type");
            if (!kDelayTypes.count(arc.timing_type))
                line.fail("CC-009", "unknown delay timing type '" + arc.timing_type + "'");
            arc.timing_sense = line.word("timing sense");
            if (!kSenses.count(arc.timing_sense))
                line.fail("CC-009", "unknown timing sense '" + arc.timing_sense + "'");
            line.colon();
            arc.steps = line.steps();
            description.delays.push_back(std::move(arc));
        } else if (keyword == "constraint") {
            Constraint constraint;
            constraint.line = number;
            constraint.timing_type = line.word("timing type");
            if (!kConstraintTypes.count(constraint.timing_type))
                line.fail("CC-009", "unknown constraint timing type '" + constraint.timing_type + "'");
            constraint.pin = line.word("constrained pin");
            constraint.pin_edge = line.edge();
            constraint.related = line.word("related pin");
            constraint.related_edge = line.edge();
            constraint.output = line.word("output pin");
            constraint.expect = line.expect();
            line.colon();
            constraint.steps = line.steps();
            description.constraints.push_back(std::move(constraint));
        } else if (keyword == "pulse") {
            Pulse pulse;
            pulse.line = number;
            pulse.pin = line.word("pulsed pin");
            pulse.first_edge = line.edge();
            pulse.output = line.word("output pin");
            pulse.expect = line.expect();
            if (pulse.expect == Expect::keep)
                line.fail("CC-004", "a pulse must make its output rise or fall");
            line.colon();
            pulse.steps = line.steps();
            description.pulses.push_back(std::move(pulse));
        } else if (keyword == "capacitance") {
            CapacitanceState state;
            state.line = number;
            state.pin = line.word("pin");
            line.colon();
            state.steps = line.steps();
            description.capacitances.push_back(std::move(state));
        } else if (keyword == "leakage") {
            LeakageState state;
            state.line = number;
            state.when = line.word("when condition");
            line.colon();
            auto steps = line.steps();
            if (steps.size() != 1)
                line.fail("CC-010", "a leakage state has one step of input levels");
            state.inputs = steps[0];
            if (line.done() || line.word("'|'") != "|")
                line.fail("CC-010", "a leakage state needs '|' and the levels of its storage nodes");
            while (!line.done()) {
                Assignment node = line.assignment(line.word("node level"));
                state.nodes.emplace_back(node.pin, node.level);
            }
            description.leakages.push_back(std::move(state));
        } else if (keyword == "hold") {
            HoldState state;
            state.line = number;
            state.when = line.word("when condition");
            line.colon();
            state.steps = line.steps();
            if (!description.holds.empty())
                line.fail("CC-014", "a cell has one hold state");
            description.holds.push_back(std::move(state));
        } else {
            line.fail("CC-001", "unknown keyword '" + keyword + "'");
        }
        if (!line.done())
            line.fail("CC-002", "unexpected words at the end of '" + line.joined() + "'");
    }

    for (const auto& gate : description.clock_gate)
        if (!description.latch.empty())
            throw CharError("CC-008", cell + ": " + file + ":" + std::to_string(gate.line)
                                          + ": a clock gate's enable latch is its statetable, not a latch line");
    if (description.kit_cell.empty())
        throw CharError("CC-011", cell + ": " + file + ": no kit line naming the nearest kit cell");
    if (description.functions.empty())
        throw CharError("CC-011", cell + ": " + file + ": no function line for an output");
    if (description.leakages.empty())
        throw CharError("CC-011", cell + ": " + file + ": no leakage state");
    return description;
}

Description read_description(const std::string& path, const std::string& cell)
{
    std::ifstream file(path);
    if (!file)
        throw CharError("CC-012", cell + ": cannot read the timing description " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_description(text.str(), cell, path);
}

namespace {

[[noreturn]] void fail_at(const Description& description, int line, const std::string& id, const std::string& what)
{
    throw CharError(id, description.cell + ": " + description.file + ":" + std::to_string(line) + ": " + what);
}

// replays the steps, checking that the first sets every input and the rest are edges
std::map<std::string, int> replay(const Description& description, const std::vector<Step>& steps, int line)
{
    std::map<std::string, int> levels;
    for (std::size_t index = 0; index < steps.size(); ++index) {
        std::set<std::string> seen;
        for (const auto& assignment : steps[index]) {
            if (std::find(description.inputs.begin(), description.inputs.end(), assignment.pin)
                == description.inputs.end())
                fail_at(description, line, "CC-020", "'" + assignment.pin + "' is not an input of the cell");
            if (!seen.insert(assignment.pin).second)
                fail_at(description, line, "CC-021", "'" + assignment.pin + "' is set twice in one step");
            if (index > 0 && levels.at(assignment.pin) == assignment.level)
                fail_at(description, line, "CC-022",
                        "'" + assignment.pin + "=" + std::to_string(assignment.level) + "' in step "
                            + std::to_string(index + 1) + " is no edge");
            levels[assignment.pin] = assignment.level;
        }
        if (index == 0 && levels.size() != description.inputs.size())
            fail_at(description, line, "CC-023", "the first step must set every input");
    }
    return levels;
}

void require_output(const Description& description, const std::string& pin, int line)
{
    if (!description.is_output(pin))
        fail_at(description, line, "CC-024", "'" + pin + "' is not an output with a function line");
}

int before(Edge edge)
{
    return edge == Edge::rise ? 0 : 1;
}

}  // namespace

void bind(Description& description, const std::vector<std::string>& ports)
{
    description.ports = ports;
    description.inputs.clear();
    for (const auto& port : ports)
        if (!is_supply(port) && !description.is_output(port))
            description.inputs.push_back(port);
    for (const auto& [pin, function] : description.functions)
        if (std::find(ports.begin(), ports.end(), pin) == ports.end())
            throw CharError("CC-024", description.cell + ": output '" + pin + "' is not a port of the netlist");
    for (const auto& clock : description.clocks)
        if (std::find(description.inputs.begin(), description.inputs.end(), clock) == description.inputs.end())
            throw CharError("CC-020", description.cell + ": clock '" + clock + "' is not an input of the cell");

    for (const auto& gate : description.clock_gate) {
        auto is_input = [&](const std::string& pin) {
            return std::find(description.inputs.begin(), description.inputs.end(), pin) != description.inputs.end();
        };
        std::vector<std::string> pins = gate.enables;
        pins.push_back(gate.clock);
        for (const auto& pin : pins)
            if (!is_input(pin) || std::count(pins.begin(), pins.end(), pin) != 1)
                fail_at(description, gate.line, "CC-030",
                        "the clock and enable pins must be distinct inputs of the cell, and " + pin + " is not");
        require_output(description, gate.output, gate.line);
        if (!description.is_clock(gate.clock))
            fail_at(description, gate.line, "CC-030", "the clock pin " + gate.clock + " needs a clock line");
    }

    for (const auto& arc : description.delays) {
        require_output(description, arc.output, arc.line);
        if (arc.steps.size() < 2)
            fail_at(description, arc.line, "CC-025", "a delay needs a first step and the measured edge");
        std::vector<Step> setup(arc.steps.begin(), arc.steps.end() - 1);
        auto levels = replay(description, setup, arc.line);
        const Step& last = arc.steps.back();
        if (last.size() != 1 || last[0].pin != arc.related || last[0].level != 1 - before(arc.related_edge))
            fail_at(description, arc.line, "CC-025",
                    "the last step must be the one edge " + arc.related + "=" + std::to_string(1 - before(arc.related_edge)));
        if (levels.at(arc.related) != before(arc.related_edge))
            fail_at(description, arc.line, "CC-025", "the measured edge of " + arc.related + " is no edge");
    }

    for (const auto& constraint : description.constraints) {
        require_output(description, constraint.output, constraint.line);
        auto levels = replay(description, constraint.steps, constraint.line);
        if (constraint.pin == constraint.related)
            fail_at(description, constraint.line, "CC-026", "a constraint needs two pins");
        for (auto [pin, edge] : {std::pair{constraint.pin, constraint.pin_edge},
                                 std::pair{constraint.related, constraint.related_edge}})
            if (levels.at(pin) != before(edge))
                fail_at(description, constraint.line, "CC-026",
                        pin + " must be " + std::to_string(before(edge)) + " before its " + edge_name(edge));
    }

    for (const auto& pulse : description.pulses) {
        require_output(description, pulse.output, pulse.line);
        auto levels = replay(description, pulse.steps, pulse.line);
        if (levels.at(pulse.pin) != before(pulse.first_edge))
            fail_at(description, pulse.line, "CC-027",
                    pulse.pin + " must be " + std::to_string(before(pulse.first_edge)) + " before the pulse");
    }

    for (const auto& state : description.capacitances) {
        auto levels = replay(description, state.steps, state.line);
        if (levels.count(state.pin) == 0 || levels.at(state.pin) != 0)
            fail_at(description, state.line, "CC-028", state.pin + " must be 0 before its capacitance is measured");
    }

    for (const auto& state : description.leakages) {
        replay(description, {state.inputs}, state.line);

        // the when string, which Liberty keeps, must say what the levels on its line say
        std::map<std::string, int> said;
        for (const auto& assignment : state.inputs)
            said[assignment.pin] = assignment.level;
        for (const auto& [node, level] : state.nodes)
            said[node] = level;
        for (const auto& [pin, level] : parse_when(state.when, description.cell)) {
            auto found = said.find(pin);
            if (found == said.end() || found->second != level)
                fail_at(description, state.line, "CC-013",
                        "'" + state.when + "' gives " + pin + " another level than the line does");
        }
        if (state.nodes.empty())
            fail_at(description, state.line, "CC-029", "a leakage state needs the levels of its storage nodes");

        // a clock gate sleeps only with its enable cleared, so an enabled state never enters the figure
        for (const auto& gate : description.clock_gate) {
            auto node = std::find_if(state.nodes.begin(), state.nodes.end(),
                                     [&](const auto& entry) { return entry.first == gate.node; });
            if (node == state.nodes.end())
                fail_at(description, state.line, "CC-031",
                        "a clock gate's sleep state must give its enable node " + gate.node + " a level");
            if (node->second != 0)
                fail_at(description, state.line, "CC-031",
                        "'" + state.when + "' holds " + gate.node + " = 1, and a clock gate sleeps with it at 0");
        }
        const auto& first = description.leakages.front().nodes;
        bool same = state.nodes.size() == first.size();
        for (std::size_t k = 0; same && k < first.size(); ++k)
            same = state.nodes[k].first == first[k].first;
        if (!same)
            fail_at(description, state.line, "CC-029", "every leakage state must name the same nodes in one order");
    }

    for (auto& hold : description.holds) {
        auto levels = replay(description, hold.steps, hold.line);
        auto state = std::find_if(description.leakages.begin(), description.leakages.end(),
                                  [&](const LeakageState& leakage) { return leakage.when == hold.when; });
        if (state == description.leakages.end())
            fail_at(description, hold.line, "CC-014", "'" + hold.when + "' is no leakage state of the cell");
        hold.state = static_cast<std::size_t>(state - description.leakages.begin());
        for (const auto& assignment : state->inputs)
            if (levels.at(assignment.pin) != assignment.level)
                fail_at(description, hold.line, "CC-014",
                        "the steps leave " + assignment.pin + " at " + std::to_string(levels.at(assignment.pin))
                            + ", not at the level of '" + hold.when + "'");
    }
}

namespace {

std::string steps_text(const std::vector<Step>& steps)
{
    std::string text = ":";
    for (std::size_t index = 0; index < steps.size(); ++index) {
        std::vector<std::string> words;
        for (const auto& assignment : steps[index])
            words.push_back(assignment.pin + "=" + std::to_string(assignment.level));
        std::sort(words.begin(), words.end());
        if (index > 0)
            text += " ;";
        for (const auto& word : words)
            text += " " + word;
    }
    return text;
}

std::string arc_text(const DelayArc& arc)
{
    return "delay " + arc.output + " " + edge_name(arc.output_edge) + " " + arc.related + " "
           + edge_name(arc.related_edge) + " " + arc.timing_type + " " + arc.timing_sense;
}

std::string constraint_text(const Constraint& constraint)
{
    return constraint.timing_type + " " + constraint.pin + " " + edge_name(constraint.pin_edge) + " "
           + constraint.related + " " + edge_name(constraint.related_edge);
}

// lines are compared as parsed, so blanks and the order of the assignments within a step do not matter
void require_distinct(const Description& description)
{
    std::map<std::string, int> seen;
    auto once = [&](const std::string& text, int line) {
        auto [found, fresh] = seen.emplace(text, line);
        if (!fresh)
            fail_at(description, line, "CC-019",
                    "repeats line " + std::to_string(found->second) + " (" + text + ")");
    };
    for (const auto& arc : description.delays)
        once(arc_text(arc) + " " + steps_text(arc.steps), arc.line);
    for (const auto& constraint : description.constraints)
        once("constraint " + constraint_text(constraint) + " " + constraint.output + " "
                 + expect_name(constraint.expect) + " " + steps_text(constraint.steps),
             constraint.line);
    for (const auto& pulse : description.pulses)
        once("pulse " + pulse.pin + " " + edge_name(pulse.first_edge) + " " + pulse.output + " "
                 + expect_name(pulse.expect) + " " + steps_text(pulse.steps),
             pulse.line);
    for (const auto& state : description.capacitances)
        once("capacitance " + state.pin + " " + steps_text(state.steps), state.line);

    // a sleep state is its levels, whatever its when string says
    for (const auto& state : description.leakages) {
        std::vector<std::string> nodes;
        for (const auto& [node, level] : state.nodes)
            nodes.push_back(node + "=" + std::to_string(level));
        std::sort(nodes.begin(), nodes.end());
        std::string text = "leakage " + steps_text({state.inputs}) + " |";
        for (const auto& node : nodes)
            text += " " + node;
        once(text, state.line);
    }
}

// Liberty writes one timing group for each output, related pin, timing type and sense, holding both
// output edges
void require_whole_arcs(const Description& description)
{
    for (const auto& arc : description.delays) {
        bool other_edge = false;
        for (const auto& other : description.delays) {
            if (other.output != arc.output || other.related != arc.related || other.timing_type != arc.timing_type)
                continue;
            if (other.timing_sense != arc.timing_sense) {
                const DelayArc& first = arc.line < other.line ? arc : other;
                const DelayArc& second = arc.line < other.line ? other : arc;
                fail_at(description, second.line, "CC-018",
                        "'" + arc_text(second) + "' has another sense than line " + std::to_string(first.line) + " ("
                            + first.timing_sense + "), and one timing group has one sense");
            }
            other_edge = other_edge || other.output_edge != arc.output_edge;
        }
        if (!other_edge)
            fail_at(description, arc.line, "CC-016",
                    "'" + arc_text(arc) + "' has no line for " + arc.output + " "
                        + edge_name(arc.output_edge == Edge::rise ? Edge::fall : Edge::rise) + " from "
                        + arc.related + " (" + arc.timing_type + "), so its timing group would miss that edge");
    }
}

std::string partner_type(const std::string& type)
{
    static const std::map<std::string, std::string> partners = {
        {"setup", "hold"}, {"hold", "setup"}, {"recovery", "removal"}, {"removal", "recovery"}};
    auto underscore = type.find('_');
    return partners.at(type.substr(0, underscore)) + type.substr(underscore);
}

void require_partners(const Description& description)
{
    for (const auto& constraint : description.constraints) {
        std::string partner = partner_type(constraint.timing_type);
        bool found = std::any_of(description.constraints.begin(), description.constraints.end(), [&](const auto& other) {
            return other.timing_type == partner && other.pin == constraint.pin && other.pin_edge == constraint.pin_edge
                   && other.related == constraint.related && other.related_edge == constraint.related_edge;
        });
        if (!found)
            fail_at(description, constraint.line, "CC-017",
                    "'" + constraint_text(constraint) + "' has no " + partner + " line for the same pins and edges");
    }
}

// Liberty reads the reference edge from the type's suffix alone, so a line measured against the other
// edge would be written under the wrong one
void require_suffixes(const Description& description)
{
    for (const auto& constraint : description.constraints) {
        bool rising = constraint.timing_type.size() > 7
                      && constraint.timing_type.compare(constraint.timing_type.size() - 7, 7, "_rising") == 0;
        if (rising != (constraint.related_edge == Edge::rise))
            fail_at(description, constraint.line, "CC-033",
                    "'" + constraint_text(constraint) + "' is measured against " + constraint.related + " "
                        + edge_name(constraint.related_edge) + ", which " + constraint.timing_type + " does not name");
    }
}

// each when string names one leakage_power group
void require_distinct_states(const Description& description)
{
    std::map<std::string, int> seen;
    for (const auto& state : description.leakages) {
        auto [found, fresh] = seen.emplace(state.when, state.line);
        if (!fresh)
            fail_at(description, state.line, "CC-034",
                    "'" + state.when + "' already names the sleep state of line " + std::to_string(found->second));
    }
}

}  // namespace

void require_liberty(const Description& description)
{
    require_distinct(description);
    require_whole_arcs(description);
    require_partners(description);
    require_suffixes(description);
    require_distinct_states(description);
    if (description.holds.empty())
        throw CharError("CC-015", description.cell + ": " + description.file
                                      + " has no hold state, so its leakage has nothing to agree with");
}

}  // namespace cellchar
