#include <chrono>
#include <cstdlib>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>

#include "flow.hpp"

#ifndef CELLGEN_TECH
#define CELLGEN_TECH "sky130_hd.tech"
#endif

namespace {

const char* kUsage =
    "CG-090 usage: cellgen --cell NAME --schematic FILE.spice --layout FILE.layout --out FILE.mag [--nets FILE] [--tech FILE] [--verbose]\n";

}  // namespace

int main(int argc, char** argv) {
    cellgen::Request request;
    request.tech = CELLGEN_TECH;
    std::string out_path;
    std::string nets_path;
    bool verbose = false;
    for (int k = 1; k < argc; ++k) {
        std::string arg = argv[k];
        auto value = [&](std::string& target) {
            if (k + 1 >= argc) {
                std::cerr << "CG-090 " << arg << " needs a value\n";
                std::exit(2);
            }
            target = argv[++k];
        };
        if (arg == "--cell") value(request.cell);
        else if (arg == "--schematic") value(request.schematic);
        else if (arg == "--layout") value(request.layout);
        else if (arg == "--out") value(out_path);
        else if (arg == "--nets") value(nets_path);
        else if (arg == "--tech") value(request.tech);
        else if (arg == "--verbose") verbose = true;
        else {
            std::cerr << "CG-090 unknown argument " << arg << "\n";
            return 2;
        }
    }
    if (request.cell.empty() || request.schematic.empty() || request.layout.empty() || out_path.empty()) {
        std::cerr << kUsage;
        return 2;
    }

    try {
        auto start = std::chrono::steady_clock::now();
        cellgen::Result result = cellgen::generate(request, verbose ? &std::cerr : nullptr);

        std::ostringstream met1;
        met1 << std::fixed << std::setprecision(3) << result.met1_um2;

        cellgen::write_atomically(out_path, result.mag, request.cell);
        if (!nets_path.empty()) cellgen::write_atomically(nets_path, cellgen::net_points(result.layout), request.cell);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cout << request.cell << ": " << result.placement.sites << " sites, " << result.placement.columns.size()
                  << " columns, " << result.placement.breaks << " diffusion breaks, " << result.stats.vias << " mcon, "
                  << result.stats.iterations << " routing passes, " << met1.str() << " um2 internal met1, at least " << result.landings << " free landings per pin"
                  << ", " << seconds << " s\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }
}
