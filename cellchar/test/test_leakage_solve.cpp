#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "description.hpp"
#include "error.hpp"
#include "leakage_solve.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using cellchar::SleepCell;

namespace {

namespace fs = std::filesystem;

const std::string kCases = CELLCHAR_CASES "/sleep";

cellchar::Description described(const std::string& cell, const std::string& file)
{
    auto description = cellchar::read_description(kCases + "/" + file, cell);
    cellchar::bind(description, {"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"});
    return description;
}

SleepCell cell_of(const cellchar::Description& description)
{
    return {&description, kCases + "/" + description.cell + ".spice"};
}

cellchar::LeakageSettings settings(const std::string& name)
{
    cellchar::LeakageSettings options;
    options.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    options.models = CELLCHAR_CASES "/ideal/ideal.lib";
    options.spinit = pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
    options.folder = (fs::temp_directory_path() / ("cellchar_test_sleep_" + name)).string();
    fs::remove_all(options.folder);
    return options;
}

// what the sleep_hold deck prints, with a line replaced or left out
std::string hold_log(const std::string& from = "", const std::string& to = "")
{
    std::vector<std::string> lines = {
        "cellchar sleep 0 0 3.24E-12 0 1.8",
        "cellchar sleep 1 0 6.48E-12 0 1.8",
        "cellchar sleep 2 0 5.04E-12 1.8 0",
        "cellchar sleep 3 0 8.28E-12 1.8 0",
        "cellchar sleep 0 1 3.24E-12 0 1.8",
        "cellchar sleep 1 1 6.48E-12 0 1.8",
        "cellchar sleep 2 1 5.04E-12 1.8 0",
        "cellchar sleep 3 1 8.28E-12 1.8 0",
        "cellchar end",
    };
    std::string log = "Circuit: sleep states of sleep_hold at tt_025C_1v80, written by cellchar\n";
    for (const auto& line : lines) {
        if (!from.empty() && line.rfind(from, 0) == 0) {
            if (!to.empty())
                log += to + "\n";
            continue;
        }
        log += line + "\n";
    }
    return log;
}

// lines that ngspice 45 printed for sleep_seeded started from the nodesets of Q and M alone
const std::string kFailedOp = "Warning: singular matrix:  check node x0.k\n"
                              "Note: Starting dynamic gmin stepping\n"
                              "Warning: Dynamic gmin stepping failed\n"
                              "Note: Starting true gmin stepping\n"
                              "Warning: True gmin stepping failed\n"
                              "Note: Starting source stepping\n"
                              "Warning: source stepping failed\n"
                              "Note: Transient op started\n"
                              "Error: Transient op failed, timestep too small\n"
                              "doAnalyses: OP:  Timestep too small; trouble with node \"q_0\"\n"
                              "op simulation(s) aborted\n"
                              "DC solution failed -\n";

}  // namespace

TEST_CASE("the deck puts each state on its own sources and starts its nodes at their levels", "[sleep]")
{
    auto hold = described("sleep_hold", "sleep_hold.char");
    std::vector<SleepCell> cells = {cell_of(hold)};
    auto states = cellchar::sleep_states(cells);
    auto options = settings("deck");
    std::string deck = cellchar::sleep_deck(states, options);

    CHECK(deck.rfind("sleep states of sleep_hold at tt_025C_1v80", 0) == 0);
    CHECK_THAT(deck, ContainsSubstring(".include " + kCases + "/sleep_hold.spice\n"));
    CHECK_THAT(deck, ContainsSubstring("vin_d_1 d_1 0 1.8\n"));
    CHECK_THAT(deck, ContainsSubstring("x1 d_1 gate_1 vgnd_1 vgnd_1 vpwr_1 vpwr_1 q_1 sleep_hold\n"));
    CHECK_THAT(deck, ContainsSubstring(".nodeset v(q_1)=0 v(x1.m)=1.8\n"));
    CHECK_THAT(deck, ContainsSubstring(".nodeset v(q_2)=1.8 v(x2.m)=0\n"));
    CHECK_THAT(deck, ContainsSubstring("set num_threads=1\noption gmin=1e-17\nop\n"));
    CHECK_THAT(deck, ContainsSubstring("option gmin=1e-18\nop\n"));
    CHECK_THAT(deck, ContainsSubstring("echo cellchar sleep 3 1 $&power_3 $&node_3_0 $&node_3_1\n"));
    CHECK_THAT(deck, !ContainsSubstring("rshunt"));

    std::string shunt = cellchar::shunt_deck(states[2], options, "shunt.raw");
    CHECK_THAT(shunt, ContainsSubstring(".option rshunt=1e+15\n"));
    CHECK_THAT(shunt, ContainsSubstring("write shunt.raw\n"));
}

