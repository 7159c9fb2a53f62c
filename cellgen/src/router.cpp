#include "router.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <limits>
#include <map>
#include <numeric>
#include <optional>
#include <queue>
#include <set>

#include <boost/graph/adjacency_list.hpp>

#include "error.hpp"

namespace cellgen {

namespace {

enum class Kind { Node, Wire, Via, Pin, Pad };

struct Element {
    Kind kind = Kind::Node;
    std::vector<Shape> shapes;
    std::vector<Shape> clearance;    // kept free of other nets but never drawn: a pin's landings
    double base = 0;
    int site = -1;                   // gate site of a pad option
    std::vector<int> conflicts;      // other elements too close on some layer
    std::vector<int> cut_conflicts;  // elements that clash whatever their net: close cuts, pads of other sites
    std::string owner;               // the one net that may use it, for pins and pads
};

struct EdgeData {
    int element = -1;
};

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property, EdgeData>;

struct NetTask {
    std::string name;
    std::vector<std::vector<int>> groups;  // access vertices of each terminal group
    std::vector<char> usable;
    std::vector<int> route;
};

class Maze {
public:
    Maze(CellLayout& layout, const Circuit& circuit, const LayoutSpec& spec, const Tech& tech)
        : layout_(layout), circuit_(circuit), spec_(spec), tech_(tech) {}

    RouteStats run();

private:
    int vertex(int layer, int column, int row) const { return (layer * columns_ + column) * rows_ + row; }
    Coord x_of(int column) const { return (column + 1) * tech_.grid("column_pitch"); }
    Coord y_of(int row) const { return tech_.grid("row_first") + row * tech_.grid("row_pitch"); }
    Coord spacing(Layer layer) const;

    void build_grid();
    void find_conflicts();
    std::vector<char> usable_for(const std::string& net) const;
    void add_pins();
    void add_gate_sites();
    void negotiate(RouteStats& stats);
    void collect_groups(NetTask& task);
    double cost(int element, int net) const;
    bool connect(int net, std::vector<int>& tree, const std::vector<std::vector<int>>& pending, size_t& reached,
                 bool strict = false);
    void route_net(int net);
    std::vector<std::pair<int, int>> conflicted() const;
    void emit(RouteStats& stats);
    std::optional<Shape> patch();

    CellLayout& layout_;
    const Circuit& circuit_;
    const LayoutSpec& spec_;
    const Tech& tech_;

