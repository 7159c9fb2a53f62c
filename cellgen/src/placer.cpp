#include "placer.hpp"

#include <algorithm>
#include <functional>
#include <limits>
#include <map>
#include <set>

#include "error.hpp"

namespace cellgen {

std::string left_net(const Device& device, bool flip) { return flip ? device.drain : device.source; }
std::string right_net(const Device& device, bool flip) { return flip ? device.source : device.drain; }

namespace {

constexpr int kMaxPairings = 64;

struct Spacing {
    int shared = 2;  // gate to gate, in column pitches, over shared diffusion
    int stepped = 3; // over shared diffusion that changes width
    int split = 5;   // over a diffusion break
    int margin = 3;  // cell edge to the first gate
};

Coord round_up(Coord value, Coord step) { return (value + step - 1) / step * step; }

Spacing spacing_of(const Circuit& circuit, const Tech& tech) {
    Coord pitch = tech.grid("column_pitch");
    Coord contact_offset = pitch;  // diffusion contacts sit one column pitch from the gate
    Coord half_contact = tech.rule("licon_size") / 2;
    Coord enclosure = tech.rule("licon_diff_enclosure");
    Coord longest = 0;
    for (const auto& device : circuit.devices) longest = std::max(longest, device.length);
    if (contact_offset < longest / 2 + tech.rule("licon_gate_spacing") + half_contact)
        throw GenError("CG-031", circuit.cell + ": a gate of length " + std::to_string(tech.to_um(longest)) +
                                     " um leaves no room for its contacts (" + tech.source("licon_gate_spacing") + ")");

    Coord end = contact_offset + half_contact + enclosure;
    Spacing spacing;
    spacing.shared = int(round_up(std::max(2 * contact_offset, longest + tech.rule("poly_spacing")), pitch) / pitch);
    spacing.split = int(round_up(2 * end + tech.rule("diff_spacing"), pitch) / pitch);
    spacing.stepped = int(round_up(longest + tech.rule("diff_gate_extension") + tech.rule("poly_diff_spacing"), pitch) / pitch);
    spacing.margin = int(round_up(end + tech.rule("diff_spacing") / 2, pitch) / pitch);
    return spacing;
}

struct Usage {
    std::map<std::string, int> terminals;  // device terminals on each net
    std::set<std::string> external;        // ports
};

// a shared junction needs a contact unless it joins exactly two devices and nothing else
bool needs_contact(const std::string& net, const Usage& usage) {
    if (usage.external.count(net)) return true;
    auto found = usage.terminals.find(net);
    return found == usage.terminals.end() || found->second != 2;
}

struct Orientation {
    bool n_flip, p_flip;
};
constexpr Orientation kOrientations[4] = {{false, false}, {true, false}, {false, true}, {true, true}};

struct Step {
    int pitches = 0;
    int breaks = 0;
    int contacts = 0;
};

Step join(const Circuit& circuit, const Column& left, Orientation lo, const Column& right, Orientation ro,
          const Spacing& spacing, const Usage& usage) {
    Step step;
    bool split = false, stepped = false;
    auto row = [&](int a, bool af, int b, bool bf) {
        if (a < 0 || b < 0) {
            if (a >= 0) step.contacts++;
            if (b >= 0) step.contacts++;
            return;
        }
        std::string ln = right_net(circuit.devices[a], af);
        std::string rn = left_net(circuit.devices[b], bf);
        if (ln != rn) {
            split = true;
            step.breaks++;
            step.contacts += 2;
        } else {
            if (needs_contact(ln, usage)) step.contacts++;
            if (circuit.devices[a].width != circuit.devices[b].width) stepped = true;
        }
    };
    row(left.n, lo.n_flip, right.n, ro.n_flip);
    row(left.p, lo.p_flip, right.p, ro.p_flip);
    step.pitches = split ? spacing.split : stepped ? std::max(spacing.stepped, spacing.shared) : spacing.shared;
    return step;
}

long long score(const Step& step) { return step.pitches * 1000000LL + step.breaks * 1000LL + step.contacts; }

struct Ordered {
    std::vector<int> order;
    std::vector<Orientation> orientation;
    long long cost = std::numeric_limits<long long>::max();
};

// exact search over column subsets: state is the set placed, the last column and its orientation
Ordered order_columns(const Circuit& circuit, const std::vector<Column>& columns, const std::vector<int>& before,
                      const Spacing& spacing, const Usage& usage) {
    int count = int(columns.size());
    int states = 1 << count;
    const long long infinity = std::numeric_limits<long long>::max();
    std::vector<long long> best(size_t(states) * count * 4, infinity);
    std::vector<int> parent(size_t(states) * count * 4, -1);
    auto index = [&](int mask, int last, int o) { return (size_t(mask) * count + last) * 4 + o; };

    for (int column = 0; column < count; ++column) {
        if (before[column] != 0) continue;
        for (int o = 0; o < 4; ++o) {
            int ends = (columns[column].n >= 0) + (columns[column].p >= 0);
            best[index(1 << column, column, o)] = ends;  // left end contacts
        }
    }
    for (int mask = 1; mask < states; ++mask) {
        for (int last = 0; last < count; ++last) {
            if (!(mask & (1 << last))) continue;
            for (int o = 0; o < 4; ++o) {
                long long here = best[index(mask, last, o)];
                if (here == infinity) continue;
                for (int next = 0; next < count; ++next) {
                    if (mask & (1 << next)) continue;
                    if ((before[next] & mask) != before[next]) continue;
                    for (int no = 0; no < 4; ++no) {
                        Step step = join(circuit, columns[last], kOrientations[o], columns[next], kOrientations[no],
                                         spacing, usage);
                        long long total = here + score(step);
                        size_t target = index(mask | (1 << next), next, no);
                        if (total < best[target]) {
                            best[target] = total;
                            parent[target] = int(index(mask, last, o));
                        }
                    }
                }
            }
        }
    }

    Ordered result;
    int full = states - 1;
    size_t end = 0;
    for (int last = 0; last < count; ++last)
        for (int o = 0; o < 4; ++o)
            if (best[index(full, last, o)] < result.cost) {
                result.cost = best[index(full, last, o)];
                end = index(full, last, o);
            }
    if (result.cost == infinity) return result;

    for (long long at = static_cast<long long>(end); at >= 0; at = parent[size_t(at)]) {
        int o = int(at % 4);
        int last = int((at / 4) % count);
        result.order.push_back(last);
        result.orientation.push_back(kOrientations[o]);
    }
    std::reverse(result.order.begin(), result.order.end());
    std::reverse(result.orientation.begin(), result.orientation.end());
    return result;
}

// every way of pairing the P and N devices of each gate net, up to a fixed count
std::vector<std::vector<Column>> pairings(const Circuit& circuit) {
    std::map<std::string, std::pair<std::vector<int>, std::vector<int>>> by_gate;
    std::vector<std::string> gates;
    for (int index = 0; index < int(circuit.devices.size()); ++index) {
        const Device& device = circuit.devices[index];
        if (!by_gate.count(device.gate)) gates.push_back(device.gate);
        auto& entry = by_gate[device.gate];
        (device.row == 'n' ? entry.first : entry.second).push_back(index);
    }

    std::vector<std::vector<Column>> result{{}};
    for (const auto& gate : gates) {
        const auto& [ns, ps] = by_gate[gate];
        std::vector<int> permuted = ps;
        std::sort(permuted.begin(), permuted.end());
        std::vector<std::vector<Column>> options;
        do {
            std::vector<Column> columns;
            size_t count = std::max(ns.size(), permuted.size());
            for (size_t k = 0; k < count; ++k) {
                Column column;
                column.gate = gate;
                column.n = k < ns.size() ? ns[k] : -1;
                column.p = k < permuted.size() ? permuted[k] : -1;
                columns.push_back(column);
            }
            options.push_back(columns);
        } while (std::next_permutation(permuted.begin(), permuted.end()) && options.size() < 6);

        std::vector<std::vector<Column>> grown;
        for (const auto& partial : result)
            for (const auto& option : options) {
                if (grown.size() >= size_t(kMaxPairings)) break;
                auto columns = partial;
                columns.insert(columns.end(), option.begin(), option.end());
                grown.push_back(columns);
            }
        result = grown;
    }
    return result;
}

}  // namespace

Placement EulerPlacer::place(const Circuit& circuit, const LayoutSpec& spec, const Tech& tech) const {
    Spacing spacing = spacing_of(circuit, tech);
    Usage usage;
    for (const auto& device : circuit.devices) {
        usage.terminals[device.drain]++;
        usage.terminals[device.source]++;
    }
    usage.external.insert(circuit.ports.begin(), circuit.ports.end());

    for (const auto& name : spec.order) {
        bool known = false;
        for (const auto& device : circuit.devices) known = known || device.name == name || device.schematic == name;
        if (!known) throw GenError("CG-032", circuit.cell + ": layout file orders device " + name + ", which the schematic lacks");
    }

    Ordered chosen;
    std::vector<Column> chosen_columns;
    // the exact search grows as 2^columns, so wide cells try fewer pairings
    auto options = pairings(circuit);
    if (!options.empty() && options.front().size() > 10) options.resize(std::min<size_t>(options.size(), 4));
    int most_columns = tech.limit("poly_columns");
    for (const auto& columns : options) {
        if (int(columns.size()) > most_columns)
            throw GenError("CG-033", circuit.cell + ": " + std::to_string(columns.size()) +
                                         " columns is more than the placer orders exactly (" + std::to_string(most_columns) +
                                         ", limit poly_columns at " + tech.limit_source("poly_columns") + ")");
        std::vector<int> before(columns.size(), 0);
        std::vector<int> ranked;
        for (const auto& name : spec.order)
            for (int c = 0; c < int(columns.size()); ++c) {
                auto is = [&](int d) {
                    return d >= 0 && (circuit.devices[d].name == name || circuit.devices[d].schematic == name);
                };
                if ((is(columns[c].n) || is(columns[c].p)) &&
                    std::find(ranked.begin(), ranked.end(), c) == ranked.end())
                    ranked.push_back(c);
            }
        for (size_t k = 1; k < ranked.size(); ++k)
            for (size_t j = 0; j < k; ++j) before[ranked[k]] |= 1 << ranked[j];

        Ordered ordered = order_columns(circuit, columns, before, spacing, usage);
        if (ordered.cost < chosen.cost) {
            chosen = ordered;
            chosen_columns = columns;
        }
    }
    if (chosen.order.empty()) throw GenError("CG-034", circuit.cell + ": no column order meets the layout file's order");

    Placement placement;
    Coord pitch = tech.grid("column_pitch");
    Coord x = spacing.margin * pitch;
    for (size_t k = 0; k < chosen.order.size(); ++k) {
        Column column = chosen_columns[chosen.order[k]];
        column.n_flip = chosen.orientation[k].n_flip;
        column.p_flip = chosen.orientation[k].p_flip;
        if (k > 0) {
            Step step = join(circuit, placement.columns.back(), {placement.columns.back().n_flip, placement.columns.back().p_flip},
                             column, chosen.orientation[k], spacing, usage);
            x += step.pitches * pitch;
            placement.breaks += step.breaks;
        }
        column.x = x;
        placement.columns.push_back(column);
    }

    Coord site = tech.rule("site_width");
    Coord least = round_up(x + spacing.margin * pitch, site);
    int least_sites = int(least / site);
    if (spec.sites > 0 && spec.sites < least_sites)
        throw GenError("CG-035", circuit.cell + ": cannot be placed within " + std::to_string(spec.sites) + " sites; the columns need " +
                                     std::to_string(least_sites) + " (" + tech.source("diff_spacing") + ")");
    placement.sites = least_sites;
    placement.width = least;
    if (spec.sites > least_sites) return spread(placement, spec.sites, tech);
    return placement;
}

Placement spread(const Placement& least, int sites, const Tech& tech) {
    Coord pitch = tech.grid("column_pitch");
    Coord site = tech.rule("site_width");
    Placement wide = least;
    wide.sites = sites;
    wide.width = sites * site;
    size_t count = least.columns.size();
    if (count == 0) return wide;

    Coord right_margin = least.width - least.columns.back().x;
    Coord left_margin = least.columns.front().x;
    Coord margin = std::min(left_margin, right_margin);
    long extra = long((wide.width - least.columns.back().x - margin) / pitch);
    std::vector<long> added(count, 0);  // pitches added before each column
    if (count == 1) {
        added[0] = extra / 2;
    } else {
        std::vector<size_t> order;
        size_t middle = count / 2;
        for (size_t step = 0; order.size() < count - 1; ++step) {
            if (middle + step < count && middle + step >= 1) order.push_back(middle + step);
            if (step > 0 && middle >= step + 1 && order.size() < count - 1) order.push_back(middle - step);
        }
        for (long k = 0; k < extra; ++k) added[order[size_t(k) % order.size()]]++;
    }
    Coord shift = 0;
    for (size_t c = 0; c < count; ++c) {
        shift += added[c] * pitch;
        wide.columns[c].x = least.columns[c].x + shift;
    }
    return wide;
}

}  // namespace cellgen
