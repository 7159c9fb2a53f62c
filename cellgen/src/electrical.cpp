#include "electrical.hpp"

#include <cstdio>
#include <map>
#include <set>
#include <vector>

#include "error.hpp"

namespace cellgen {

namespace {

struct Terminal {
    const netlist::Element* device;
    const char* role;
};

bool is_signal(const std::string& net) { return net != "VPWR" && net != "VGND" && net != "VPB" && net != "VNB"; }

std::string at(const std::string& file, int line) { return file + ":" + std::to_string(line); }

std::string device_at(const netlist::Element& device, const std::string& file) {
    return printable_name(device.name) + " (" + at(file, device.line) + ")";
}

std::string joined(const std::vector<std::string>& items) {
    std::string text;
    for (size_t index = 0; index < items.size(); ++index) {
        if (index > 0) text += index + 1 == items.size() ? " and " : ", ";
        text += items[index];
    }
    return text;
}

}  // namespace

std::string printable_name(const std::string& name) {
    std::string text;
    for (char c : name) {
        auto code = static_cast<unsigned char>(c);
        if (code > 0x20 && code < 0x7f) {
            text += c;
            continue;
        }
        char escaped[5];
        std::snprintf(escaped, sizeof escaped, "\\x%02x", static_cast<unsigned>(code));
        text += escaped;
    }
    return text;
}

void check_ports(const netlist::Subckt& subckt, const std::string& cell, const std::string& file) {
    const auto& ports = subckt.ports;
    for (size_t later = 1; later < ports.size(); ++later)
        for (size_t first = 0; first < later; ++first)
            if (ports[first] == ports[later])
                throw GenError("CG-060", cell + ": port " + printable_name(ports[later]) + " is listed twice in .subckt " +
                                             printable_name(subckt.name) + " (" + at(file, subckt.line) + "), as ports " +
                                             std::to_string(first + 1) + " and " + std::to_string(later + 1));
}

void check_nets(const netlist::Subckt& subckt, const std::string& cell, const std::string& file) {
    static const char* const roles[] = {"drain", "gate", "source"};
    std::vector<std::string> nets;
    std::map<std::string, std::vector<Terminal>> terminals;
    for (const auto& element : subckt.elements)
        for (size_t node = 0; node < 3; ++node) {
            const std::string& net = element.nodes[node];
            auto& list = terminals[net];
            if (list.empty()) nets.push_back(net);
            list.push_back({&element, roles[node]});
        }
    std::set<std::string> ports(subckt.ports.begin(), subckt.ports.end());

    for (const auto& port : subckt.ports)
        if (is_signal(port) && !terminals.count(port))
            throw GenError("CG-061", cell + ": signal port " + printable_name(port) + " of .subckt " +
                                         printable_name(subckt.name) + " (" + at(file, subckt.line) +
                                         ") is on no drain, gate or source");

    // an undriven gate is named before the one-terminal rule, which it also breaks when it has one gate
    for (const auto& net : nets) {
        if (ports.count(net)) continue;
        std::vector<std::string> gates;
        bool driven = false;
        for (const auto& terminal : terminals[net]) {
            if (std::string(terminal.role) == "gate") gates.push_back(device_at(*terminal.device, file));
            else driven = true;
        }
        if (!driven)
            throw GenError("CG-062", cell + ": nothing drives gate net " + printable_name(net) + " of " + joined(gates) +
                                         ", which is no port and on no drain or source");
    }

    for (const auto& net : nets) {
        if (ports.count(net) || terminals[net].size() != 1) continue;
        const Terminal& only = terminals[net].front();
        throw GenError("CG-063", cell + ": internal net " + printable_name(net) + " has one terminal, the " + only.role +
                                     " of " + device_at(*only.device, file));
    }
}

}  // namespace cellgen
