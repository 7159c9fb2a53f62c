#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "error.hpp"
#include "support.hpp"
#include "leakage_check.hpp"
#include "liberty_reader.hpp"
#include "runner.hpp"

using Catch::Matchers::ContainsSubstring;
using cellchar::CharError;
using cellchar::LeakageClaim;

namespace {

const std::string kCases = CELLCHAR_CASES "/leakage";
const std::string kNetlist = PROJECT_ROOT "/tests/fixtures/cellchar/ifk_ll__dlrtp_1.spice";
const std::string kCell = "ifk_ll__dlrtp_1";


cellchar::LeakageCell dlrtp_1()
{
    return {kCell, {"D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}, {"Q"}, kNetlist, {}};
}

std::string models()
{
    return pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

// what the deck prints for two claims, less the lines starting as leave_out does
std::string good_log(const std::string& leave_out = "")
{
    std::string lines[] = {
        "leakage_check 0 1.8 source vpwr_0 1.8 -2.51805e-12 source vin_d_0 0 0 node q_0 0 1.451214e-09",
        "leakage_check 1 1.8 source vpwr_1 1.8 -5.50991e-12 source vin_d_1 0 0 node q_1 1.8 1.8",
    };
    std::string log = "Circuit: leakage check\n";
    for (const auto& line : lines)
        if (leave_out.empty() || line.rfind(leave_out, 0) != 0)
            log += line + "\n";
    return log;
}

}  // namespace

TEST_CASE("a when string gives every pin it names its level")
{
    std::map<std::string, int> expected = {{"RESET_B", 1}, {"D", 0}, {"GATE", 0}, {"Q", 0}};
    CHECK(cellchar::parse_when("RESET_B&!D&!GATE&!Q", kCell) == expected);
}

TEST_CASE("a garbled when string fails with its ID and names the cell")
{
    struct Case {
        std::string when;
        std::string id;
    };
    for (const auto& [when, id] : std::vector<Case>{{"RESET_B&&!Q", "CC-103"},
                                                    {"RESET_B|D&!Q", "CC-103"},
                                                    {"RESET_B&!&Q", "CC-103"},
                                                    {"RESET_B&D!&Q", "CC-103"},
                                                    {"RESET_B&Q&!Q", "CC-104"}}) {
        INFO(when);
        auto error = call_error([&] { cellchar::parse_when(when, kCell); });
        CHECK(error.id() == id);
        CHECK_THAT(error.what(), ContainsSubstring(kCell));
    }
}

TEST_CASE("a figure just inside 5% above the operating point passes and one just past it fails, in either order")
{
    LeakageClaim inside{kCell, "RESET_B&!D&!GATE&!Q", 1.0499 * 4.5};
    LeakageClaim past{kCell, "RESET_B&!D&!GATE&Q", 1.0501 * 4.5};
    std::vector<double> watts = {4.5e-9, 4.5e-9};

    auto forward = cellchar::leakage_mismatches({inside, past}, watts);
    REQUIRE(forward.size() == 1);
    CHECK_THAT(forward[0], ContainsSubstring("\"RESET_B&!D&!GATE&Q\""));

    auto backward = cellchar::leakage_mismatches({past, inside}, watts);
    REQUIRE(backward.size() == 1);
    CHECK_THAT(backward[0], ContainsSubstring("\"RESET_B&!D&!GATE&Q\""));
}

TEST_CASE("a figure just past 5% below the operating point fails, in either order")
{
    LeakageClaim exact{kCell, "RESET_B&!D&!GATE&!Q", 4.5};
    LeakageClaim below{kCell, "RESET_B&!D&!GATE&Q", 0.9499 * 4.5};
    std::vector<double> watts = {4.5e-9, 4.5e-9};

    for (const auto& claims : {std::vector<LeakageClaim>{exact, below}, std::vector<LeakageClaim>{below, exact}}) {
        auto mismatches = cellchar::leakage_mismatches(claims, watts);
        REQUIRE(mismatches.size() == 1);
        CHECK_THAT(mismatches[0], ContainsSubstring("\"RESET_B&!D&!GATE&Q\""));
        CHECK_THAT(mismatches[0], ContainsSubstring("4.2745"));
        CHECK_THAT(mismatches[0], ContainsSubstring("4.5 nW"));
    }
}

TEST_CASE("a cell without a leakage_power group fails with CC-101 naming it")
{
    auto library = liberty::read_string("library (l) {\n"
                                        "    leakage_power_unit : \"1nW\";\n"
                                        "    cell (ifk_ll__dlrtp_1) {\n"
                                        "        area : 17.5168;\n"
                                        "    }\n"
                                        "}\n");
    auto error = call_error([&] { cellchar::leakage_claims(library, {kCell}); });
    CHECK(error.id() == "CC-101");
    CHECK_THAT(error.what(), ContainsSubstring(kCell));
}

TEST_CASE("a missing line, a garbled number, an ngspice error and an output in another state fail naming the folder")
{
    const std::string folder = "/tmp/leakage/tt_025C_1v80";
    REQUIRE(cellchar::parse_leakage_log(good_log(), 2, folder).size() == 2);

    std::string garbled = good_log("leakage_check 1") + "leakage_check 1 1.8 source vpwr_1 1.8 -5.5O991e-12\n";
    std::string error_line = good_log() + "Error: no such vector i_vpwr_1\n";
    std::string flipped = good_log("leakage_check 1")
                          + "leakage_check 1 1.8 source vpwr_1 1.8 -2.51805e-12 node q_1 1.8 1.451214e-09\n";
    struct Case {
        std::string log;
        std::string id;
    };
    for (const auto& [log, id] : std::vector<Case>{{good_log("leakage_check 1"), "CC-108"},
                                                   {garbled, "CC-109"},
                                                   {error_line, "CC-107"},
                                                   {flipped, "CC-110"}}) {
        INFO(log);
        auto error = call_error([&] { cellchar::parse_leakage_log(log, 2, folder); });
        CHECK(error.id() == id);
        CHECK_THAT(error.what(), ContainsSubstring(folder));
    }
}

TEST_CASE("the deck sets each output and the storage node behind it to the levels of its claim")
{
    std::vector<LeakageClaim> claims = {{kCell, "RESET_B&!D&!GATE&!Q", 4.53}, {kCell, "RESET_B&D&!GATE&Q", 9.92}};
    std::string deck = cellchar::leakage_deck({dlrtp_1()}, claims, {"tt_025C_1v80", "tt", 1.8, 25}, models());

    CHECK(deck.rfind("leakage check of ifk_ll__dlrtp_1 at tt_025C_1v80", 0) == 0);
    CHECK_THAT(deck, ContainsSubstring(".include " + kNetlist + "\n"));
    CHECK_THAT(deck, ContainsSubstring("x0 d_0 gate_0 reset_b_0 0 0 vpwr_0 vpwr_0 q_0 ifk_ll__dlrtp_1\n"));
    CHECK_THAT(deck, ContainsSubstring("vin_d_1 d_1 0 1.8\n"));
    CHECK_THAT(deck, ContainsSubstring(".nodeset v(q_0)=0 v(x0.m)=1.8\n"));
    CHECK_THAT(deck, ContainsSubstring(".nodeset v(q_1)=1.8 v(x1.m)=0\n"));
}

TEST_CASE("the operating points match the tt Liberty's four states and catch two swapped ones")
{
    auto good = cellchar::leakage_claims(liberty::read_file(kCases + "/dlrtp_1_tt.lib"), {kCell});
    auto swapped = cellchar::leakage_claims(liberty::read_file(kCases + "/dlrtp_1_tt_swapped.lib"), {kCell});
    REQUIRE(good.size() == 4);
    REQUIRE(swapped.size() == 4);

    // both sets in one deck, so that the kit's models load once
    std::vector<LeakageClaim> claims = good;
    claims.insert(claims.end(), swapped.begin(), swapped.end());
    std::string folder = (std::filesystem::temp_directory_path() / "cellchar_test_leakage_check").string();
    std::string deck = cellchar::leakage_deck({dlrtp_1()}, claims, {"tt_025C_1v80", "tt", 1.8, 25}, models());
    std::string log = cellchar::run_ngspice(deck, folder, "leakage", pdk_root() + "/sky130A/libs.tech/ngspice/spinit");
    auto watts = cellchar::parse_leakage_log(log, claims.size(), folder);

    CHECK(cellchar::leakage_mismatches(good, {watts.begin(), watts.begin() + 4}).empty());

    auto mismatches = cellchar::leakage_mismatches(swapped, {watts.begin() + 4, watts.end()});
    REQUIRE(mismatches.size() == 2);
    CHECK_THAT(mismatches[0], ContainsSubstring("\"RESET_B&!D&!GATE&Q\""));
    CHECK_THAT(mismatches[1], ContainsSubstring("\"RESET_B&!D&!GATE&!Q\""));
}
