#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>

#include "corner.hpp"
#include "job.hpp"
#include "liberty_reader.hpp"
#include "liberty_writer.hpp"
#include "netlist_check.hpp"
#include "runner.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

const std::string kCases = CELLCHAR_CASES "/step";

// one line of a library cell's description on the netlist that make extract writes, at a corner of the
// sign-off limits and on the kit's constraint grid
cellchar::Job extracted_job(const std::string& cell, const std::string& description, const std::string& corner_name,
                            const std::string& run)
{
    std::string netlist = PROJECT_ROOT "/build/extracted/" + cell + ".spice";
    INFO("make extract writes " << netlist);
    REQUIRE(fs::exists(netlist));

    auto corners = cellchar::read_corners(PROJECT_ROOT "/signoff/ifk_ll.limits.toml");
    auto corner = std::find_if(corners.begin(), corners.end(),
                               [&](const cellchar::Corner& each) { return each.name == corner_name; });
    REQUIRE(corner != corners.end());

    std::string models = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
    auto loaded = cellchar::load_cell(kCases + "/" + description, netlist, cell,
                                      cellchar::read_models(models, {corner->process}));
    std::string kit_file = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner->name + ".lib";

    cellchar::Job job;
    job.description = loaded.description;
    job.corner = *corner;
    job.grids = cellchar::kit_grids(liberty::read_file(kit_file), job.description.kit_cell, kit_file);
    job.netlist = loaded.netlist;
    job.models = models;
    job.spinit = pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
    job.folder = (fs::temp_directory_path() / ("cellchar_test_step_" + cell + "_" + run)).string();
    return job;
}

// the description's one constraint at the grid's first point, in ns
double constraint_of(const cellchar::Job& job)
{
    auto outcome = cellchar::run_job(job);
    INFO(outcome.message);
    REQUIRE(outcome.ok);
    return outcome.results.constraints.at(0).value.values[0][0];
}

}  // namespace

TEST_CASE("GATE's hold of ifk_ll__dlclkn_1 for a falling GATE agrees with a search at a step five times finer",
          "[extracted]")
{
    auto job = extracted_job("ifk_ll__dlclkn_1", "dlclkn_1_gate_hold.char", "tt_025C_1v80", "production");
    job.grids.related_transition.resize(1);
    job.grids.constrained_transition.resize(1);
    REQUIRE(job.grids.related_transition[0] == 0.01);
    REQUIRE(job.grids.constrained_transition[0] == 0.01);

    auto finer = job;
    finer.timing.search_step /= 5;
    finer.folder += "_finer";

    double production = constraint_of(job);
    double reference = constraint_of(finer);
    INFO("production " << production << " ns, five times finer " << reference << " ns");
    CHECK(std::fabs(production - reference) <= std::max(0.05 * std::fabs(reference), 0.002));
}

TEST_CASE("GATE's setup of ifk_ll__dlclkrp_1 runs to its end over the grid, where a decimal step of 10.5 ps stops",
          "[extracted]")
{
    // at 10.5 ps a run of whole steps ends 1.25e-21 s short of CLK's fall in the trial at 688 ps of the last point
    auto job = extracted_job("ifk_ll__dlclkrp_1", "dlclkrp_1_gate_setup.char", "tt_025C_1v80", "production");
    auto outcome = cellchar::run_job(job);
    INFO(outcome.message);
    CHECK(outcome.ok);

    auto decimal = job;
    decimal.timing.search_step = 10.5e-12;
    decimal.folder += "_decimal";
    auto stopped = cellchar::run_job(decimal);
    CHECK_FALSE(stopped.ok);
    CHECK_THAT(stopped.message, ContainsSubstring("CC-081") && ContainsSubstring("Timestep too small"));
}
