#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <fstream>
#include <sstream>
#include <iostream>
#include <string>
#include <thread>
#include <vector>

#include "corner.hpp"
#include "description.hpp"
#include "error.hpp"
#include "job.hpp"
#include "leakage_check.hpp"
#include "leakage_solve.hpp"
#include "leakage_study.hpp"
#include "liberty_reader.hpp"
#include "liberty_writer.hpp"
#include "netlist/spice.hpp"
#include "netlist_check.hpp"
#include "runner.hpp"
#include "verilog_writer.hpp"

namespace fs = std::filesystem;

namespace {

const char* kUsage =
    "CC-090 usage:\n"
    "  cellchar liberty --limits FILE.toml --out DIR [--corner NAME]... [-j N] [--cells DIR] [--netlists DIR]\n"
    "                   [--lef DIR|FILE] [--library NAME] [--work DIR] CELL...\n"
    "  cellchar verilog --lib FILE.lib --out FILE.v [--cells DIR] CELL...\n"
    "  cellchar check-specify --lib FILE.lib --verilog FILE.v\n"
    "  cellchar check-leakage --lib FILE.lib --limits FILE.toml --corner NAME [--cells DIR] [--netlists DIR]\n"
    "                         [--work DIR] CELL...\n"
    "  cellchar leakage-study --corners FILE.toml --out DIR [--work DIR] [-j N] --netlist on=PATH\n"
    "                         --netlist off=PATH --netlist signoff=PATH [--cells DIR] [--kit-cells DIR] CELL...\n"
    "                         (each PATH holds {cell}, which stands for the cell's name)\n";

struct Options {
    std::string command;
    std::string limits;
    std::string out;
    std::string lib;
    std::string verilog;
    std::string cells = "cells";
    std::string netlists = "build/extracted";
    std::string lef = "lef";
    std::string library = "ifk_ll";
    std::string work = "build/char";
    bool work_given = false;
    std::string corner_file;
    std::string kit_cells = "benches/kit";
    std::vector<std::pair<std::string, std::string>> study_netlists;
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
        else if (arg == "--verilog")
            options.verilog = value();
        else if (arg == "--cells")
            options.cells = value();
        else if (arg == "--netlists")
            options.netlists = value();
        else if (arg == "--lef")
            options.lef = value();
        else if (arg == "--library")
            options.library = value();
        else if (arg == "--work") {
            options.work = value();
            options.work_given = true;
        } else if (arg == "--corners")
            options.corner_file = value();
        else if (arg == "--kit-cells")
            options.kit_cells = value();
        else if (arg == "--netlist") {
            std::string given = value();
            std::size_t equals = given.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == given.size())
                throw cellchar::CharError("CC-150", "--netlist needs KIND=PATH, not '" + given + "'");
            options.study_netlists.emplace_back(given.substr(0, equals), given.substr(equals + 1));
        } else if (arg == "--corner")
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
    bool needs_out = options.command == "liberty" || options.command == "verilog" || options.command == "leakage-study";
    bool needs_cells = options.command != "check-specify";
    if ((needs_cells && options.names.empty()) || (needs_out && options.out.empty()))
        throw cellchar::CharError("CC-090", std::string("no cells or no --out\n") + kUsage);
    return options;
}

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

std::string models_path()
{
    std::string models = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
    if (!fs::exists(models))
        throw cellchar::CharError("CC-092", "no device models at " + models);
    return models;
}

std::string spinit_path()
{
    return pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
}

// the corners of the limits file that the command line names, or all of them when it names none
std::vector<cellchar::Corner> select_corners(const Options& options)
{
    std::vector<cellchar::Corner> corners;
    for (const auto& corner : cellchar::read_corners(options.limits))
        if (options.corners.empty()
            || std::find(options.corners.begin(), options.corners.end(), corner.name) != options.corners.end())
            corners.push_back(corner);
    if (corners.empty() || (!options.corners.empty() && corners.size() != options.corners.size()))
        throw cellchar::CharError("CC-091", "a corner named on the command line is not in " + options.limits);
    return corners;
}

std::string description_path(const Options& options, const std::string& cell)
{
    return options.cells + "/" + cell + "/" + cell + ".char";
}

std::string netlist_path(const Options& options, const std::string& cell)
{
    return options.netlists + "/" + cell + ".spice";
}

std::vector<std::string> processes(const std::vector<cellchar::Corner>& corners)
{
    std::vector<std::string> names;
    for (const auto& corner : corners)
        names.push_back(corner.process);
    return names;
}