TEST_CASE("a failed operating point and a transient op count as no convergence but stepping that ends well does not",
          "[sleep]")
{
    CHECK_FALSE(cellchar::op_converged(hold_log() + kFailedOp));
    CHECK_FALSE(cellchar::op_converged(hold_log() + "Note: Transient op started\n"
                                                    "Note: Transient op finished successfully\n"));
    CHECK_FALSE(cellchar::op_converged(hold_log() + "op simulation(s) aborted\n"));
    CHECK_THAT(cellchar::convergence_failure(hold_log() + kFailedOp), ContainsSubstring("source stepping failed"));

    CHECK(cellchar::op_converged(hold_log()));
    CHECK(cellchar::op_converged(hold_log() + "Warning: singular matrix:  check node x0.k\n"
                                              "Note: Starting dynamic gmin stepping\n"
                                              "Note: Dynamic gmin stepping completed\n"));
}

TEST_CASE("a node just past 10% of the supply from its level fails the state check and one just inside passes",
          "[sleep]")
{
    auto hold = described("sleep_hold", "sleep_hold.char");
    std::vector<SleepCell> cells = {cell_of(hold)};
    auto states = cellchar::sleep_states(cells);
    auto options = settings("settle");

    struct Case {
        std::size_t index;
        std::string from;
        std::string to;
        bool settled;
    };
    for (const auto& [index, from, to, settled] : std::vector<Case>{
             {0, "cellchar sleep 0 1", "cellchar sleep 0 1 3.24E-12 0.1799 1.8", true},
             {0, "cellchar sleep 0 1", "cellchar sleep 0 1 3.24E-12 0.1801 1.8", false},
             {2, "cellchar sleep 2 0", "cellchar sleep 2 0 5.04E-12 1.6201 0", true},
             {2, "cellchar sleep 2 0", "cellchar sleep 2 0 5.04E-12 1.6199 0", false},
             {2, "cellchar sleep 2 0", "cellchar sleep 2 0 5.04E-12 1.8 0.1801", false}}) {
        INFO(to);
        auto readings = cellchar::parse_sleep_log(hold_log(from, to), states, options.folder);
        std::string fault = cellchar::settle_fault(readings[index], states[index], options);
        CHECK(fault.empty() == settled);
        if (!settled)
            CHECK_THAT(fault, ContainsSubstring("settled at"));
    }
}

TEST_CASE("a figure that moves just past 1% at the smaller gmin fails and one just under passes in both directions",
          "[sleep]")
{
    auto hold = described("sleep_hold", "sleep_hold.char");
    std::vector<SleepCell> cells = {cell_of(hold)};
    auto states = cellchar::sleep_states(cells);
    auto options = settings("gmin");

    struct Case {
        std::string check;
        bool passes;
    };
    for (const auto& [check, passes] : std::vector<Case>{{"5.0903E-12", true},
                                                         {"5.0905E-12", false},
                                                         {"4.9897E-12", true},
                                                         {"4.9895E-12", false}}) {
        INFO(check);
        auto log = hold_log("cellchar sleep 2 1", "cellchar sleep 2 1 " + check + " 1.8 0");
        auto readings = cellchar::parse_sleep_log(log, states, options.folder);
        if (passes) {
            CHECK(cellchar::leakage_figure(readings[2], states[2], options, options.folder) == 5.04e-12);
        } else {
            auto error = call_error([&] { cellchar::leakage_figure(readings[2], states[2], options, options.folder); });
            CHECK(error.id() == "CC-128");
            CHECK_THAT(error.what(), ContainsSubstring("sleep_hold when \"!D&!GATE&Q\""));
        }
    }

    auto idle = hold_log("cellchar sleep 2 0", "cellchar sleep 2 0 0 1.8 0");
    auto readings = cellchar::parse_sleep_log(idle, states, options.folder);
    auto error = call_error([&] { cellchar::leakage_figure(readings[2], states[2], options, options.folder); });
    CHECK(error.id() == "CC-127");
}

