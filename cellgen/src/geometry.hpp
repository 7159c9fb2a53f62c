#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace cellgen {

// database units of 5 nm, as Magic writes sky130A with magscale 1 2
using Coord = std::int64_t;

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    double area() const { return double(width()) * double(height()); }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
    bool touches(const Rect& o) const { return x0 <= o.x1 && o.x0 <= x1 && y0 <= o.y1 && o.y0 <= y1; }
    bool contains(const Rect& o) const { return x0 <= o.x0 && y0 <= o.y0 && o.x1 <= x1 && o.y1 <= y1; }
    Rect hull(const Rect& o) const {
        return {std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1)};
    }
    bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
    bool operator<(const Rect& o) const {
        if (x0 != o.x0) return x0 < o.x0;
        if (y0 != o.y0) return y0 < o.y0;
        if (x1 != o.x1) return x1 < o.x1;
        return y1 < o.y1;
    }
};

inline Rect centred(Coord x, Coord y, Coord width, Coord height) {
    return {x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height};
}

// gaps along each axis, zero where the projections overlap or touch
inline Coord gap_x(const Rect& a, const Rect& b) { return std::max<Coord>(0, std::max(a.x0, b.x0) - std::min(a.x1, b.x1)); }
inline Coord gap_y(const Rect& a, const Rect& b) { return std::max<Coord>(0, std::max(a.y0, b.y0) - std::min(a.y1, b.y1)); }

// Spacing is judged on the square metric: two shapes are too close when both
// axis gaps are under the rule. That is stricter than the Euclidean corner
// check of the decks, so a layout clean here is clean there.
inline bool too_close(const Rect& a, const Rect& b, Coord spacing) {
    return gap_x(a, b) < spacing && gap_y(a, b) < spacing;
}

// Two poly contacts' npc, each the cut grown by the enclosure, that lie diagonally apart and closer than the
// spacing on the Euclidean metric. Magic bridges such a gap with a patch that widens into the corner, and the
// patch can come too close to a third contact's npc. Gaps along one axis bridge into a plain rectangle.
inline bool npc_diagonal_clash(const Rect& a, const Rect& b, Coord enclosure, Coord spacing) {
    Rect na{a.x0 - enclosure, a.y0 - enclosure, a.x1 + enclosure, a.y1 + enclosure};
    Rect nb{b.x0 - enclosure, b.y0 - enclosure, b.x1 + enclosure, b.y1 + enclosure};
    double gx = double(gap_x(na, nb)), gy = double(gap_y(na, nb));
    return gx > 0 && gy > 0 && gx * gx + gy * gy < double(spacing) * double(spacing);
}

// Magic layer names of sky130A
enum class Layer { Nwell, Pwell, Ndiff, Pdiff, Nmos, Pmoshvt, Ndiffc, Pdiffc, Poly, Polycont, Locali, Viali, Metal1 };

const char* magic_name(Layer layer);

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;  // empty where the shape carries no net of its own
};

}  // namespace cellgen
