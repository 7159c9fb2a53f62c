#include "flow.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "circuit.hpp"
#include "error.hpp"
#include "landing.hpp"
#include "mag_writer.hpp"
#include "tech.hpp"

namespace cellgen {

Result generate(const Request& request, std::ostream* log) {
    Tech tech = Tech::load(request.tech);
    Circuit circuit = read_circuit(request.schematic, request.cell, tech);
    LayoutSpec spec = read_layout_spec(request.layout, request.cell);
    for (const auto& [net, side] : spec.pins)
        if (!circuit.is_signal_port(net))
            throw GenError("CG-022", request.cell + ": layout file " + request.layout + " places a pin for " + net +
                                         ", which is no signal port of the schematic");

    EulerPlacer placer;
    RowBuilder builder;
    MazeRouter router;
    SkyMagWriter writer("cellgen");

    Result result;
    Placement least = placer.place(circuit, spec, tech);
    result.placement = least;
    if (log)
        for (const auto& column : least.columns) {
            auto side = [&](int index, bool flip) {
                if (index < 0) return std::string("-");
                const auto& device = circuit.devices[size_t(index)];
                return device.name + " " + left_net(device, flip) + "|" + right_net(device, flip);
            };
            *log << "column x=" << tech.to_um(column.x) << " gate=" << column.gate << " n: " << side(column.n, column.n_flip)
                 << " p: " << side(column.p, column.p_flip) << "\n";
        }

    // Without a width in the layout file, a cell that will not route is tried
    // again a site wider, a fixed number of times.
    static const std::set<std::string> crowded{"CG-041", "CG-050", "CG-051", "CG-055"};
    int widen = spec.sites > 0 ? 0 : int(tech.cost("widen_sites"));
    for (int extra = 0;; ++extra) {
        try {
            result.layout = builder.build(circuit, result.placement, tech);
            result.stats = router.route(result.layout, circuit, spec, tech);
            break;
        } catch (const GenError& error) {
            if (extra >= widen || !crowded.count(error.id())) throw;
            result.placement = spread(least, least.sites + extra + 1, tech);
        }
    }

    auto fewest = fewest_free_landings(check_landings(result.layout, circuit, tech));
    result.landings = fewest ? *fewest : 0;
    result.met1_um2 = internal_met1_area(result.layout, tech);

    std::ostringstream text;
    writer.write(result.layout, text);
    result.mag = text.str();
    return result;
}

std::string net_points(const CellLayout& layout) {
    std::set<std::string> pins;
    for (const auto& label : layout.labels) pins.insert(label.net);

    std::map<std::string, Rect> first;
    for (const auto& shape : layout.shapes) {
        if (shape.layer != Layer::Locali || shape.net.empty() || pins.count(shape.net)) continue;
        auto found = first.find(shape.net);
        if (found == first.end() || shape.rect < found->second) first[shape.net] = shape.rect;
    }

    std::ostringstream text;
    text << "# internal nets of " << layout.cell << ", written by cellgen\n";
    for (const auto& [net, r] : first)
        text << net << " " << magic_name(Layer::Locali) << " " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1
             << "\n";
    return text.str();
}

void write_atomically(const std::string& path, const std::string& text, const std::string& cell) {
    std::string temporary = path + ".partial";
    {
        std::ofstream out(temporary, std::ios::binary);
        out << text;
        if (!out) {
            std::remove(temporary.c_str());
            throw GenError("CG-091", cell + ": cannot write " + temporary);
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw GenError("CG-091", cell + ": cannot write " + path);
    }
}

}  // namespace cellgen
