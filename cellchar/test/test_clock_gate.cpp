#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <string>

#include "description.hpp"
#include "error.hpp"
#include "job.hpp"
#include "leakage_check.hpp"
#include "leakage_solve.hpp"
#include "liberty_writer.hpp"
#include "runner.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

const std::string kIdeal = CELLCHAR_CASES "/ideal";
const std::string kGate = CELLCHAR_CASES "/gate";
const std::vector<std::string> kPorts = {"CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"};

// a job on an ideal clock gate, at one grid point of 0.01 ns slews, whose CLK pulse in a constraint trial is
// 1 ns between its 50% points
cellchar::Job gate_job(const std::string& cell, const std::string& description)
{
    cellchar::Job job;
    job.description = cellchar::read_description(kIdeal + "/" + description, cell);
    cellchar::bind(job.description, kPorts);
    job.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    job.grids.transition = {0.01};
    job.grids.load = {0.0005};
    job.grids.related_transition = {0.01};
    job.grids.constrained_transition = {0.01};
    job.grids.pulse_transition = {0.01};
    job.netlist = kIdeal + "/" + cell + ".spice";
    job.models = kIdeal + "/ideal.lib";
    job.folder = (fs::temp_directory_path() / ("cellchar_test_" + cell + "_" + description)).string();
    job.timing.step_base = 0.5e-9;
    job.timing.max_step_base = 0.2e-12;
    job.timing.max_step_per_farad = 0;
    job.timing.search_step = 1e-12;
    job.timing.clock_pulse = 1e-9 - 0.01e-9 / 0.6;
    return job;
}

// a search on an ideal gate that no trial passes fails for want of a bracket
void check_never_passes(const std::string& cell, const std::string& description)
{
    auto outcome = cellchar::run_job(gate_job(cell, description));
    INFO(cell << ": " << outcome.message);
    CHECK_FALSE(outcome.ok);
    CHECK_THAT(outcome.message, ContainsSubstring("CC-062") && ContainsSubstring("upper end never passed"));
}

// the one constraint of a description, in ns
double constraint_of(const std::string& cell, const std::string& description)
{
    auto outcome = cellchar::run_job(gate_job(cell, description));
    INFO(cell << ": " << outcome.message);
    REQUIRE(outcome.ok);
    return outcome.results.constraints.at(0).value.values[0][0];
}

}  // namespace

TEST_CASE("a GCLK pulse 85% or 89% as wide as CLK's fails every setup trial, and 91% passes near the latch's boundary",
          "[gate]")
{
    check_never_passes("gate_pulse_85", "gate_setup.char");
    check_never_passes("gate_pulse_89", "gate_setup.char");

    // the switch opens as CLK falls through 50%, and EN must be past half way by then (0.7 ps of its 1 ps time
    // constant after GATE's 50% point)
    double setup = constraint_of("gate_pulse_91", "gate_setup.char");
    CHECK(setup > -0.001);
    CHECK(setup < 0.003);
}

TEST_CASE("the least CLK low pulse is ten times the GCLK delay, where GCLK keeps 90% of the pulse", "[gate]")
{
    // gate_pulse_91 starts its pulse 90 ps late, so a CLK pulse keeps 90% of itself from 0.9 ns up
    auto job = gate_job("gate_pulse_91", "gate_width.char");
    auto outcome = cellchar::run_job(job);
    INFO(outcome.message);
    REQUIRE(outcome.ok);
    double width = outcome.results.pulses.at(0).value.values[0][0];
    CHECK(width >= 0.9 - 0.001);
    CHECK(width <= 0.9 * 1.05 + 0.001);
}

TEST_CASE("a gated GCLK that dips 15% toward ground fails every trial, and a 9% dip passes", "[gate]")
{
    check_never_passes("gate_dip_15", "gate_gated.char");

    // Enabled, GCLK follows CLK down from the start of its ramp, so EN must have fallen to 0.1 (2.3 ps of the
    // switch's 1 ps time constant) before CLK is 10% down (6.67 ps before its 50% point): 9.0 ps in all.
    double setup = constraint_of("gate_dip_9", "gate_gated.char");
    CHECK(setup > 0.0070);
    CHECK(setup < 0.0105);
}

