#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <string>
#include <thread>
#include <vector>

#include "corner.hpp"
#include "description.hpp"
#include "error.hpp"
#include "job.hpp"
#include "liberty_reader.hpp"
#include "liberty_writer.hpp"
#include "netlist/spice.hpp"
#include "runner.hpp"
#include "verilog_writer.hpp"

namespace fs = std::filesystem;

namespace {

const char* kUsage =
    "CC-090 usage:\n"
    "  cellchar liberty --limits FILE.toml --out DIR [--corner NAME]... [-j N] [--cells DIR] [--netlists DIR]\n"
    "                   [--lef DIR] [--work DIR] CELL...\n"
    "  cellchar verilog --lib FILE.lib --out FILE.v [--cells DIR] CELL...\n";

struct Options {
    std::string command;
    std::string limits;
    std::string out;
    std::string lib;
    std::string cells = "cells";
    std::string netlists = "build/extracted";
    std::string lef = "lef";
    std::string work = "build/char";
    std::vector<std::string> corners;
    std::vector<std::string> names;
    int workers = 0;
};

Options parse(int argc, char** argv)
{
    Options options;
    if (argc < 2)
        throw cellchar::CharError("CC-090", std::string("no command\n") + kUsage);
    options.command = argv[1];
    for (int k = 2; k < argc; ++k) {
        std::string arg = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc)
                throw cellchar::CharError("CC-090", arg + " needs a value");
            return argv[++k];
        };
        if (arg == "--limits")
            options.limits = value();
        else if (arg == "--out")
            options.out = value();
        else if (arg == "--lib")
            options.lib = value();
        else if (arg == "--cells")
            options.cells = value();
        else if (arg == "--netlists")
            options.netlists = value();
        else if (arg == "--lef")
            options.lef = value();
        else if (arg == "--work")
            options.work = value();
        else if (arg == "--corner")
            options.corners.push_back(value());
        else if (arg == "-j") {
            std::string count = value();
            options.workers = std::atoi(count.c_str());
            if (options.workers < 1)
                throw cellchar::CharError("CC-090", "-j needs a count of 1 or more, not '" + count + "'");
        } else if (!arg.empty() && arg[0] == '-')
            throw cellchar::CharError("CC-090", "unknown option " + arg + "\n" + kUsage);
        else
            options.names.push_back(arg);
    }
    if (options.names.empty() || options.out.empty())
        throw cellchar::CharError("CC-090", std::string("no cells or no --out\n") + kUsage);
    return options;
}

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

int run_liberty(const Options& options)
{
    if (options.limits.empty())
        throw cellchar::CharError("CC-090", std::string("liberty needs --limits\n") + kUsage);
    std::vector<cellchar::Corner> corners;
    for (const auto& corner : cellchar::read_corners(options.limits))
        if (options.corners.empty()
            || std::find(options.corners.begin(), options.corners.end(), corner.name) != options.corners.end())
            corners.push_back(corner);
    if (corners.empty() || (!options.corners.empty() && corners.size() != options.corners.size()))
        throw cellchar::CharError("CC-091", "a corner named on the command line is not in " + options.limits);

    std::string models = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
    if (!fs::exists(models))
        throw cellchar::CharError("CC-092", "no device models at " + models);

    // descriptions and netlists, once for every corner
    std::vector<cellchar::Description> descriptions;
    std::vector<double> areas;
    for (const auto& cell : options.names) {
        auto description = cellchar::read_description(options.cells + "/" + cell + "/" + cell + ".char", cell);
        std::string netlist_path = options.netlists + "/" + cell + ".spice";
        netlist::Netlist netlist = netlist::read_file(netlist_path);
        const netlist::Subckt* subckt = netlist.find(cell);
        if (!subckt || subckt->elements.empty())
            throw cellchar::CharError("CC-093", cell + ": " + netlist_path + " holds no subcircuit " + cell
                                                    + " with devices");
        cellchar::bind(description, subckt->ports);
        descriptions.push_back(std::move(description));
        areas.push_back(cellchar::lef_area(options.lef + "/" + cell + ".lef", cell));
    }

    std::vector<cellchar::Job> jobs;
    for (const auto& corner : corners) {
        std::string kit_file =
            pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner.name + ".lib";
        liberty::Group kit = liberty::read_file(kit_file);
        for (std::size_t index = 0; index < descriptions.size(); ++index) {
            cellchar::Job job;
            job.description = descriptions[index];
            job.corner = corner;
            job.grids = cellchar::kit_grids(kit, job.description.kit_cell, kit_file);
            job.netlist = fs::absolute(options.netlists + "/" + options.names[index] + ".spice").string();
            job.models = models;
            job.folder = fs::absolute(options.work + "/" + corner.name + "/" + options.names[index]).string();
            jobs.push_back(std::move(job));
        }
    }

    int workers = options.workers > 0 ? options.workers : static_cast<int>(std::thread::hardware_concurrency());
    auto outcomes = cellchar::run_jobs(jobs, workers);
    bool failed = false;
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        const auto& job = jobs[index];
        const auto& outcome = outcomes[index];
        if (!outcome.ok) {
            std::cerr << outcome.message << "\n";
            failed = true;
            continue;
        }
        std::printf("cellchar: %s at %s: %d transients in %.1f s\n", job.description.cell.c_str(),
                    job.corner.name.c_str(), outcome.results.transients, outcome.seconds);
    }
    if (failed)
        return 1;

    std::size_t cells = descriptions.size();
    for (std::size_t c = 0; c < corners.size(); ++c) {
        std::vector<cellchar::CellView> views;
        for (std::size_t index = 0; index < cells; ++index) {
            const auto& job = jobs[c * cells + index];
            cellchar::CellView view;
            view.description = &job.description;
            view.results = &outcomes[c * cells + index].results;
            view.area = areas[index];
            view.max_transition = job.grids.transition.back();
            view.max_capacitance = job.grids.load.back();
            views.push_back(view);
        }
        std::string library = "ifk_ll__" + corners[c].name;
        cellchar::write_file(options.out + "/" + library + ".lib", cellchar::write_liberty(library, corners[c], views));
    }
    return 0;
}

int run_verilog(const Options& options)
{
    if (options.lib.empty())
        throw cellchar::CharError("CC-090", std::string("verilog needs --lib\n") + kUsage);
    liberty::Group library = liberty::read_file(options.lib);
    cellchar::write_file(options.out, cellchar::verilog_library(library, options.lib, options.names, options.cells));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options = parse(argc, argv);
        if (options.command == "liberty")
            return run_liberty(options);
        if (options.command == "verilog")
            return run_verilog(options);
        std::cerr << "CC-090 unknown command " << options.command << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }
}