    int columns_ = 0, rows_ = 0;
    Graph graph_;
    std::vector<Element> elements_;
    std::vector<int> vertex_element_;
    std::vector<std::vector<int>> occupants_;
    std::vector<double> history_;
    double present_ = 0;
    std::vector<NetTask> tasks_;
    std::map<std::string, int> pin_sinks_;
    std::vector<int> site_sinks_;
    std::vector<Shape> keepouts_;  // places where a net left a gap it could not close
};

Coord Maze::spacing(Layer layer) const {
    switch (layer) {
        case Layer::Locali: return tech_.rule("li_spacing");
        case Layer::Metal1: return tech_.rule("met1_spacing");
        case Layer::Viali: return tech_.rule("mcon_spacing");
        case Layer::Poly: return tech_.rule("poly_spacing");
        case Layer::Polycont: return tech_.rule("licon_spacing");
        default: return 0;
    }
}

void Maze::build_grid() {
    Coord pitch = tech_.grid("column_pitch");
    columns_ = int(layout_.width / pitch) - 1;
    rows_ = int((tech_.grid("row_last") - tech_.grid("row_first")) / tech_.grid("row_pitch")) + 1;
    // met1 is drawn at its least width, as the kit's straps are, so that the
    // block router's M1M2_PR pad fits between two straps on neighbouring tracks
    Coord li1_wire = std::max(tech_.rule("li_width"), tech_.rule("mcon_size"));
    Coord met1_wire = tech_.rule("met1_width");
    Coord cut = tech_.rule("mcon_size");
    // wide along the row and narrow across it, so a via fits on the rows next to the rails
    Coord pad_x = cut + 2 * tech_.rule("met1_mcon_enclosure_adjacent");
    Coord pad_y = cut + 2 * tech_.rule("met1_mcon_enclosure");
    double unit_li = tech_.cost("li1_step") / double(tech_.grid("row_pitch"));
    double unit_met1 = tech_.cost("met1_step") / double(tech_.grid("row_pitch"));

    graph_ = Graph(size_t(2 * columns_ * rows_));
    vertex_element_.assign(size_t(2 * columns_ * rows_), -1);
    for (int layer = 0; layer < 2; ++layer)
        for (int column = 0; column < columns_; ++column)
            for (int row = 0; row < rows_; ++row) {
                Element node;
                node.kind = Kind::Node;
                Coord wire = layer == 0 ? li1_wire : met1_wire;
                node.shapes.push_back({layer == 0 ? Layer::Locali : Layer::Metal1, centred(x_of(column), y_of(row), wire, wire), ""});
                node.base = tech_.cost("node_step");
                vertex_element_[size_t(vertex(layer, column, row))] = int(elements_.size());
                elements_.push_back(node);
            }

    auto add_edge = [&](int a, int b, Element element) {
        int id = int(elements_.size());
        elements_.push_back(std::move(element));
        boost::add_edge(size_t(a), size_t(b), EdgeData{id}, graph_);
    };

    // met1 runs along the block router's met1 tracks and lands on them, so each
    // run takes one track from the block; it crosses tracks only at a higher cost
    auto on_track = [&](int row) {
        return (y_of(row) - tech_.grid("pin_row_offset")) % tech_.grid("pin_row_pitch") == 0;
    };
    double unit_across = tech_.cost("met1_across") / double(tech_.grid("row_pitch"));
    for (int layer = 0; layer < 2; ++layer) {
        Layer paint = layer == 0 ? Layer::Locali : Layer::Metal1;
        double unit = layer == 0 ? unit_li : unit_met1;
        Coord wire = layer == 0 ? li1_wire : met1_wire;
        for (int column = 0; column < columns_; ++column)
            for (int row = 0; row < rows_; ++row) {
                Rect here = centred(x_of(column), y_of(row), wire, wire);
                if (column + 1 < columns_ && (layer == 0 || on_track(row))) {
                    Element element;
                    element.kind = Kind::Wire;
                    element.shapes.push_back({paint, here.hull(centred(x_of(column + 1), y_of(row), wire, wire)), ""});
                    element.base = unit * double(pitch);
                    add_edge(vertex(layer, column, row), vertex(layer, column + 1, row), element);
                }
                if (row + 1 < rows_) {
                    Element element;
                    element.kind = Kind::Wire;
                    element.shapes.push_back({paint, here.hull(centred(x_of(column), y_of(row + 1), wire, wire)), ""});
                    element.base = (layer == 0 ? unit : unit_across) * double(tech_.grid("row_pitch"));
                    add_edge(vertex(layer, column, row), vertex(layer, column, row + 1), element);
                }
            }
    }
    for (int column = 0; column < columns_; ++column)
        for (int row = 0; row < rows_; ++row) {
            if (!on_track(row)) continue;
            Element via;
            via.kind = Kind::Via;
            via.shapes.push_back({Layer::Locali, centred(x_of(column), y_of(row), li1_wire, li1_wire), ""});
            via.shapes.push_back({Layer::Viali, centred(x_of(column), y_of(row), cut, cut), ""});
            via.shapes.push_back({Layer::Metal1, centred(x_of(column), y_of(row), pad_x, pad_y), ""});
            via.base = tech_.cost("mcon");
            add_edge(vertex(0, column, row), vertex(1, column, row), via);
        }
}

// Pairs are found by a sweep over the elements' extents along x. A landing's
// clearance clashes with drawn met1 and mcon only, never with another landing.
void Maze::find_conflicts() {
    Coord reach = 0;
    for (Layer layer : {Layer::Locali, Layer::Metal1, Layer::Viali, Layer::Poly, Layer::Polycont})
        reach = std::max(reach, spacing(layer));
    std::vector<Rect> extent(elements_.size());
    std::vector<size_t> order;
    for (size_t e = 0; e < elements_.size(); ++e) {
        bool any = false;
        for (const auto* list : {&elements_[e].shapes, &elements_[e].clearance})
            for (const auto& shape : *list) {
                extent[e] = any ? extent[e].hull(shape.rect) : shape.rect;
                any = true;
            }
        if (any) order.push_back(e);
    }
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return extent[a].x0 < extent[b].x0; });

    // contacts whose npc Magic would bridge across a corner must keep npc.2 apart
    Coord npc = tech_.rule("npc_licon_enclosure");
    Coord npc_gap = tech_.rule("npc_spacing");
    reach = std::max(reach, 2 * npc + npc_gap);
    auto close = [&](const Shape& sa, const Shape& sb) {
        if (sa.layer != sb.layer) return false;
        if (too_close(sa.rect, sb.rect, spacing(sa.layer))) return true;
        return sa.layer == Layer::Polycont && npc_diagonal_clash(sa.rect, sb.rect, npc, npc_gap);
    };
    for (size_t i = 0; i < order.size(); ++i) {
        size_t a = order[i];
        for (size_t j = i + 1; j < order.size(); ++j) {
            size_t b = order[j];
            if (extent[b].x0 >= extent[a].x1 + reach) break;
            const Element& ea = elements_[a];
            const Element& eb = elements_[b];
            bool clash = false, cut_clash = false;
            for (const auto& sa : ea.shapes) {
                for (const auto& sb : eb.shapes) {
                    if (!close(sa, sb)) continue;
                    clash = true;
                    if (sa.layer == Layer::Viali) cut_clash = true;
                    // same-net pads of two sites may merge, but must not come close without touching
                    if (ea.site >= 0 && eb.site >= 0 && ea.site != eb.site &&
                        (sa.layer == Layer::Polycont || (sa.layer == Layer::Poly && !sa.rect.touches(sb.rect))))
                        cut_clash = true;
                }
                for (const auto& sb : eb.clearance) clash = clash || close(sa, sb);
            }
            for (const auto& sa : ea.clearance)
                for (const auto& sb : eb.shapes) clash = clash || close(sa, sb);
            if (clash) {
                elements_[a].conflicts.push_back(int(b));
                elements_[b].conflicts.push_back(int(a));
            }
            if (cut_clash) {
                elements_[a].cut_conflicts.push_back(int(b));
                elements_[b].cut_conflicts.push_back(int(a));
            }
        }
    }
}

