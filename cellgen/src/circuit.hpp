#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "tech.hpp"

namespace cellgen {

struct Device {
    std::string name;       // schematic name; fingers get a suffix
    std::string schematic;  // schematic name of the device this finger belongs to
    char row = 'n';
    std::string model;
    std::string drain, gate, source, bulk;
    Coord width = 0;
    Coord length = 0;
    Layer gate_layer = Layer::Nmos;
};

struct Circuit {
    std::string cell;
    std::vector<std::string> ports;  // schematic order
    std::vector<Device> devices;     // after folding
    std::string supply_high = "VPWR";
    std::string supply_low = "VGND";

    bool is_supply(const std::string& net) const { return net == supply_high || net == supply_low; }
    bool is_body(const std::string& net) const { return net == "VPB" || net == "VNB"; }
    bool is_signal_port(const std::string& net) const {
        return !is_supply(net) && !is_body(net) && std::find(ports.begin(), ports.end(), net) != ports.end();
    }
};

enum class PinSide { Any, Left, Right };

struct LayoutSpec {
    int sites = 0;                          // 0: least width
    std::vector<std::string> order;         // devices whose columns keep this order
    std::map<std::string, PinSide> pins;
};

Circuit read_circuit(const std::string& schematic, const std::string& cell, const Tech& tech);
LayoutSpec read_layout_spec(const std::string& path, const std::string& cell);

}  // namespace cellgen