TEST_CASE("a garbled line or a missing or repeated result or end line or an ngspice error fails the log",
          "[sleep]")
{
    auto hold = described("sleep_hold", "sleep_hold.char");
    std::vector<SleepCell> cells = {cell_of(hold)};
    auto states = cellchar::sleep_states(cells);
    const std::string folder = "/tmp/sleep/tt_025C_1v80";
    REQUIRE(cellchar::parse_sleep_log(hold_log(), states, folder).size() == 4);

    struct Case {
        std::string log;
        std::string id;
    };
    for (const auto& [log, id] : std::vector<Case>{
             {hold_log("cellchar sleep 1 0", "cellchar sleep 1 0 6.4BE-12 0 1.8"), "CC-122"},
             {hold_log("cellchar sleep 1 0", "cellchar sleep 1 0 6.48E-12 0"), "CC-122"},
             {hold_log("cellchar sleep 1 0", "cellchar sleep 4 0 6.48E-12 0 1.8"), "CC-122"},
             {hold_log("cellchar sleep 1 0", "cellchar slept 1 0 6.48E-12 0 1.8"), "CC-122"},
             {hold_log("cellchar sleep 3 1"), "CC-123"},
             {hold_log("cellchar sleep 1 1", "cellchar sleep 1 0 6.48E-12 0 1.8"), "CC-124"},
             {hold_log("cellchar end"), "CC-125"},
             {hold_log() + "Error: no such vector node_2_0\n", "CC-121"}}) {
        INFO(log);
        auto error = call_error([&] { cellchar::parse_sleep_log(log, states, folder); });
        CHECK(error.id() == id);
        CHECK_THAT(error.what(), ContainsSubstring(folder));
    }
}

TEST_CASE("the rshunt solution seeds every net of the instance that no source drives", "[sleep]")
{
    auto seeded = described("sleep_seeded", "sleep_seeded.char");
    std::vector<SleepCell> cells = {cell_of(seeded)};
    auto states = cellchar::sleep_states(cells);
    std::string raw = "Title: shunted sleep state of sleep_seeded at tt_025C_1v80, written by cellchar\n"
                      "Plotname: Operating Point\n"
                      "Flags: real\n"
                      "No. Variables: 8\n"
                      "No. Points: 1\n"
                      "Variables:\n"
                      "\t0\tv(vpwr_0)\tvoltage\n"
                      "\t1\tv(d_0)\tvoltage\n"
                      "\t2\tv(gate_0)\tvoltage\n"
                      "\t3\tv(q_0)\tvoltage\n"
                      "\t4\tv(m.x0.x1.nfet#body)\tvoltage\n"
                      "\t5\ti(vvpwr_0)\tcurrent\n"
                      "\t6\tv(x0.k)\tvoltage\n"
                      "\t7\tv(x0.m)\tvoltage\n"
                      "Values:\n"
                      " 0\t1.800000000000000e+00\n"
                      "\t1.800000000000000e+00\n"
                      "\t0.000000000000000e+00\n"
                      "\t1.799999999999820e+00\n"
                      "\t1.000000000000000e-15\n"
                      "\t-3.564000000000000e-14\n"
                      "\t1.800001800000000e+00\n"
                      "\t1.800000000000000e-10\n";
    auto seeds = cellchar::shunt_seeds(cellchar::parse_raw(raw, "/tmp/sleep"), states[0]);
    cellchar::Seeds expected = {{"q_0", 1.79999999999982}, {"x0.k", 1.8000018}, {"x0.m", 1.8e-10}};
    CHECK(seeds == expected);

    std::string cut = raw.substr(0, raw.rfind('\t'));
    auto error = call_error([&] { cellchar::parse_raw(cut, "/tmp/sleep"); });
    CHECK(error.id() == "CC-130");
}

