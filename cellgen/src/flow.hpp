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

// writes the text beside the target and renames it, so a failure leaves no partial file
void write_atomically(const std::string& path, const std::string& text, const std::string& cell);

}  // namespace cellgen
