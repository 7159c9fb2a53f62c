#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "description.hpp"
#include "error.hpp"

using cellchar::CharError;

namespace {

const std::vector<std::string> kPorts = {"D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"};

std::string fails_with(const std::string& text)
{
    try {
        auto description = cellchar::parse_description(text, "latch", "latch.char");
        cellchar::bind(description, kPorts);
    } catch (const CharError& error) {
        return error.what();
    }
    return "";
}

const char* kHeader =
    "kit sky130_fd_sc_hd__dlrtp_1\n"
    "function Q IQ\n"
    "leakage !GATE&!Q : D=0 GATE=0 RESET_B=1 | Q=0 M=1\n";

}  // namespace

TEST_CASE("the dlrtp_1 description binds to its netlist ports")
{
    auto description = cellchar::read_description(
        PROJECT_ROOT "/cells/ifk_ll__dlrtp_1/ifk_ll__dlrtp_1.char", "ifk_ll__dlrtp_1");
    cellchar::bind(description, kPorts);
    CHECK(description.inputs == std::vector<std::string>{"D", "GATE", "RESET_B"});
    CHECK(description.delays.size() == 8);
    CHECK(description.constraints.size() == 6);
    CHECK(description.pulses.size() == 4);
    CHECK(description.leakages.size() == 4);
    CHECK(description.leakages[2].nodes == std::vector<std::pair<std::string, int>>{{"Q", 1}, {"M", 0}});
    CHECK(description.holds.size() == 1);
    CHECK(description.is_clock("GATE"));
}

TEST_CASE("the dlrtn_1 description binds to its netlist ports")
{
    auto description = cellchar::read_description(
        PROJECT_ROOT "/cells/ifk_ll__dlrtn_1/ifk_ll__dlrtn_1.char", "ifk_ll__dlrtn_1");
    cellchar::bind(description, {"D", "GATE_N", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"});
    CHECK(description.inputs == std::vector<std::string>{"D", "GATE_N", "RESET_B"});
    CHECK(description.delays.size() == 8);
    CHECK(description.constraints.size() == 6);
    CHECK(description.pulses.size() == 4);
    CHECK(description.leakages.size() == 4);
    CHECK(description.holds.size() == 1);
    CHECK(description.is_clock("GATE_N"));
}

TEST_CASE("a hold state must name a leakage state and end at its levels, once a cell")
{
    std::string good = std::string(kHeader) + "hold !GATE&!Q : D=0 GATE=1 RESET_B=1 ; GATE=0 ; D=1 ; D=0\n";
    CHECK(fails_with(good).empty());
    CHECK(fails_with(std::string(kHeader) + "hold !GATE&Q : D=0 GATE=1 RESET_B=1 ; GATE=0\n").find("CC-014")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "hold !GATE&!Q : D=0 GATE=1 RESET_B=1 ; GATE=0 ; D=1\n").find("CC-014")
          != std::string::npos);
    CHECK(fails_with(good + "hold !GATE&!Q : D=0 GATE=0 RESET_B=1\n").find("CC-014") != std::string::npos);

    CHECK_NOTHROW(cellchar::require_liberty(cellchar::parse_description(good, "latch", "latch.char")));
    CHECK_THROWS_WITH(cellchar::require_liberty(cellchar::parse_description(kHeader, "latch", "latch.char")),
                      Catch::Matchers::ContainsSubstring("CC-015") && Catch::Matchers::ContainsSubstring("latch.char"));
}

TEST_CASE("a missing description fails with CC-012 naming the cell")
{
    CHECK_THROWS_WITH(cellchar::read_description(CELLCHAR_CASES "/description/none.char", "nocell"),
                      Catch::Matchers::ContainsSubstring("CC-012") && Catch::Matchers::ContainsSubstring("nocell"));
}

TEST_CASE("garbled description lines fail with their IDs and line numbers")
{
    CHECK(fails_with(std::string(kHeader) + "delay Q up GATE rise rising_edge non_unate : D=0 GATE=0 RESET_B=1 ; GATE=1\n")
              .find("CC-003") != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "pulse GATE rise Q keep : D=0 GATE=0 RESET_B=1\n").find("CC-004")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "capacitance D D=0 GATE=0 RESET_B=1\n").find("CC-005")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "capacitance D : D=2 GATE=0 RESET_B=1\n").find("CC-006")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "capacitance D : D=0 GATE=0 RESET_B=1 ; ;\n").find("CC-007")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "shape D\n").find("latch.char:4: unknown keyword") != std::string::npos);
}

TEST_CASE("steps that are no edges or miss an input are refused")
{
    CHECK(fails_with(std::string(kHeader) + "capacitance D : D=0 GATE=0\n").find("CC-023") != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "capacitance D : D=0 GATE=0 RESET_B=1 ; GATE=0\n").find("CC-022")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "capacitance D : D=0 GATE=0 RESET_B=1 X=1\n").find("CC-020")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader)
                     + "delay Q rise GATE rise rising_edge non_unate : D=1 GATE=0 RESET_B=1 ; D=0\n")
              .find("CC-025")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "constraint setup_falling D rise GATE fall Q rise : D=1 GATE=1 RESET_B=1\n")
              .find("CC-026")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "leakage GATE : D=0 GATE=1 RESET_B=1 | M=1\n").find("CC-029")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "leakage GATE&!Q : D=0 GATE=0 RESET_B=1 | Q=0 M=1\n").find("CC-013")
          != std::string::npos);
    CHECK(fails_with(std::string(kHeader) + "leakage !GATE&Q : D=0 GATE=0 RESET_B=1 | Q=0 M=1\n").find("CC-013")
          != std::string::npos);
}