std::vector<char> Maze::usable_for(const std::string& net) const {
    std::vector<char> usable(elements_.size(), 1);
    Coord edge_li = tech_.rule("li_spacing") / 2;
    for (size_t e = 0; e < elements_.size(); ++e) {
        if (!elements_[e].owner.empty() && elements_[e].owner != net) usable[e] = 0;
        for (const auto& keep : keepouts_)
            for (const auto& shape : elements_[e].shapes)
                if (keep.net == net && keep.layer == shape.layer && shape.rect.overlaps(keep.rect)) usable[e] = 0;
        for (const auto* list : {&elements_[e].shapes, &elements_[e].clearance}) {
            Coord margin = list == &elements_[e].shapes ? edge_li : 0;
            for (const auto& shape : *list) {
                if (shape.rect.x0 < margin || shape.rect.x1 > layout_.width - margin) usable[e] = 0;
                for (const auto& fixed : layout_.shapes) {
                    if (!usable[e]) break;
                    if (fixed.layer != shape.layer || fixed.net == net) continue;
                    if (too_close(shape.rect, fixed.rect, spacing(shape.layer))) usable[e] = 0;
                }
                if (!usable[e]) break;
            }
        }
    }
    return usable;
}

// A grid node joins a pin stub or a pad only where it lies wholly across the
// shape, so the two never meet at a neck narrower than li.1.
bool joins(const Rect& node, const Rect& shape) {
    if (!node.overlaps(shape)) return false;
    return (node.x0 >= shape.x0 && node.x1 <= shape.x1) || (node.y0 >= shape.y0 && node.y1 <= shape.y1);
}

// Each port gets one sink vertex, joined through a stub of li1 to every grid
// vertex under it. A stub joins two neighbouring landings of the block router
// (crossings of its li1 or met1 tracks with its met1 tracks), and keeps both
// landing pads clear of other nets' met1 and mcon. Reaching the sink occupies
// the stub, so pins take part in the negotiation like any wire.
void Maze::add_pins() {
    Coord cut = tech_.rule("mcon_size");
    Coord pad_x = tech_.rule("landing_pad_width");
    Coord pad_y = tech_.rule("landing_pad_height");
    Coord row_y0 = tech_.grid("pin_row_offset"), row_dy = tech_.grid("pin_row_pitch");
    double unit = tech_.cost("li1_step") / double(tech_.grid("row_pitch"));

    std::vector<std::vector<Coord>> tracks;
    for (const auto& [offset, pitch] : {std::pair{"pin_column_offset", "pin_column_pitch"}, {"pin_met1_column_offset", "pin_met1_column_pitch"}}) {
        std::vector<Coord> xs;
        for (Coord x = tech_.grid(offset); x < layout_.width; x += tech_.grid(pitch)) xs.push_back(x);
        tracks.push_back(xs);
    }
    std::set<Coord> columns;
    for (const auto& xs : tracks) columns.insert(xs.begin(), xs.end());
    std::vector<Coord> rows;
    for (Coord y = row_y0; y <= tech_.grid("row_last"); y += row_dy)
        if (y >= tech_.grid("row_first")) rows.push_back(y);

    std::vector<std::pair<std::pair<Coord, Coord>, std::pair<Coord, Coord>>> stubs;
    for (Coord x : columns)
        for (size_t k = 0; k + 1 < rows.size(); ++k) stubs.push_back({{x, rows[k]}, {x, rows[k + 1]}});
    for (const auto& xs : tracks)
        for (size_t k = 0; k + 1 < xs.size(); ++k)
            for (Coord y : rows) stubs.push_back({{xs[k], y}, {xs[k + 1], y}});

    for (const auto& port : circuit_.ports) {
        if (!circuit_.is_signal_port(port)) continue;
        PinSide side = PinSide::Any;
        auto found = spec_.pins.find(port);
        if (found != spec_.pins.end()) side = found->second;

        int sink = int(boost::add_vertex(graph_));
        Element node;
        node.kind = Kind::Node;
        node.owner = port;
        vertex_element_.push_back(int(elements_.size()));
        elements_.push_back(node);
        pin_sinks_[port] = sink;

        for (const auto& [from, to] : stubs) {
            Element stub;
            stub.kind = Kind::Pin;
            stub.owner = port;
            Rect li = centred(from.first, from.second, cut, cut).hull(centred(to.first, to.second, cut, cut));
            stub.shapes.push_back({Layer::Locali, li, ""});
            for (const auto& [x, y] : {from, to}) {
                stub.clearance.push_back({Layer::Metal1, centred(x, y, pad_x, pad_y), ""});
                stub.clearance.push_back({Layer::Viali, centred(x, y, cut, cut), ""});
            }
            Coord x = (li.x0 + li.x1) / 2;
            stub.base = unit * double(std::max(li.width(), li.height()) - cut);
            if (side == PinSide::Left) stub.base += tech_.cost("pin_side") * double(x) / double(layout_.width);
            if (side == PinSide::Right) stub.base += tech_.cost("pin_side") * double(layout_.width - x) / double(layout_.width);
            int id = int(elements_.size());
            elements_.push_back(stub);
            for (int column = 0; column < columns_; ++column)
                for (int row = 0; row < rows_; ++row) {
                    int v = vertex(0, column, row);
                    if (joins(elements_[size_t(vertex_element_[size_t(v)])].shapes[0].rect, li))
                        boost::add_edge(size_t(v), size_t(sink), EdgeData{id}, graph_);
                }
        }
    }
}

