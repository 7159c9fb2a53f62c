#include "circuit.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "error.hpp"
#include "netlist/words.hpp"
#include "netlist/spice.hpp"

namespace cellgen {

namespace {

double parameter(const netlist::Element& element, const std::string& key, const std::string& cell,
                 const std::string& file) {
    auto found = element.params.find(key);
    if (found == element.params.end())
        throw GenError("CG-012", cell + ": device " + element.name + " has no " + key);
    try {
        return netlist::parse_value(found->second, file, element.line);
    } catch (const netlist::ParseError& error) {
        throw GenError("CG-012", cell + ": device " + element.name + " has " + key + "=" + found->second +
                                     ", which is not a number (" + file + ":" + std::to_string(element.line) + ")");
    }
}

Coord on_grid(const Tech& tech, double value, const std::string& what) {
    try {
        return tech.to_db(value);
    } catch (const GenError&) {
        throw GenError("CG-019", what + " is off the " + std::to_string(tech.unit_um()) + " um database grid");
    }
}

}  // namespace

Circuit read_circuit(const std::string& schematic, const std::string& cell, const Tech& tech) {
    netlist::Netlist file;
    try {
        file = netlist::read_file(schematic);
    } catch (const netlist::ParseError& error) {
        throw GenError("CG-010", cell + ": schematic " + schematic + ": " + error.what());
    }
    const netlist::Subckt* subckt = file.find(cell);
    if (!subckt) throw GenError("CG-011", cell + ": schematic " + schematic + " has no subcircuit " + cell);
    if (subckt->elements.empty()) throw GenError("CG-011", cell + ": subcircuit " + cell + " has no device");

    Circuit circuit;
    circuit.cell = cell;
    circuit.ports = subckt->ports;
    std::set<std::string> ports(subckt->ports.begin(), subckt->ports.end());
    for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"})
        if (!ports.count(supply)) throw GenError("CG-013", cell + ": schematic has no port " + supply);

    for (const auto& element : subckt->elements) {
        if (element.kind != 'X' && element.kind != 'M')
            throw GenError("CG-014", cell + ": device " + element.name + " is not a transistor");
        if (element.nodes.size() != 4)
            throw GenError("CG-014", cell + ": device " + element.name + " has " + std::to_string(element.nodes.size()) +
                                         " terminals, a transistor has 4");
        const DeviceRule* rule = tech.device(element.model);
        if (!rule)
            throw GenError("CG-015", cell + ": device " + element.name + " is a " + element.model +
                                         ", which the rule table does not hold");

        Device device;
        device.name = element.name;
        device.schematic = element.name;
        device.row = rule->row;
        device.model = element.model;
        device.drain = element.nodes[0];
        device.gate = element.nodes[1];
        device.source = element.nodes[2];
        device.bulk = element.nodes[3];
        device.gate_layer = rule->gate;

        std::string expected_bulk = rule->row == 'n' ? "VNB" : "VPB";
        if (device.bulk != expected_bulk)
            throw GenError("CG-016", cell + ": device " + device.name + " has bulk " + device.bulk + ", the row needs " +
                                         expected_bulk);

        double width = parameter(element, "w", cell, schematic);
        double length = parameter(element, "l", cell, schematic);
        std::string where = cell + ": device " + device.name;
        device.length = on_grid(tech, length, where + " l=" + std::to_string(length));
        bool length_ok = false;
        for (Coord allowed : rule->lengths) length_ok = length_ok || allowed == device.length;
        if (!length_ok)
            throw GenError("CG-015", cell + ": device " + device.name + " has l=" + std::to_string(length) +
                                         ", which the rule table does not hold for " + element.model);

        Coord total = on_grid(tech, width, where + " w=" + std::to_string(width));
        if (total < tech.rule("diff_width_min"))
            throw GenError("CG-017", cell + ": device " + device.name + " is " + std::to_string(width) +
                                         " um wide, under " + tech.source("diff_width_min"));

        // fold a device wider than its row into equal fingers
        Coord row_max = tech.rule(rule->row == 'n' ? "ndiff_width_max" : "pdiff_width_max");
        int fingers = int((total + row_max - 1) / row_max);
        Coord finger = total / fingers;
        if (finger * fingers != total)
            throw GenError("CG-018", cell + ": device " + device.name + " cannot be folded into " +
                                         std::to_string(fingers) + " equal fingers on the database grid");
        if (finger < tech.rule("diff_width_min"))
            throw GenError("CG-017", cell + ": device " + device.name + " is wider than its row and its " + std::to_string(fingers) +
                                         " fingers would be " + std::to_string(tech.to_um(finger)) + " um wide, under " +
                                         tech.source("diff_width_min"));
        for (int index = 0; index < fingers; ++index) {
            Device part = device;
            part.width = finger;
            if (fingers > 1) part.name = device.name + "_f" + std::to_string(index);
            circuit.devices.push_back(part);
        }
    }
    return circuit;
}

LayoutSpec read_layout_spec(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw GenError("CG-020", cell + ": layout file " + path + " cannot be read");

    LayoutSpec spec;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::vector<std::string> tokens = netlist::words_of(line);
        if (tokens.empty()) continue;

        std::string where = cell + ": layout file " + path + ":" + std::to_string(number);
        if (tokens[0] == "sites" && tokens.size() == 2) {
            try {
                size_t used = 0;
                spec.sites = std::stoi(tokens[1], &used);
                if (used != tokens[1].size() || spec.sites <= 0) throw std::invalid_argument("sites");
            } catch (const std::exception&) {
                throw GenError("CG-021", where + ": sites must be a positive whole number");
            }
        } else if (tokens[0] == "order" && tokens.size() >= 3) {
            spec.order.assign(tokens.begin() + 1, tokens.end());
        } else if (tokens[0] == "pin" && tokens.size() == 3) {
            if (tokens[2] == "left") spec.pins[tokens[1]] = PinSide::Left;
            else if (tokens[2] == "right") spec.pins[tokens[1]] = PinSide::Right;
            else if (tokens[2] == "any") spec.pins[tokens[1]] = PinSide::Any;
            else throw GenError("CG-021", where + ": pin side must be left, right or any");
        } else {
            throw GenError("CG-021", where + ": cannot read '" + line + "'");
        }
    }
    return spec;
}

}  // namespace cellgen
