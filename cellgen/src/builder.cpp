#include "builder.hpp"

#include <algorithm>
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
    void draw_lines();
    void add_line(size_t column, Rect rect);
    std::vector<PadOption> pad_options(size_t first, size_t last) const;
    void gate_sites();
    void draw_rails_and_wells();
    void add_labels();
    void add(Layer layer, Rect rect, const std::string& net = "") { layout_.shapes.push_back({layer, rect, net}); }

    const Circuit& circuit_;
    const Placement& placement_;
    const Tech& tech_;
    CellLayout layout_;
    std::vector<std::pair<size_t, Rect>> lines_;         // poly lines by column
    std::vector<std::pair<size_t, Rect>> gate_regions_;  // channels by column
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
        gate_regions_.push_back({c, gate});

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

void Drawing::draw_lines() {
    const auto& columns = placement_.columns;
    Coord endcap = tech_.rule("poly_endcap");
    for (size_t c = 0; c < columns.size(); ++c) {
        const Column& column = columns[c];
        if (column.n >= 0 && column.p >= 0 && circuit_.devices[column.n].length != circuit_.devices[column.p].length)
            throw GenError("CG-043", circuit_.cell + ": devices " + circuit_.devices[column.n].name + " and " +
                                         circuit_.devices[column.p].name + " share a poly column but differ in length");
        Coord half = circuit_.devices[column.n >= 0 ? column.n : column.p].length / 2;

        // endcap to endcap, through the channel where the column has both rows
        std::vector<std::pair<Coord, Coord>> gates;
        for (int index : {column.n, column.p}) {
            if (index < 0) continue;
            const Device& device = circuit_.devices[index];
            Coord bottom = device_bottom(device.row, device.width);
            gates.push_back({bottom, bottom + device.width});
        }
        std::sort(gates.begin(), gates.end());
        Coord low = gates.front().first - endcap, high = gates.back().second + endcap;
        Coord y = low;
        for (const auto& [g0, g1] : gates) {
            if (g0 > y) add_line(c, {column.x - half, y, column.x + half, g0});
            y = g1;
        }
        if (high > y) add_line(c, {column.x - half, y, column.x + half, high});
    }
}

void Drawing::add_line(size_t column, Rect rect) {
    add(Layer::Poly, rect, placement_.columns[column].gate);
    lines_.push_back({column, rect});
}

