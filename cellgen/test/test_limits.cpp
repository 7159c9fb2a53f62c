#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

#include "circuit.hpp"
#include "error.hpp"
#include "flow.hpp"
#include "tech.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
namespace fs = std::filesystem;

namespace {

using namespace cellgen_test;

const char* kCases = "input_limits.spice";

// line number of the poly column limit in the project's technology file
int limit_line() {
    std::ifstream in(CELLGEN_TECH);
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (line.rfind("limit poly_columns ", 0) == 0) return number;
    }
    FAIL("the technology file has no limit poly_columns line");
    throw std::logic_error("unreachable");
}

std::string limit_where() { return std::string(CELLGEN_TECH) + ":" + std::to_string(limit_line()); }

// copy of the project's technology file with its limit line replaced
fs::path tech_with_limit(const Scratch& scratch, const std::string& name, const std::string& limit) {
    std::ifstream in(CELLGEN_TECH);
    std::ostringstream table;
    int replaced = 0;
    for (std::string line; std::getline(in, line);) {
        if (line.rfind("limit poly_columns ", 0) == 0) {
            line = limit;
            ++replaced;
        }
        table << line << "\n";
    }
    REQUIRE(replaced == 1);
    fs::path path = scratch / name;
    std::ofstream(path) << table.str();
    return path;
}

}  // namespace

// fingers of one device

TEST_CASE("device folded into 16 fingers, the column limit, generates", "[limits]") {
    cellgen::Request widest = request("case_fold16", kCases);
    std::vector<cellgen::Coord> fingers;
    for (const auto& part : circuit_of(widest).devices)
        if (part.schematic == "XN") fingers.push_back(part.width);
    CHECK(fingers == std::vector<cellgen::Coord>(16, units(0.65)));

    CHECK(cellgen::generate(widest).placement.columns.size() == 16);
}

TEST_CASE("device one finger past the column limit fails with CG-023", "[limits]") {
    for (const auto& [cell, device] : {std::pair{"case_fold17", "XN"}, std::pair{"case_pfold17", "XP"}}) {
        cellgen::GenError error = failure(request(cell, kCases));
        INFO(error.what());
        CHECK(error.id() == "CG-023");
        CHECK_THAT(error.what(), ContainsSubstring(std::string(cell) + ": device " + device) &&
                                     ContainsSubstring("17 fingers") && ContainsSubstring("16 poly columns") &&
                                     ContainsSubstring("limit poly_columns at " + limit_where()));
    }
}

// fingers of one row

TEST_CASE("row of 16 fingers from two devices is read", "[limits]") {
    int fingers = 0;
    for (const auto& part : circuit_of(request("case_row16", kCases)).devices) fingers += part.row == 'n';
    CHECK(fingers == 16);
}

TEST_CASE("row whose fingers together pass the column limit fails with CG-033", "[limits]") {
    cellgen::GenError error = failure(request("case_row17", kCases));
    INFO(error.what());
    CHECK(error.id() == "CG-033");
    CHECK_THAT(error.what(), ContainsSubstring("case_row17: device XN2") && ContainsSubstring("n row to 17 fingers") &&
                                 ContainsSubstring("limit poly_columns at " + limit_where()));
}

// sizes no cell could hold

TEST_CASE("widths of 1e9 and 1e300 um fail with CG-023 naming the device", "[limits]") {
    for (const auto& [cell, device] : {std::pair{"case_w1e9", "XN"}, std::pair{"case_w1e300", "XP"}}) {
        auto start = std::chrono::steady_clock::now();
        cellgen::GenError error = failure(request(cell, kCases));
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        INFO(error.what());
        CHECK(error.id() == "CG-023");
        CHECK_THAT(error.what(), ContainsSubstring(std::string(cell) + ": device " + device));
        CHECK(seconds < 1.0);
    }
}

TEST_CASE("width of -1e300 um fails with CG-017 naming the device", "[limits]") {
    cellgen::GenError error = failure(request("case_wneg", kCases));
    INFO(error.what());
    CHECK(error.id() == "CG-017");
    CHECK_THAT(error.what(), ContainsSubstring("case_wneg: device XN") && ContainsSubstring("difftap.2"));
}

TEST_CASE("length of 1e30 um fails with CG-015 naming the device", "[limits]") {
    cellgen::GenError error = failure(request("case_l1e30", kCases));
    INFO(error.what());
    CHECK(error.id() == "CG-015");
    CHECK_THAT(error.what(), ContainsSubstring("case_l1e30: device XN") && ContainsSubstring("l=1e+30"));
}

