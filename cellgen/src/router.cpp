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

enum class Kind { Node, Wire, Via, Pin };

struct Element {
    Kind kind = Kind::Node;
    std::vector<Shape> shapes;
    double base = 0;
    std::vector<int> conflicts;      // other elements too close on some layer
    std::vector<int> cut_conflicts;  // vias whose cuts are too close, whatever their net
    std::string owner;               // the one net that may use it, for pins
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
    std::vector<Shape> keepouts_;  // places where a net left a gap it could not close
};

Coord Maze::spacing(Layer layer) const {
    switch (layer) {
        case Layer::Locali: return tech_.rule("li_spacing");
        case Layer::Metal1: return tech_.rule("met1_spacing");
        case Layer::Viali: return tech_.rule("mcon_spacing");
        default: return 0;
    }
}

void Maze::build_grid() {
    Coord pitch = tech_.grid("column_pitch");
    columns_ = int(layout_.width / pitch) - 1;
    rows_ = int((tech_.grid("row_last") - tech_.grid("row_first")) / tech_.grid("row_pitch")) + 1;
    Coord wire = std::max(tech_.rule("li_width"), tech_.rule("met1_width"));
    wire = std::max(wire, tech_.rule("mcon_size"));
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
    for (int layer = 0; layer < 2; ++layer) {
        Layer paint = layer == 0 ? Layer::Locali : Layer::Metal1;
        double unit = layer == 0 ? unit_li : unit_met1;
        for (int column = 0; column < columns_; ++column)
            for (int row = 0; row < rows_; ++row) {
                Rect here = centred(x_of(column), y_of(row), wire, wire);
                if (column + 1 < columns_) {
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
                    element.base = unit * double(tech_.grid("row_pitch"));
                    add_edge(vertex(layer, column, row), vertex(layer, column, row + 1), element);
                }
            }
    }
    for (int column = 0; column < columns_; ++column)
        for (int row = 0; row < rows_; ++row) {
            Element via;
            via.kind = Kind::Via;
            via.shapes.push_back({Layer::Locali, centred(x_of(column), y_of(row), wire, wire), ""});
            via.shapes.push_back({Layer::Viali, centred(x_of(column), y_of(row), cut, cut), ""});
            via.shapes.push_back({Layer::Metal1, centred(x_of(column), y_of(row), pad_x, pad_y), ""});
            via.base = tech_.cost("mcon");
            add_edge(vertex(0, column, row), vertex(1, column, row), via);
        }
}

void Maze::find_conflicts() {
    for (size_t a = 0; a < elements_.size(); ++a)
        for (size_t b = a + 1; b < elements_.size(); ++b) {
            bool clash = false, cut_clash = false;
            for (const auto& sa : elements_[a].shapes)
                for (const auto& sb : elements_[b].shapes) {
                    if (sa.layer != sb.layer) continue;
                    if (!too_close(sa.rect, sb.rect, spacing(sa.layer))) continue;
                    clash = true;
                    if (sa.layer == Layer::Viali) cut_clash = true;
                }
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

std::vector<char> Maze::usable_for(const std::string& net) const {
    std::vector<char> usable(elements_.size(), 1);
    Coord edge_li = tech_.rule("li_spacing") / 2;
    for (size_t e = 0; e < elements_.size(); ++e) {
        if (!elements_[e].owner.empty() && elements_[e].owner != net) usable[e] = 0;
        for (const auto& keep : keepouts_)
            for (const auto& shape : elements_[e].shapes)
                if (keep.net == net && keep.layer == shape.layer && shape.rect.overlaps(keep.rect)) usable[e] = 0;
        for (const auto& shape : elements_[e].shapes) {
            if (shape.rect.x0 < edge_li || shape.rect.x1 > layout_.width - edge_li) usable[e] = 0;
            for (const auto& fixed : layout_.shapes) {
                if (fixed.layer != shape.layer || fixed.net == net) continue;
                if (too_close(shape.rect, fixed.rect, spacing(shape.layer))) usable[e] = 0;
            }
            if (!usable[e]) break;
        }
    }
    return usable;
}

// Each port gets one sink vertex, joined to every vertical li stub over two
// access points of the block router's track grid. Reaching the sink occupies
// the stub, so pins take part in the negotiation like any wire.
void Maze::add_pins() {
    Coord wire = std::max(tech_.rule("li_width"), tech_.rule("mcon_size"));
    Coord pin_x0 = tech_.grid("pin_column_offset"), pin_dx = tech_.grid("pin_column_pitch");
    Coord pin_y0 = tech_.grid("pin_row_offset"), pin_dy = tech_.grid("pin_row_pitch");
    double unit = tech_.cost("li1_step") / double(tech_.grid("row_pitch"));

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

        for (int column = 0; column < columns_; ++column) {
            Coord x = x_of(column);
            if ((x - pin_x0) % pin_dx != 0) continue;
            for (int row = 0; row + 2 < rows_; ++row) {
                Coord y = y_of(row);
                if ((y - pin_y0) % pin_dy != 0 || y_of(row + 2) - y != pin_dy) continue;
                Element stub;
                stub.kind = Kind::Pin;
                stub.owner = port;
                stub.shapes.push_back({Layer::Locali, centred(x, y, wire, wire).hull(centred(x, y_of(row + 2), wire, wire)), ""});
                stub.base = unit * double(pin_dy);
                if (side == PinSide::Left) stub.base += tech_.cost("pin_side") * double(x) / double(layout_.width);
                if (side == PinSide::Right) stub.base += tech_.cost("pin_side") * double(layout_.width - x) / double(layout_.width);
                int id = int(elements_.size());
                elements_.push_back(stub);
                boost::add_edge(size_t(vertex(0, column, row + 1)), size_t(sink), EdgeData{id}, graph_);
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
    for (int v : tree) {
        if (v >= grid_vertices) continue;  // a pin sink is never a way through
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
        if (u >= grid_vertices) continue;
        for (auto [edge, end] = boost::out_edges(size_t(u), graph_); edge != end; ++edge) {
            int v = int(boost::target(*edge, graph_));
            int wire = graph_[*edge].element;
            int node = vertex_element_[size_t(v)];
            if (!task.usable[size_t(wire)] || !task.usable[size_t(node)]) continue;
            if (elements_[size_t(wire)].kind == Kind::Via && blocked_cut(wire)) continue;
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
    if (task.groups.size() < 2) return;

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
    find_conflicts();

    std::set<std::string> nets;
    for (const auto& terminal : layout_.terminals) nets.insert(terminal.net);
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
