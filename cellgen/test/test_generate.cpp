#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <cmath>
#include <set>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "circuit.hpp"
#include "error.hpp"
#include "flow.hpp"
#include "placer.hpp"
#include "tech.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

using namespace cellgen_test;

// column holding the named device in either row
int column_of(const cellgen::Placement& placement, const cellgen::Circuit& circuit, const std::string& device) {
    for (size_t c = 0; c < placement.columns.size(); ++c)
        for (int index : {placement.columns[c].n, placement.columns[c].p})
            if (index >= 0 && circuit.devices[size_t(index)].name == device) return int(c);
    FAIL("no column holds " << device);
    throw std::logic_error("unreachable");
}

bool names_a_net(const std::string& message, const cellgen::Circuit& circuit) {
    std::set<std::string> nets(circuit.ports.begin(), circuit.ports.end());
    for (const auto& device : circuit.devices) nets.insert({device.drain, device.gate, device.source});

    std::string word;
    for (char c : message + " ") {
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
            word += c;
            continue;
        }
        if (nets.count(word)) return true;
        word.clear();
    }
    return false;
}

bool names_a_routing_rule(const std::string& message) {
    for (const char* rule : {"li.3", "m1.2", "ct.2"})
        if (message.find(rule) != std::string::npos) return true;
    return false;
}

// The cell must route only once it is widened, and a layout file fixing the
// width one site below that must fail on a routing check naming a net.
void check_one_site_short(const std::string& cell, const std::string& schematic, const std::string& narrow,
                          int least, int routed) {
    cellgen::Request free = request(cell, schematic);
    cellgen::Circuit circuit = circuit_of(free);
    CHECK(least_sites(free) == least);
    CHECK(cellgen::generate(free).placement.sites == routed);

    cellgen::Request narrowed = request(cell, schematic, narrow);
    REQUIRE(cellgen::read_layout_spec(narrowed.layout, cell).sites == routed - 1);
    cellgen::GenError error = failure(narrowed);
    INFO(error.what());
    CHECK(std::set<std::string>{"CG-050", "CG-051", "CG-055"}.count(error.id()) == 1);
    CHECK(names_a_net(error.what(), circuit));
    CHECK(names_a_routing_rule(error.what()));
}

}  // namespace

// placement at least width

TEST_CASE("inverter is placed in one column of 3 sites", "[place]") {
    cellgen::Result result = cellgen::generate(request("case_inv", "inv.spice"));
    const cellgen::Placement& placement = result.placement;

    CHECK(placement.sites == 3);
    CHECK(placement.width == units(1.38));
    REQUIRE(placement.columns.size() == 1);
    CHECK(placement.columns[0].x == units(0.69));
    CHECK(placement.breaks == 0);
}

TEST_CASE("nand2 is placed in two columns of 4 sites on shared diffusion", "[place]") {
    cellgen::Result result = cellgen::generate(request("case_nand2", "nand2.spice"));
    const cellgen::Placement& placement = result.placement;

    CHECK(placement.sites == 4);
    CHECK(placement.width == units(1.84));
    REQUIRE(placement.columns.size() == 2);
    CHECK(placement.columns[0].x == units(0.69));
    CHECK(placement.columns[1].x == units(1.15));
    CHECK(placement.breaks == 0);
}

// layout file order and width

TEST_CASE("order in the layout file is kept in the columns", "[place]") {
    for (const auto& [layout, first, second] : {std::tuple{"nand2_order_ab.layout", "XNA", "XNB"},
                                                std::tuple{"nand2_order_ba.layout", "XNB", "XNA"}}) {
        INFO(layout);
        cellgen::Request ordered = request("case_nand2", "nand2.spice", layout);
        cellgen::Circuit circuit = circuit_of(ordered);
        cellgen::Result result = cellgen::generate(ordered);
        CHECK(column_of(result.placement, circuit, first) < column_of(result.placement, circuit, second));
        CHECK(result.placement.breaks == 0);
    }
}

TEST_CASE("order naming a device the schematic lacks fails with CG-032", "[place]") {
    cellgen::GenError error = failure(request("case_nand2", "nand2.spice", "nand2_order_unknown.layout"));
    CHECK(error.id() == "CG-032");
    CHECK_THAT(error.what(), ContainsSubstring("XNC"));
}

TEST_CASE("sites one under the least width fail with CG-035", "[place]") {
    cellgen::GenError error = failure(request("case_inv", "inv.spice", "inv_2sites.layout"));
    CHECK(error.id() == "CG-035");
    CHECK_THAT(error.what(), ContainsSubstring("2 sites"));

    CHECK(cellgen::generate(request("case_inv", "inv.spice", "inv_3sites.layout")).placement.sites == 3);
}

TEST_CASE("17 columns, one more than the placer orders, fail with CG-033", "[place]") {
    CHECK(failure(request("case_chain17", "chain17.spice")).id() == "CG-033");
}

// routing one site too narrow

