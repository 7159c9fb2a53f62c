#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "description.hpp"
#include "error.hpp"
#include "job.hpp"
#include "leakage_solve.hpp"
#include "leakage_study.hpp"
#include "log_text.hpp"
#include "netlist/spice.hpp"
#include "netlist_check.hpp"
#include "runner.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

namespace fs = std::filesystem;

const std::string kCases = CELLCHAR_CASES "/study";
const std::string kSleep = CELLCHAR_CASES "/sleep";
const std::string kPexCell = "ifk_ll__dlclkn_1";
const std::string kPexNetlist = kCases + "/ifk_ll__dlclkn_1.on.spice";

std::string kit_models_file()
{
    return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

std::string kit_spinit()
{
    return pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
}

const std::vector<netlist::Library>& kit_models()
{
    static const std::vector<netlist::Library> models = cellchar::read_models(kit_models_file(), {"tt"});
    return models;
}

std::string scratch(const std::string& name)
{
    fs::path folder = fs::temp_directory_path() / ("cellchar_test_study_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

void write(const fs::path& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    REQUIRE(file.flush());
}

cellchar::LeakageSettings study_settings(const std::string& folder)
{
    cellchar::LeakageSettings settings;
    settings.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    settings.models = kit_models_file();
    settings.spinit = kit_spinit();
    settings.folder = folder;
    settings.device_currents = true;
    return settings;
}

// the sleep_hold latch's four states as the study's deck writes one point: each state draws its figure from
// VPWR alone, its nodes Q and M as given, and its one device X1 the quantities of an off nfet
struct RawState {
    double power;
    double q;
    double m;
};

const std::vector<std::pair<std::string, double>> kDeviceQuantities = {
    {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[id])", 2.36e-15},   {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[ibd])", -4.3e-16},
    {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[ibs])", 0},         {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[igidl])", 2.25e-12},
    {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[igisl])", 0},       {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[isub])", 1.4e-20},
    {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[igs])", 0},         {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[igd])", 0},
    {"i(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[igb])", 0},         {"v(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[vgs])", 0},
    {"v(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[vds])", 1.8},       {"v(@m.x{k}.x1.msky130_fd_pr__nfet_01v8[vth])", 0.797}};

std::vector<std::pair<std::string, double>> point_vectors(const std::vector<RawState>& states)
{
    std::vector<std::pair<std::string, double>> vectors;
    for (std::size_t k = 0; k < states.size(); ++k) {
        std::string tag = "_" + std::to_string(k);
        vectors.push_back({"v(vpwr" + tag + ")", 1.8});
        vectors.push_back({"v(vgnd" + tag + ")", 0});
        vectors.push_back({"v(d" + tag + ")", k % 2 ? 1.8 : 0});
        vectors.push_back({"v(gate" + tag + ")", 0});
        vectors.push_back({"i(vvpwr" + tag + ")", -states[k].power / 1.8});
        vectors.push_back({"i(vvgnd" + tag + ")", states[k].power / 1.8});
        vectors.push_back({"i(vin_d" + tag + ")", 0});
        vectors.push_back({"i(vin_gate" + tag + ")", 0});
        vectors.push_back({"v(q" + tag + ")", states[k].q});
        vectors.push_back({"v(x" + std::to_string(k) + ".m)", states[k].m});
        for (auto [name, value] : kDeviceQuantities)
            vectors.push_back({name.replace(name.find("{k}"), 3, std::to_string(k)), value});
    }
    return vectors;
}

// an ASCII raw file of one point, as ngspice's write gives it
std::string raw_text(const std::vector<std::pair<std::string, double>>& vectors)
{
    std::ostringstream text;
    text << "Title: sleep states of sleep_hold at tt_025C_1v80, written by cellchar\n"
         << "Plotname: Operating Point\nFlags: real\n"
         << "No. Variables: " << vectors.size() << "\nNo. Points: 1\nVariables:\n";
    for (std::size_t k = 0; k < vectors.size(); ++k)
        text << "\t" << k << "\t" << vectors[k].first << "\t" << (vectors[k].first[0] == 'i' ? "current" : "voltage")
             << "\n";
    text << "Values:\n";
    text.precision(15);
    for (std::size_t k = 0; k < vectors.size(); ++k)
        text << (k == 0 ? " 0" : "") << "\t" << vectors[k].second << "\n";
    return text.str();
}

