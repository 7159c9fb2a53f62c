#pragma once

#include <string>
#include <utility>
#include <vector>

#include "circuit.hpp"
#include "placer.hpp"
#include "tech.hpp"

namespace cellgen {

struct Label {
    std::string net;
    Layer layer;
    Rect rect;
    int port = 0;
    std::string use;        // signal, power or ground
    std::string direction;  // input, output or bidirectional
};

// one way of contacting a gate: poly pad, poly contacts, li1 pad and any poly
// that joins the pad to a gate of one row only
struct PadOption {
    std::vector<Shape> shapes;
    Rect li;
};

// the gate contact of a run of neighbouring columns on one net, placed by the router
struct GateSite {
    std::string net;
    std::string device;  // first device of the run, for messages
    std::vector<PadOption> options;
};

struct CellLayout {
    std::string cell;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;     // everything drawn, with the net of each conductor shape
    std::vector<Shape> terminals;  // li shapes that the router must join, by net
    std::vector<GateSite> gates;   // gate contacts, one option of each drawn by the router
    std::vector<Label> labels;
    std::vector<std::pair<std::string, std::string>> properties;
};

class Builder {
public:
    virtual ~Builder() = default;
    virtual CellLayout build(const Circuit& circuit, const Placement& placement, const Tech& tech) const = 0;
};

// turns columns into devices, contacts, gate pads, rails, wells and bands
class RowBuilder : public Builder {
public:
    CellLayout build(const Circuit& circuit, const Placement& placement, const Tech& tech) const override;
};

}  // namespace cellgen