int run_liberty(const Options& options)
{
    if (options.limits.empty())
        throw cellchar::CharError("CC-090", std::string("liberty needs --limits\n") + kUsage);
    std::vector<cellchar::Corner> corners = select_corners(options);
    std::string models = models_path();
    std::vector<netlist::Library> sections = cellchar::read_models(models, processes(corners));

    // descriptions and netlists, once for every corner
    std::vector<cellchar::LoadedCell> loaded;
    std::vector<double> areas;
    for (const auto& cell : options.names) {
        loaded.push_back(cellchar::load_cell(description_path(options, cell), netlist_path(options, cell), cell,
                                             sections));
        std::string lef = fs::is_regular_file(options.lef) ? options.lef : options.lef + "/" + cell + ".lef";
        areas.push_back(cellchar::lef_area(lef, cell));
    }

    std::vector<cellchar::Job> jobs;
    for (const auto& corner : corners) {
        std::string kit_file =
            pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner.name + ".lib";
        liberty::Group kit = liberty::read_file(kit_file);
        for (std::size_t index = 0; index < loaded.size(); ++index) {
            cellchar::Job job;
            job.description = loaded[index].description;
            job.corner = corner;
            job.grids = cellchar::kit_grids(kit, job.description.kit_cell, kit_file);
            job.netlist = loaded[index].netlist;
            job.models = models;
            job.spinit = spinit_path();
            job.folder = fs::absolute(options.work + "/" + corner.name + "/" + options.names[index]).string();
            jobs.push_back(std::move(job));
        }
    }

    // sleep states: one joint solve a corner, beside the cells' own decks
    for (const auto& item : loaded)
        cellchar::require_liberty(item.description);
    std::vector<cellchar::SleepCell> sleepers;
    for (const auto& item : loaded)
        sleepers.push_back({&item.description, item.netlist});
    std::vector<std::vector<std::vector<cellchar::SolvedState>>> solved(corners.size());
    std::vector<std::string> solve_errors(corners.size());
    std::vector<double> solve_seconds(corners.size());

    std::vector<std::function<void()>> tasks;
    for (std::size_t c = 0; c < corners.size(); ++c)
        tasks.push_back([&, c] {
            cellchar::LeakageSettings settings;
            settings.corner = corners[c];
            settings.models = models;
            settings.spinit = spinit_path();
            settings.folder = fs::absolute(options.work + "/" + corners[c].name + "/sleep").string();
            auto start = std::chrono::steady_clock::now();
            try {
                solved[c] = cellchar::solve_leakage(sleepers, settings);
            } catch (const std::exception& error) {
                solve_errors[c] = error.what();
            }
            solve_seconds[c] = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        });
    std::vector<cellchar::Outcome> outcomes(jobs.size());
    for (std::size_t index = 0; index < jobs.size(); ++index)
        tasks.push_back([&, index] { outcomes[index] = cellchar::run_job(jobs[index]); });

    int workers = options.workers > 0 ? options.workers : static_cast<int>(std::thread::hardware_concurrency());
    cellchar::run_tasks(tasks, workers);

    bool failed = false;
    for (std::size_t c = 0; c < corners.size(); ++c) {
        if (!solve_errors[c].empty()) {
            std::cerr << solve_errors[c] << "\n";
            failed = true;
            continue;
        }
        std::printf("cellchar: sleep states at %s solved in %.1f s\n", corners[c].name.c_str(), solve_seconds[c]);
        for (const auto& states : solved[c])
            for (const auto& state : states)
                std::printf("cellchar: %s at %s: %s %.4g pW (%s)\n", state.cell.c_str(), corners[c].name.c_str(),
                            state.when.c_str(), state.power * 1e12, state.route.c_str());
    }
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        const auto& job = jobs[index];
        auto& outcome = outcomes[index];
        if (!outcome.ok) {
            std::cerr << outcome.message << "\n";
            failed = true;
            continue;
        }
        std::printf("cellchar: %s at %s: %d transients in %.1f s\n", job.description.cell.c_str(),
                    job.corner.name.c_str(), outcome.results.transients, outcome.seconds);
        std::size_t c = index / loaded.size();
        if (!solve_errors[c].empty())
            continue;
        for (const auto& state : solved[c][index % loaded.size()])
            outcome.results.leakages.push_back({state.when, state.power});
        try {
            cellchar::check_hold(job, *outcome.results.hold, outcome.results.leakages);
            std::printf("cellchar: %s at %s: %s held %.3g ms draws %.4g pW\n", job.description.cell.c_str(),
                        job.corner.name.c_str(), outcome.results.hold->when.c_str(), job.timing.hold_time * 1e3,
                        outcome.results.hold->power * 1e12);
        } catch (const std::exception& error) {
            std::cerr << error.what() << "\n";
            failed = true;
        }
    }
    if (failed)
        return 1;

    std::size_t cells = loaded.size();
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
        std::string library = options.library + "__" + corners[c].name;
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