TEST_CASE("a clock gate's sleep state that claims EN = 1 is refused before any simulation")
{
    const std::string head = "kit none\n"
                             "clock_gate latch_negedge clock CLK enable GATE output GCLK state IQ node EN\n"
                             "function GCLK CLK|!IQ\n"
                             "clock CLK\n";
    auto enabled = cellchar::parse_description(head + "leakage !CLK&GATE&!GCLK : CLK=0 GATE=1 | GCLK=0 EN=1\n",
                                               "gate", "enabled.char");
    auto error = call_error([&] { cellchar::bind(enabled, kPorts); });
    CHECK(error.id() == "CC-031");
    CHECK_THAT(error.what(), ContainsSubstring("enabled.char:5") && ContainsSubstring("EN = 1"));

    auto unnamed = cellchar::parse_description(head + "leakage !CLK&GATE&GCLK : CLK=0 GATE=1 | GCLK=1\n", "gate",
                                               "unnamed.char");
    CHECK(call_error([&] { cellchar::bind(unnamed, kPorts); }).id() == "CC-031");

    auto good = cellchar::parse_description(head + "leakage !CLK&GATE&GCLK : CLK=0 GATE=1 | GCLK=1 EN=0\n", "gate",
                                            "good.char");
    CHECK_NOTHROW(cellchar::bind(good, kPorts));
}

TEST_CASE("garbled clock_gate lines fail with their IDs and line numbers")
{
    auto fails = [](const std::string& gate, const char* id) {
        std::string text = "kit none\n" + gate + "\nfunction GCLK CLK|!IQ\nclock CLK\n"
                           "leakage CLK&!GATE : CLK=1 GATE=0 | EN=0\n";
        auto error = call_error([&] {
            auto description = cellchar::parse_description(text, "gate", "gate.char");
            cellchar::bind(description, kPorts);
        });
        INFO(gate);
        CHECK(error.id() == id);
        CHECK_THAT(error.what(), ContainsSubstring("gate.char:2"));
    };
    fails("clock_gate latch_sometimes clock CLK enable GATE output GCLK state IQ node EN", "CC-009");
    fails("clock_gate latch_negedge clock CLK enable GATE output GCLK state IQ", "CC-008");
    fails("clock_gate latch_negedge clock CLK enable GATE output GCLK state IQ node EN node M", "CC-008");
    fails("clock_gate latch_negedge clock CLK enable GATE output GCLK state IQ node EN colour red", "CC-008");
    fails("clock_gate latch_negedge clock CLK enable CLK output GCLK state IQ node EN", "CC-030");
    fails("clock_gate latch_negedge clock CLK enable GATE output Q state IQ node EN", "CC-024");
    fails("clock_gate latch_negedge clock GATE enable CLK output GCLK state IQ node EN", "CC-030");
    fails("clock_gate latch_negedge clock CLK enable GATE output GCLK state IQ node EN\n"
          "latch IQ IQ_N enable CLK data_in GATE", "CC-008");
}

TEST_CASE("a sleep state written as EN = 0 that the real cell holds at EN = 1 fails the state check", "[sleep]")
{
    // CLK high opens the enable latch, so GATE at 1 sets EN whatever the line claims
    auto description = cellchar::read_description(kGate + "/enabled_state.char", "ifk_ll__dlclkn_1");
    cellchar::bind(description, kPorts);
    cellchar::LeakageSettings options;
    options.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    options.models = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
    options.spinit = pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
    options.folder = (fs::temp_directory_path() / "cellchar_test_gate_enabled").string();
    fs::remove_all(options.folder);
    cellchar::SleepCell cell{&description, PROJECT_ROOT "/cells/ifk_ll__dlclkn_1/ifk_ll__dlclkn_1.spice"};
    auto error = call_error([&] { cellchar::solve_leakage({cell}, options); });
    CHECK(error.id() == "CC-126");
    CHECK_THAT(error.what(), ContainsSubstring("ifk_ll__dlclkn_1 when \"CLK&GATE&GCLK\"") && ContainsSubstring("EN"));
}