std::map<std::string, double> as_map(const std::vector<std::pair<std::string, double>>& vectors)
{
    return {vectors.begin(), vectors.end()};
}

// the figure of state 2 at the smaller gmin is given
std::vector<RawState> hold_point(double check)
{
    return {{3.24e-12, 0, 1.8}, {6.48e-12, 0, 1.8}, {check, 1.8, 0}, {8.28e-12, 1.8, 0}};
}

cellchar::Description sleep_hold()
{
    auto description = cellchar::read_description(kSleep + "/sleep_hold.char", "sleep_hold");
    cellchar::bind(description, {"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"});
    return description;
}

const cellchar::SleepDevice kHoldDevice{"X1", "sky130_fd_pr__nfet_01v8", "msky130_fd_pr__nfet_01v8"};

cellchar::DeviceCurrents device(const std::string& name, double channel, double bulk, bool off)
{
    cellchar::DeviceCurrents currents;
    currents.name = name;
    currents.id = channel;
    currents.igidl = bulk;
    currents.vgs = off ? 0 : 1.8;
    currents.vds = 1.8;
    currents.vth = 0.8;
    return currents;
}

std::vector<std::string> names_of(const std::vector<cellchar::RankedDevice>& ranked)
{
    std::vector<std::string> names;
    for (const auto& entry : ranked)
        names.push_back(entry.device.name);
    return names;
}

// an inverter in the form extresist writes, each net split at its terminals
const std::string kSplitPorts = ".subckt inv A Y VGND VNB VPB VPWR\n";
const std::string kSplitDevices =
    "X1 Y.t0 A.t0 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n"
    "X2 Y.t1 A.t1 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n";
const std::string kSplitJoins = "R0 Y.t0 Y.n0 12.5\nR1 Y.n0 Y.t1 12.5\nR2 Y Y.n0 0.2\nR3 A A.t0 40\nR4 A A.t1 40\n"
                                "R5 VPWR VPWR.t0 0.3\nR6 VGND VGND.t0 0.3\nR7 VPB VPB.t0 300\nR8 VNB VNB.t0 1500\n";

void check_split(const std::string& body)
{
    const netlist::Netlist netlist = netlist::read_string(body + ".ends\n", "inv.spice");
    const cellchar::Description description =
        cellchar::parse_description("kit sky130_fd_sc_hd__inv_1\nfunction Y !A\nleakage !A : A=0 | Y=1\n", "inv",
                                    "inv.char");
    cellchar::check_netlist(netlist.subckts.at(0), "inv.spice", description, kit_models());
}

}  // namespace

TEST_CASE("the study's solve fails a figure that moves by exactly 1% at gmin 1e-18 S and passes one just under",
          "[study]")
{
    auto description = sleep_hold();
    std::vector<cellchar::SleepCell> cells = {{&description, kSleep + "/sleep_hold.spice", {kHoldDevice}}};
    std::string folder = scratch("gmin");

    // a stand-in for ngspice that prints the log of a joint deck that converged and writes its two points
    fs::path program = fs::path(folder) / "ngspice";
    write(program, "#!/bin/sh\necho 'cellchar end'\ncp '" + folder + "/canned0.raw' point0.raw\ncp '" + folder
                       + "/canned1.raw' point1.raw\n");
    fs::permissions(program, fs::perms::owner_all);

    struct Case {
        double check;
        bool passes;
    };
    for (const auto& [check, passes] :
         std::vector<Case>{{5.05e-12, false}, {4.95e-12, false}, {5.0499e-12, true}, {4.9501e-12, true}}) {
        INFO(check);
        write(fs::path(folder) / "canned0.raw", raw_text(point_vectors(hold_point(5e-12))));
        write(fs::path(folder) / "canned1.raw", raw_text(point_vectors(hold_point(check))));
        auto settings = study_settings((fs::path(folder) / "sleep").string());
        if (passes) {
            auto figures = cellchar::solve_leakage(cells, settings, program.string());
            CHECK_THAT(figures.at(0).at(2).power, WithinRel(5e-12, 1e-12));
            CHECK(figures.at(0).at(2).route == "joint");
            REQUIRE(figures.at(0).at(2).devices.size() == 1);
            CHECK(figures.at(0).at(2).devices[0].igidl == 2.25e-12);
        } else {
            auto error = call_error([&] { cellchar::solve_leakage(cells, settings, program.string()); });
            CHECK(error.id() == "CC-128");
            CHECK_THAT(error.what(), ContainsSubstring("sleep_hold when \"!D&!GATE&Q\""));
        }
    }

    // no simulator at all fails, naming the folder
    auto settings = study_settings((fs::path(folder) / "missing").string());
    auto error = call_error([&] { cellchar::solve_leakage(cells, settings, folder + "/no_such_ngspice"); });
    CHECK(error.id() == "CC-120");
    CHECK_THAT(error.what(), ContainsSubstring(settings.folder));
}

