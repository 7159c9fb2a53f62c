#include "builder.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <set>

#include "error.hpp"

namespace cellgen {

namespace {

struct Region {
    std::string net;
    Rect diffusion;
    bool contacted = false;
    Coord contact_x = 0;
};

struct RowGeometry {
    std::vector<Rect> gates;
    std::vector<Region> regions;
};

class Drawing {
public:
    Drawing(const Circuit& circuit, const Placement& placement, const Tech& tech)
        : circuit_(circuit), placement_(placement), tech_(tech) {}

    CellLayout run();

private:
    Coord rows_y(int row) const { return tech_.grid("row_first") + row * tech_.grid("row_pitch"); }
    int row_count() const {
        return int((tech_.grid("row_last") - tech_.grid("row_first")) / tech_.grid("row_pitch")) + 1;
    }
    Coord device_bottom(char row, Coord width) const {
        return row == 'n' ? tech_.rule("ndiff_bottom") : tech_.rule("pdiff_top") - width;
    }
    bool needs_contact(const std::string& net) const;
    void draw_row(char row);
    void draw_region(char row, const Region& region);
    void draw_gates();
    bool pad_fits(size_t first, size_t last, Coord y) const;
    void draw_pad(size_t first, size_t last, Coord y);
    void draw_rails_and_wells();
    void add_labels();
    void add(Layer layer, Rect rect, const std::string& net = "") { layout_.shapes.push_back({layer, rect, net}); }

