#pragma once

#include <ostream>
#include <string>

#include "builder.hpp"
#include "placer.hpp"
#include "router.hpp"

namespace cellgen {

struct Request {
    std::string cell;
    std::string schematic;
    std::string layout;
    std::string tech;
};

struct Result {
    std::string mag;  // the .mag text
    Placement placement;
    RouteStats stats;
    CellLayout layout;
    size_t landings = 0;    // least free landings over the signal pins
    double met1_um2 = 0;    // met1 between the rails
};

// schematic and layout file to .mag text: place, build, route, write
Result generate(const Request& request, std::ostream* log = nullptr);

// One line for each internal net that has local interconnect: the net, the layer and one of its rectangles in
// the .mag file's units. magic/pex.tcl labels the nets there on its throwaway copy, so that the leakage study's
// extraction names them as the schematic does and the views carry no label beyond the pins.
std::string net_points(const CellLayout& layout);

// writes the text beside the target and renames it, so a failure leaves no partial file
void write_atomically(const std::string& path, const std::string& text, const std::string& cell);

}  // namespace cellgen