TEST_CASE("the leakage check sets a clock gate's enable node to 0 and reads it back")
{
    cellchar::LeakageCell cell{"ifk_ll__dlclkn_1", kPorts, {"GCLK"},
                               PROJECT_ROOT "/cells/ifk_ll__dlclkn_1/ifk_ll__dlclkn_1.spice", "EN"};
    std::vector<cellchar::LeakageClaim> claims = {{"ifk_ll__dlclkn_1", "!CLK&GATE&GCLK", 0.0035}};
    std::string deck = cellchar::leakage_deck({cell}, claims, {"tt_025C_1v80", "tt", 1.8, 25}, "models.lib");
    CHECK_THAT(deck, ContainsSubstring("v(x0.en)=0"));
    CHECK_THAT(deck, ContainsSubstring("let v_enable_0 = v(x0.en)"));
    CHECK_THAT(deck, ContainsSubstring(" node x0.en 0 $&v_enable_0"));

    std::string enabled = "leakage_check 0 1.8 source vpwr_0 1.8 -3.4e-12 node gclk_0 1.8 1.8 node x0.en 0 1.79\n";
    auto error = call_error([&] { cellchar::parse_leakage_log(enabled, 1, "folder"); });
    CHECK(error.id() == "CC-110");
    CHECK_THAT(error.what(), ContainsSubstring("x0.en settled at 1.79"));
}

TEST_CASE("a clock gate with two enabling pins stores their AND in its statetable, in the enables' order")
{
    const std::vector<std::string> ports = {"CLK", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "GCLK"};
    auto read = [&](const std::string& gate) {
        auto description = cellchar::parse_description("kit none\n" + gate + "\nfunction GCLK CLK&IQ\nclock CLK\n"
                                                       "leakage CLK&!GATE : CLK=1 GATE=0 RESET_B=1 | EN=0\n",
                                                       "gate", "gate.char");
        cellchar::bind(description, ports);
        return description.clock_gate.at(0);
    };

    auto posedge = read("clock_gate generic_posedge clock CLK enable GATE enable RESET_B output GCLK state IQ node EN");
    CHECK(posedge.enables == std::vector<std::string>{"GATE", "RESET_B"});
    CHECK_FALSE(posedge.negedge());
    CHECK(cellchar::statetable(posedge) == "L L - : - : L, L - L : - : L, L H H : - : H, H - - : - : N");

    auto swapped = read("clock_gate generic_posedge clock CLK enable RESET_B enable GATE output GCLK state IQ node EN");
    CHECK(swapped.enables == std::vector<std::string>{"RESET_B", "GATE"});

    auto negedge = read("clock_gate generic_negedge clock CLK enable GATE enable RESET_B output GCLK state IQ node EN");
    CHECK(negedge.negedge());
    CHECK(cellchar::statetable(negedge) == "H L - : - : L, H - L : - : L, H H H : - : H, L - - : - : N");

    // one enable keeps the form of the committed latch_negedge cell
    auto single = read("clock_gate latch_negedge clock CLK enable GATE output GCLK state IQ node EN");
    CHECK(cellchar::statetable(single) == "H L : - : L, H H : - : H, L - : - : N");
}

TEST_CASE("a clock gate's enable pins must suit its type and be distinct inputs")
{
    const std::vector<std::string> ports = {"CLK", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "GCLK"};
    auto fails = [&](const std::string& gate, const char* id) {
        std::string text = "kit none\n" + gate + "\nfunction GCLK CLK&IQ\nclock CLK\n"
                           "leakage CLK&!GATE : CLK=1 GATE=0 RESET_B=1 | EN=0\n";
        auto error = call_error([&] {
            auto description = cellchar::parse_description(text, "gate", "gate.char");
            cellchar::bind(description, ports);
        });
        INFO(gate);
        CHECK(error.id() == id);
        CHECK_THAT(error.what(), ContainsSubstring("gate.char:2"));
    };
    fails("clock_gate latch_posedge clock CLK enable GATE enable RESET_B output GCLK state IQ node EN", "CC-009");
    fails("clock_gate generic_posedge clock CLK enable GATE output GCLK state IQ node EN", "CC-009");
    fails("clock_gate generic_posedge clock CLK output GCLK state IQ node EN", "CC-008");
    fails("clock_gate generic_posedge clock CLK enable GATE enable GATE output GCLK state IQ node EN", "CC-030");
    fails("clock_gate generic_posedge clock CLK enable GATE enable CLK output GCLK state IQ node EN", "CC-030");
    fails("clock_gate generic_posedge clock CLK enable GATE enable RESET output GCLK state IQ node EN", "CC-030");
    fails("clock_gate generic_posedge clock CLK enable GATE enable GCLK output GCLK state IQ node EN", "CC-030");
}