TEST_CASE("dlrtp_1 with a 1e9 um device fails at once on the command line and writes nothing", "[limits][cli]") {
    Scratch scratch("dlrtp");
    const std::string folder = CELLGEN_CASES "/../../../cells/ifk_ll__dlrtp_1/";
    std::ifstream in(folder + "ifk_ll__dlrtp_1.spice");
    REQUIRE(in);
    std::ostringstream edited;
    int changed = 0;
    for (std::string line; std::getline(in, line);) {
        if (line.rfind("XNQ ", 0) == 0) {
            auto width = line.find(" w=");
            REQUIRE(width != std::string::npos);
            line = line.substr(0, width) + " w=1e9" + line.substr(line.find(' ', width + 1));
            ++changed;
        }
        edited << line << "\n";
    }
    REQUIRE(changed == 1);
    REQUIRE_THAT(edited.str(), ContainsSubstring("XNQ Q M VGND VNB sky130_fd_pr__nfet_01v8 w=1e9 l=0.18\n"));
    fs::path schematic = scratch / "ifk_ll__dlrtp_1.spice";
    std::ofstream(schematic) << edited.str();

    cellgen::Request cell{"ifk_ll__dlrtp_1", schematic.string(), folder + "ifk_ll__dlrtp_1.layout", CELLGEN_TECH};
    fs::path out = scratch / "ifk_ll__dlrtp_1.mag";
    auto start = std::chrono::steady_clock::now();
    int status = run_cellgen(cell, out, scratch / "errors");
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    std::string errors = contents(scratch / "errors");
    INFO(errors);
    CHECK(status == 1);
    CHECK(seconds < 1.0);
    CHECK_THAT(errors, StartsWith("CG-023 ifk_ll__dlrtp_1: device XNQ"));
    CHECK_FALSE(fs::exists(out));
    CHECK_FALSE(fs::exists(out.string() + ".partial"));
}

// device parameters

TEST_CASE("m=2, nf=2 and ad fail with CG-012 naming the parameter", "[limits]") {
    for (const auto& [cell, named] : {std::pair{"case_m2", "device XN has m=2"}, std::pair{"case_nf2", "device XP has nf=2"},
                                      std::pair{"case_ad", "device XN has ad=0.1176"}}) {
        cellgen::GenError error = failure(request(cell, kCases));
        INFO(error.what());
        CHECK(error.id() == "CG-012");
        CHECK_THAT(error.what(), ContainsSubstring(std::string(cell) + ": " + named));
    }
}

TEST_CASE("m=1, nf=1 and mult=1 change nothing", "[limits]") {
    cellgen::Result plain = cellgen::generate(request("case_inv", "inv.spice"));
    for (const char* cell : {"case_m1", "case_unit_multipliers"}) {
        INFO(cell);
        cellgen::Result result = cellgen::generate(request(cell, kCases));
        CHECK(result.placement.sites == plain.placement.sites);
        CHECK(circuit_of(request(cell, kCases)).devices.size() == 2);
    }
}

// the limit line

TEST_CASE("column limit is taken from the technology file", "[limits][tech]") {
    Scratch scratch("limit");
    cellgen::Request fifteen = request("case_fold16", kCases);
    fifteen.tech = tech_with_limit(scratch, "fifteen.tech", "limit poly_columns 15").string();
    cellgen::GenError folded = failure(fifteen);
    INFO(folded.what());
    CHECK(folded.id() == "CG-023");
    CHECK_THAT(folded.what(), ContainsSubstring("15 poly columns") && ContainsSubstring(fifteen.tech + ":" + std::to_string(limit_line())));

    // two devices a row, so only the placer sees the four columns
    cellgen::Request three = request("case_columns4", kCases);
    three.tech = tech_with_limit(scratch, "three.tech", "limit poly_columns 3").string();
    CHECK(circuit_of(three).devices.size() == 4);
    cellgen::GenError placed = failure(three);
    INFO(placed.what());
    CHECK(placed.id() == "CG-033");
    CHECK_THAT(placed.what(), ContainsSubstring("4 columns") && ContainsSubstring("(3, limit poly_columns at " + three.tech));
}

TEST_CASE("garbled limit line fails with CG-002 naming the file and line", "[limits][tech]") {
    Scratch scratch("garbled");
    const char* lines[] = {
        "limit poly_columns sixteen", "limit poly_columns 16.5", "limit poly_columns 0", "limit poly_columns 31",
        "limit poly_columns -16",     "limit poly_columns",      "limit poly_columns 16 17", "limit poly_column 16",
    };
    int index = 0;
    for (const char* line : lines) {
        INFO(line);
        fs::path path = tech_with_limit(scratch, "garbled" + std::to_string(index++) + ".tech", line);
        try {
            cellgen::Tech::load(path.string());
            FAIL("the technology file loaded");
        } catch (const cellgen::GenError& error) {
            INFO(error.what());
            CHECK(error.id() == "CG-002");
            CHECK_THAT(error.what(), ContainsSubstring(path.string() + ":" + std::to_string(limit_line())));
        }
    }
}

TEST_CASE("limit line given twice fails with CG-002 naming both lines", "[limits][tech]") {
    Scratch scratch("twice");
    fs::path path = tech_with_limit(scratch, "twice.tech", "limit poly_columns 16\nlimit poly_columns 12");
    try {
        cellgen::Tech::load(path.string());
        FAIL("the technology file loaded");
    } catch (const cellgen::GenError& error) {
        INFO(error.what());
        CHECK(error.id() == "CG-002");
        CHECK_THAT(error.what(), ContainsSubstring(path.string() + ":" + std::to_string(limit_line() + 1)) &&
                                     ContainsSubstring(path.string() + ":" + std::to_string(limit_line())));
    }
}

TEST_CASE("technology file without a column limit fails with CG-004", "[limits][tech]") {
    Scratch scratch("none");
    cellgen::Request unlimited = request("case_inv", "inv.spice");
    unlimited.tech = tech_with_limit(scratch, "none.tech", "").string();
    cellgen::GenError error = failure(unlimited);
    INFO(error.what());
    CHECK(error.id() == "CG-004");
    CHECK_THAT(error.what(), ContainsSubstring("poly_columns"));
}
