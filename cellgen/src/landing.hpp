#pragma once

#include <optional>
#include <string>
#include <vector>

#include "builder.hpp"
#include "circuit.hpp"
#include "tech.hpp"

namespace cellgen {

enum class Blockage { None, Enclosure, CellEdge, Met1, Mcon };

// an L1M1_PR via of the block router on a track crossing over a pin's li1
struct Landing {
    Coord x = 0, y = 0;
    Blockage blockage = Blockage::None;
    std::optional<Shape> blocker;  // first shape in the way, for Met1 and Mcon
};

struct PinLandings {
    std::string pin;
    std::vector<Landing> free;
    std::vector<Landing> blocked;  // cut overlaps the pin's li1, but the via does not fit
};

// every signal port of the circuit, in port order
std::vector<PinLandings> find_landings(const CellLayout& layout, const Circuit& circuit, const Tech& tech);

// least free count over the pins; none for a cell without signal pins
std::optional<size_t> fewest_free_landings(const std::vector<PinLandings>& pins);

// one pin's landings as text, in um
std::string describe_landings(const PinLandings& pin, const Tech& tech);

// throws CG-056 naming every pin that keeps fewer free landings than the
// row template asks for; returns the landings otherwise
std::vector<PinLandings> check_landings(const CellLayout& layout, const Circuit& circuit, const Tech& tech);

// met1 inside the cell outline and between the rails, overlaps once, in um2
double internal_met1_area(const CellLayout& layout, const Tech& tech);

}  // namespace cellgen