int run_check_specify(const Options& options)
{
    if (options.lib.empty() || options.verilog.empty())
        throw cellchar::CharError("CC-090", std::string("check-specify needs --lib and --verilog\n") + kUsage);
    liberty::Group library = liberty::read_file(options.lib);
    std::ifstream file(options.verilog);
    if (!file)
        throw cellchar::CharError("CC-094", "cannot read " + options.verilog);
    std::stringstream text;
    text << file.rdbuf();
    auto mismatches = cellchar::specify_mismatches(library, text.str());
    for (const auto& mismatch : mismatches)
        std::cout << "mismatch: " << mismatch << "\n";
    std::cout << "specify: " << options.verilog << " against " << options.lib << ": " << mismatches.size()
              << " mismatches\n";
    return mismatches.empty() ? 0 : 1;
}

int run_check_leakage(const Options& options)
{
    if (options.lib.empty() || options.limits.empty() || options.corners.size() != 1)
        throw cellchar::CharError("CC-090", std::string("check-leakage needs --lib, --limits and one --corner\n")
                                                + kUsage);
    cellchar::Corner corner = select_corners(options).front();
    std::vector<netlist::Library> sections = cellchar::read_models(models_path(), {corner.process});

    std::vector<cellchar::LeakageCell> cells;
    for (const auto& name : options.names) {
        cellchar::LoadedCell loaded =
            cellchar::load_cell(description_path(options, name), netlist_path(options, name), name, sections);
        cellchar::LeakageCell cell{name, loaded.description.ports, {}, loaded.netlist, {}};
        for (const auto& [pin, function] : loaded.description.functions)
            cell.outputs.push_back(pin);
        for (const auto& gate : loaded.description.clock_gate)
            cell.enable = gate.node;
        cells.push_back(cell);
    }

    liberty::Group library = liberty::read_file(options.lib);
    auto claims = cellchar::leakage_claims(library, options.names);
    std::string deck = cellchar::leakage_deck(cells, claims, corner, models_path());
    std::string folder = fs::absolute(options.work + "/" + corner.name + "/leakage").string();
    std::string log = cellchar::run_ngspice(deck, folder, "leakage", spinit_path());
    auto watts = cellchar::parse_leakage_log(log, claims.size(), folder);
    for (std::size_t index = 0; index < claims.size(); ++index)
        std::printf("%s %s: Liberty %.5g pW, operating point %.5g pW\n", claims[index].cell.c_str(),
                    claims[index].when.c_str(), claims[index].nanowatts * 1e3, watts[index] * 1e12);
    auto mismatches = cellchar::leakage_mismatches(claims, watts);
    for (const auto& mismatch : mismatches)
        std::cout << "mismatch: " << mismatch << "\n";
    std::cout << "leakage: " << options.lib << ": " << mismatches.size() << " of " << claims.size()
              << " states differ by more than 5%\n";
    return mismatches.empty() ? 0 : 1;
}

int run_leakage_study(const Options& options)
{
    if (options.corner_file.empty())
        throw cellchar::CharError("CC-150", std::string("leakage-study needs --corners\n") + kUsage);
    cellchar::StudyOptions study;
    study.corners = options.corner_file;
    study.out = options.out;
    study.work = options.work_given ? options.work : "build/leakage";
    study.netlists = options.study_netlists;
    study.cells = options.cells;
    study.kit_cells = options.kit_cells;
    study.names = options.names;
    study.workers = options.workers > 0 ? options.workers : static_cast<int>(std::thread::hardware_concurrency());
    study.models = models_path();
    study.spinit = spinit_path();
    return cellchar::run_leakage_study(study);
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
        if (options.command == "check-specify")
            return run_check_specify(options);
        if (options.command == "check-leakage")
            return run_check_leakage(options);
        if (options.command == "leakage-study")
            return run_leakage_study(options);
        std::cerr << "CC-090 unknown command " << options.command << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }
}