// Each gate site gets a sink vertex of its net, joined through each of its
// pad options to the grid vertices under the option's li1.
void Maze::add_gate_sites() {
    for (size_t index = 0; index < layout_.gates.size(); ++index) {
        const GateSite& site = layout_.gates[index];
        int sink = int(boost::add_vertex(graph_));
        Element node;
        node.kind = Kind::Node;
        node.owner = site.net;
        vertex_element_.push_back(int(elements_.size()));
        elements_.push_back(node);
        site_sinks_.push_back(sink);

        for (const auto& option : site.options) {
            Element pad;
            pad.kind = Kind::Pad;
            pad.owner = site.net;
            pad.site = int(index);
            for (const auto& shape : option.shapes) pad.shapes.push_back({shape.layer, shape.rect, ""});
            pad.base = tech_.cost("node_step");
            int id = int(elements_.size());
            elements_.push_back(pad);
            for (int column = 0; column < columns_; ++column)
                for (int row = 0; row < rows_; ++row) {
                    int v = vertex(0, column, row);
                    if (joins(elements_[size_t(vertex_element_[size_t(v)])].shapes[0].rect, option.li))
                        boost::add_edge(size_t(v), size_t(sink), EdgeData{id}, graph_);
                }
        }
    }
}

void Maze::collect_groups(NetTask& task) {
    std::vector<Rect> rects;
    for (const auto& terminal : layout_.terminals)
        if (terminal.net == task.name) rects.push_back(terminal.rect);

    // terminals that touch are one group
    std::vector<int> parent(rects.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int k) { return parent[size_t(k)] == k ? k : parent[size_t(k)] = root(parent[size_t(k)]); };
    for (size_t a = 0; a < rects.size(); ++a)
        for (size_t b = a + 1; b < rects.size(); ++b)
            if (rects[a].touches(rects[b])) parent[size_t(root(int(a)))] = root(int(b));

    std::map<int, std::vector<int>> groups;
    std::map<int, Rect> where;
    for (size_t k = 0; k < rects.size(); ++k) {
        int group = root(int(k));
        where[group] = rects[k];
        for (int column = 0; column < columns_; ++column)
            for (int row = 0; row < rows_; ++row) {
                int v = vertex(0, column, row);
                int element = vertex_element_[size_t(v)];
                if (!task.usable[size_t(element)]) continue;
                if (elements_[size_t(element)].shapes[0].rect.overlaps(rects[k])) groups[group].push_back(v);
            }
        groups[group];
    }
    for (auto& [group, vertices] : groups) {
        if (vertices.empty()) {
            const Rect& r = where[group];
            throw GenError("CG-052", circuit_.cell + ": net " + task.name + " has a terminal at (" + std::to_string(tech_.to_um(r.x0)) +
                                         ", " + std::to_string(tech_.to_um(r.y0)) + ") um that no wire can reach (" +
                                         tech_.source("li_spacing") + ")");
        }
        std::sort(vertices.begin(), vertices.end());
        vertices.erase(std::unique(vertices.begin(), vertices.end()), vertices.end());
        task.groups.push_back(vertices);
    }
    for (size_t index = 0; index < layout_.gates.size(); ++index)
        if (layout_.gates[index].net == task.name) task.groups.push_back({site_sinks_[index]});
    auto sink = pin_sinks_.find(task.name);
    if (sink != pin_sinks_.end()) task.groups.push_back({sink->second});
}