TEST_CASE("a clock gate state claimed at EN = 0 that the pex-form cell holds at EN = 1 fails naming the state",
          "[study][ngspice]")
{
    std::string folder = scratch("enabled");
    std::string description = cellchar::study_description(kCases + "/enabled", kCases + "/kit", kPexCell);
    auto prepared = cellchar::prepare_netlist(description, kPexNetlist, kPexCell, "on", folder + "/netlists",
                                              kit_models());
    std::vector<cellchar::SleepCell> cells = {
        {&prepared.loaded.description, prepared.loaded.netlist, prepared.devices}};
    auto error = call_error([&] { cellchar::solve_leakage(cells, study_settings(folder + "/sleep")); });

    CHECK(error.id() == "CC-126");
    CHECK_THAT(error.what(), ContainsSubstring("ifk_ll__dlclkn_1__on when \"CLK&GATE&GCLK\"")
                                 && ContainsSubstring("a_527_47 settled at"));
}

TEST_CASE("a netlist copy renames its subcircuit and drops Magic's '#' from every net", "[study]")
{
    std::string folder = scratch("copy");
    std::string copy = cellchar::copy_netlist(kCases + "/marked.spice", "marked", "off", folder);
    CHECK(copy == (fs::path(folder) / "marked__off.spice").string());
    std::string text = read_text(copy);
    CHECK(text.rfind("* marked__off: subcircuit marked of ", 0) == 0);
    CHECK_THAT(text, ContainsSubstring("\n.subckt marked__off A Y VGND VNB VPB VPWR\n"));
    CHECK_THAT(text, ContainsSubstring("\nX2 Y a_120_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092"));
    CHECK_THAT(text, ContainsSubstring("\nC0 a_120_21 VGND 0.25f\n"));
    CHECK_THAT(text.substr(text.find('\n')), !ContainsSubstring("#"));

    auto parsed = netlist::read_file(copy);
    REQUIRE(parsed.find("marked__off"));
    CHECK(parsed.find("marked__off")->elements.size() == 5);
}

TEST_CASE("a copy whose '#' removal would join two nets fails, and so does a '#' that is in no net", "[study]")
{
    std::string folder = scratch("joined");
    auto error = call_error([&] { cellchar::copy_netlist(kCases + "/marked_joined.spice", "marked", "on", folder); });
    CHECK(error.id() == "CC-152");
    CHECK_THAT(error.what(), ContainsSubstring("marked_joined.spice:4: net a_120_21 and net a_120_21# (line 3)"));
    CHECK_FALSE(fs::exists(fs::path(folder) / "marked__on.spice"));

    std::string text = read_text(kCases + "/marked.spice");
    write(fs::path(folder) / "device_marked.spice", text.replace(text.find("\nX1 "), 4, "\nX#1 "));
    error = call_error([&] { cellchar::copy_netlist(folder + "/device_marked.spice", "marked", "on", folder); });
    CHECK(error.id() == "CC-152");
    CHECK_THAT(error.what(), ContainsSubstring("device_marked.spice:4: 'X#1' holds '#'"));

    error = call_error([&] { cellchar::copy_netlist(kCases + "/marked.spice", "unmarked", "on", folder); });
    CHECK(error.id() == "CC-152");
    error = call_error([&] { cellchar::copy_netlist(folder + "/no_such.spice", "marked", "on", folder); });
    CHECK(error.id() == "CC-140");
}

