#include <chrono>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "builder.hpp"
#include "circuit.hpp"
#include "error.hpp"
#include "mag_writer.hpp"
#include "placer.hpp"
#include "router.hpp"
#include "tech.hpp"

#ifndef CELLGEN_TECH
#define CELLGEN_TECH "sky130_hd.tech"
#endif

namespace {

const char* kUsage =
    "usage: cellgen --cell NAME --schematic FILE.spice --layout FILE.layout --out FILE.mag [--tech FILE] [--verbose]\n";

}  // namespace

int main(int argc, char** argv) {
    std::string cell, schematic, layout_file, out_path, tech_path = CELLGEN_TECH;
    bool verbose = false;
    for (int k = 1; k < argc; ++k) {
        std::string arg = argv[k];
        auto value = [&](std::string& target) {
            if (k + 1 >= argc) {
                std::cerr << "CG-090 " << arg << " needs a value\n" << kUsage;
                std::exit(2);
            }
            target = argv[++k];
        };
        if (arg == "--cell") value(cell);
        else if (arg == "--schematic") value(schematic);
        else if (arg == "--layout") value(layout_file);
        else if (arg == "--out") value(out_path);
        else if (arg == "--tech") value(tech_path);
        else if (arg == "--verbose") verbose = true;
        else {
            std::cerr << "CG-090 unknown argument " << arg << "\n" << kUsage;
            return 2;
        }
    }
    if (cell.empty() || schematic.empty() || layout_file.empty() || out_path.empty()) {
        std::cerr << kUsage;
        return 2;
    }

    try {
        auto start = std::chrono::steady_clock::now();
        cellgen::Tech tech = cellgen::Tech::load(tech_path);
        cellgen::Circuit circuit = cellgen::read_circuit(schematic, cell, tech);
        cellgen::LayoutSpec spec = cellgen::read_layout_spec(layout_file, cell);

        cellgen::EulerPlacer placer;
        cellgen::RowBuilder builder;
        cellgen::MazeRouter router;
        cellgen::SkyMagWriter writer("cellgen");

        cellgen::Placement placement = placer.place(circuit, spec, tech);
        if (verbose)
            for (const auto& column : placement.columns) {
                auto side = [&](int index, bool flip) {
                    if (index < 0) return std::string("-");
                    const auto& device = circuit.devices[size_t(index)];
                    return device.name + " " + cellgen::left_net(device, flip) + "|" + cellgen::right_net(device, flip);
                };
                std::cerr << "column x=" << tech.to_um(column.x) << " gate=" << column.gate << " n: " << side(column.n, column.n_flip)
                          << " p: " << side(column.p, column.p_flip) << "\n";
            }
        cellgen::CellLayout layout = builder.build(circuit, placement, tech);
        cellgen::RouteStats stats = router.route(layout, circuit, spec, tech);

        std::ostringstream text;
        writer.write(layout, text);

        // write beside the target and rename, so a failure never leaves a partial file
        std::string temporary = out_path + ".partial";
        {
            std::ofstream out(temporary, std::ios::binary);
            out << text.str();
            if (!out) throw cellgen::GenError("CG-091", cell + ": cannot write " + temporary);
        }
        if (std::rename(temporary.c_str(), out_path.c_str()) != 0) {
            std::remove(temporary.c_str());
            throw cellgen::GenError("CG-091", cell + ": cannot write " + out_path);
        }

        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << cell << ": " << placement.sites << " sites, " << placement.columns.size() << " columns, "
                  << placement.breaks << " diffusion breaks, " << stats.vias << " mcon, " << stats.iterations
                  << " routing passes, " << seconds << " s\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }
}