double Maze::cost(int element, int net) const {
    std::set<int> others;
    for (int n : occupants_[size_t(element)])
        if (n != net) others.insert(n);
    for (int near : elements_[size_t(element)].conflicts)
        for (int n : occupants_[size_t(near)])
            if (n != net) others.insert(n);
    return (elements_[size_t(element)].base + history_[size_t(element)]) * (1.0 + present_ * double(others.size())) +
           (others.empty() ? 0.0 : present_);
}

bool Maze::connect(int net, std::vector<int>& tree, const std::vector<std::vector<int>>& pending, size_t& reached,
                   bool strict) {
    NetTask& task = tasks_[size_t(net)];
    size_t count = boost::num_vertices(graph_);
    std::vector<int> target(count, -1);
    for (size_t k = 0; k < pending.size(); ++k)
        for (int v : pending[k]) target[size_t(v)] = int(k);

    double unit = tech_.cost("li1_step") / double(tech_.grid("row_pitch"));
    int grid_vertices = 2 * columns_ * rows_;
    bool to_pin = false;
    for (const auto& group : pending)
        for (int t : group) to_pin = to_pin || t >= grid_vertices;
    auto heuristic = [&](int v) {
        if (to_pin || v >= grid_vertices) return 0.0;
        double best = std::numeric_limits<double>::max();
        int layer = v / (columns_ * rows_);
        int column = (v / rows_) % columns_, row = v % rows_;
        for (const auto& group : pending)
            for (int t : group) {
                int tc = (t / rows_) % columns_, tr = t % rows_;
                double d = double(std::llabs(x_of(column) - x_of(tc)) + std::llabs(y_of(row) - y_of(tr)));
                best = std::min(best, d * unit + (layer ? tech_.cost("mcon") : 0.0));
            }
        return best;
    };

    std::vector<double> distance(count, std::numeric_limits<double>::max());
    std::vector<int> via_edge(count, -1), previous(count, -1);
    using Item = std::tuple<double, int>;
    std::priority_queue<Item, std::vector<Item>, std::greater<Item>> open;
    // a sink is never a way through, but a net of sinks alone starts from one
    int start_sink = tree.size() == 1 && tree[0] >= grid_vertices ? tree[0] : -1;
    for (int v : tree) {
        if (v >= grid_vertices && v != start_sink) continue;
        distance[size_t(v)] = 0;
        open.push({heuristic(v), v});
    }

    auto blocked_cut = [&](int element) {
        for (int near : elements_[size_t(element)].cut_conflicts)
            for (int n : occupants_[size_t(near)])
                if (n == net) return true;
        return false;
    };

    auto crowded = [&](int element) {
        for (int n : occupants_[size_t(element)])
            if (n != net) return true;
        for (int near : elements_[size_t(element)].conflicts)
            for (int n : occupants_[size_t(near)])
                if (n != net) return true;
        return false;
    };

    int found = -1;
    std::vector<char> closed(count, 0);
    while (!open.empty()) {
        auto [f, u] = open.top();
        open.pop();
        if (closed[size_t(u)]) continue;
        closed[size_t(u)] = 1;
        if (target[size_t(u)] >= 0) {
            found = u;
            break;
        }
        if (u >= grid_vertices && u != start_sink) continue;
        for (auto [edge, end] = boost::out_edges(size_t(u), graph_); edge != end; ++edge) {
            int v = int(boost::target(*edge, graph_));
            int wire = graph_[*edge].element;
            int node = vertex_element_[size_t(v)];
            if (!task.usable[size_t(wire)] || !task.usable[size_t(node)]) continue;
            if ((elements_[size_t(wire)].kind == Kind::Via || elements_[size_t(wire)].kind == Kind::Pad) && blocked_cut(wire)) continue;
            if (strict && (crowded(wire) || crowded(node))) continue;
            double step = cost(wire, net) + cost(node, net);
            if (distance[size_t(u)] + step < distance[size_t(v)]) {
                distance[size_t(v)] = distance[size_t(u)] + step;
                via_edge[size_t(v)] = wire;
                previous[size_t(v)] = u;
                open.push({distance[size_t(v)] + heuristic(v), v});
            }
        }
    }
    if (found < 0) return false;

    reached = size_t(target[size_t(found)]);
    for (int v = found; previous[size_t(v)] >= 0; v = previous[size_t(v)]) {
        task.route.push_back(via_edge[size_t(v)]);
        task.route.push_back(vertex_element_[size_t(v)]);
        occupants_[size_t(via_edge[size_t(v)])].push_back(net);
        occupants_[size_t(vertex_element_[size_t(v)])].push_back(net);
        tree.push_back(v);
    }
    int start = found;
    while (previous[size_t(start)] >= 0) start = previous[size_t(start)];
    task.route.push_back(vertex_element_[size_t(start)]);
    occupants_[size_t(vertex_element_[size_t(start)])].push_back(net);
    return true;
}

