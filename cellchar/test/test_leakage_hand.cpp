#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "description.hpp"
#include "error.hpp"
#include "job.hpp"
#include "leakage_solve.hpp"
#include "log_text.hpp"
#include "netlist/spice.hpp"
#include "runner.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using cellchar::CharError;

namespace {

namespace fs = std::filesystem;

const std::string kCases = CELLCHAR_CASES "/hand";
const std::string kCell = "hand_inv";
const std::string kNfet = "sky130_fd_pr__nfet_01v8";
const std::string kPfet = "sky130_fd_pr__pfet_01v8_hvt";
const double kTolerance = 0.05;
const double kLeastRatio = 10;

// hand comparison
struct HandFigures {
    double low = 0;       // W, the state with A low, where only the nfet is off
    double high = 0;      // W, the state with A high, where only the pfet is off
    double nfet_off = 0;  // A
    double pfet_off = 0;  // A
};

bool within(double value, double reference)
{
    return std::fabs(value - reference) <= kTolerance * reference;
}

std::string off_by(double value, double reference)
{
    return cellchar::format_number(100 * (value - reference) / reference) + "%";
}

// every disagreement between the bench and the hand figures, each opening with its message ID
std::vector<std::string> hand_faults(const HandFigures& figures, double vdd)
{
    std::vector<std::string> faults;
    struct Named {
        const char* name;
        double value;
    };
    for (const auto& [name, value] : {Named{"the supply", vdd}, Named{"the A low state", figures.low},
                                      Named{"the A high state", figures.high},
                                      Named{"the nfet's off current", figures.nfet_off},
                                      Named{"the pfet's off current", figures.pfet_off}})
        if (!(std::isfinite(value) && value > 0))
            faults.push_back("HC-001 " + std::string(name) + " is " + cellchar::format_number(value)
                             + ", not a figure above zero");
    if (!faults.empty())
        return faults;

    struct Pair {
        const char* state;
        double current;
        const char* device;
        double off;
    };
    for (const auto& [state, current, device, off] :
         {Pair{"the A low state", figures.low / vdd, "the nfet", figures.nfet_off},
          Pair{"the A high state", figures.high / vdd, "the pfet", figures.pfet_off}})
        if (!within(current, off))
            faults.push_back("HC-002 " + std::string(state) + " draws " + cellchar::format_number(current) + " A, "
                             + off_by(current, off) + " from " + device + "'s off current of "
                             + cellchar::format_number(off) + " A");

    double mean = (figures.low + figures.high) / (2 * vdd);
    double average = (figures.nfet_off + figures.pfet_off) / 2;
    if (!within(mean, average))
        faults.push_back("HC-003 the mean of the two states draws " + cellchar::format_number(mean) + " A, "
                         + off_by(mean, average) + " from the average off current of "
                         + cellchar::format_number(average) + " A");

    if (!(figures.high > kLeastRatio * figures.low))
        faults.push_back("HC-004 the A high state draws " + cellchar::format_number(figures.high / figures.low)
                         + " times the A low state, not more than " + cellchar::format_number(kLeastRatio));
    return faults;
}

bool has_fault(const std::vector<std::string>& faults, const std::string& id)
{
    for (const auto& fault : faults)
        if (fault.rfind(id + " ", 0) == 0)
            return true;
    return false;
}

// device decks
const netlist::Element& device_of(const netlist::Netlist& netlist, const std::string& model)
{
    const netlist::Subckt* cell = netlist.find(kCell);
    if (!cell)
        throw CharError("HC-010", netlist.file + ": no subcircuit " + kCell);
    const netlist::Element* found = nullptr;
    for (const auto& element : cell->elements) {
        if (cellchar::lower(element.model) != model)
            continue;
        if (found)
            throw CharError("HC-010", netlist.file + ":" + std::to_string(element.line) + ": " + element.name
                                          + " is a second " + model + " in " + kCell + " after " + found->name);
        found = &element;
    }
    if (!found)
        throw CharError("HC-010", netlist.file + ": " + kCell + " holds no " + model);
    if (found->nodes.size() != 4)
        throw CharError("HC-010", netlist.file + ":" + std::to_string(found->line) + ": " + found->name + " has "
                                      + std::to_string(found->nodes.size()) + " terminals, not 4");
    return *found;
}

std::size_t state_where(const cellchar::Description& description, int level)
{
    std::vector<std::size_t> found;
    for (std::size_t index = 0; index < description.leakages.size(); ++index)
        for (const auto& input : description.leakages[index].inputs)
            if (input.pin == "A" && input.level == level)
                found.push_back(index);
    if (found.size() != 1)
        throw CharError("HC-013", description.file + ": " + std::to_string(found.size())
                                      + " leakage states hold A=" + std::to_string(level) + ", not 1");
    return found.front();
}

double level_of(const std::string& net, const cellchar::LeakageState& state, double vdd,
                const netlist::Element& device, const std::string& file)
{
    if (net == "VPWR" || net == "VPB")
        return vdd;
    if (net == "VGND" || net == "VNB")
        return 0;
    for (const auto& input : state.inputs)
        if (input.pin == net)
            return input.level * vdd;
    for (const auto& [node, level] : state.nodes)
        if (node == net)
            return level * vdd;
    throw CharError("HC-010", file + ":" + std::to_string(device.line) + ": " + device.name + " reaches the net "
                                  + net + ", which the state \"" + state.when + "\" gives no level");
}

// Each terminal is held at the level its net has in the state. The drain is the channel terminal on the
// cell's own net, and the current is signed to flow from the higher rail, so a wrong sign fails as HC-001.
std::string device_deck(const netlist::Element& device, const cellchar::LeakageState& state,
                        const cellchar::LeakageSettings& settings, const std::string& file)
{
    static const char* const terminals[] = {"d", "g", "s", "b"};
    double vdd = settings.corner.vdd;
    std::vector<std::size_t> channel;
    for (std::size_t k : {0u, 2u})
        if (!cellchar::is_supply(device.nodes[k]))
            channel.push_back(k);
    if (channel.size() != 1)
        throw CharError("HC-010", file + ":" + std::to_string(device.line) + ": " + device.name
                                      + " needs exactly one channel terminal on a signal net");
    std::string drain = terminals[channel.front()];
    bool drain_high = level_of(device.nodes[channel.front()], state, vdd, device, file) > vdd / 2;

    std::ostringstream deck;
    deck << "off current of " << device.name << " (" << device.model << ") of " << kCell << " when \""
         << state.when << "\" at " << settings.corner.name << "\n"
         << ".lib " << settings.models << " " << settings.corner.process << "\n"
         << ".temp " << cellchar::format_number(settings.corner.temp) << "\n";
    for (std::size_t k = 0; k < 4; ++k)
        deck << "v" << terminals[k] << " " << terminals[k] << " 0 "
             << cellchar::format_number(level_of(device.nodes[k], state, vdd, device, file)) << "\n";
    deck << "x0 d g s b " << device.model;
    for (const auto& [key, value] : device.params)
        deck << " " << key << "=" << value;
    deck << "\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "option gmin=" << cellchar::format_number(settings.gmin) << "\n"
         << "op\n"
         << "let current = " << (drain_high ? "-" : "") << "i(v" << drain << ")\n"
         << "echo hand current $&current\n"
         << "echo hand end\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

double read_current(const cellchar::NgspiceRun& run, const std::string& folder)
{
    if (!cellchar::op_converged(run.log))
        throw CharError("HC-011", folder + ": the operating point did not converge (ngspice: '"
                                      + cellchar::convergence_failure(run.log) + "')");
    std::istringstream stream(run.log);
    std::string line;
    int currents = 0, ends = 0;
    double current = 0;
    while (std::getline(stream, line)) {
        if (cellchar::is_ngspice_failure(line))
            throw CharError("HC-011", folder + ": ngspice reported '" + line + "'");
        auto words = cellchar::split_words(line);
        if (words.empty() || words[0] != "hand")
            continue;
        if (words.size() == 2 && words[1] == "end")
            ++ends;
        else if (words.size() == 3 && words[1] == "current" && cellchar::parse_number(words[2], current))
            ++currents;
        else
            throw CharError("HC-012", folder + ": cannot parse '" + line + "'");
    }
    if (run.status != 0)
        throw CharError("HC-011", folder + ": ngspice exited with status " + std::to_string(run.status));
    if (currents != 1 || ends != 1)
        throw CharError("HC-012", folder + ": the log holds " + std::to_string(currents) + " current lines and "
                                      + std::to_string(ends) + " end lines, not one of each");
    return current;
}

double off_current(const netlist::Element& device, const cellchar::LeakageState& state,
                   const cellchar::LeakageSettings& settings, const std::string& file, const fs::path& folder)
{
    std::string text = device_deck(device, state, settings, file);
    return read_current(cellchar::start_ngspice(text, folder.string(), "off", settings.spinit), folder.string());
}

cellchar::LeakageSettings kit_settings(const fs::path& folder)
{
    cellchar::LeakageSettings settings;
    settings.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    settings.models = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
    settings.spinit = pdk_root() + "/sky130A/libs.tech/ngspice/spinit";
    settings.folder = folder.string();
    return settings;
}

// under the build tree beside the test binary, so that two builds never share a deck folder
fs::path run_folder()
{
    return fs::read_symlink("/proc/self/exe").parent_path() / "leakage_hand";
}

HandFigures exact(double nfet_off, double pfet_off)
{
    return {1.8 * nfet_off, 1.8 * pfet_off, nfet_off, pfet_off};
}

const std::string kGoodLog = "Circuit: off current of X0 (sky130_fd_pr__nfet_01v8) of hand_inv\n"
                             "hand current 3.069420E-14\n"
                             "hand end\n";

}  // namespace

TEST_CASE("the inverter's two sleep states each match the off current of the one device off in them",
          "[leakage][hand]")
{
    fs::path root = run_folder();
    fs::remove_all(root);
    auto settings = kit_settings(root / "solve");
    REQUIRE(fs::exists(settings.models));
    REQUIRE(fs::exists(settings.spinit));

    const std::string netlist_file = kCases + "/" + kCell + ".spice";
    auto netlist = netlist::read_file(netlist_file);
    const netlist::Subckt* inverter = netlist.find(kCell);
    REQUIRE(inverter);
    auto description = cellchar::read_description(kCases + "/" + kCell + ".char", kCell);
    cellchar::bind(description, inverter->ports);
    std::size_t low = state_where(description, 0);
    std::size_t high = state_where(description, 1);
    const auto& nfet = device_of(netlist, kNfet);
    const auto& pfet = device_of(netlist, kPfet);

    // the solver and the two device decks, two at a time
    std::vector<cellchar::SleepCell> cells = {{&description, netlist_file}};
    std::vector<std::vector<cellchar::SolvedState>> figures;
    double nfet_off = 0, pfet_off = 0;
    std::vector<std::exception_ptr> errors(3);
    auto guarded = [&](std::size_t slot, std::function<void()> work) {
        return [&errors, slot, work] {
            try {
                work();
            } catch (...) {
                errors[slot] = std::current_exception();
            }
        };
    };
    cellchar::run_tasks(
        {guarded(0, [&] { figures = cellchar::solve_leakage(cells, settings); }),
         guarded(1, [&] {
             nfet_off = off_current(nfet, description.leakages[low], settings, netlist_file, root / "nfet");
         }),
         guarded(2, [&] {
             pfet_off = off_current(pfet, description.leakages[high], settings, netlist_file, root / "pfet");
         })},
        2);
    for (const auto& error : errors)
        if (error)
            std::rethrow_exception(error);

    REQUIRE(figures.size() == 1);
    REQUIRE(figures[0].size() == 2);
    for (std::size_t index : {low, high}) {
        INFO(description.leakages[index].when);
        CHECK(figures[0][index].when == description.leakages[index].when);
        // one deck for both states, so the models loaded once
        CHECK(figures[0][index].route == "joint");
    }

    HandFigures hand{figures[0][low].power, figures[0][high].power, nfet_off, pfet_off};
    auto faults = hand_faults(hand, settings.corner.vdd);
    INFO("A low " << hand.low << " W, A high " << hand.high << " W, nfet off " << nfet_off << " A, pfet off "
                  << pfet_off << " A");
    for (const auto& fault : faults)
        UNSCOPED_INFO(fault);
    CHECK(faults.empty());
}

TEST_CASE("a state 5.1% from its device's off current fails and one 4.9% from it passes, above and below",
          "[leakage][hand]")
{
    struct Case {
        bool high;
        double factor;
        bool passes;
    };
    for (const auto& [high, factor, passes] :
         std::vector<Case>{{false, 1.049, true}, {false, 1.051, false}, {false, 0.951, true}, {false, 0.949, false},
                           {true, 1.049, true}, {true, 1.051, false}, {true, 0.951, true}, {true, 0.949, false}}) {
        INFO((high ? "A high " : "A low ") << factor);
        auto figures = exact(4e-14, 2.3e-12);
        (high ? figures.high : figures.low) *= factor;
        auto faults = hand_faults(figures, 1.8);
        CHECK(faults.empty() == passes);
        CHECK(has_fault(faults, "HC-002") == !passes);
    }

    // both states off in the same direction move the mean by as much
    for (const auto& [factor, passes] : {std::pair{1.049, true}, std::pair{1.051, false}, std::pair{0.951, true},
                                         std::pair{0.949, false}}) {
        INFO(factor);
        auto figures = exact(4e-14, 2.3e-12);
        figures.low *= factor;
        figures.high *= factor;
        CHECK(has_fault(hand_faults(figures, 1.8), "HC-003") == !passes);
    }
}

TEST_CASE("a bench with its two sleep states swapped fails the hand check although its mean agrees",
          "[leakage][hand]")
{
    auto figures = exact(4e-14, 2.3e-12);
    std::swap(figures.low, figures.high);
    auto faults = hand_faults(figures, 1.8);

    CHECK(has_fault(faults, "HC-002"));
    CHECK(has_fault(faults, "HC-004"));
    CHECK_FALSE(has_fault(faults, "HC-003"));
    CHECK(hand_faults(exact(4e-14, 2.3e-12), 1.8).empty());
}

TEST_CASE("a pfet-off state just over ten times the nfet-off state passes and one just under fails",
          "[leakage][hand]")
{
    CHECK(hand_faults(exact(4e-14, 10.1 * 4e-14), 1.8).empty());
    auto faults = hand_faults(exact(4e-14, 9.9 * 4e-14), 1.8);
    CHECK(faults.size() == 1);
    CHECK(has_fault(faults, "HC-004"));
}

TEST_CASE("a missing, zero, negative or non-finite figure fails the hand check", "[leakage][hand]")
{
    const double missing = std::numeric_limits<double>::quiet_NaN();
    for (double HandFigures::*field : {&HandFigures::low, &HandFigures::high, &HandFigures::nfet_off,
                                       &HandFigures::pfet_off})
        for (double value : {missing, 0.0, -3e-14, std::numeric_limits<double>::infinity()}) {
            auto figures = exact(4e-14, 2.3e-12);
            figures.*field = value;
            INFO(value);
            auto faults = hand_faults(figures, 1.8);
            CHECK(faults.size() == 1);
            CHECK(has_fault(faults, "HC-001"));
        }
    CHECK(has_fault(hand_faults(exact(4e-14, 2.3e-12), 0), "HC-001"));
}

TEST_CASE("the device deck holds each terminal at its net's level in the state and signs the drain current",
          "[leakage][hand]")
{
    auto netlist = netlist::read_file(kCases + "/" + kCell + ".spice");
    auto description = cellchar::read_description(kCases + "/" + kCell + ".char", kCell);
    cellchar::bind(description, netlist.find(kCell)->ports);
    auto settings = kit_settings("/build/hand");

    std::string nfet = device_deck(device_of(netlist, kNfet), description.leakages[state_where(description, 0)],
                                   settings, netlist.file);
    CHECK_THAT(nfet, ContainsSubstring("vd d 0 1.8\nvg g 0 0\nvs s 0 0\nvb b 0 0\n"));
    CHECK_THAT(nfet, ContainsSubstring("x0 d g s b " + kNfet + " ad=0.1092 as=0.1092 l=0.15 pd=1.36 ps=1.36 w=0.42\n"));
    CHECK_THAT(nfet, ContainsSubstring(".temp 25\n"));
    CHECK_THAT(nfet, ContainsSubstring("set num_threads=1\noption gmin=1e-17\nop\n"));
    CHECK_THAT(nfet, ContainsSubstring("let current = -i(vd)\n"));

    std::string pfet = device_deck(device_of(netlist, kPfet), description.leakages[state_where(description, 1)],
                                   settings, netlist.file);
    CHECK_THAT(pfet, ContainsSubstring("vd d 0 0\nvg g 0 1.8\nvs s 0 1.8\nvb b 0 1.8\n"));
    CHECK_THAT(pfet, ContainsSubstring("let current = i(vd)\n"));
}

TEST_CASE("an inverter netlist without exactly one device of each kind on known nets fails naming the file",
          "[leakage][hand]")
{
    auto description = cellchar::read_description(kCases + "/" + kCell + ".char", kCell);
    cellchar::bind(description, {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    auto settings = kit_settings("/build/hand");

    auto twice = netlist::read_string(".subckt hand_inv A VGND VNB VPB VPWR Y\n"
                                      "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                      "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                      ".ends\n",
                                      "twice.spice");
    auto error = call_error([&] { device_of(twice, kNfet); });
    CHECK(error.id() == "HC-010");
    CHECK_THAT(error.what(), ContainsSubstring("twice.spice:3") && ContainsSubstring("X1"));
    error = call_error([&] { device_of(twice, kPfet); });
    CHECK(error.id() == "HC-010");
    CHECK_THAT(error.what(), ContainsSubstring("holds no " + kPfet));

    auto inner = netlist::read_string(".subckt hand_inv A VGND VNB VPB VPWR Y\n"
                                      "X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                      "X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                      ".ends\n",
                                      "inner.spice");
    error = call_error([&] { device_deck(inner.find(kCell)->elements[0], description.leakages[0], settings, "inner.spice"); });
    CHECK(error.id() == "HC-010");
    CHECK_THAT(error.what(), ContainsSubstring("inner.spice:2") && ContainsSubstring("X0"));

    CHECK_THROWS(netlist::read_file(kCases + "/no_such_cell.spice"));

    auto repeated = cellchar::parse_description("kit none\nfunction Y !A\nleakage !A : A=0 | Y=1\n"
                                                "leakage !A&Y : A=0 | Y=1\n",
                                                kCell, "repeated.char");
    cellchar::bind(repeated, {"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    for (int level : {0, 1}) {
        INFO(level);
        error = call_error([&] { state_where(repeated, level); });
        CHECK(error.id() == "HC-013");
        CHECK_THAT(error.what(), ContainsSubstring("repeated.char"));
    }
}

TEST_CASE("a device log with a garbled, missing or repeated line, an ngspice error or a failed point fails",
          "[leakage][hand]")
{
    const std::string folder = "/build/hand/nfet";
    CHECK(read_current({0, kGoodLog}, folder) == 3.06942e-14);

    auto replaced = [](const std::string& from, const std::string& to) {
        std::string log = kGoodLog;
        log.replace(log.find(from), from.size(), to);
        return log;
    };
    struct Case {
        cellchar::NgspiceRun run;
        std::string id;
    };
    for (const auto& [run, id] : std::vector<Case>{
             {{0, replaced("3.069420E-14", "3.0694B0E-14")}, "HC-012"},
             {{0, replaced("hand current 3.069420E-14\n", "")}, "HC-012"},
             {{0, replaced("hand end\n", "")}, "HC-012"},
             {{0, kGoodLog + "hand current 3.069420E-14\n"}, "HC-012"},
             {{0, replaced("hand current 3.069420E-14", "hand current")}, "HC-012"},
             {{0, kGoodLog + "Error: no such vector current\n"}, "HC-011"},
             {{0, kGoodLog + "Warning: source stepping failed\n"}, "HC-011"},
             {{256, kGoodLog}, "HC-011"},
             {{127, "sh: 1: ngspice: not found\n"}, "HC-011"}}) {
        INFO(run.log);
        auto error = call_error([&] { read_current(run, folder); });
        CHECK(error.id() == id);
        CHECK_THAT(error.what(), ContainsSubstring(folder));
    }
}
