#include "netlist_check.hpp"

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>

#include "error.hpp"
#include "log_text.hpp"
#include "pexcheck.hpp"

namespace cellchar {

namespace {

const char* const kSupplies[] = {"VPWR", "VGND", "VPB", "VNB"};

// the instance geometry that ngspice would otherwise take from the model's defaults
const char* const kGeometry[] = {"w", "l", "ad", "as", "pd", "ps"};

std::string joined(const std::vector<std::string>& items)
{
    std::string text;
    for (std::size_t index = 0; index < items.size(); ++index) {
        if (index > 0)
            text += index + 1 == items.size() ? " and " : ", ";
        text += items[index];
    }
    return text;
}

std::string place(const std::string& file, int line)
{
    return file + ":" + std::to_string(line);
}

// every pin that the description names, whether or not it is bound yet
std::set<std::string> described_pins(const Description& description)
{
    std::set<std::string> pins;
    auto add_steps = [&](const std::vector<Step>& steps) {
        for (const auto& step : steps)
            for (const auto& assignment : step)
                pins.insert(assignment.pin);
    };

    for (const auto& [pin, function] : description.functions)
        pins.insert(pin);
    pins.insert(description.clocks.begin(), description.clocks.end());
    for (const auto& gate : description.clock_gate) {
        pins.insert(gate.clock);
        pins.insert(gate.output);
        pins.insert(gate.enables.begin(), gate.enables.end());
    }
    for (const auto& arc : description.delays) {
        pins.insert({arc.output, arc.related});
        add_steps(arc.steps);
    }
    for (const auto& constraint : description.constraints) {
        pins.insert({constraint.pin, constraint.related, constraint.output});
        add_steps(constraint.steps);
    }
    for (const auto& pulse : description.pulses) {
        pins.insert({pulse.pin, pulse.output});
        add_steps(pulse.steps);
    }
    for (const auto& state : description.capacitances) {
        pins.insert(state.pin);
        add_steps(state.steps);
    }
    for (const auto& state : description.leakages)
        add_steps({state.inputs});
    for (const auto& hold : description.holds)
        add_steps(hold.steps);
    pins.erase("");
    return pins;
}

struct Terminal {
    const netlist::Element* device;
    std::string role;  // drain, gate, source or the model's port name
};

struct Net {
    std::string name;  // as first written
    std::vector<Terminal> terminals;
    std::vector<const netlist::Element*> capacitors;
    std::vector<const netlist::Element*> resistors;
};

class Checker {
public:
    Checker(const netlist::Subckt& subckt, const std::string& file, const Description& description,
            const std::vector<netlist::Library>& models)
        : subckt_(subckt), file_(file), description_(description), models_(models)
    {
    }

    void run()
    {
        if (models_.empty())
            throw CharError("CC-149", description_.cell + ": no section of the device models to check " + file_
                                          + " against");
        check_ports();
        for (const auto& element : subckt_.elements)
            check_device(element);
        check_bodies();
        check_nets();
        check_nodes();
    }

private:
    [[noreturn]] void fail(const char* id, int line, const std::string& what) const
    {
        throw CharError(id, description_.cell + ": " + place(file_, line) + ": " + what);
    }

    Net& net(const std::string& name)
    {
        auto [entry, added] = nets_.try_emplace(lower(name));
        if (added) {
            entry->second.name = name;
            order_.push_back(entry->first);
        }
        return entry->second;
    }

    bool is_port(const std::string& name) const
    {
        return std::any_of(subckt_.ports.begin(), subckt_.ports.end(),
                           [&](const std::string& port) { return lower(port) == lower(name); });
    }

    // nets that resistors join, by lower-case name
    std::string root(const std::string& key)
    {
        auto found = parent_.find(key);
        if (found == parent_.end() || found->second == key)
            return key;
        std::string top = root(found->second);
        parent_[key] = top;
        return top;
    }

    void join(const std::string& first, const std::string& second)
    {
        std::string a = root(lower(first));
        std::string b = root(lower(second));
        if (a != b)
            parent_[b] = a;
    }

    void check_ports();
    void check_device(const netlist::Element& element);
    void check_resistor(const netlist::Element& element);
    void check_bodies();
    void check_model(const netlist::Element& element, const netlist::Library& library,
                     const netlist::Subckt& model, const netlist::Netlist& holder);
    void check_nets();
    void check_nodes();