    const Circuit& circuit_;
    const Placement& placement_;
    const Tech& tech_;
    CellLayout layout_;
    std::vector<Rect> diffusion_;            // every diffusion and gate rectangle
    std::vector<std::pair<int, Rect>> pads_; // poly pads by column
    std::map<std::string, int> terminal_count_;
};

bool Drawing::needs_contact(const std::string& net) const {
    if (std::find(circuit_.ports.begin(), circuit_.ports.end(), net) != circuit_.ports.end()) return true;
    auto found = terminal_count_.find(net);
    return found == terminal_count_.end() || found->second != 2;
}

void Drawing::draw_region(char row, const Region& region) {
    Layer diffusion = row == 'n' ? Layer::Ndiff : Layer::Pdiff;
    Layer contact = row == 'n' ? Layer::Ndiffc : Layer::Pdiffc;
    add(diffusion, region.diffusion, region.net);
    diffusion_.push_back(region.diffusion);
    if (!region.contacted) return;

    Coord cut = tech_.rule("licon_size");
    Coord cut_space = tech_.rule("licon_spacing");
    Coord enclosure = tech_.rule("licon_diff_enclosure_opposite");
    Coord li_enclosure = tech_.rule("li_licon_enclosure_adjacent");

    // cuts stay inside the diffusion, and a signal strap stays clear of the li rail
    Coord low = region.diffusion.y0 + enclosure, high = region.diffusion.y1 - enclosure;
    if (!circuit_.is_supply(region.net)) {
        Coord rail_clear = tech_.rule("rail_li1_width") / 2 + tech_.rule("li_spacing") + li_enclosure;
        if (row == 'n') low = std::max(low, rail_clear);
        else high = std::min(high, tech_.rule("cell_height") - rail_clear);
    }
    if (high - low < cut)
        throw GenError("CG-042", circuit_.cell + ": net " + region.net + ": diffusion too narrow for a contact (" +
                                     tech_.source("licon_diff_enclosure_opposite") + ", " + tech_.source("li_spacing") + ")");
    int cuts = int((high - low - cut) / (cut + cut_space) + 1);
    Coord span = cuts * cut + (cuts - 1) * cut_space;
    Coord y = low + (high - low - span) / 2;
    for (int k = 0; k < cuts; ++k) {
        Coord y0 = y + k * (cut + cut_space);
        add(contact, {region.contact_x - cut / 2, y0, region.contact_x + cut / 2, y0 + cut}, region.net);
    }

    Rect strap{region.contact_x - cut / 2, y - li_enclosure, region.contact_x + cut / 2, y + span + li_enclosure};
    bool rail = false;
    if (region.net == circuit_.supply_low) {
        if (row != 'n')
            throw GenError("CG-040", circuit_.cell + ": net " + region.net + " reaches the p row, where no ground rail runs");
        strap.y0 = 0;
        rail = true;
    } else if (region.net == circuit_.supply_high) {
        if (row != 'p')
            throw GenError("CG-040", circuit_.cell + ": net " + region.net + " reaches the n row, where no power rail runs");
        strap.y1 = tech_.rule("cell_height");
        rail = true;
    }
    add(Layer::Locali, strap, region.net);
    if (!rail) layout_.terminals.push_back({Layer::Locali, strap, region.net});
}

void Drawing::draw_row(char row) {
    const auto& columns = placement_.columns;
    Coord pitch = tech_.grid("column_pitch");
    Coord cut = tech_.rule("licon_size");
    Coord end = pitch + cut / 2 + tech_.rule("licon_diff_enclosure");
    Layer gate_layer = row == 'n' ? Layer::Nmos : Layer::Pmoshvt;

    auto device_of = [&](const Column& column) { return row == 'n' ? column.n : column.p; };
    auto flip_of = [&](const Column& column) { return row == 'n' ? column.n_flip : column.p_flip; };

    for (size_t c = 0; c < columns.size(); ++c) {
        int index = device_of(columns[c]);
        if (index < 0) continue;
        const Device& device = circuit_.devices[index];
        bool flip = flip_of(columns[c]);
        Coord x = columns[c].x;
        Coord half = device.length / 2;
        Coord bottom = device_bottom(row, device.width);
        Rect gate{x - half, bottom, x + half, bottom + device.width};
        add(gate_layer, gate, device.gate);
        diffusion_.push_back(gate);

        // left end, unless the previous column shares this junction
        bool shared_left = false;
        if (c > 0 && device_of(columns[c - 1]) >= 0) {
            const Device& left = circuit_.devices[device_of(columns[c - 1])];
            shared_left = right_net(left, flip_of(columns[c - 1])) == left_net(device, flip);
        }
        if (!shared_left) {
            Region region;
            region.net = left_net(device, flip);
            region.diffusion = {x - end, bottom, x - half, bottom + device.width};
            region.contacted = true;
            region.contact_x = x - pitch;
            draw_region(row, region);
        }

        // right end or shared junction
        bool shared_right = false;
        if (c + 1 < columns.size() && device_of(columns[c + 1]) >= 0) {
            const Device& right = circuit_.devices[device_of(columns[c + 1])];
            shared_right = right_net(device, flip) == left_net(right, flip_of(columns[c + 1]));
            if (shared_right) {
                Coord bottom_right = device_bottom(row, right.width);
                Coord x_right = columns[c + 1].x;
                Region region;
                region.net = right_net(device, flip);
                region.contacted = needs_contact(region.net);
                if (device.width == right.width) {
                    region.diffusion = {x + half, bottom, x_right - right.length / 2, bottom + device.width};
                    region.contact_x = x + pitch;
                    draw_region(row, region);
                } else {
                    // The wider device's junction steps down before the narrower gate,
                    // keeping poly.4 to it, and carries the contacts.
                    bool left_wider = device.width > right.width;
                    Coord step = tech_.rule("poly_diff_spacing");
                    Rect common{x + half, std::max(bottom, bottom_right), x_right - right.length / 2,
                                std::min(bottom + device.width, bottom_right + right.width)};
                    Rect wide = left_wider ? Rect{x + half, bottom, x_right - right.length / 2 - step, bottom + device.width}
                                           : Rect{x + half + step, bottom_right, x_right - right.length / 2, bottom_right + right.width};
                    Region narrow = region;
                    narrow.diffusion = common;
                    narrow.contacted = false;
                    draw_region(row, narrow);
                    region.diffusion = wide;
                    region.contact_x = left_wider ? x + pitch : x_right - pitch;
                    draw_region(row, region);
                }
            }
        }
        if (!shared_right) {
            Region region;
            region.net = right_net(device, flip);
            region.diffusion = {x + half, bottom, x + end, bottom + device.width};
            region.contacted = true;
            region.contact_x = x + pitch;
            draw_region(row, region);
        }
    }
}

bool Drawing::pad_fits(size_t first, size_t last, Coord y) const {
    const auto& columns = placement_.columns;
    Coord cut = tech_.rule("licon_size");
    Coord poly_half_x = cut / 2 + tech_.rule("licon_poly_enclosure");
    Coord pad_half_y = cut / 2 + tech_.rule("licon_poly_enclosure_adjacent");
    Rect poly{columns[first].x - poly_half_x, y - pad_half_y, columns[last].x + poly_half_x, y + pad_half_y};
    Rect li{columns[first].x - cut / 2, y - pad_half_y, columns[last].x + cut / 2, y + pad_half_y};
    const std::string& net = columns[first].gate;

    for (size_t c = first; c <= last; ++c) {
        Rect contact = centred(columns[c].x, y, cut, cut);
        for (const auto& shape : layout_.shapes) {
            if (shape.layer == Layer::Pdiff || shape.layer == Layer::Pmoshvt) {
                if (too_close(contact, shape.rect, tech_.rule("polylicon_pdiff_spacing"))) return false;
            } else if (shape.layer == Layer::Ndiff || shape.layer == Layer::Nmos) {
                if (too_close(contact, shape.rect, tech_.rule("polylicon_diff_spacing"))) return false;
            }
        }
    }
    for (const auto& shape : layout_.shapes) {
        if (shape.layer == Layer::Locali && shape.net != net && too_close(li, shape.rect, tech_.rule("li_spacing")))
            return false;
        if (shape.layer == Layer::Poly && too_close(poly, shape.rect, tech_.rule("poly_spacing"))) return false;
    }

    // poly lines of the other columns, drawn later, run through the whole middle
    Coord line_half = 0;
    for (size_t c = 0; c < columns.size(); ++c) {
        if (c >= first && c <= last) continue;
        const Device& device = circuit_.devices[columns[c].n >= 0 ? columns[c].n : columns[c].p];
        line_half = device.length / 2;
        Rect line{columns[c].x - line_half, poly.y0, columns[c].x + line_half, poly.y1};
        if (too_close(poly, line, tech_.rule("poly_spacing"))) return false;
    }
    return true;
}

void Drawing::draw_pad(size_t first, size_t last, Coord y) {
    const auto& columns = placement_.columns;
    Coord cut = tech_.rule("licon_size");
    Coord poly_half_x = cut / 2 + tech_.rule("licon_poly_enclosure");
    Coord pad_half_y = cut / 2 + tech_.rule("licon_poly_enclosure_adjacent");
    const std::string& net = columns[first].gate;
    Rect poly{columns[first].x - poly_half_x, y - pad_half_y, columns[last].x + poly_half_x, y + pad_half_y};
    Rect li{columns[first].x - cut / 2, y - pad_half_y, columns[last].x + cut / 2, y + pad_half_y};
    add(Layer::Poly, poly, net);
    add(Layer::Locali, li, net);
    layout_.terminals.push_back({Layer::Locali, li, net});
    for (size_t c = first; c <= last; ++c) {
        add(Layer::Polycont, centred(columns[c].x, y, cut, cut), net);
        pads_.push_back({int(c), poly});
    }
}

void Drawing::draw_gates() {
    const auto& columns = placement_.columns;
    Coord pitch = tech_.grid("column_pitch");
    Coord endcap = tech_.rule("poly_endcap");

    // candidate rows for gate contacts, nearest the middle of the cell first
    std::vector<Coord> candidates;
    for (int row = 0; row < row_count(); ++row) candidates.push_back(rows_y(row));
    Coord middle = tech_.rule("cell_height") / 2;
    std::stable_sort(candidates.begin(), candidates.end(),
                     [&](Coord a, Coord b) { return std::llabs(a - middle) < std::llabs(b - middle); });

    // neighbouring columns on one gate net share a pad
    std::vector<std::pair<size_t, size_t>> groups;
    for (size_t first = 0; first < columns.size();) {
        size_t last = first;
        while (last + 1 < columns.size() && columns[last + 1].gate == columns[first].gate &&
               columns[last + 1].x - columns[last].x == 2 * pitch)
            ++last;
        groups.push_back({first, last});
        first = last + 1;
    }

    // Pads of neighbouring columns must be staggered, so the search alternates
    // its preference between low and high rows and backtracks a bounded number
    // of times.
    std::map<size_t, Coord> pad_y;
    long budget = 200000;
    size_t deepest = 0;
    std::function<bool(size_t)> assign = [&](size_t group) {
        if (group == groups.size()) return true;
        deepest = std::max(deepest, group);
        std::vector<Coord> order = candidates;
        std::sort(order.begin(), order.end());
        if (group % 2) std::reverse(order.begin(), order.end());
        auto [first, last] = groups[group];
        for (Coord y : order) {
            if (--budget < 0) return false;
            if (!pad_fits(first, last, y)) continue;
            size_t shapes = layout_.shapes.size(), terminals = layout_.terminals.size(), pads = pads_.size();
            draw_pad(first, last, y);
            for (size_t c = first; c <= last; ++c) pad_y[c] = y;
            if (assign(group + 1)) return true;
            layout_.shapes.resize(shapes);
            layout_.terminals.resize(terminals);
            pads_.resize(pads);
        }
        return false;
    };
    if (!assign(0)) {
        size_t column = groups[std::min(deepest, groups.size() - 1)].first;
        int index = columns[column].n >= 0 ? columns[column].n : columns[column].p;
        throw GenError("CG-041", circuit_.cell + ": no room for the gate contact of device " + circuit_.devices[index].name +
                                     " on net " + columns[column].gate + " (" + tech_.source("polylicon_diff_spacing") + ", " +
                                     tech_.source("poly_spacing") + ")");
    }

    // poly lines from the n endcap to the p endcap, through the pad
    Coord pad_half_y = tech_.rule("licon_size") / 2 + tech_.rule("licon_poly_enclosure_adjacent");
    for (size_t c = 0; c < columns.size(); ++c) {
        const Column& column = columns[c];
        Coord y_pad = pad_y[c];
        Coord low = y_pad - pad_half_y, high = y_pad + pad_half_y;
        Coord length = circuit_.devices[column.n >= 0 ? column.n : column.p].length;
        std::vector<std::pair<Coord, Coord>> gates;
        if (column.n >= 0) {
            const Device& device = circuit_.devices[column.n];
            Coord bottom = device_bottom('n', device.width);
            low = std::min(low, bottom - endcap);
            gates.push_back({bottom, bottom + device.width});
        }
        if (column.p >= 0) {
            const Device& device = circuit_.devices[column.p];
            Coord bottom = device_bottom('p', device.width);
            high = std::max(high, bottom + device.width + endcap);
            gates.push_back({bottom, bottom + device.width});
        }
        if (column.n >= 0 && column.p >= 0 && circuit_.devices[column.n].length != circuit_.devices[column.p].length)
            throw GenError("CG-043", circuit_.cell + ": devices " + circuit_.devices[column.n].name + " and " +
                                         circuit_.devices[column.p].name + " share a poly column but differ in length");
        std::sort(gates.begin(), gates.end());
        Coord y = low;
        for (const auto& [g0, g1] : gates) {
            if (g0 > y) add(Layer::Poly, {column.x - length / 2, y, column.x + length / 2, g0}, column.gate);
            y = g1;
        }
        if (high > y) add(Layer::Poly, {column.x - length / 2, y, column.x + length / 2, high}, column.gate);
    }
}

void Drawing::draw_rails_and_wells() {
    Coord width = placement_.width;
    Coord height = tech_.rule("cell_height");
    Coord met1 = tech_.rule("rail_met1_width") / 2;
    Coord li = tech_.rule("rail_li1_width") / 2;
    Coord cut = tech_.rule("mcon_size");
    Coord site = tech_.rule("site_width");
    for (const auto& [net, y] : {std::pair<std::string, Coord>{circuit_.supply_low, 0}, {circuit_.supply_high, height}}) {
        add(Layer::Locali, {0, y - li, width, y + li}, net);
        add(Layer::Metal1, {0, y - met1, width, y + met1}, net);
        for (Coord x = site / 2; x < width; x += site) add(Layer::Viali, centred(x, y, cut, cut), net);
    }

    Coord overhang = tech_.rule("nwell_overhang");
    add(Layer::Nwell, {-overhang, tech_.rule("nwell_bottom"), width + overhang, tech_.rule("nwell_top")}, "VPB");
    add(Layer::Pwell, {0, -li, width, tech_.rule("pwell_top")}, "VNB");

    auto band = [&](const std::string& name, const char* bottom, const char* top) {
        layout_.properties.push_back({"MASKHINTS_" + name, "0 " + std::to_string(tech_.rule(bottom)) + " " + std::to_string(width) +
                                                                " " + std::to_string(tech_.rule(top))});
    };
    band("HVTP", "hvtp_bottom", "hvtp_top");
    band("NSDM", "nsdm_bottom", "nsdm_top");
    band("PSDM", "psdm_bottom", "psdm_top");
}

void Drawing::add_labels() {
    Coord height = tech_.rule("cell_height");
    Coord cut = tech_.rule("mcon_size");
    Coord x = tech_.rule("site_width") / 2;
    for (size_t k = 0; k < circuit_.ports.size(); ++k) {
        const std::string& port = circuit_.ports[k];
        Label label;
        label.net = port;
        label.port = int(k) + 1;
        label.direction = "bidirectional";
        if (port == circuit_.supply_high || port == "VPB") {
            label.use = "power";
            label.layer = port == "VPB" ? Layer::Nwell : Layer::Metal1;
            label.rect = centred(x, height, cut, cut);
        } else if (port == circuit_.supply_low || port == "VNB") {
            label.use = "ground";
            label.layer = port == "VNB" ? Layer::Pwell : Layer::Metal1;
            label.rect = centred(x, 0, cut, cut);
        } else {
            continue;  // signal pins are labelled once the router has placed their stubs
        }
        layout_.labels.push_back(label);
    }
}

CellLayout Drawing::run() {
    layout_.cell = circuit_.cell;
    layout_.width = placement_.width;
    layout_.height = tech_.rule("cell_height");
    for (const auto& device : circuit_.devices) {
        terminal_count_[device.drain]++;
        terminal_count_[device.source]++;
    }

    draw_rails_and_wells();
    draw_row('n');
    draw_row('p');
    draw_gates();
    add_labels();

    layout_.properties.push_back({"FIXED_BBOX", "0 0 " + std::to_string(layout_.width) + " " + std::to_string(layout_.height)});
    layout_.properties.push_back({"LEFclass", "CORE"});
    layout_.properties.push_back({"LEFsite", "unithd"});
    layout_.properties.push_back({"LEFsymmetry", "X Y"});
    return layout_;
}

}  // namespace

CellLayout RowBuilder::build(const Circuit& circuit, const Placement& placement, const Tech& tech) const {
    return Drawing(circuit, placement, tech).run();
}

}  // namespace cellgen
