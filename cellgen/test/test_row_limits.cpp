#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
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
namespace fs = std::filesystem;

namespace {

using namespace cellgen_test;

// sites, then each column's gate and the devices with the nets on their left and right
std::string summary(const cellgen::Result& result, const cellgen::Circuit& circuit) {
    std::ostringstream text;
    text << result.placement.sites << " sites";
    for (const auto& column : result.placement.columns) {
        text << "; " << std::lround(column.x * 5.0) / 1000.0 << " " << column.gate;
        for (auto [index, flip] : {std::pair{column.n, column.n_flip}, {column.p, column.p_flip}}) {
            if (index < 0) continue;
            const auto& device = circuit.devices[size_t(index)];
            text << " " << device.name << " " << cellgen::left_net(device, flip) << "|" << cellgen::right_net(device, flip);
        }
    }
    return text.str();
}

std::string golden(const std::string& cell) {
    cellgen::Request row = request(cell, "row_limits.spice");
    cellgen::Circuit circuit = cellgen::read_circuit(row.schematic, cell, cellgen::Tech::load(row.tech));
    return summary(cellgen::generate(row), circuit);
}

std::string device(const std::string& name, const std::string& drain, const std::string& gate, const std::string& source,
                   char row, double width) {
    std::ostringstream line;
    line << "X" << name << " " << drain << " " << gate << " " << source << (row == 'n' ? " VNB sky130_fd_pr__nfet_01v8" : " VPB sky130_fd_pr__pfet_01v8_hvt")
         << " w=" << width << " l=0.15";
    return line.str();
}

// inverter, NAND2 and NOR2 at one pair of widths, written beside the test
fs::path small_gates(double n, double p) {
    fs::path path = fs::temp_directory_path() / ("cellgen_widths_" + std::to_string(::getpid()) + ".spice");
    std::ofstream out(path);
    out << ".subckt sweep_inv A VGND VNB VPB VPWR Y\n"
        << device("P", "Y", "A", "VPWR", 'p', p) << "\n" << device("N", "Y", "A", "VGND", 'n', n) << "\n.ends\n";
    out << ".subckt sweep_nand2 A B VGND VNB VPB VPWR Y\n"
        << device("PA", "Y", "A", "VPWR", 'p', p) << "\n" << device("PB", "Y", "B", "VPWR", 'p', p) << "\n"
        << device("NA", "Y", "A", "n1", 'n', n) << "\n" << device("NB", "n1", "B", "VGND", 'n', n) << "\n.ends\n";
    out << ".subckt sweep_nor2 A B VGND VNB VPB VPWR Y\n"
        << device("NA", "Y", "A", "VGND", 'n', n) << "\n" << device("NB", "Y", "B", "VGND", 'n', n) << "\n"
        << device("PA", "Y", "A", "p1", 'p', p) << "\n" << device("PB", "p1", "B", "VPWR", 'p', p) << "\n.ends\n";
    return path;
}

}  // namespace

// golden summaries: the inverter in one column of 3 sites, NAND2 in two columns
// of 4 sites on shared diffusion, as at 0.42 um

TEST_CASE("inverter at the row limits generates at its least width of 3 sites", "[row-limits]") {
    std::string inverter = "3 sites; 0.69 A XN VGND|Y XP VPWR|Y";
    CHECK(golden("case_inv_limit") == inverter);
    CHECK(golden("case_inv_w042") == inverter);
}

TEST_CASE("NAND2 at the row limits generates at its least width of 4 sites", "[row-limits]") {
    std::string nand2 = "4 sites; 0.69 B XNB VGND|n1 XPB Y|VPWR; 1.15 A XNA n1|Y XPA VPWR|Y";
    CHECK(golden("case_nand2_limit") == nand2);
    CHECK(golden("case_nand2_w042") == nand2);
}

TEST_CASE("NAND3, NAND4 and NOR2 to NOR4 at the row limits generate at their least width", "[row-limits]") {
    for (const char* cell : {"case_nand3_limit", "case_nand4_limit", "case_nor2_limit", "case_nor3_limit", "case_nor4_limit"}) {
        INFO(cell);
        cellgen::Request row = request(cell, "row_limits.spice");
        CHECK(cellgen::generate(row).placement.sites == least_sites(row));
    }
}