void Maze::route_net(int net) {
    NetTask& task = tasks_[size_t(net)];
    for (int element : task.route) {
        auto& list = occupants_[size_t(element)];
        auto at = std::find(list.begin(), list.end(), net);
        if (at != list.end()) list.erase(at);
    }
    task.route.clear();
    if (task.groups.size() == 1 && task.groups[0].front() >= 2 * columns_ * rows_) {
        // a gate that nothing else joins still gets its contact
        int sink = task.groups[0].front();
        int best = -1;
        for (auto [edge, end] = boost::out_edges(size_t(sink), graph_); edge != end; ++edge) {
            int element = graph_[*edge].element;
            if (task.usable[size_t(element)] && (best < 0 || cost(element, net) < cost(best, net))) best = element;
        }
        if (best < 0) return;
        for (int element : {best, vertex_element_[size_t(sink)]}) {
            task.route.push_back(element);
            occupants_[size_t(element)].push_back(net);
        }
        return;
    }
    if (task.groups.size() < 2) return;

    // grid terminals first, so that only a net of sinks alone starts from one
    int grid_vertices = 2 * columns_ * rows_;
    std::stable_partition(task.groups.begin(), task.groups.end(),
                          [&](const std::vector<int>& group) { return group.front() < grid_vertices; });
    std::vector<int> tree = task.groups[0];
    std::vector<std::vector<int>> pending(task.groups.begin() + 1, task.groups.end());
    while (!pending.empty()) {
        size_t reached = 0;
        if (!connect(net, tree, pending, reached)) {
            throw GenError("CG-050", circuit_.cell + ": net " + task.name + " cannot be routed within " +
                                         std::to_string(layout_.width / tech_.rule("site_width")) + " sites (" +
                                         tech_.source("li_spacing") + ", " + tech_.source("met1_spacing") + ")");
        }
        tree.insert(tree.end(), pending[reached].begin(), pending[reached].end());
        pending.erase(pending.begin() + long(reached));
    }
}

std::vector<std::pair<int, int>> Maze::conflicted() const {
    std::vector<std::pair<int, int>> result;
    for (size_t e = 0; e < elements_.size(); ++e) {
        const auto& here = occupants_[e];
        if (here.empty()) continue;
        std::set<int> nets(here.begin(), here.end());
        for (int near : elements_[e].conflicts)
            for (int n : occupants_[size_t(near)]) nets.insert(n);
        if (nets.size() > 1) result.push_back({int(e), *nets.begin()});
    }
    return result;
}

void Maze::emit(RouteStats& stats) {
    for (const auto& task : tasks_) {
        std::set<int> used(task.route.begin(), task.route.end());
        for (int element : used) {
            const Element& e = elements_[size_t(element)];
            if (e.kind == Kind::Via) stats.vias++;
            if (e.kind == Kind::Wire) stats.wire_um += tech_.to_um(std::max(e.shapes[0].rect.width(), e.shapes[0].rect.height()) -
                                                                   std::min(e.shapes[0].rect.width(), e.shapes[0].rect.height()));
            for (const auto& shape : e.shapes) layout_.shapes.push_back({shape.layer, shape.rect, task.name});
            if (e.kind != Kind::Pin) continue;

            Label label;
            label.net = task.name;
            label.layer = Layer::Locali;
            label.rect = e.shapes[0].rect;
            label.port = int(std::find(circuit_.ports.begin(), circuit_.ports.end(), task.name) - circuit_.ports.begin()) + 1;
            label.use = "signal";
            bool gate_only = true;
            for (const auto& device : circuit_.devices)
                if (device.drain == task.name || device.source == task.name) gate_only = false;
            label.direction = gate_only ? "input" : "output";
            layout_.labels.push_back(label);
        }
    }
}