TEST_CASE("a joint deck that does not converge sends every state to a deck of its own", "[sleep]")
{
    auto hold = described("sleep_hold", "sleep_hold.char");
    auto seeded = described("sleep_seeded", "sleep_seeded.char");
    auto options = settings("joint");
    auto figures = cellchar::solve_leakage({cell_of(hold), cell_of(seeded)}, options);

    CHECK_FALSE(cellchar::op_converged(read_text(fs::path(options.folder) / "joint.log")));
    REQUIRE(figures.size() == 2);
    REQUIRE(figures[0].size() == 4);
    const double expected[] = {3.24e-12, 6.48e-12, 5.04e-12, 8.28e-12};
    for (std::size_t k = 0; k < 4; ++k) {
        INFO(k);
        CHECK(figures[0][k].cell == "sleep_hold");
        CHECK(figures[0][k].when == hold.leakages[k].when);
        CHECK(figures[0][k].route == "alone");
        CHECK_THAT(figures[0][k].power, WithinRel(expected[k], 1e-5));
    }
    REQUIRE(figures[1].size() == 1);
    CHECK(figures[1][0].route == "seeded");
    CHECK_THAT(figures[1][0].power, WithinRel(3.24e-14, 1e-5));
}

TEST_CASE("a state whose lone point fails takes its figure from the second point seeded by the rshunt solution",
          "[sleep]")
{
    auto seeded = described("sleep_seeded", "sleep_seeded.char");
    auto options = settings("seeded");
    auto figure = cellchar::solve_leakage({cell_of(seeded)}, options).at(0).at(0);
    fs::path folder = fs::path(options.folder) / "seeded" / "sleep_seeded_0";

    CHECK(figure.route == "seeded");
    CHECK_FALSE(cellchar::op_converged(read_text(fs::path(options.folder) / "alone" / "sleep_seeded_0" / "alone.log")));
    std::string deck = read_text(folder / "seeded.sp");
    CHECK_THAT(deck, !ContainsSubstring("rshunt"));
    CHECK_THAT(deck, ContainsSubstring("v(x0.k)=1.8"));

    // the same state started with k at its level, without rshunt
    auto started = described("sleep_seeded", "sleep_seeded_k.char");
    auto reference = cellchar::solve_leakage({cell_of(started)}, settings("seeded_reference")).at(0).at(0);
    CHECK(reference.route == "joint");
    CHECK_THAT(figure.power, WithinRel(reference.power, 1e-5));

    // the shunted point that gave the seeds draws 3.24 fW more on each of VPWR and D
    auto vectors = cellchar::parse_raw(read_text(folder / "shunt.raw"), folder.string());
    double shunted = 0;
    for (const auto& [net, source] : {std::pair{"vpwr_0", "vvpwr_0"}, std::pair{"vgnd_0", "vvgnd_0"},
                                      std::pair{"d_0", "vin_d_0"}, std::pair{"gate_0", "vin_gate_0"}})
        shunted -= vectors.at("v(" + std::string(net) + ")") * vectors.at("i(" + std::string(source) + ")");
    CHECK_THAT(shunted, WithinRel(3.888e-14, 1e-5));
    CHECK(std::fabs(shunted - figure.power) > 0.1 * figure.power);
}

TEST_CASE("a state that no deck solves fails the run naming its cell and state and the folder", "[sleep]")
{
    auto hold = described("sleep_hold", "sleep_hold.char");
    auto floating = described("sleep_float", "sleep_float.char");
    auto options = settings("float");
    auto error = call_error([&] { cellchar::solve_leakage({cell_of(hold), cell_of(floating)}, options); });

    CHECK(error.id() == "CC-129");
    CHECK_THAT(error.what(), ContainsSubstring("sleep_float when \"D&!GATE&Q\"") && ContainsSubstring(options.folder));
    fs::path folder = fs::path(options.folder) / "seeded" / "sleep_float_0";
    CHECK(cellchar::op_converged(read_text(folder / "shunt.log")));
    CHECK_FALSE(cellchar::op_converged(read_text(folder / "seeded.log")));
}

TEST_CASE("a state that settles at the other value fails the state check in a deck of its own naming it", "[sleep]")
{
    auto stuck = described("sleep_stuck", "sleep_stuck.char");
    auto options = settings("stuck");
    auto error = call_error([&] { cellchar::solve_leakage({cell_of(stuck)}, options); });

    CHECK(error.id() == "CC-126");
    CHECK_THAT(error.what(), ContainsSubstring("sleep_stuck when \"!D&!GATE&Q\"")
                                 && ContainsSubstring("Q settled at 0 V"));
    CHECK(cellchar::op_converged(read_text(fs::path(options.folder) / "joint.log")));
    CHECK_FALSE(fs::exists(fs::path(options.folder) / "alone" / "sleep_stuck_0"));
    CHECK(fs::exists(fs::path(options.folder) / "alone" / "sleep_stuck_1" / "alone.log"));
}