TEST_CASE("the pex-form netlist passes the netlist check with its split nets, resistors and bodies", "[study]")
{
    std::string folder = scratch("pex");
    std::string description = PROJECT_ROOT "/cells/ifk_ll__dlclkn_1/ifk_ll__dlclkn_1.char";
    std::string text = read_text(kPexNetlist);
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{{"a_253_199#", "M#"},
                                                                                     {"a_527_47#", "EN#"}})
        for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at))
            text.replace(at, from.size(), to);
    write(fs::path(folder) / "named.spice", text);

    auto prepared = cellchar::prepare_netlist(description, folder + "/named.spice", kPexCell, "on", folder, kit_models());
    CHECK(prepared.loaded.description.cell == "ifk_ll__dlclkn_1__on");
    CHECK(prepared.loaded.description.inputs == std::vector<std::string>{"CLK", "GATE"});
    REQUIRE(prepared.devices.size() == 18);
    CHECK(prepared.devices[0].name == "X0");
    CHECK(prepared.devices[0].model == "sky130_fd_pr__pfet_01v8_hvt");
    CHECK(cellchar::lower(prepared.devices[0].inner) == "msky130_fd_pr__pfet_01v8_hvt");
    CHECK(cellchar::lower(prepared.devices[2].inner) == "msky130_fd_pr__nfet_01v8");
    CHECK_THAT(prepared.junction_area, WithinRel(3.99697, 1e-6));

    // the raw extresist-on netlist, with zero areas, is still refused
    std::string raw = read_text(kPexNetlist);
    write(fs::path(folder) / "raw.spice", raw.replace(raw.find("as=0.08748"), 10, "as=0"));
    auto error = call_error([&] { cellchar::prepare_netlist(description, folder + "/raw.spice", kPexCell, "on", folder,
                                                            kit_models()); });
    CHECK(error.id() == "CC-144");
    CHECK_THAT(error.what(), ContainsSubstring("device X0 gives as=0"));
}

TEST_CASE("resistors that join the parts of one net pass and the faults of the rules they narrow still fail",
          "[study]")
{
    check_split(kSplitPorts + kSplitDevices + kSplitJoins);

    struct Case {
        std::string text;
        std::string id;
        std::string says;
    };
    const std::string lone = "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n"
                             "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n"
                             "X3 m.t0 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n"
                             "R0 m.t0 m.n0 20\n";
    for (const auto& [text, id, says] : std::vector<Case>{
             {kSplitPorts + kSplitDevices + kSplitJoins + "R9 Y A 10\n", "CC-142", "resistor R9 joins Y and A, two nets"},
             {kSplitPorts + lone, "CC-146", "internal net m.t0 (with m.n0, joined by resistors) has one terminal"},
             {kSplitPorts + kSplitDevices + "R0 Y.t0 Y.n0 12.5\nR1 Y.n0 Y.t1 12.5\nR2 Y Y.n0 0.2\nR3 A A.t0 40\n"
                                            "R4 A A.t1 40\nR5 VPWR VPWR.t0 0.3\nR6 VGND VGND.t0 0.3\nR8 VNB VNB.t0 1500\n",
              "CC-145", "the body of device X1 is on VPB.t0, which is no port of the cell and no part of one"},
             {kSplitPorts + kSplitDevices + kSplitJoins + "R9 A.t1 A.n4 40\nR10 A.n4 A.t9 40\n"
                  + "X3 Y.t1 A.t1 VGND.t0 A.t9 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n",
              "CC-145", "a part of the signal port A"},
             {kSplitPorts + kSplitDevices + kSplitJoins + "R9 Y.n0 Y.n1 0\nC1 Y.n1 VGND 1f\n", "CC-144",
              "resistor R9 has 0 ohm"},
             {kSplitPorts + kSplitDevices + kSplitJoins + "R9 Y.n0 Y.n1 10 rmodel\n", "CC-144",
              "which is no resistance"}}) {
        CAPTURE(text);
        auto error = call_error([&] { check_split(text); });
        CHECK(error.id() == id);
        CHECK_THAT(error.what(), ContainsSubstring(says));
    }
}

TEST_CASE("the worst state is the greatest in either order, the first of equals", "[study]")
{
    std::vector<cellchar::SolvedState> states = {{"c", "a", 2e-12, "joint", {}}, {"c", "b", 3e-12, "joint", {}}};
    CHECK(cellchar::worst_state(states) == 1);
    std::swap(states[0], states[1]);
    CHECK(cellchar::worst_state(states) == 0);
    states.push_back({"c", "c", 3e-12, "joint", {}});
    CHECK(cellchar::worst_state(states) == 0);
    CHECK(call_error([] { cellchar::worst_state({}); }).id() == "CC-155");
}

