#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "description.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

const std::string kCases = CELLCHAR_CASES "/description";

// ports as the .subckt lines of the extracted netlists give them
const std::map<std::string, std::vector<std::string>> kPorts = {
    {"ifk_ll__dlrtp_1", {"D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}},
    {"ifk_ll__dlrtn_1", {"D", "GATE_N", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}},
    {"ifk_ll__dlclkn_1", {"CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"}},
    {"ifk_ll__dlclkrp_1", {"CLK", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "GCLK"}},
    {"sky130_fd_sc_hd__dlclkp_1", {"CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"}},
    {"sky130_fd_sc_hd__sdlclkp_1", {"CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"}},
    {"sky130_fd_sc_hd__dlxtp_1", {"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"}},
    {"sky130_fd_sc_hd__dlxtn_1", {"D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"}},
    {"sky130_fd_sc_hd__dlrtp_1", {"D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}},
    {"sky130_fd_sc_hd__dlrtn_1", {"D", "GATE_N", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}},
};

// the checks that cellchar liberty makes of every cell before its first job: read, bind, require_liberty
void accept(const std::string& path, const std::string& cell)
{
    auto description = cellchar::read_description(path, cell);
    cellchar::bind(description, kPorts.at(cell));
    cellchar::require_liberty(description);
}

void check_accepted(const std::string& file, const std::string& cell)
{
    INFO(file);
    CHECK_NOTHROW(accept(kCases + "/" + file, cell));
}

void check_refused(const std::string& file, const std::string& cell, const std::string& id, int line,
                   const std::vector<std::string>& named)
{
    auto error = call_error([&] { accept(kCases + "/" + file, cell); });
    INFO(error.what());
    CHECK(error.id() == id);
    CHECK_THAT(error.what(), ContainsSubstring(cell + ": ") && ContainsSubstring(file + ":" + std::to_string(line) + ": "));
    for (const auto& words : named)
        CHECK_THAT(error.what(), ContainsSubstring(words));
}

}  // namespace

TEST_CASE("every description of the library and of the kit's cells passes the Liberty checks")
{
    std::set<std::string> seen;
    for (const std::string folder : {PROJECT_ROOT "/cells", PROJECT_ROOT "/benches/kit"})
        for (const auto& entry : fs::directory_iterator(folder)) {
            std::string cell = entry.path().filename().string();
            fs::path path = entry.path() / (cell + ".char");
            if (!fs::is_regular_file(path))
                continue;
            INFO(path.string());
            REQUIRE(kPorts.count(cell) == 1);
            CHECK_NOTHROW(accept(path.string(), cell));
            seen.insert(cell);
        }
    CHECK(seen.size() == kPorts.size());
}

TEST_CASE("a delay arc without its other output edge is refused with CC-016")
{
    check_refused("dlrtp_1_no_d_rise.char", "ifk_ll__dlrtp_1", "CC-016", 15,
                  {"delay Q fall D fall combinational", "Q rise"});
    check_refused("dlrtp_1_no_clear_rise.char", "ifk_ll__dlrtp_1", "CC-016", 19,
                  {"delay Q fall RESET_B fall clear", "Q rise"});
    check_refused("dlclkn_1_no_fall.char", "ifk_ll__dlclkn_1", "CC-016", 9,
                  {"delay GCLK rise CLK rise combinational", "GCLK fall"});

    check_accepted("dlrtp_1_no_d_arc.char", "ifk_ll__dlrtp_1");
    check_accepted("dlrtp_1_d_side_state.char", "ifk_ll__dlrtp_1");
}

TEST_CASE("delay lines of one arc with two timing senses are refused with CC-018")
{
    check_refused("dlrtp_1_d_fall_negative.char", "ifk_ll__dlrtp_1", "CC-018", 16,
                  {"delay Q fall D fall combinational negative_unate", "line 15 (positive_unate)"});
}

TEST_CASE("a constraint without its setup, hold, recovery or removal partner is refused with CC-017")
{
    check_refused("dlrtn_1_no_removal.char", "ifk_ll__dlrtn_1", "CC-017", 28,
                  {"recovery_rising RESET_B rise GATE_N rise", "no removal_rising line"});
    check_refused("dlrtp_1_no_setup.char", "ifk_ll__dlrtp_1", "CC-017", 26,
                  {"hold_falling D rise GATE fall", "no setup_falling line"});
    check_refused("dlrtp_1_no_hold.char", "ifk_ll__dlrtp_1", "CC-017", 25,
                  {"setup_falling D rise GATE fall", "no hold_falling line"});
    check_refused("dlrtp_1_no_recovery.char", "ifk_ll__dlrtp_1", "CC-017", 29,
                  {"removal_falling RESET_B rise GATE fall", "no recovery_falling line"});
    check_refused("dlclkrp_1_hold_falling.char", "ifk_ll__dlclkrp_1", "CC-017", 20,
                  {"setup_rising RESET_B rise CLK rise", "no hold_rising line"});

    check_accepted("dlrtp_1_no_d_rise_constraints.char", "ifk_ll__dlrtp_1");
    check_accepted("dlrtn_1_no_recovery_removal.char", "ifk_ll__dlrtn_1");
    check_accepted("dlrtp_1_hold_side_state.char", "ifk_ll__dlrtp_1");
}

TEST_CASE("a line that says what another says is refused with CC-019, naming both")
{
    check_refused("dlrtp_1_capacitance_twice.char", "ifk_ll__dlrtp_1", "CC-019", 40, {"line 39", "capacitance D"});
    check_refused("dlrtp_1_capacitance_reordered.char", "ifk_ll__dlrtp_1", "CC-019", 40, {"line 39"});
    check_refused("dlrtp_1_delay_reordered.char", "ifk_ll__dlrtp_1", "CC-019", 14,
                  {"line 13", "delay Q rise GATE rise"});
    check_refused("dlrtp_1_constraint_twice.char", "ifk_ll__dlrtp_1", "CC-019", 30,
                  {"line 29", "recovery_falling"});
    check_refused("dlrtp_1_pulse_twice.char", "ifk_ll__dlrtp_1", "CC-019", 36, {"line 35", "pulse RESET_B fall"});
    check_refused("dlrtp_1_leakage_reordered.char", "ifk_ll__dlrtp_1", "CC-019", 48, {"line 47", "leakage"});
    check_refused("dlrtp_1_function_twice.char", "ifk_ll__dlrtp_1", "CC-019", 6, {"line 5", "function of Q"});
    check_refused("dlrtp_1_latch_twice.char", "ifk_ll__dlrtp_1", "CC-019", 5, {"line 4", "latch"});
    check_refused("dlrtp_1_kit_twice.char", "ifk_ll__dlrtp_1", "CC-019", 3, {"line 2", "kit cell"});
    check_refused("dlclkn_1_clock_twice.char", "ifk_ll__dlclkn_1", "CC-019", 7, {"line 6", "clock CLK"});

    check_accepted("dlrtp_1_capacitance_side_state.char", "ifk_ll__dlrtp_1");
    check_accepted("dlrtp_1_d_side_state.char", "ifk_ll__dlrtp_1");
}

TEST_CASE("header lines given twice are refused as the description is read")
{
    CHECK(call_error([] { cellchar::read_description(kCases + "/dlrtp_1_function_twice.char", "ifk_ll__dlrtp_1"); })
              .id()
          == "CC-019");
    CHECK(call_error([] { cellchar::read_description(kCases + "/dlclkn_1_clock_twice.char", "ifk_ll__dlclkn_1"); })
              .id()
          == "CC-019");
}

TEST_CASE("a constraint whose type names the other reference edge is refused with CC-033")
{
    check_refused("dlrtp_1_setup_hold_rising.char", "ifk_ll__dlrtp_1", "CC-033", 25,
                  {"setup_rising D rise GATE fall", "GATE fall"});
    check_accepted("dlrtp_1_hold_side_state.char", "ifk_ll__dlrtp_1");
}

TEST_CASE("two sleep states under one when string are refused with CC-034, naming both lines")
{
    check_refused("dlrtp_1_when_shared.char", "ifk_ll__dlrtp_1", "CC-034", 48, {"RESET_B&!GATE&!Q", "line 47"});
}
