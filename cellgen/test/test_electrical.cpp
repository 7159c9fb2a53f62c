#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "circuit.hpp"
#include "electrical.hpp"
#include "error.hpp"
#include "flow.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
namespace fs = std::filesystem;

namespace {

using namespace cellgen_test;

const std::string kCells = CELLGEN_CASES "/../../../cells/";
const std::string kLatch = "ifk_ll__dlrtp_1";

// dlrtp_1 with one edit to its schematic, and its own layout file
cellgen::Request edited_latch(const std::string& schematic) {
    return {kLatch, CELLGEN_CASES "/electrical/" + schematic, kCells + kLatch + "/" + kLatch + ".layout", CELLGEN_TECH};
}

// file:line of the first line of the schematic that starts with the prefix
std::string line_of(const cellgen::Request& request, const std::string& prefix) {
    std::ifstream in(request.schematic, std::ios::binary);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (line.rfind(prefix, 0) == 0) return request.schematic + ":" + std::to_string(number);
    }
    FAIL(request.schematic << " has no line starting with " << prefix);
    return "";
}

struct Refusal {
    const char* schematic;
    const char* id;
    const char* named;   // the port or net, as printed
    const char* line;    // start of the line the message points at
};

// every edit of the latch that must be refused, with the rule it breaks
const std::vector<Refusal> kRefusals = {
    {"port_twice.spice", "CG-060", "port VPB is listed twice", ".subckt "},
    {"port_renamed.spice", "CG-061", "signal port DATA", ".subckt "},
    {"gate_unknown.spice", "CG-062", "gate net Fb of XNF1", "XNF1 "},
    {"device_deleted.spice", "CG-063", "internal net A1 has one terminal, the source of XPD2", "XPD2 "},
    {"source_tR.spice", "CG-063", "internal net tR has one terminal, the source of XND1", "XND1 "},
    {"source_vstar_gnd.spice", "CG-063", "internal net V*GND has one terminal, the source of XNGN", "XNGN "},
    {"source_vpwr_byte.spice", "CG-063", "internal net VPWR\\xa0 has one terminal, the source of XPGN", "XPGN "},
};

void check_refusal(const Refusal& refusal) {
    cellgen::Request request = edited_latch(refusal.schematic);
    cellgen::GenError error = failure(request);
    INFO(error.what());
    CHECK(error.id() == refusal.id);
    CHECK_THAT(error.what(), StartsWith(std::string(refusal.id) + " " + kLatch + ": ") &&
                                 ContainsSubstring(refusal.named) && ContainsSubstring(line_of(request, refusal.line)));
}

}  // namespace

// ports

TEST_CASE("port listed twice in .subckt fails with CG-060 naming the port and the line", "[electrical]") {
    check_refusal(kRefusals[0]);
    CHECK_THAT(failure(edited_latch("port_twice.spice")).what(), ContainsSubstring("as ports 6 and 7"));
}

TEST_CASE("signal port renamed in .subckt, so no device reaches it, fails with CG-061", "[electrical]") {
    check_refusal(kRefusals[1]);
}

// nets

TEST_CASE("gate renamed to an unknown net fails with CG-062 naming the net and the device", "[electrical]") {
    check_refusal(kRefusals[2]);
}

TEST_CASE("device deleted, leaving a net with one terminal, fails with CG-063", "[electrical]") {
    check_refusal(kRefusals[3]);
}

TEST_CASE("source NR misspelt as tR fails with CG-063 naming the net and the device", "[electrical]") {
    check_refusal(kRefusals[4]);
}

TEST_CASE("source VGND misspelt as V*GND fails with CG-063 naming the net and the device", "[electrical]") {
    check_refusal(kRefusals[5]);
}

TEST_CASE("source VPWR with a non-ASCII byte fails with CG-063 and prints the byte escaped", "[electrical]") {
    check_refusal(kRefusals[6]);
    std::string message = failure(edited_latch("source_vpwr_byte.spice")).what();
    CHECK(std::all_of(message.begin(), message.end(), [](char c) { return c >= 0x20 && c < 0x7f; }));
}

TEST_CASE("names are printed with bytes outside printable ASCII escaped", "[electrical]") {
    CHECK(cellgen::printable_name("VPWR") == "VPWR");
    CHECK(cellgen::printable_name("V*GND") == "V*GND");
    CHECK(cellgen::printable_name("VPWR\xa0") == "VPWR\\xa0");
    CHECK(cellgen::printable_name("N\xc3\xa9") == "N\\xc3\\xa9");
    CHECK(cellgen::printable_name(std::string("A\x7f B")) == "A\\x7f\\x20B");
}

// cells that pass

TEST_CASE("dlrtp_1 without its reset pull-up XPR keeps two terminals on every net and generates", "[electrical]") {
    cellgen::Request request = edited_latch("reset_pullup_removed.spice");
    cellgen::Circuit circuit = circuit_of(request);
    CHECK(circuit.devices.size() == 15);
    for (const auto& device : circuit.devices) CHECK(device.name != "XPR");

    cellgen::Result result = cellgen::generate(request);
    CHECK(result.placement.sites > 0);
    CHECK_THAT(result.mag, StartsWith("magic\n"));
}

TEST_CASE("every cell under cells/ passes the electrical rules", "[electrical][cells]") {
    int cells = 0;
    for (const auto& entry : fs::directory_iterator(kCells)) {
        std::string cell = entry.path().filename().string();
        fs::path schematic = entry.path() / (cell + ".spice");
        if (!fs::exists(schematic)) continue;
        INFO(cell);
        CHECK_NOTHROW(cellgen::read_circuit(schematic.string(), cell, cellgen::Tech::load(CELLGEN_TECH)));
        ++cells;
    }
    CHECK(cells >= 4);
}

// command line

TEST_CASE("every refused edit of dlrtp_1 fails the command line and leaves no .mag", "[electrical][cli]") {
    Scratch scratch("electrical");
    for (const auto& refusal : kRefusals) {
        cellgen::Request request = edited_latch(refusal.schematic);
        fs::path out = scratch / (std::string(refusal.schematic) + ".mag");
        fs::path errors = scratch / (std::string(refusal.schematic) + ".err");
        int status = run_cellgen(request, out, errors);

        std::string text = contents(errors);
        INFO(refusal.schematic << ": " << text);
        CHECK(status == 1);
        CHECK_THAT(text, StartsWith(std::string(refusal.id) + " " + kLatch + ": ") &&
                             ContainsSubstring(refusal.named) && ContainsSubstring(line_of(request, refusal.line)));
        CHECK_FALSE(fs::exists(out));
        CHECK_FALSE(fs::exists(out.string() + ".partial"));
    }
}