TEST_CASE("devices are ranked by counted current in either order, down to 90% and at least three", "[study]")
{
    // an on device's channel carries an off device's current and is not counted
    std::vector<cellchar::DeviceCurrents> devices = {device("XA", 1e-15, 40e-12, true), device("XB", 30e-12, 1e-12, true),
                                                     device("XC", 50e-12, 18e-12, false),
                                                     device("XD", 1e-15, 6e-12, true), device("XE", 0, 4e-12, true)};
    auto ranked = cellchar::rank_devices(devices, 100e-12);
    CHECK(names_of(ranked) == std::vector<std::string>{"XA", "XB", "XC", "XD"});
    CHECK_THAT(ranked[0].share, WithinRel(0.40001, 1e-9));
    CHECK_THAT(ranked[2].counted, WithinRel(18e-12, 1e-9));

    std::reverse(devices.begin(), devices.end());
    CHECK(names_of(cellchar::rank_devices(devices, 100e-12)) == std::vector<std::string>{"XA", "XB", "XC", "XD"});

    // three devices hold 89.001 pA, just past 90% of 98.8 pA and just short of 90% of 98.9 pA, and a small
    // share still lists three
    CHECK(cellchar::rank_devices(devices, 98.8e-12).size() == 3);
    CHECK(cellchar::rank_devices(devices, 98.9e-12).size() == 4);
    CHECK(cellchar::rank_devices({device("XA", 0, 95e-12, true), device("XB", 0, 1e-12, true),
                                  device("XC", 0, 1e-12, true), device("XD", 0, 1e-12, true)},
                                 100e-12)
              .size() == 3);
    CHECK(call_error([&] { cellchar::rank_devices(devices, 0); }).id() == "CC-155");
}

TEST_CASE("a device is off when its gate is below vth from whichever end acts as the source", "[study]")
{
    cellchar::DeviceCurrents forward = device("X1", 0, 0, true);
    CHECK(forward.off());
    cellchar::DeviceCurrents on = device("X1", 0, 0, false);
    CHECK_FALSE(on.off());

    // an output nfet with its drain on VGND and its source on a high output, as BSIM4 reports it
    cellchar::DeviceCurrents reversed;
    reversed.vgs = -1.8;
    reversed.vds = -1.8;
    reversed.vth = 0.78;
    CHECK(reversed.off());
    reversed.vgs = 0;
    CHECK_FALSE(reversed.off());
}

