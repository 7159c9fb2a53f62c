#include "circuit.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "electrical.hpp"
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

// m, nf and mult of exactly 1 change nothing, and any other value or parameter
// would be dropped and the device drawn too small
void check_parameters(const netlist::Element& element, const std::string& cell, const std::string& file) {
    for (const auto& [key, text] : element.params) {
        if (key == "w" || key == "l") continue;
        bool multiplier = key == "m" || key == "nf" || key == "mult";
        if (multiplier && parameter(element, key, cell, file) == 1.0) continue;
        throw GenError("CG-012", cell + ": device " + element.name + " has " + key + "=" + text +
                                     ", which cellgen does not draw (it reads w and l, and m, nf and mult only as 1)");
    }
}

std::string number_text(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string count_text(double count) {
    if (count < 1e15) return std::to_string(static_cast<long long>(count));
    return number_text(count);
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

    check_ports(*subckt, cell, schematic);

    Circuit circuit;
    circuit.cell = cell;
    circuit.ports = subckt->ports;
    std::set<std::string> ports(subckt->ports.begin(), subckt->ports.end());
    for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"})
        if (!ports.count(supply)) throw GenError("CG-013", cell + ": schematic has no port " + supply);

    int most_columns = tech.limit("poly_columns");
    std::string limit_where = "limit poly_columns at " + tech.limit_source("poly_columns");
    double half_unit = tech.unit_um() / 2;

    struct Fold {
        Device device;
        int fingers = 1;
        Coord finger = 0;
    };
    std::vector<Fold> folds;
    std::map<char, int> row_fingers;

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

        check_parameters(element, cell, schematic);
        double width = parameter(element, "w", cell, schematic);
        double length = parameter(element, "l", cell, schematic);
        std::string where = cell + ": device " + device.name;

        // Sizes are held to the table and the limits in um first, because a
        // value such as 1e300 would overflow the conversion to database units.
        bool listed = false;
        for (Coord allowed : rule->lengths) listed = listed || std::fabs(length - tech.to_um(allowed)) < half_unit;
        if (!listed)
            throw GenError("CG-015", where + " has l=" + number_text(length) + ", which the rule table does not hold for " +
                                         element.model);

        if (width < tech.rule_um("diff_width_min") - half_unit)
            throw GenError("CG-017", where + " is " + number_text(width) + " um wide, under " + tech.source("diff_width_min"));

        std::string row_rule = rule->row == 'n' ? "ndiff_width_max" : "pdiff_width_max";
        double row_max_um = tech.rule_um(row_rule);
        if (width > most_columns * row_max_um + half_unit)
            throw GenError("CG-023", where + " is " + number_text(width) + " um wide and needs " +
                                         count_text(std::ceil(width / row_max_um - 1e-6)) + " fingers of " +
                                         number_text(row_max_um) + " um, more than the " + std::to_string(most_columns) +
                                         " poly columns a cell may hold (" + limit_where + ")");

        device.length = on_grid(tech, length, where + " l=" + std::to_string(length));
        Coord total = on_grid(tech, width, where + " w=" + std::to_string(width));

        // fold a device wider than its row into equal fingers
        Coord row_max = tech.rule(row_rule);
        int fingers = int((total + row_max - 1) / row_max);
        Coord finger = total / fingers;
        if (finger * fingers != total)
            throw GenError("CG-018", cell + ": device " + device.name + " cannot be folded into " +
                                         std::to_string(fingers) + " equal fingers on the database grid");
        if (finger < tech.rule("diff_width_min"))
            throw GenError("CG-017", cell + ": device " + device.name + " is wider than its row and its " + std::to_string(fingers) +
                                         " fingers would be " + std::to_string(tech.to_um(finger)) + " um wide, under " +
                                         tech.source("diff_width_min"));

        // every finger takes a poly column of its own in its row
        int& in_row = row_fingers[rule->row];
        in_row += fingers;
        if (in_row > most_columns)
            throw GenError("CG-033", where + " brings the " + std::string(1, rule->row) + " row to " + std::to_string(in_row) +
                                         " fingers, one poly column each, more than the placer orders exactly (" +
                                         std::to_string(most_columns) + ", " + limit_where + ")");
        folds.push_back({device, fingers, finger});
    }

    check_nets(*subckt, cell, schematic);

    for (const auto& fold : folds)
        for (int index = 0; index < fold.fingers; ++index) {
            Device part = fold.device;
            part.width = fold.finger;
            if (fold.fingers > 1) part.name = fold.device.name + "_f" + std::to_string(index);
            circuit.devices.push_back(part);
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