// Square-window closing of one net's paint on one layer: every gap and notch
// narrower than the spacing rule is filled, which the decks would otherwise
// flag, because they judge spacing whatever the net.
std::vector<Rect> closing_fill(const std::vector<Rect>& rects, Coord spacing) {
    Coord half = (spacing + 1) / 2;
    Rect box = rects.front();
    for (const auto& r : rects) box = box.hull(r);
    box = {box.x0 - 2 * half, box.y0 - 2 * half, box.x1 + 2 * half, box.y1 + 2 * half};
    size_t width = size_t(box.width()), height = size_t(box.height());
    std::vector<char> paint(width * height, 0);
    for (const auto& r : rects)
        for (Coord y = r.y0; y < r.y1; ++y)
            std::fill(paint.begin() + long(size_t(y - box.y0) * width + size_t(r.x0 - box.x0)),
                      paint.begin() + long(size_t(y - box.y0) * width + size_t(r.x1 - box.x0)), 1);

    // running window along rows, then columns: max to dilate, min to erode
    auto filter = [&](const std::vector<char>& in, bool grow) {
        std::vector<char> across(in.size()), out(in.size());
        for (size_t y = 0; y < height; ++y) {
            long count = 0;
            for (size_t x = 0; x < width + size_t(half); ++x) {
                if (x < width) count += in[y * width + x];
                if (x >= size_t(2 * half + 1)) count -= in[y * width + x - size_t(2 * half + 1)];
                if (x >= size_t(half)) {
                    size_t at = x - size_t(half);
                    long span = long(std::min(width - 1, at + size_t(half)) - (at >= size_t(half) ? at - size_t(half) : 0) + 1);
                    across[y * width + at] = grow ? count > 0 : count == span && at >= size_t(half) && at + size_t(half) < width;
                }
            }
        }
        for (size_t x = 0; x < width; ++x) {
            long count = 0;
            for (size_t y = 0; y < height + size_t(half); ++y) {
                if (y < height) count += across[y * width + x];
                if (y >= size_t(2 * half + 1)) count -= across[(y - size_t(2 * half + 1)) * width + x];
                if (y >= size_t(half)) {
                    size_t at = y - size_t(half);
                    long span = long(std::min(height - 1, at + size_t(half)) - (at >= size_t(half) ? at - size_t(half) : 0) + 1);
                    out[at * width + x] = grow ? count > 0 : count == span && at >= size_t(half) && at + size_t(half) < height;
                }
            }
        }
        return out;
    };
    std::vector<char> closed = filter(filter(paint, true), false);

    // new paint as rectangles: runs along each row, merged with equal runs above
    std::vector<Rect> fill;
    std::map<std::pair<Coord, Coord>, size_t> open;
    for (size_t y = 0; y <= height; ++y) {
        std::map<std::pair<Coord, Coord>, size_t> next;
        if (y < height) {
            for (size_t x = 0; x < width;) {
                if (!closed[y * width + x] || paint[y * width + x]) {
                    ++x;
                    continue;
                }
                size_t end = x;
                while (end < width && closed[y * width + end] && !paint[y * width + end]) ++end;
                std::pair<Coord, Coord> run{box.x0 + Coord(x), box.x0 + Coord(end)};
                auto found = open.find(run);
                if (found != open.end()) {
                    next[run] = found->second;
                    open.erase(found);
                } else {
                    fill.push_back({run.first, box.y0 + Coord(y), run.second, box.y0 + Coord(y)});
                    next[run] = fill.size() - 1;
                }
                x = end;
            }
        }
        for (const auto& [run, index] : open) fill[index].y1 = box.y0 + Coord(y);
        open = next;
    }
    return fill;
}

// fills one net's gaps on li1 and met1; a fill that crowds another net is
// returned instead, so the router can keep that net away from the spot
std::optional<Shape> Maze::patch() {
    std::vector<Shape> added;
    std::set<std::string> nets;
    for (const auto& shape : layout_.shapes)
        if (!shape.net.empty()) nets.insert(shape.net);
    for (const auto& net : nets)
        for (Layer layer : {Layer::Locali, Layer::Metal1}) {
            std::vector<Rect> rects;
            for (const auto& shape : layout_.shapes)
                if (shape.net == net && shape.layer == layer) rects.push_back(shape.rect);
            if (rects.empty()) continue;
            for (const auto& fill : closing_fill(rects, spacing(layer))) {
                for (const auto& other : layout_.shapes)
                    if (other.layer == layer && !other.net.empty() && other.net != net &&
                        too_close(fill, other.rect, spacing(layer)))
                        return Shape{layer, fill, net};
                added.push_back({layer, fill, net});
            }
        }
    layout_.shapes.insert(layout_.shapes.end(), added.begin(), added.end());
    return std::nullopt;
}

void Maze::negotiate(RouteStats& stats) {
    present_ = tech_.cost("present_start");
    int limit = int(tech_.cost("iterations"));
    std::vector<std::pair<int, int>> clashes;
    for (int iteration = 1; iteration <= limit; ++iteration) {
        stats.iterations = iteration;
        for (int net = 0; net < int(tasks_.size()); ++net) route_net(net);
        clashes = conflicted();
        if (clashes.empty()) break;
        for (const auto& [element, net] : clashes) history_[size_t(element)] += tech_.cost("history_step");
        present_ *= tech_.cost("present_growth");
    }
    if (!clashes.empty()) {
        std::set<std::string> names;
        for (const auto& [element, net] : clashes) {
            for (int n : occupants_[size_t(element)]) names.insert(tasks_[size_t(n)].name);
        }
        std::string list;
        for (const auto& name : names) list += (list.empty() ? "" : ", ") + name;
        throw GenError("CG-051", circuit_.cell + ": nets " + list + " still crowd each other after " + std::to_string(limit) +
                                     " routing passes within " + std::to_string(layout_.width / tech_.rule("site_width")) +
                                     " sites (" + tech_.source("li_spacing") + ", " + tech_.source("met1_spacing") + ", " +
                                     tech_.source("mcon_spacing") + ")");
    }

}

