#include "landing.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "error.hpp"

namespace cellgen {

namespace {

// area of the union of the rects inside the window, in square database units
Coord covered_area(const std::vector<Rect>& rects, const Rect& window) {
    std::vector<Rect> clipped;
    for (const auto& r : rects) {
        Rect inside{std::max(r.x0, window.x0), std::max(r.y0, window.y0), std::min(r.x1, window.x1),
                    std::min(r.y1, window.y1)};
        if (!inside.empty()) clipped.push_back(inside);
    }

    std::vector<Coord> edges;
    for (const auto& r : clipped) {
        edges.push_back(r.x0);
        edges.push_back(r.x1);
    }
    std::sort(edges.begin(), edges.end());
    edges.erase(std::unique(edges.begin(), edges.end()), edges.end());

    // merged y spans of each slab between neighbouring x edges
    Coord area = 0;
    for (size_t k = 0; k + 1 < edges.size(); ++k) {
        std::vector<std::pair<Coord, Coord>> spans;
        for (const auto& r : clipped)
            if (r.x0 <= edges[k] && r.x1 >= edges[k + 1]) spans.push_back({r.y0, r.y1});
        std::sort(spans.begin(), spans.end());
        Coord length = 0, top = 0;
        bool started = false;
        for (const auto& [low, high] : spans) {
            if (!started || low > top) {
                length += high - low;
                top = high;
                started = true;
            } else if (high > top) {
                length += high - top;
                top = high;
            }
        }
        area += length * (edges[k + 1] - edges[k]);
    }
    return area;
}

Coord floor_div(Coord a, Coord b) { return a / b - ((a % b != 0) && ((a < 0) != (b < 0))); }

// track positions strictly between low and high
void add_tracks(std::set<Coord>& positions, Coord offset, Coord pitch, Coord low, Coord high) {
    for (Coord k = floor_div(low - offset, pitch) + 1;; ++k) {
        Coord position = offset + k * pitch;
        if (position >= high) break;
        if (position > low) positions.insert(position);
    }
}

std::string um(const Tech& tech, Coord value) {
    std::ostringstream text;
    text << tech.to_um(value);
    return text.str();
}

std::string point(const Tech& tech, const Landing& landing) {
    return "(" + um(tech, landing.x) + ", " + um(tech, landing.y) + ")";
}

std::string net_of(const Shape& shape) { return shape.net.empty() ? "no net" : "net " + shape.net; }

}  // namespace

std::vector<PinLandings> find_landings(const CellLayout& layout, const Circuit& circuit, const Tech& tech) {
    Coord cut = tech.rule("mcon_size");
    Coord enclosure = tech.rule("li_mcon_enclosure");
    Coord pad_width = tech.rule("landing_pad_width");
    Coord pad_height = tech.rule("landing_pad_height");
    Coord met1_spacing = tech.rule("met1_spacing");
    Coord mcon_spacing = tech.rule("mcon_spacing");
    Coord li1_x0 = tech.grid("pin_column_offset"), li1_dx = tech.grid("pin_column_pitch");
    Coord met1_x0 = tech.grid("pin_met1_column_offset"), met1_dx = tech.grid("pin_met1_column_pitch");
    Coord y0 = tech.grid("pin_row_offset"), dy = tech.grid("pin_row_pitch");

    std::vector<PinLandings> result;
    for (const auto& port : circuit.ports) {
        if (!circuit.is_signal_port(port)) continue;
        PinLandings pin;
        pin.pin = port;

        std::vector<Rect> li1;
        for (const auto& shape : layout.shapes)
            if (shape.layer == Layer::Locali && shape.net == port) li1.push_back(shape.rect);
        if (li1.empty()) {
            result.push_back(pin);
            continue;
        }

        // a point on both an li1 and a met1 track is one landing
        Rect hull = li1.front();
        for (const auto& r : li1) hull = hull.hull(r);
        std::set<Coord> xs, ys;
        add_tracks(xs, li1_x0, li1_dx, hull.x0 - cut / 2, hull.x1 + cut / 2);
        add_tracks(xs, met1_x0, met1_dx, hull.x0 - cut / 2, hull.x1 + cut / 2);
        add_tracks(ys, y0, dy, hull.y0 - cut / 2, hull.y1 + cut / 2);

        for (Coord x : xs)
            for (Coord y : ys) {
                Rect via_cut = centred(x, y, cut, cut);
                if (std::none_of(li1.begin(), li1.end(), [&](const Rect& r) { return r.overlaps(via_cut); })) continue;

                Landing landing;
                landing.x = x;
                landing.y = y;
                Rect enclosed{via_cut.x0 - enclosure, via_cut.y0 - enclosure, via_cut.x1 + enclosure, via_cut.y1 + enclosure};
                Rect pad = centred(x, y, pad_width, pad_height);
                if (covered_area(li1, enclosed) != enclosed.width() * enclosed.height()) {
                    landing.blockage = Blockage::Enclosure;
                } else if (pad.x0 < 0 || pad.x1 > layout.width) {
                    landing.blockage = Blockage::CellEdge;
                } else {
                    // Spacing is judged on the square metric of too_close, which
                    // is stricter than the decks' Euclidean check at corners.
                    for (const auto& shape : layout.shapes) {
                        if (shape.net == port) continue;
                        if (shape.layer == Layer::Metal1 && too_close(pad, shape.rect, met1_spacing))
                            landing.blockage = Blockage::Met1;
                        else if (shape.layer == Layer::Viali && too_close(via_cut, shape.rect, mcon_spacing))
                            landing.blockage = Blockage::Mcon;
                        else
                            continue;
                        landing.blocker = shape;
                        break;
                    }
                }
                (landing.blockage == Blockage::None ? pin.free : pin.blocked).push_back(landing);
            }
        result.push_back(pin);
    }
    return result;
}

std::optional<size_t> fewest_free_landings(const std::vector<PinLandings>& pins) {
    std::optional<size_t> fewest;
    for (const auto& pin : pins)
        if (!fewest || pin.free.size() < *fewest) fewest = pin.free.size();
    return fewest;
}

std::string describe_landings(const PinLandings& pin, const Tech& tech) {
    std::string text = "pin " + pin.pin + ": " + std::to_string(pin.free.size()) + " free landing" +
                       (pin.free.size() == 1 ? "" : "s");
    for (size_t k = 0; k < pin.free.size(); ++k) text += (k == 0 ? " at " : ", ") + point(tech, pin.free[k]);
    if (!pin.free.empty()) text += " um";

    // crossings that the li1 only grazes are counted, not listed
    size_t grazed = 0;
    bool listed = false;
    for (const auto& landing : pin.blocked) {
        if (landing.blockage == Blockage::Enclosure) {
            ++grazed;
            continue;
        }
        text += (listed ? ", at " : ", blocked at ") + point(tech, landing) + " um ";
        listed = true;
        if (landing.blockage == Blockage::CellEdge)
            text += "where the pad crosses the cell edge";
        else if (landing.blockage == Blockage::Met1)
            text += "by metal1 of " + net_of(*landing.blocker) + " (" + tech.source("met1_spacing") + ")";
        else if (landing.blockage == Blockage::Mcon)
            text += "by viali of " + net_of(*landing.blocker) + " (" + tech.source("mcon_spacing") + ")";
    }
    if (grazed > 0)
        text += ", " + std::to_string(grazed) + " crossing" + (grazed == 1 ? "" : "s") + " where the cut leaves the li1 (" +
                tech.source("li_mcon_enclosure") + ")";
    if (pin.free.empty() && pin.blocked.empty()) text += ", no li1 under a track crossing";
    return text;
}

std::vector<PinLandings> check_landings(const CellLayout& layout, const Circuit& circuit, const Tech& tech) {
    double count = tech.cost("pin_landings");
    if (count < 1 || count != std::floor(count))
        throw GenError("CG-002", "technology value pin_landings must be a whole count of at least 1");
    size_t needed = size_t(count);

    std::vector<PinLandings> pins = find_landings(layout, circuit, tech);
    std::string short_pins;
    for (const auto& pin : pins)
        if (pin.free.size() < needed) short_pins += (short_pins.empty() ? "" : "; ") + describe_landings(pin, tech);
    if (!short_pins.empty())
        throw GenError("CG-056", layout.cell + ": signal pins keep fewer than " + std::to_string(needed) +
                                     " free met1 landings on the block router's tracks, " + short_pins);
    return pins;
}

double internal_met1_area(const CellLayout& layout, const Tech& tech) {
    Coord rail = tech.rule("rail_met1_width") / 2;
    if (layout.width <= 0 || layout.height <= 2 * rail)
        throw GenError("CG-057", layout.cell + ": outline of " + um(tech, layout.width) + " by " + um(tech, layout.height) +
                                     " um leaves no room between the rails to measure met1");
    std::vector<Rect> met1;
    for (const auto& shape : layout.shapes)
        if (shape.layer == Layer::Metal1) met1.push_back(shape.rect);
    Coord area = covered_area(met1, {0, rail, layout.width, layout.height - rail});
    return double(area) * tech.unit_um() * tech.unit_um();
}

}  // namespace cellgen