// Every placement of a run's contact that the fixed geometry allows: the
// drawn diffusion, gates and poly lines, the straps of other nets and the
// cell outline. Options that only clash with each other or with wiring are
// left to the router.
std::vector<PadOption> Drawing::pad_options(size_t first, size_t last) const {
    const auto& columns = placement_.columns;
    const std::string& net = columns[first].gate;
    Coord cut = tech_.rule("licon_size");
    Coord poly_x = cut / 2 + tech_.rule("licon_poly_enclosure");
    Coord poly_y = cut / 2 + tech_.rule("licon_poly_enclosure_adjacent");
    Coord li_long = cut / 2 + tech_.rule("li_licon_enclosure_adjacent");
    Coord li_short = cut / 2;
    Coord endcap = tech_.rule("poly_endcap");
    Coord edge_poly = tech_.rule("poly_spacing") / 2;
    Coord edge_li = tech_.rule("li_spacing") / 2;
    Coord width = placement_.width;

    // rows: the li grid and the tightest rows beside each diffusion height
    std::set<Coord> rows;
    for (int row = 0; row < row_count(); ++row) rows.insert(rows_y(row));
    for (const auto& device : circuit_.devices) {
        Coord bottom = device_bottom(device.row, device.width);
        if (device.row == 'n') rows.insert(bottom + device.width + tech_.rule("polylicon_diff_spacing") + cut / 2);
        else rows.insert(bottom - tech_.rule("polylicon_pdiff_spacing") - cut / 2);
    }
    std::vector<Coord> shifts{0};
    if (first == last)
        for (double um : {0.01, 0.02, 0.04, 0.06, 0.1, 0.15, 0.19, 0.23, 0.25})
            for (Coord sign : {-1, 1}) shifts.push_back(sign * tech_.to_db(um));

    std::vector<PadOption> options;
    for (Coord y : rows)
        for (Coord dx : shifts)
            for (bool upright : {true, false}) {
                PadOption option;
                std::vector<Rect> cuts, poly;
                for (size_t c = first; c <= last; ++c) cuts.push_back(centred(columns[c].x + dx, y, cut, cut));
                Rect pad{cuts.front().x0 - (poly_x - cut / 2), y - poly_y, cuts.back().x1 + (poly_x - cut / 2), y + poly_y};
                option.li = upright ? Rect{cuts.front().x0, y - li_long, cuts.back().x1, y + li_long}
                                    : Rect{cuts.front().x0 - (li_long - li_short), y - li_short,
                                           cuts.back().x1 + (li_long - li_short), y + li_short};

                // the pad reaches each line, and a column of one row runs its line out to the pad
                for (size_t c = first; c <= last; ++c) {
                    const Column& column = columns[c];
                    const Device& device = circuit_.devices[column.n >= 0 ? column.n : column.p];
                    Coord half = device.length / 2;
                    pad = pad.hull({column.x - half, pad.y0, column.x + half, pad.y1});
                    if (column.n >= 0 && column.p >= 0) continue;
                    Coord bottom = device_bottom(device.row, device.width);
                    Coord below = bottom - endcap, above = bottom + device.width + endcap;
                    if (pad.y0 > above) poly.push_back({column.x - half, above, column.x + half, pad.y0});
                    if (pad.y1 < below) poly.push_back({column.x - half, pad.y1, column.x + half, below});
                }
                poly.push_back(pad);

                // kit cells draw npc up to their edges, so a neighbour's npc must keep the full npc.2 from it
                Coord npc = tech_.rule("npc_licon_enclosure") + tech_.rule("npc_spacing");
                bool fits = pad.x0 >= edge_poly && pad.x1 <= width - edge_poly && option.li.x0 >= edge_li &&
                            option.li.x1 <= width - edge_li && cuts.front().x0 >= npc && cuts.back().x1 <= width - npc;
                for (const auto& contact : cuts)
                    for (const auto& shape : layout_.shapes) {
                        if (!fits) break;
                        if (shape.layer == Layer::Pdiff || shape.layer == Layer::Pmoshvt)
                            fits = !too_close(contact, shape.rect, tech_.rule("polylicon_pdiff_spacing"));
                        else if (shape.layer == Layer::Ndiff || shape.layer == Layer::Nmos)
                            fits = !too_close(contact, shape.rect, tech_.rule("polylicon_diff_spacing"));
                    }
                for (const auto& rect : poly)
                    for (const auto& shape : layout_.shapes) {
                        if (!fits) break;
                        if (shape.layer == Layer::Ndiff || shape.layer == Layer::Pdiff)
                            fits = !too_close(rect, shape.rect, tech_.rule("poly_diff_spacing"));
                    }
                for (const auto& rect : poly)
                    for (const auto* list : {&lines_, &gate_regions_})
                        for (const auto& [column, other] : *list) {
                            if (!fits) break;
                            if (column >= first && column <= last) continue;
                            fits = !too_close(rect, other, tech_.rule("poly_spacing"));
                        }
                for (const auto& shape : layout_.shapes) {
                    if (!fits) break;
                    if (shape.layer == Layer::Locali && shape.net != net)
                        fits = !too_close(option.li, shape.rect, tech_.rule("li_spacing"));
                }
                if (!fits) continue;

                for (const auto& rect : poly) option.shapes.push_back({Layer::Poly, rect, net});
                for (const auto& contact : cuts) option.shapes.push_back({Layer::Polycont, contact, net});
                option.shapes.push_back({Layer::Locali, option.li, net});
                options.push_back(option);
            }
    return options;
}

void Drawing::gate_sites() {
    const auto& columns = placement_.columns;
    Coord pitch = tech_.grid("column_pitch");

    // neighbouring columns on one gate net share a pad
    for (size_t first = 0; first < columns.size();) {
        size_t last = first;
        while (last + 1 < columns.size() && columns[last + 1].gate == columns[first].gate &&
               columns[last + 1].x - columns[last].x == 2 * pitch)
            ++last;
        int index = columns[first].n >= 0 ? columns[first].n : columns[first].p;
        GateSite site;
        site.net = columns[first].gate;
        site.device = circuit_.devices[size_t(index)].name;
        site.options = pad_options(first, last);
        if (site.options.empty())
            throw GenError("CG-041", circuit_.cell + ": no room for the gate contact of device " + site.device + " on net " +
                                         site.net + " (" + tech_.source("polylicon_diff_spacing") + ", " +
                                         tech_.source("poly_spacing") + ")");
        layout_.gates.push_back(site);
        first = last + 1;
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
    draw_lines();
    gate_sites();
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
