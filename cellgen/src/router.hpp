#pragma once

#include <string>
#include <vector>

#include "builder.hpp"
#include "circuit.hpp"
#include "tech.hpp"

namespace cellgen {

struct RouteStats {
    int iterations = 0;
    int vias = 0;
    double wire_um = 0;
};

class Router {
public:
    virtual ~Router() = default;
    // adds the wiring, the pin stubs and their labels to the layout
    virtual RouteStats route(CellLayout& layout, const Circuit& circuit, const LayoutSpec& spec, const Tech& tech) const = 0;
};

// A* over li1 and met1 grids with mcon between them, rip-up and reroute with
// negotiated congestion costs; nets in a fixed order, ties broken by index
class MazeRouter : public Router {
public:
    RouteStats route(CellLayout& layout, const Circuit& circuit, const LayoutSpec& spec, const Tech& tech) const override;
};

}  // namespace cellgen