TEST_CASE("inverter, NAND2 and NOR2 generate at their least width from 0.42 um to the row limits", "[row-limits]") {
    for (double n : {0.42, 0.5, 0.58, 0.65})
        for (double p : {0.42, 0.6, 0.8, 0.9, 1.0}) {
            fs::path schematic = small_gates(n, p);
            for (const char* cell : {"sweep_inv", "sweep_nand2", "sweep_nor2"}) {
                INFO(cell << " nfet " << n << " um, pfet " << p << " um");
                cellgen::Request gate{cell, schematic.string(), CELLGEN_CASES "/free.layout", CELLGEN_TECH};
                CHECK(cellgen::generate(gate).placement.sites == least_sites(gate));
            }
            fs::remove(schematic);
        }
}

// Listed miss: AOI22 at the row limits routes at 7 sites, one more than it is
// placed in, since its pins keep room for the M1M2_PR pad.
TEST_CASE("AOI22 at the row limits generates at its least width", "[row-limits][!mayfail]") {
    cellgen::Request row = request("case_aoi22_limit", "row_limits.spice");
    CHECK(cellgen::generate(row).placement.sites == least_sites(row));
}

// Listed miss: AOI21 with pfets of 0.70 um and wider routes only one site
// wider than it is placed.
TEST_CASE("AOI21 at the row limits generates at its least width", "[row-limits][!mayfail]") {
    cellgen::Request row = request("case_aoi21_limit", "row_limits.spice");
    CHECK(cellgen::generate(row).placement.sites == least_sites(row));
}

TEST_CASE("NAND3 with a 0.58 um nfet and a 0.84 um pfet generates at its least width", "[row-limits]") {
    fs::path path = fs::temp_directory_path() / ("cellgen_nand3_" + std::to_string(::getpid()) + ".spice");
    std::ofstream(path) << ".subckt mid_nand3 A B C VGND VNB VPB VPWR Y\n"
                        << device("PA", "Y", "A", "VPWR", 'p', 0.84) << "\n" << device("PB", "Y", "B", "VPWR", 'p', 0.84) << "\n"
                        << device("PC", "Y", "C", "VPWR", 'p', 0.84) << "\n" << device("NA", "Y", "A", "n1", 'n', 0.58) << "\n"
                        << device("NB", "n1", "B", "n2", 'n', 0.58) << "\n" << device("NC", "n2", "C", "VGND", 'n', 0.58)
                        << "\n.ends\n";
    cellgen::Request mid{"mid_nand3", path.string(), CELLGEN_CASES "/free.layout", CELLGEN_TECH};
    int sites = cellgen::generate(mid).placement.sites;
    int least = least_sites(mid);
    fs::remove(path);
    CHECK(sites == least);
}

// Fingers are equal and on the 5 nm grid, so 1.005 um cannot be split and
// 1.01 um is the first pfet width past the row limit that folds.
TEST_CASE("pfet one database step past its row limit folds", "[row-limits][!mayfail]") {
    fs::path path = fs::temp_directory_path() / ("cellgen_p1005_" + std::to_string(::getpid()) + ".spice");
    std::ofstream(path) << ".subckt p1005 A VGND VNB VPB VPWR Y\n"
                        << device("P", "Y", "A", "VPWR", 'p', 1.005) << "\n" << device("N", "Y", "A", "VGND", 'n', 0.42)
                        << "\n.ends\n";
    cellgen::Request past{"p1005", path.string(), CELLGEN_CASES "/free.layout", CELLGEN_TECH};
    size_t devices = 0;
    try {
        devices = cellgen::read_circuit(past.schematic, past.cell, cellgen::Tech::load(past.tech)).devices.size();
    } catch (const cellgen::GenError& error) {
        INFO(error.what());
    }
    fs::remove(path);
    CHECK(devices == 3);
}