RouteStats Maze::run() {
    build_grid();
    add_pins();
    add_gate_sites();
    find_conflicts();

    std::set<std::string> nets;
    for (const auto& terminal : layout_.terminals) nets.insert(terminal.net);
    for (const auto& site : layout_.gates) nets.insert(site.net);
    for (const auto& port : circuit_.ports)
        if (circuit_.is_signal_port(port)) nets.insert(port);
    for (const auto& net : nets) {
        NetTask task;
        task.name = net;
        tasks_.push_back(task);
    }

    // A gap that a net leaves and cannot close is kept out of that net's reach
    // in the next attempt, a fixed number of times.
    const std::vector<Shape> drawn = layout_.shapes;
    const std::vector<Label> labels = layout_.labels;
    const int attempts = int(tech_.cost("gap_attempts"));
    RouteStats stats;
    for (int attempt = 0;; ++attempt) {
        layout_.shapes = drawn;
        layout_.labels = labels;
        occupants_.assign(elements_.size(), {});
        history_.assign(elements_.size(), 0.0);
        for (auto& task : tasks_) {
            task.route.clear();
            task.groups.clear();
            task.usable = usable_for(task.name);
            collect_groups(task);
        }
        for (size_t index = 0; index < layout_.gates.size(); ++index) {
            const GateSite& site = layout_.gates[index];
            const NetTask* owner = nullptr;
            for (const auto& task : tasks_)
                if (task.name == site.net) owner = &task;
            bool reachable = false;
            for (auto [edge, end] = boost::out_edges(size_t(site_sinks_[index]), graph_); edge != end; ++edge) {
                int v = int(boost::target(*edge, graph_));
                reachable = reachable || (owner && owner->usable[size_t(graph_[*edge].element)] &&
                                          owner->usable[size_t(vertex_element_[size_t(v)])]);
            }
            if (!reachable)
                throw GenError("CG-041", circuit_.cell + ": no room for the gate contact of device " + site.device + " on net " +
                                             site.net + " (" + tech_.source("polylicon_diff_spacing") + ", " +
                                             tech_.source("poly_spacing") + ", " + tech_.source("li_spacing") + ")");
        }

        // net order: most terminal groups first, then by name
        if (attempt == 0)
            std::stable_sort(tasks_.begin(), tasks_.end(), [](const NetTask& a, const NetTask& b) {
                if (a.groups.size() != b.groups.size()) return a.groups.size() > b.groups.size();
                return a.name < b.name;
            });
        stats = RouteStats();
        negotiate(stats);
        emit(stats);
        std::optional<Shape> gap = patch();
        if (!gap) break;
        if (attempt + 1 >= attempts)
            throw GenError("CG-055", circuit_.cell + ": net " + gap->net + " leaves a gap under " +
                                         tech_.source(gap->layer == Layer::Locali ? "li_spacing" : "met1_spacing") + " at (" +
                                         std::to_string(tech_.to_um(gap->rect.x0)) + ", " + std::to_string(tech_.to_um(gap->rect.y0)) +
                                         ") um that cannot be closed after " + std::to_string(attempts) + " attempts");
        keepouts_.push_back(*gap);
    }

    // the wiring must leave every other net its spacing
    for (size_t a = 0; a < layout_.shapes.size(); ++a) {
        const Shape& sa = layout_.shapes[a];
        if (sa.net.empty() || spacing(sa.layer) == 0) continue;
        for (size_t b = a + 1; b < layout_.shapes.size(); ++b) {
            const Shape& sb = layout_.shapes[b];
            if (sb.layer != sa.layer || sb.net.empty() || sb.net == sa.net) continue;
            if (too_close(sa.rect, sb.rect, spacing(sa.layer)))
                throw GenError("CG-053", circuit_.cell + ": nets " + sa.net + " and " + sb.net + " come too close at (" +
                                             std::to_string(tech_.to_um(sa.rect.x0)) + ", " + std::to_string(tech_.to_um(sa.rect.y0)) +
                                             ") um (" + magic_name(sa.layer) + " spacing)");
        }
    }
    return stats;
}

}  // namespace

RouteStats MazeRouter::route(CellLayout& layout, const Circuit& circuit, const LayoutSpec& spec, const Tech& tech) const {
    return Maze(layout, circuit, spec, tech).run();
}

}  // namespace cellgen
