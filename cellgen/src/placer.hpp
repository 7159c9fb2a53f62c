#pragma once

#include <string>
#include <vector>

#include "circuit.hpp"
#include "tech.hpp"

namespace cellgen {

struct Column {
    std::string gate;
    int n = -1, p = -1;          // device indices, -1 where the row is empty
    bool n_flip = false;         // false: source on the left
    bool p_flip = false;
    Coord x = 0;                 // gate centre
};

struct Placement {
    std::vector<Column> columns;
    int sites = 0;
    Coord width = 0;
    int breaks = 0;
};

// net on each side of a placed device
std::string left_net(const Device& device, bool flip);
std::string right_net(const Device& device, bool flip);

// the same columns spread over a wider cell, extra pitches going to the gaps
// from the middle outwards
Placement spread(const Placement& least, int sites, const Tech& tech);

class Placer {
public:
    virtual ~Placer() = default;
    virtual Placement place(const Circuit& circuit, const LayoutSpec& spec, const Tech& tech) const = 0;
};

// pairs P and N devices on a shared gate into columns and orders the columns
// along Euler paths: least width, then fewest diffusion breaks, then fewest
// contacted junctions
class EulerPlacer : public Placer {
public:
    Placement place(const Circuit& circuit, const LayoutSpec& spec, const Tech& tech) const override;
};

}  // namespace cellgen