    const netlist::Subckt& subckt_;
    const std::string& file_;
    const Description& description_;
    const std::vector<netlist::Library>& models_;
    std::map<std::string, Net> nets_;  // by lower-case name
    std::vector<std::string> order_;
    std::map<std::string, std::string> parent_;
    std::vector<std::pair<const netlist::Element*, std::string>> bodies_;  // bodies on nets that are no port
};

// the message names the .subckt line, because bind() would blame a line of the description instead
void Checker::check_ports()
{
    const std::set<std::string> pins = described_pins(description_);
    std::set<std::string> seen;
    std::vector<std::string> unnamed;
    std::vector<std::string> supplies;
    std::vector<std::string> missing;

    for (const auto& port : subckt_.ports) {
        if (!seen.insert(port).second)
            fail("CC-141", subckt_.line, "port " + port + " is listed twice in .subckt " + subckt_.name);
        if (!is_supply(port) && pins.count(port) == 0)
            unnamed.push_back(port);
    }
    for (const char* supply : kSupplies)
        if (seen.count(supply) == 0)
            supplies.push_back(supply);
    for (const auto& pin : pins)
        if (seen.count(pin) == 0)
            missing.push_back(pin);
    if (unnamed.empty() && supplies.empty() && missing.empty())
        return;

    auto count = [](const std::vector<std::string>& names, const char* one, const char* many) {
        return std::string(names.size() == 1 ? one : many) + " " + joined(names);
    };
    std::vector<std::string> parts;
    if (!unnamed.empty())
        parts.push_back(count(unnamed, "port", "ports") + " of .subckt " + subckt_.name + " named nowhere in "
                        + description_.file);
    if (!missing.empty())
        parts.push_back(count(missing, "pin", "pins") + " of the description missing from the ports");
    if (!supplies.empty())
        parts.push_back(count(supplies, "supply", "supplies") + " missing from the ports");
    std::string what = "the ports differ from the timing description's pins: " + parts[0];
    for (std::size_t index = 1; index < parts.size(); ++index)
        what += (index + 1 == parts.size() ? ", and " : ", ") + parts[index];
    fail("CC-141", subckt_.line, what);
}

void Checker::check_device(const netlist::Element& element)
{
    if (element.kind == 'C') {
        double value = 0;
        try {
            value = netlist::parse_value(element.value);
        } catch (const netlist::ParseError&) {
            fail("CC-144", element.line,
                 "capacitor " + element.name + " has '" + element.value + "', which is no capacitance in farads");
        }
        if (value <= 0)
            fail("CC-144", element.line,
                 "capacitor " + element.name + " has " + element.value + " F, and it must be above zero");
        for (const auto& node : element.nodes)
            net(node).capacitors.push_back(&element);
        return;
    }
    if (element.kind == 'R') {
        check_resistor(element);
        return;
    }
    if (element.kind != 'X')
        fail("CC-142", element.line,
             "device " + element.name + " is no subcircuit call, and an extracted netlist holds only the kit's devices"
                 " (X), capacitors (C) and the resistors that split a net (R)");

    const netlist::Subckt* first = nullptr;
    for (const auto& library : models_) {
        const netlist::Netlist* holder = nullptr;
        const netlist::Subckt* model = library.find(element.model, &holder);
        if (!model) {
            std::string what = "device " + element.name + " calls " + element.model + ", which section "
                               + library.section + " of " + library.file + " does not define";
            if (!library.unread.empty())
                what += " (the reader refused " + std::to_string(library.unread.size())
                        + (library.unread.size() == 1 ? " included file, " : " included files, the first ")
                        + library.unread.front().what() + ")";
            fail("CC-142", element.line, what);
        }
        check_model(element, library, *model, *holder);
        if (!first)
            first = model;
    }

    // terminals by the model's port names; the body is checked, not counted
    const auto& ports = first->ports;
    for (std::size_t index = 0; index < ports.size(); ++index) {
        const std::string port = lower(ports[index]);
        const std::string& node = element.nodes[index];
        if (port == "b" && ports.size() == 4) {
            auto found = std::find_if(subckt_.ports.begin(), subckt_.ports.end(),
                                      [&](const std::string& name) { return lower(name) == lower(node); });
            if (found == subckt_.ports.end()) {
                bodies_.emplace_back(&element, node);
                continue;
            }
            if (!is_supply(*found))
                fail("CC-145", element.line,
                     "the body of device " + element.name + " is on the signal port " + *found + ", not on a supply");
            continue;
        }
        std::string role = port == "d" ? "drain" : port == "g" ? "gate" : port == "s" ? "source" : ports[index];
        net(node).terminals.push_back({&element, role});
    }
}

// A resistor is accepted only between parts of one net as extresist names them, so a resistor that
// shorts two nets is still refused.
void Checker::check_resistor(const netlist::Element& element)
{
    double value = 0;
    bool number = element.model.empty();
    try {
        value = netlist::parse_value(element.value);
    } catch (const netlist::ParseError&) {
        number = false;
    }
    if (!number)
        fail("CC-144", element.line,
             "resistor " + element.name + " has '" + element.value + (element.model.empty() ? "" : " " + element.model)
                 + "', which is no resistance in ohms");
    if (value <= 0)
        fail("CC-144", element.line,
             "resistor " + element.name + " has " + element.value + " ohm, and it must be above zero");
    const std::string& first = element.nodes.at(0);
    const std::string& second = element.nodes.at(1);
    if (lower(base_net(first)) != lower(base_net(second)))
        fail("CC-142", element.line,
             "resistor " + element.name + " joins " + first + " and " + second
                 + ", two nets, where extresist joins only the parts of one (NET, NET.tN, NET.nN)");
    for (const auto& node : element.nodes)
        net(node).resistors.push_back(&element);
    join(first, second);
}

// a body on a part of a supply net, joined to the port by resistors, is on the supply
void Checker::check_bodies()
{
    for (const auto& [element, node] : bodies_) {
        std::string group = root(lower(node));
        auto port = std::find_if(subckt_.ports.begin(), subckt_.ports.end(),
                                 [&](const std::string& name) { return root(lower(name)) == group; });
        if (port == subckt_.ports.end())
            fail("CC-145", element->line,
                 "the body of device " + element->name + " is on " + node
                     + ", which is no port of the cell and no part of one");
        if (!is_supply(*port))
            fail("CC-145", element->line,
                 "the body of device " + element->name + " is on " + node + ", a part of the signal port " + *port
                     + ", not of a supply");
    }
}

void Checker::check_model(const netlist::Element& element, const netlist::Library& library,
                          const netlist::Subckt& model, const netlist::Netlist& holder)
{
    const std::string where = model.name + " (" + place(holder.file, model.line) + ", section " + library.section + ")";
    if (element.nodes.size() != model.ports.size())
        fail("CC-142", element.line,
             "device " + element.name + " connects " + std::to_string(element.nodes.size()) + " nodes, and " + where
                 + " has " + std::to_string(model.ports.size()) + " ports");

    auto takes = [&](const std::string& key) { return model.params.count(key) + model.locals.count(key) > 0; };
    for (const auto& [key, value] : element.params)
        if (!takes(key))
            fail("CC-143", element.line,
                 "device " + element.name + " sets " + key + ", which is no parameter of " + where);

    for (const std::string key : kGeometry) {
        if (!takes(key))
            continue;
        auto given = element.params.find(key);
        if (given == element.params.end()) {
            auto fallback = model.locals.count(key) ? model.locals.at(key) : model.params.at(key);
            fail("CC-144", element.line,
                 "device " + element.name + " gives no " + key + ", so ngspice would take the default " + key + " = "
                     + fallback + " of " + where);
        }
        double value = 0;
        try {
            value = netlist::parse_value(given->second);
        } catch (const netlist::ParseError&) {
            fail("CC-144", element.line,
                 "device " + element.name + " gives " + key + "=" + given->second + ", which is no number");
        }
        if (value <= 0)
            fail("CC-144", element.line,
                 "device " + element.name + " gives " + key + "=" + given->second + ", and it must be above zero");
    }
}

// A capacitor carries no direct current, so only device terminals count. The parts of a net that resistors
// join count as one net. An undriven gate is named before the one-terminal rule, which a single gate also
// breaks.
void Checker::check_nets()
{
    std::map<std::string, std::vector<std::string>> groups;
    std::vector<std::string> roots;
    for (const auto& key : order_) {
        auto& members = groups[root(key)];
        if (members.empty())
            roots.push_back(root(key));
        members.push_back(key);
    }

    for (const auto& group : roots) {
        const auto& members = groups.at(group);
        if (std::any_of(members.begin(), members.end(), [&](const std::string& key) { return is_port(nets_.at(key).name); }))
            continue;

        Net entry;
        entry.name = nets_.at(members.front()).name;
        std::vector<std::string> parts;
        for (const auto& key : members) {
            const Net& part = nets_.at(key);
            entry.terminals.insert(entry.terminals.end(), part.terminals.begin(), part.terminals.end());
            entry.capacitors.insert(entry.capacitors.end(), part.capacitors.begin(), part.capacitors.end());
            entry.resistors.insert(entry.resistors.end(), part.resistors.begin(), part.resistors.end());
            if (key != members.front())
                parts.push_back(part.name);
        }
        std::string label = "internal net " + entry.name;
        if (!parts.empty())
            label += " (with " + joined(parts) + ", joined by resistors)";

        if (entry.terminals.empty()) {
            if (entry.capacitors.empty())
                fail("CC-146", entry.resistors.front()->line, label + " is on resistors only and on no device");
            std::vector<std::string> names;
            for (const auto* capacitor : entry.capacitors)
                names.push_back(capacitor->name);
            fail("CC-146", entry.capacitors.front()->line,
                 label + " is on capacitors only (" + joined(names) + ") and on no device");
        }

        std::vector<std::string> gates;
        for (const auto& terminal : entry.terminals)
            if (terminal.role == "gate")
                gates.push_back(terminal.device->name);
        if (gates.size() == entry.terminals.size())
            fail("CC-147", entry.terminals.front().device->line,
                 label + " is on the " + (gates.size() == 1 ? "gate of " : "gates of ") + joined(gates)
                     + " only, so nothing drives it");

        if (entry.terminals.size() == 1) {
            const Terminal& only = entry.terminals.front();
            fail("CC-146", only.device->line,
                 label + " has one terminal, the " + only.role + " of " + only.device->name);
        }
    }
}

// the storage nodes that the sleep states set, and a clock gate's enable node, must be nets of the netlist
void Checker::check_nodes()
{
    auto require = [&](const std::string& node, int line) {
        if (nets_.count(lower(node)) == 0 && !is_port(node))
            throw CharError("CC-148", description_.cell + ": " + place(description_.file, line) + ": node " + node
                                          + " is no net of " + file_);
    };
    for (const auto& gate : description_.clock_gate)
        require(gate.node, gate.line);
    for (const auto& state : description_.leakages)
        for (const auto& [node, level] : state.nodes)
            require(node, state.line);
}

}  // namespace

std::vector<netlist::Library> read_models(const std::string& models, const std::vector<std::string>& processes)
{
    std::vector<netlist::Library> libraries;
    for (const auto& process : processes) {
        if (std::any_of(libraries.begin(), libraries.end(),
                        [&](const netlist::Library& library) { return lower(library.section) == lower(process); }))
            continue;
        try {
            libraries.push_back(netlist::read_library(models, process));
        } catch (const netlist::ParseError& error) {
            throw CharError("CC-149", "device models, section " + process + " of " + models + ": " + error.what());
        }
    }
    if (libraries.empty())
        throw CharError("CC-149", "no section of the device models " + models + " is named");
    return libraries;
}

void check_netlist(const netlist::Subckt& subckt, const std::string& file, const Description& description,
                   const std::vector<netlist::Library>& models)
{
    Checker(subckt, file, description, models).run();
}

LoadedCell load_cell(const std::string& description_file, const std::string& netlist_file, const std::string& cell,
                     const std::vector<netlist::Library>& models)
{
    LoadedCell loaded;
    loaded.description = read_description(description_file, cell);
    loaded.netlist = std::filesystem::absolute(netlist_file).string();

    netlist::Netlist netlist;
    try {
        netlist = netlist::read_file(loaded.netlist);
    } catch (const netlist::ParseError& error) {
        throw CharError("CC-140", cell + ": " + error.what());
    }
    const netlist::Subckt* subckt = netlist.find(cell);
    if (!subckt || subckt->elements.empty())
        throw CharError("CC-093", cell + ": " + loaded.netlist + " holds no subcircuit " + cell + " with devices");

    check_netlist(*subckt, loaded.netlist, loaded.description, models);
    bind(loaded.description, subckt->ports);
    return loaded;
}

}  // namespace cellchar