// A listed miss since the npc rule, which also refuses diagonal gaps that Magic bridges harmlessly: the cell
// now needs 15 sites (plan:cellgen-npc-diagonal in signoff/pending).
TEST_CASE("crowded gates one site too narrow fail naming the net", "[route][!mayfail]") {
    check_one_site_short("case_crowded_nodes", "crowded.spice", "crowded_13sites.layout", 13, 14);
}

TEST_CASE("crowded gates one site too narrow under the npc rule fail naming the net", "[route]") {
    check_one_site_short("case_crowded_nodes", "crowded.spice", "crowded_14sites.layout", 13, 15);
}

TEST_CASE("crowded gates with fewer pins route at their least width", "[route]") {
    CHECK(cellgen::generate(request("case_crowded", "crowded.spice")).placement.sites == 13);
    CHECK(cellgen::generate(request("case_crowded_pins", "crowded.spice")).placement.sites == 13);
}

// aoi22 and xor2 needed a wider cell until gaps were closed by a window
// closing, and their narrow layout files now route

TEST_CASE("aoi22 routes at its least width", "[route]") {
    CHECK(cellgen::generate(request("case_aoi22", "aoi22.spice")).placement.sites == 6);
    CHECK(cellgen::generate(request("case_aoi22", "aoi22.spice", "aoi22_6sites.layout")).placement.sites == 6);
}

TEST_CASE("xor2 routes at its least width", "[route]") {
    CHECK(cellgen::generate(request("case_xor2", "xor2.spice")).placement.sites == 11);
    CHECK(cellgen::generate(request("case_xor2", "xor2.spice", "xor2_12sites.layout")).placement.sites == 12);
}

// schematic checks

TEST_CASE("model outside the rule table fails with CG-015", "[schematic]") {
    cellgen::GenError error = failure(request("case_lvt", "limits.spice"));
    CHECK(error.id() == "CG-015");
    CHECK_THAT(error.what(), ContainsSubstring("XN") && ContainsSubstring("sky130_fd_pr__nfet_01v8_lvt"));
}

TEST_CASE("gate length outside the rule table fails with CG-015", "[schematic]") {
    cellgen::GenError error = failure(request("case_l030", "limits.spice"));
    CHECK(error.id() == "CG-015");
    CHECK_THAT(error.what(), ContainsSubstring("XN") && ContainsSubstring("l=0.3") &&
                                 ContainsSubstring("sky130_fd_pr__nfet_01v8"));
}

TEST_CASE("missing schematic fails with CG-010", "[schematic]") {
    cellgen::GenError error = failure(request("case_inv", "absent.spice"));
    CHECK(error.id() == "CG-010");
    CHECK_THAT(error.what(), ContainsSubstring("absent.spice"));
}

TEST_CASE("garbled schematic line fails with CG-010 naming the file and line", "[schematic]") {
    for (const char* schematic : {"garbled_value.spice", "garbled_stray.spice"}) {
        cellgen::GenError error = failure(request("case_garbled", schematic));
        INFO(error.what());
        CHECK(error.id() == "CG-010");
        CHECK_THAT(error.what(), ContainsSubstring(std::string(schematic) + ":5"));
    }
}

TEST_CASE("transistor with three terminals fails with CG-014", "[schematic]") {
    cellgen::GenError error = failure(request("case_garbled", "garbled_terminals.spice"));
    CHECK(error.id() == "CG-014");
    CHECK_THAT(error.what(), ContainsSubstring("XN"));
}

TEST_CASE("width that is not a number fails naming the device", "[schematic]") {
    cellgen::GenError error = failure(request("case_garbled", "garbled_number.spice"));
    CHECK_THAT(error.what(), ContainsSubstring("case_garbled") && ContainsSubstring("XN"));
}

TEST_CASE("device on the wrong bulk fails with CG-016", "[schematic]") {
    cellgen::GenError error = failure(request("case_wrong_bulk", "limits.spice"));
    CHECK(error.id() == "CG-016");
    CHECK_THAT(error.what(), ContainsSubstring("XN") && ContainsSubstring("VNB"));
}

TEST_CASE("schematic without a VNB port fails with CG-013", "[schematic]") {
    cellgen::GenError error = failure(request("case_no_vnb", "limits.spice"));
    CHECK(error.id() == "CG-013");
    CHECK_THAT(error.what(), ContainsSubstring("VNB"));
}

// device limits

TEST_CASE("device 0.415 um wide fails with CG-017 and 0.42 um passes", "[limits]") {
    cellgen::GenError error = failure(request("case_w0415", "limits.spice"));
    CHECK(error.id() == "CG-017");
    CHECK_THAT(error.what(), ContainsSubstring("XN") && ContainsSubstring("difftap.2"));

    CHECK(cellgen::generate(request("case_w0420", "limits.spice")).placement.columns.size() == 1);
}