TEST_CASE("a point's raw file gives each state's power, nodes and device currents, and a missing vector fails",
          "[study]")
{
    auto description = sleep_hold();
    std::vector<cellchar::SleepCell> cells = {{&description, kSleep + "/sleep_hold.spice", {kHoldDevice}}};
    auto states = cellchar::sleep_states(cells);
    const std::string folder = "/tmp/study/tt_025C_1v80";

    auto vectors = point_vectors(hold_point(5e-12));
    std::map<std::string, double> points[2] = {as_map(vectors), as_map(vectors)};
    auto readings = cellchar::sleep_readings(points, states, 1.8, folder);
    REQUIRE(readings.size() == 4);
    CHECK_THAT(readings[1].power[0], WithinRel(6.48e-12, 1e-12));
    CHECK(readings[3].nodes[1] == std::vector<double>{1.8, 0});
    CHECK(std::fabs(readings[1].imbalance[0]) < 1e-24);

    // a ground current that the supply does not give is kept as the imbalance, and leaves the power as it is
    std::map<std::string, double> unbalanced[2] = {as_map(vectors), as_map(vectors)};
    unbalanced[1]["i(vvgnd_2)"] += 0.32e-12;
    auto moved = cellchar::sleep_readings(unbalanced, states, 1.8, folder);
    CHECK_THAT(moved[2].imbalance[1], WithinRel(0.32e-12, 1e-9));
    CHECK(std::fabs(moved[2].imbalance[0]) < 1e-24);
    CHECK(moved[2].power[1] == readings[2].power[1]);
    cellchar::read_device_currents(points[0], states, readings, folder);
    REQUIRE(readings[3].devices.size() == 1);
    const auto& currents = readings[3].devices[0];
    CHECK(currents.name == "X1");
    CHECK(currents.model == "sky130_fd_pr__nfet_01v8");
    CHECK(currents.id == 2.36e-15);
    CHECK(currents.ibd == -4.3e-16);
    CHECK(currents.igidl == 2.25e-12);
    CHECK(currents.isub == 1.4e-20);
    CHECK(currents.vds == 1.8);
    CHECK(currents.vth == 0.797);
    CHECK_THAT(currents.channel() + currents.bulk(), WithinRel(2.25279e-12, 1e-6));

    // the text file round trip that the solver reads
    auto parsed = cellchar::parse_raw(raw_text(vectors), folder);
    CHECK(parsed.size() == vectors.size());
    CHECK(parsed.at("i(@m.x3.x1.msky130_fd_pr__nfet_01v8[igidl])") == 2.25e-12);

    // the deck saves every quantity and writes both points, and prints no state lines
    std::string deck = cellchar::sleep_deck(states, study_settings(folder));
    CHECK_THAT(deck, ContainsSubstring(".save all\n"));
    CHECK_THAT(deck, ContainsSubstring(".save @m.x2.x1.msky130_fd_pr__nfet_01v8[igidl]\n"));
    CHECK_THAT(deck, ContainsSubstring("op\nwrite point0.raw\n"));
    CHECK_THAT(deck, ContainsSubstring("op\nwrite point1.raw\n"));
    CHECK_THAT(deck, !ContainsSubstring("echo cellchar sleep"));

    struct Case {
        std::string missing;
        std::string says;
    };
    for (const auto& [missing, says] : std::vector<Case>{
             {"v(@m.x1.x1.msky130_fd_pr__nfet_01v8[vth])", "holds no vth of device X1 of state 1"},
             {"i(@m.x2.x1.msky130_fd_pr__nfet_01v8[id])", "holds no id of device X1 of state 2"},
             {"i(vvpwr_0)", "holds no i(vvpwr_0) of state 0"},
             {"v(x3.m)", "holds no v(x3.m) of state 3"}}) {
        CAPTURE(missing);
        std::map<std::string, double> partial[2] = {as_map(vectors), as_map(vectors)};
        partial[0].erase(missing);
        auto error = call_error([&] {
            auto read = cellchar::sleep_readings(partial, states, 1.8, folder);
            cellchar::read_device_currents(partial[0], states, read, folder);
        });
        CHECK(error.id() == "CC-123");
        CHECK_THAT(error.what(), ContainsSubstring(says) && ContainsSubstring(folder));
    }

    // a value that is no number fails as the file is read
    std::string garbled = raw_text(vectors);
    garbled.replace(garbled.rfind("0.797"), 5, "O.797");
    CHECK(call_error([&] { cellchar::parse_raw(garbled, folder); }).id() == "CC-130");
}

TEST_CASE("an ifk_ll cell's mean is given over its partner's at the same corner and netlist", "[study]")
{
    std::vector<cellchar::StateRow> rows = {
        {"ifk_ll__dlclkn_1", "kit_gate", "tt", "on", "a", 2e-12, "joint"},
        {"ifk_ll__dlclkn_1", "kit_gate", "tt", "on", "b", 4e-12, "joint"},
        {"ifk_ll__dlclkn_1", "kit_gate", "tt", "off", "a", 3e-12, "joint"},
        {"kit_gate", "", "tt", "on", "x", 7e-12, "alone"},
        {"kit_gate", "", "tt", "on", "y", 5e-12, "joint"},
        {"ifk_ll__dlrtp_1", "kit_latch", "tt", "on", "a", 1e-12, "joint"},
    };
    auto summary = cellchar::summarize(rows);
    REQUIRE(summary.size() == 4);

    CHECK(summary[0].cell == "ifk_ll__dlclkn_1");
    CHECK(summary[0].netlist == "on");
    CHECK_THAT(summary[0].mean, WithinRel(3e-12, 1e-12));
    CHECK(summary[0].worst == 4e-12);
    CHECK(summary[0].worst_when == "b");
    REQUIRE(summary[0].ratio);
    CHECK_THAT(*summary[0].partner_mean, WithinRel(6e-12, 1e-12));
    CHECK_THAT(*summary[0].ratio, WithinRel(0.5, 1e-12));

    // the partner has no off netlist, nor the latch a partner in the study, and the kit cell no partner
    CHECK_FALSE(summary[1].ratio);
    CHECK(summary[2].cell == "kit_gate");
    CHECK(summary[2].worst_when == "x");
    CHECK_FALSE(summary[2].ratio);
    CHECK_FALSE(summary[3].ratio);
}