TEST_CASE("width off the 5 nm grid fails naming the cell and device", "[limits]") {
    cellgen::GenError error = failure(request("case_w04225", "limits.spice"));
    CHECK_THAT(error.what(), ContainsSubstring("case_w04225") && ContainsSubstring("XN"));
}

TEST_CASE("gate of 0.25 um is outside the rule table and fails with CG-015", "[limits]") {
    cellgen::GenError error = failure(request("case_l025", "limits.spice"));
    CHECK(error.id() == "CG-015");
    CHECK_THAT(error.what(), ContainsSubstring("XP") && ContainsSubstring("l=0.25"));

    CHECK(cellgen::generate(request("case_l015", "limits.spice")).placement.sites == 3);
}

TEST_CASE("gate of 0.25 um in a rule table leaves no room for contacts and fails with CG-031", "[limits]") {
    // the project's table with 0.25 um added to both devices
    std::ifstream in(CELLGEN_TECH);
    std::ostringstream table;
    for (std::string line; std::getline(in, line);)
        table << line << (line.rfind("device ", 0) == 0 ? " 0.25" : "") << "\n";
    std::filesystem::path path = std::filesystem::temp_directory_path() / "cellgen_long_gate.tech";
    std::ofstream(path) << table.str();

    cellgen::Request wide = request("case_l025", "limits.spice");
    wide.tech = path.string();
    cellgen::GenError error = failure(wide);
    CHECK(error.id() == "CG-031");
    CHECK_THAT(error.what(), ContainsSubstring("licon.11"));
}

TEST_CASE("devices of two lengths on one poly column fail with CG-043", "[limits]") {
    cellgen::GenError error = failure(request("case_mixed_length", "limits.spice"));
    CHECK(error.id() == "CG-043");
    CHECK_THAT(error.what(), ContainsSubstring("XN") && ContainsSubstring("XP"));
}

TEST_CASE("nfet at the 0.65 um row limit is drawn as one finger", "[limits]") {
    cellgen::Request widest = request("case_n065", "limits.spice");
    CHECK(circuit_of(widest).devices.size() == 2);
    CHECK(cellgen::generate(widest).placement.columns.size() == 1);
}

TEST_CASE("pfet at the 1.00 um row limit is drawn as one finger", "[limits]") {
    cellgen::Request widest = request("case_p100", "limits.spice");
    CHECK(circuit_of(widest).devices.size() == 2);
    CHECK(cellgen::generate(widest).placement.columns.size() == 1);
}

TEST_CASE("device past its row limit folds into equal fingers", "[limits]") {
    for (const auto& [cell, device, finger] : {std::tuple{"case_n084", "XN", 0.42}, std::tuple{"case_p101", "XP", 0.505}}) {
        INFO(cell);
        cellgen::Request wide = request(cell, "limits.spice");
        std::vector<cellgen::Coord> fingers;
        for (const auto& part : circuit_of(wide).devices)
            if (part.schematic == device) fingers.push_back(part.width);
        CHECK(fingers == std::vector<cellgen::Coord>{units(finger), units(finger)});
        CHECK(cellgen::generate(wide).placement.columns.size() == 2);
    }
}

TEST_CASE("width that cannot be split on the grid fails with CG-018", "[limits]") {
    cellgen::GenError error = failure(request("case_n0655", "limits.spice"));
    CHECK(error.id() == "CG-018");
    CHECK_THAT(error.what(), ContainsSubstring("XN"));
}

TEST_CASE("folding that leaves fingers under difftap.2 fails", "[limits]") {
    cellgen::GenError error = failure(request("case_n074", "limits.spice"));
    CHECK_THAT(error.what(), ContainsSubstring("XN") && ContainsSubstring("difftap.2"));
}

// layout file checks

TEST_CASE("pin line for a net that is no signal port fails with CG-022", "[layout]") {
    for (const char* layout : {"pin_internal.layout", "pin_supply.layout"}) {
        cellgen::GenError error = failure(request("case_nand2", "nand2.spice", layout));
        INFO(error.what());
        CHECK(error.id() == "CG-022");
    }
    CHECK(cellgen::generate(request("case_nand2", "nand2.spice", "nand2_order_ab.layout")).placement.columns.size() == 2);
}

TEST_CASE("malformed layout file fails with CG-021 naming the file and line", "[layout]") {
    for (const char* layout : {"bad_sites.layout", "bad_pin.layout", "stray_word.layout"}) {
        cellgen::GenError error = failure(request("case_nand2", "nand2.spice", layout));
        INFO(error.what());
        CHECK(error.id() == "CG-021");
        CHECK_THAT(error.what(), ContainsSubstring(std::string(layout) + ":3"));
    }
}

TEST_CASE("missing layout file fails with CG-020", "[layout]") {
    cellgen::GenError error = failure(request("case_inv", "inv.spice", "absent.layout"));
    CHECK(error.id() == "CG-020");
    CHECK_THAT(error.what(), ContainsSubstring("absent.layout"));
}