TEST_CASE("the partner is the kit line's cell, and a kit cell, whose line names itself, has none", "[study]")
{
    auto description = cellchar::read_description(PROJECT_ROOT "/cells/ifk_ll__dlclkn_1/ifk_ll__dlclkn_1.char",
                                                  "ifk_ll__dlclkn_1");
    CHECK(cellchar::partner_of(description, "ifk_ll__dlclkn_1") == "sky130_fd_sc_hd__dlclkp_1");
    description.kit_cell = "sky130_fd_sc_hd__dlclkp_1";
    CHECK(cellchar::partner_of(description, "sky130_fd_sc_hd__dlclkp_1").empty());

    CHECK(cellchar::study_description(PROJECT_ROOT "/cells", PROJECT_ROOT "/benches/kit", "ifk_ll__dlclkn_1")
          == PROJECT_ROOT "/cells/ifk_ll__dlclkn_1/ifk_ll__dlclkn_1.char");
    CHECK(cellchar::study_description(PROJECT_ROOT "/cells", PROJECT_ROOT "/benches/kit", "sky130_fd_sc_hd__dlclkp_1")
          == PROJECT_ROOT "/benches/kit/sky130_fd_sc_hd__dlclkp_1/sky130_fd_sc_hd__dlclkp_1.char");
    auto error = call_error(
        [] { cellchar::study_description(PROJECT_ROOT "/cells", PROJECT_ROOT "/benches/kit", "nokit__inv_1"); });
    CHECK(error.id() == "CC-151");
}

TEST_CASE("the split of an off device's currents agrees with its drain current in a deck of its own",
          "[study][ngspice]")
{
    std::string folder = scratch("split");
    auto description = cellchar::read_description(kCases + "/one_pfet.char", "one_pfet");
    cellchar::bind(description, {"A", "D", "VGND", "VNB", "VPB", "VPWR", "Y"});
    auto netlist = netlist::read_file(kCases + "/one_pfet.spice");
    auto devices = cellchar::mos_devices(*netlist.find("one_pfet"), "one_pfet.spice", kit_models());
    std::vector<cellchar::SleepCell> cells = {{&description, kCases + "/one_pfet.spice", devices}};
    auto state = cellchar::solve_leakage(cells, study_settings(folder + "/sleep")).at(0).at(0);
    REQUIRE(state.devices.size() == 1);
    const auto& pfet = state.devices[0];
    CHECK(pfet.off());
    CHECK(pfet.bulk() > 100 * pfet.channel());

    std::string deck = "pfet_01v8_hvt alone, drain at 0\n"
                       ".lib " + kit_models_file() + " tt\n"
                       "X2 d g s b sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15\n"
                       "vd d 0 0\nvg g 0 1.8\nvs s 0 1.8\nvb b 0 1.8\n"
                       ".temp 25\n"
                       ".control\nset num_threads=1\noption gmin=1e-17\nop\nlet drain = i(vd)\n"
                       "echo drain $&drain\n.endc\n.end\n";
    std::string log = cellchar::run_ngspice(deck, folder + "/alone", "alone", kit_spinit());
    std::size_t at = log.find("\ndrain ");
    REQUIRE(at != std::string::npos);
    double drain = 0;
    REQUIRE(cellchar::parse_number(cellchar::split_words(log.substr(at + 1)).at(1), drain));

    INFO("drain " << drain << " A, channel " << pfet.channel() << " A, drain to bulk " << pfet.bulk() << " A");
    CHECK_THAT(pfet.channel() + pfet.bulk(), WithinRel(std::fabs(drain), 0.01));
}

TEST_CASE("the holds share one deck and their log is read strictly", "[study]")
{
    auto description = cellchar::parse_description("kit none\nfunction Q IQ\n"
                                                   "leakage !D&!GATE&Q : D=0 GATE=0 | Q=1 M=0\n"
                                                   "hold !D&!GATE&Q : GATE=1 D=1 ; GATE=0 ; D=0\n",
                                                   "latch", "latch.char");
    cellchar::bind(description, {"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"});
    std::vector<cellchar::SleepCell> cells = {{&description, "/cells/latch.spice"}, {&description, "/cells/latch.spice"}};
    cellchar::Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    cellchar::Timing timing;

    std::string deck = cellchar::hold_deck(cells, corner, "models.lib", timing);
    CHECK(deck.rfind("holds of latch, latch at tt_025C_1v80", 0) == 0);
    CHECK_THAT(deck, ContainsSubstring("vin_gate_1 gate_1 0 pwl(0 1.8 2.05e-09 1.8 2.1e-09 0)\n"));
    CHECK_THAT(deck, ContainsSubstring("\ntran 1e-06 0.00100000615 0 1e-06\n"));
    CHECK_THAT(deck, ContainsSubstring("meas tran hn_1_1 find v(x1.m) at=0.00100000615\n"));
    CHECK(deck.find("\ntran ") == deck.rfind("\ntran "));

    const std::string good = "cellchar hold 0 -1E-12 0 0 1.8 0\ncellchar hold 1 -2E-12 0 0 1.79 0.01\ncellchar end\n";
    auto holds = cellchar::parse_hold_log(good, cells, corner, timing, "/tmp/hold");
    REQUIRE(holds.size() == 2);
    CHECK(holds[1].when == "!D&!GATE&Q");
    CHECK_THAT(holds[1].power, WithinRel(3.6e-12, 1e-12));

    struct Case {
        std::string log;
        std::string id;
    };
    for (const auto& [log, id] : std::vector<Case>{
             {"cellchar hold 0 -1E-12 0 0 1.8 0\ncellchar end\n", "CC-157"},
             {"cellchar hold 0 -1E-12 0 0 1.8 0\ncellchar hold 1 -2E-I2 0 0 1.8 0\ncellchar end\n", "CC-157"},
             {"cellchar hold 0 -1E-12 0 0 1.8 0\ncellchar hold 1 -2E-12 0 0 1.8\ncellchar end\n", "CC-157"},
             {"cellchar hold 0 -1E-12 0 0 1.8 0\ncellchar hold 2 -2E-12 0 0 1.8 0\ncellchar end\n", "CC-157"},
             {"cellchar hold 0 -1E-12 0 0 1.8 0\ncellchar hold 1 -2E-12 0 0 1.8 0\n", "CC-157"},
             {good + "Error: measure hp_1 failed\n", "CC-157"},
             {"cellchar hold 0 -1E-12 0 0 1.8 0\ncellchar hold 1 -2E-12 0 0 1.61 0\ncellchar end\n", "CC-158"}}) {
        CAPTURE(log);
        CHECK(call_error([&] { cellchar::parse_hold_log(log, cells, corner, timing, "/tmp/hold"); }).id() == id);
    }

    description.holds.at(0).steps.at(0).pop_back();
    auto error = call_error([&] { cellchar::hold_deck(cells, corner, "models.lib", timing); });
    CHECK(error.id() == "CC-156");
    CHECK_THAT(error.what(), ContainsSubstring("gives the input D no level"));
}

TEST_CASE("every table begins with its writer's comment and a header, and quotes a field with a comma", "[study]")
{
    std::string table = cellchar::csv_table({"cell", "when"}, {{"a", "x,y"}, {"b", "z"}});
    CHECK(table == "# generated file, written by cellchar leakage-study\ncell,when\na,\"x,y\"\nb,z\n");
    CHECK(call_error([] { cellchar::csv_table({"cell", "when"}, {{"a"}}); }).id() == "CC-159");
}

TEST_CASE("the study refuses a netlist kind it does not know, a path without {cell} and a missing kind", "[study]")
{
    cellchar::StudyOptions options;
    options.corners = "corners.toml";
    options.out = "out";
    options.work = "work";
    options.models = kit_models_file();
    options.names = {"ifk_ll__dlclkn_1"};
    const std::vector<std::pair<std::string, std::string>> all = {
        {"on", "pex/{cell}.merged.spice"}, {"off", "pex/{cell}.off.spice"}, {"signoff", "x/{cell}.spice"}};
    for (const auto& netlists : std::vector<std::vector<std::pair<std::string, std::string>>>{
             {all[0], all[1]},
             {all[0], all[1], all[2], {"on", "again/{cell}.spice"}},
             {all[0], all[1], {"signoff", "x/cell.spice"}},
             {all[0], all[1], {"nokit", "x/{cell}.spice"}}}) {
        options.netlists = netlists;
        CHECK(call_error([&] { cellchar::run_leakage_study(options); }).id() == "CC-150");
    }
}
