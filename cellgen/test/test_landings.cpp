#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "circuit.hpp"
#include "error.hpp"
#include "flow.hpp"
#include "landing.hpp"
#include "tech.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

using namespace cellgen_test;

using cellgen::Blockage;
using cellgen::Layer;

cellgen::Rect box(double x0, double y0, double x1, double y1) { return {units(x0), units(y0), units(x1), units(y1)}; }

cellgen::Rect square(double x, double y, double side) {
    return {units(x - side / 2), units(y - side / 2), units(x + side / 2), units(y + side / 2)};
}

const cellgen::Tech& tech() {
    static const cellgen::Tech loaded = cellgen::Tech::load(CELLGEN_TECH);
    return loaded;
}

// ten sites with both rails drawn as the builder draws them
cellgen::CellLayout empty_cell() {
    cellgen::CellLayout layout;
    layout.cell = "case_landing";
    layout.width = units(4.6);
    layout.height = units(2.72);
    for (const auto& [net, y] : {std::pair<std::string, double>{"VGND", 0.0}, {"VPWR", 2.72}}) {
        layout.shapes.push_back({Layer::Locali, box(0, y - 0.085, 4.6, y + 0.085), net});
        layout.shapes.push_back({Layer::Metal1, box(0, y - 0.24, 4.6, y + 0.24), net});
        for (double x = 0.23; x < 4.6; x += 0.46) layout.shapes.push_back({Layer::Viali, square(x, y, 0.17), net});
    }
    return layout;
}

cellgen::Circuit circuit_with(const std::vector<std::string>& pins) {
    cellgen::Circuit circuit;
    circuit.cell = "case_landing";
    circuit.ports = pins;
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"}) circuit.ports.push_back(supply);
    return circuit;
}

// li1 exactly under the cut of one landing
void add_pin_cut(cellgen::CellLayout& layout, const std::string& pin, double x, double y) {
    layout.shapes.push_back({Layer::Locali, square(x, y, 0.17), pin});
}

cellgen::PinLandings landings_of(const cellgen::CellLayout& layout, const cellgen::Circuit& circuit, const std::string& pin) {
    for (const auto& found : cellgen::find_landings(layout, circuit, tech()))
        if (found.pin == pin) return found;
    FAIL("no landings listed for pin " << pin);
    throw std::logic_error("unreachable");
}

bool has_point(const std::vector<cellgen::Landing>& landings, double x, double y) {
    return std::any_of(landings.begin(), landings.end(),
                       [&](const cellgen::Landing& landing) { return landing.x == units(x) && landing.y == units(y); });
}

cellgen::GenError landing_failure(const cellgen::CellLayout& layout, const cellgen::Circuit& circuit) {
    try {
        cellgen::check_landings(layout, circuit, tech());
    } catch (const cellgen::GenError& error) {
        return error;
    }
    FAIL("check_landings passed " << layout.cell);
    throw std::logic_error("unreachable");
}

struct Side {
    const char* name;
    cellgen::Rect (*place)(double gap);
};

// The landing at (0.51, 1.19) is on a met1 track with no other track
// within a cut width, so its pin has exactly that one landing. Its pad, the
// M1M2_PR met1 of 0.32 by 0.26 um, spans x 0.35 to 0.67 and y 1.06 to 1.32,
// its cut x 0.425 to 0.595 and y 1.105 to 1.275.
const Side pad_sides[] = {
    {"left", [](double gap) { return box(0.35 - gap - 0.14, 1.12, 0.35 - gap, 1.26); }},
    {"right", [](double gap) { return box(0.67 + gap, 1.12, 0.67 + gap + 0.14, 1.26); }},
    {"below", [](double gap) { return box(0.44, 1.06 - gap - 0.14, 0.58, 1.06 - gap); }},
    {"above", [](double gap) { return box(0.44, 1.32 + gap, 0.58, 1.32 + gap + 0.14); }},
};

const Side cut_sides[] = {
    {"left", [](double gap) { return box(0.425 - gap - 0.17, 1.105, 0.425 - gap, 1.275); }},
    {"right", [](double gap) { return box(0.595 + gap, 1.105, 0.595 + gap + 0.17, 1.275); }},
    {"below", [](double gap) { return box(0.425, 1.105 - gap - 0.17, 0.595, 1.105 - gap); }},
    {"above", [](double gap) { return box(0.425, 1.275 + gap, 0.595, 1.275 + gap + 0.17); }},
};

// union of metal1 and viali inside x 0 to the cell width and y 0.24 to
// 2.48 um, counted on a raster of database units straight from the .mag
// text. Magic counts a viali cut as metal1 as well.
double raster_met1_area(const std::string& mag) {
    long long width = -1;
    std::vector<std::vector<long long>> rects;
    std::string section;
    std::istringstream lines(mag);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string kind;
        words >> kind;
        if (kind == "<<") {
            words >> section;
        } else if (kind == "rect" && (section == "metal1" || section == "viali")) {
            std::vector<long long> rect(4);
            REQUIRE(words >> rect[0] >> rect[1] >> rect[2] >> rect[3]);
            rects.push_back(rect);
        } else if (kind == "string" && line.find("FIXED_BBOX") != std::string::npos) {
            std::string name;
            long long x0, y0, y1;
            REQUIRE(words >> name >> x0 >> y0 >> width >> y1);
        }
    }
    REQUIRE(width > 0);
    REQUIRE_FALSE(rects.empty());

    const long long bottom = 48, top = 496;
    std::vector<char> painted(size_t(width * (top - bottom)), 0);
    for (const auto& r : rects)
        for (long long y = std::max(r[1], bottom); y < std::min(r[3], top); ++y)
            for (long long x = std::max(r[0], 0LL); x < std::min(r[2], width); ++x) painted[size_t((y - bottom) * width + x)] = 1;
    long long count = std::count(painted.begin(), painted.end(), 1);
    return double(count) * 0.005 * 0.005;
}

cellgen::Request cell_request(const fs::path& folder) {
    std::string cell = folder.filename().string();
    return {cell, (folder / (cell + ".spice")).string(), (folder / (cell + ".layout")).string(), CELLGEN_TECH};
}

const fs::path cells_folder = fs::path(CELLGEN_CASES) / ".." / ".." / ".." / "cells";

cellgen::Request nand2() {
    return {"case_nand2", CELLGEN_CASES "/nand2.spice", CELLGEN_CASES "/free.layout", CELLGEN_TECH};
}

}  // namespace

// met1 pad spacing

TEST_CASE("pad 0.14 um from another net's met1 is free and 0.135 um is blocked, on each side", "[landing]") {
    cellgen::Circuit circuit = circuit_with({"A"});
    for (const Side& side : pad_sides) {
        for (double gap : {0.14, 0.135}) {
            INFO(side.name << ", gap " << gap << " um");
            cellgen::CellLayout layout = empty_cell();
            add_pin_cut(layout, "A", 0.51, 1.19);
            layout.shapes.push_back({Layer::Metal1, side.place(gap), "B"});

            cellgen::PinLandings pin = landings_of(layout, circuit, "A");
            if (gap >= 0.14) {
                CHECK(pin.free.size() == 1);
                CHECK(pin.blocked.empty());
            } else {
                CHECK(pin.free.empty());
                REQUIRE(pin.blocked.size() == 1);
                CHECK(pin.blocked[0].blockage == Blockage::Met1);
                REQUIRE(pin.blocked[0].blocker);
                CHECK(pin.blocked[0].blocker->net == "B");
            }
        }
    }
}

TEST_CASE("met1 0.10 um off the pad's corner on both axes blocks it on the square metric", "[landing]") {
    // 0.141 um apart, which the decks' Euclidean check would pass
    cellgen::Circuit circuit = circuit_with({"A"});
    cellgen::CellLayout layout = empty_cell();
    add_pin_cut(layout, "A", 0.51, 1.19);
    layout.shapes.push_back({Layer::Metal1, box(0.77, 1.42, 0.91, 1.56), "B"});

    cellgen::PinLandings pin = landings_of(layout, circuit, "A");
    CHECK(pin.free.empty());
    REQUIRE(pin.blocked.size() == 1);
    CHECK(pin.blocked[0].blockage == Blockage::Met1);
}

// mcon spacing

TEST_CASE("cut 0.19 um from another net's mcon is free and 0.185 um is blocked, on each side", "[landing]") {
    cellgen::Circuit circuit = circuit_with({"A"});
    for (const Side& side : cut_sides) {
        for (double gap : {0.19, 0.185}) {
            INFO(side.name << ", gap " << gap << " um");
            cellgen::CellLayout layout = empty_cell();
            add_pin_cut(layout, "A", 0.51, 1.19);
            layout.shapes.push_back({Layer::Viali, side.place(gap), "B"});

            cellgen::PinLandings pin = landings_of(layout, circuit, "A");
            if (gap >= 0.19) {
                CHECK(pin.free.size() == 1);
                CHECK(pin.blocked.empty());
            } else {
                CHECK(pin.free.empty());
                REQUIRE(pin.blocked.size() == 1);
                CHECK(pin.blocked[0].blockage == Blockage::Mcon);
                REQUIRE(pin.blocked[0].blocker);
                CHECK(pin.blocked[0].blocker->net == "B");
            }
        }
    }
}

// li1 enclosure

TEST_CASE("cut half outside the pin's li1 is blocked", "[landing]") {
    cellgen::Circuit circuit = circuit_with({"A"});
    cellgen::CellLayout layout = empty_cell();
    layout.shapes.push_back({Layer::Locali, box(0.34, 1.105, 0.51, 1.275), "A"});

    cellgen::PinLandings pin = landings_of(layout, circuit, "A");
    CHECK(pin.free.empty());
    REQUIRE(pin.blocked.size() == 1);
    CHECK(has_point(pin.blocked, 0.51, 1.19));
    CHECK(pin.blocked[0].blockage == Blockage::Enclosure);
    CHECK_THAT(cellgen::describe_landings(pin, tech()), ContainsSubstring("ct.4"));

    SECTION("two li1 shapes of the pin that cover the cut together leave it free") {
        layout.shapes.push_back({Layer::Locali, box(0.51, 1.105, 0.595, 1.275), "A"});
        cellgen::PinLandings covered = landings_of(layout, circuit, "A");
        CHECK(covered.free.size() == 1);
        CHECK(has_point(covered.free, 0.51, 1.19));
        CHECK(covered.blocked.empty());
    }

    SECTION("another net's li1 does not count") {
        layout.shapes.push_back({Layer::Locali, box(0.51, 1.105, 0.595, 1.275), "B"});
        CHECK(landings_of(layout, circuit, "A").free.empty());
    }
}

TEST_CASE("pad past the right edge of the cell is blocked", "[landing]") {
    cellgen::Circuit circuit = circuit_with({"A"});
    cellgen::CellLayout layout = empty_cell();
    add_pin_cut(layout, "A", 4.59, 1.19);

    cellgen::PinLandings pin = landings_of(layout, circuit, "A");
    CHECK(pin.free.empty());
    REQUIRE(pin.blocked.size() == 1);
    CHECK(pin.blocked[0].blockage == Blockage::CellEdge);
}

// the pin's own paint and the rails

TEST_CASE("the pin's own met1 and mcon over the landing do not block it", "[landing]") {
    cellgen::Circuit circuit = circuit_with({"A"});
    cellgen::CellLayout layout = empty_cell();
    add_pin_cut(layout, "A", 0.51, 1.19);
    layout.shapes.push_back({Layer::Metal1, box(0.35, 1.06, 1.5, 1.32), "A"});
    layout.shapes.push_back({Layer::Viali, square(0.51, 1.19, 0.17), "A"});
    layout.shapes.push_back({Layer::Viali, square(0.7, 1.19, 0.17), "A"});

    cellgen::PinLandings pin = landings_of(layout, circuit, "A");
    CHECK(pin.free.size() == 1);
    CHECK(pin.blocked.empty());
}

TEST_CASE("the rails count as another net", "[landing]") {
    cellgen::Circuit circuit = circuit_with({"A"});
    for (const auto& [rail, low, high, blocked_y, free_y] :
         {std::tuple{"VGND", 0.085, 0.595, 0.17, 0.51}, std::tuple{"VPWR", 2.125, 2.635, 2.55, 2.21}}) {
        INFO(rail);
        cellgen::CellLayout layout = empty_cell();
        layout.shapes.push_back({Layer::Locali, box(0.425, low, 0.595, high), "A"});

        cellgen::PinLandings pin = landings_of(layout, circuit, "A");
        REQUIRE(pin.free.size() == 1);
        CHECK(has_point(pin.free, 0.51, free_y));
        REQUIRE(pin.blocked.size() == 1);
        CHECK(has_point(pin.blocked, 0.51, blocked_y));
        CHECK(pin.blocked[0].blockage == Blockage::Met1);
        REQUIRE(pin.blocked[0].blocker);
        CHECK(pin.blocked[0].blocker->net == rail);
    }
}

// counting

TEST_CASE("a point on both an li1 and a met1 track counts once", "[landing]") {
    // x = 3.91 um is 0.23 + 8 * 0.46 and 0.17 + 11 * 0.34
    cellgen::Circuit circuit = circuit_with({"A"});
    cellgen::CellLayout layout = empty_cell();
    add_pin_cut(layout, "A", 3.91, 1.19);

    cellgen::PinLandings pin = landings_of(layout, circuit, "A");
    CHECK(pin.free.size() == 1);
    CHECK(has_point(pin.free, 3.91, 1.19));
    CHECK(pin.blocked.empty());
}

TEST_CASE("two pins with unequal counts give the least count in either order", "[landing]") {
    // A has landings at (0.51, 1.19) and (0.51, 1.53), B one at (1.87, 1.19)
    cellgen::Shape strap{Layer::Locali, box(0.425, 1.105, 0.595, 1.615), "A"};
    cellgen::Shape cut{Layer::Locali, square(1.87, 1.19, 0.17), "B"};
    for (const auto& ports : {std::vector<std::string>{"A", "B"}, std::vector<std::string>{"B", "A"}}) {
        for (bool strap_first : {true, false}) {
            INFO("ports " << ports[0] << " " << ports[1] << ", " << (strap_first ? "A" : "B") << " drawn first");
            cellgen::Circuit circuit = circuit_with(ports);
            cellgen::CellLayout layout = empty_cell();
            layout.shapes.push_back(strap_first ? strap : cut);
            layout.shapes.push_back(strap_first ? cut : strap);

            auto pins = cellgen::find_landings(layout, circuit, tech());
            REQUIRE(pins.size() == 2);
            CHECK(pins[0].pin == ports[0]);
            CHECK(landings_of(layout, circuit, "A").free.size() == 2);
            CHECK(landings_of(layout, circuit, "B").free.size() == 1);
            CHECK(cellgen::fewest_free_landings(pins) == 1u);

            cellgen::GenError error = landing_failure(layout, circuit);
            CHECK(error.id() == "CG-056");
            CHECK_THAT(error.what(), ContainsSubstring("case_landing") && ContainsSubstring("pin B: 1 free landing at (1.87, 1.19) um"));
            CHECK_THAT(error.what(), !ContainsSubstring("pin A"));
        }
    }

    SECTION("a second landing for B passes with a least count of two") {
        cellgen::Circuit circuit = circuit_with({"A", "B"});
        cellgen::CellLayout layout = empty_cell();
        layout.shapes.push_back(strap);
        layout.shapes.push_back({Layer::Locali, box(1.785, 1.105, 1.955, 1.615), "B"});
        auto pins = cellgen::check_landings(layout, circuit, tech());
        CHECK(cellgen::fewest_free_landings(pins) == 2u);
    }
}

TEST_CASE("a pin with no li1 has no landing and fails with CG-056", "[landing]") {
    cellgen::Circuit circuit = circuit_with({"A", "C"});
    cellgen::CellLayout layout = empty_cell();
    layout.shapes.push_back({Layer::Locali, box(0.425, 1.105, 0.595, 1.615), "A"});

    cellgen::PinLandings pin = landings_of(layout, circuit, "C");
    CHECK(pin.free.empty());
    CHECK(pin.blocked.empty());
    CHECK(cellgen::fewest_free_landings(cellgen::find_landings(layout, circuit, tech())) == 0u);

    cellgen::GenError error = landing_failure(layout, circuit);
    CHECK(error.id() == "CG-056");
    CHECK_THAT(error.what(), ContainsSubstring("case_landing") && ContainsSubstring("pin C: 0 free landings"));
}

TEST_CASE("a cell without signal pins has no least count", "[landing]") {
    cellgen::Circuit circuit = circuit_with({});
    auto pins = cellgen::check_landings(empty_cell(), circuit, tech());
    CHECK(pins.empty());
    CHECK_FALSE(cellgen::fewest_free_landings(pins).has_value());
}

// internal met1

TEST_CASE("internal met1 counts overlaps once and leaves out the rails", "[met1]") {
    cellgen::CellLayout layout = empty_cell();
    CHECK(cellgen::internal_met1_area(layout, tech()) == 0.0);

    layout.shapes.push_back({Layer::Metal1, box(1.0, 1.0, 2.0, 1.5), "A"});
    layout.shapes.push_back({Layer::Metal1, box(1.5, 1.2, 2.5, 1.7), "B"});
    CHECK(cellgen::internal_met1_area(layout, tech()) == Catch::Approx(0.85).margin(1e-9));

    // 0.26 um of its height is above the ground rail
    layout.shapes.push_back({Layer::Metal1, box(3.0, 0.1, 3.5, 0.5), "C"});
    CHECK(cellgen::internal_met1_area(layout, tech()) == Catch::Approx(0.98).margin(1e-9));

    // half of it is past the right edge
    layout.shapes.push_back({Layer::Metal1, box(4.4, 1.0, 4.8, 1.2), "D"});
    CHECK(cellgen::internal_met1_area(layout, tech()) == Catch::Approx(1.02).margin(1e-9));
}

TEST_CASE("a layout with no room between its rails fails with CG-057", "[met1]") {
    cellgen::CellLayout layout = empty_cell();
    layout.height = units(0.48);
    try {
        cellgen::internal_met1_area(layout, tech());
        FAIL("internal_met1_area measured a layout without an outline");
    } catch (const cellgen::GenError& error) {
        CHECK(error.id() == "CG-057");
        CHECK_THAT(error.what(), ContainsSubstring("case_landing"));
    }
}

TEST_CASE("internal met1 of the latches agrees with a raster of their .mag text", "[met1]") {
    for (const char* cell : {"ifk_ll__dlrtp_1", "ifk_ll__dlrtn_1"}) {
        INFO(cell);
        cellgen::Result result = cellgen::generate(cell_request(cells_folder / cell));
        double area = cellgen::internal_met1_area(result.layout, tech());
        double raster = raster_met1_area(result.mag);
        CHECK(area > 0.0);
        CHECK(area == Catch::Approx(raster).margin(1e-6));
    }
}

// every cell of the library

static std::vector<fs::path> cell_folders() {
    REQUIRE(fs::is_directory(cells_folder));
    std::vector<fs::path> folders;
    for (const auto& entry : fs::directory_iterator(cells_folder))
        if (entry.is_directory()) folders.push_back(entry.path());
    std::sort(folders.begin(), folders.end());
    REQUIRE_FALSE(folders.empty());
    return folders;
}

TEST_CASE("every signal pin of every cell under cells/ keeps two free landings", "[landing][cells]") {
    for (const auto& folder : cell_folders()) {
        cellgen::Request request = cell_request(folder);
        INFO(request.cell);
        if (!fs::is_regular_file(request.schematic) || !fs::is_regular_file(request.layout)) {
            FAIL_CHECK("folder " << folder.string() << " lacks " << request.cell << ".spice or " << request.cell << ".layout");
            continue;
        }

        cellgen::Result result = cellgen::generate(request);
        cellgen::Circuit circuit = cellgen::read_circuit(request.schematic, request.cell, tech());
        auto pins = cellgen::find_landings(result.layout, circuit, tech());
        size_t signals = size_t(std::count_if(circuit.ports.begin(), circuit.ports.end(),
                                              [&](const std::string& port) { return circuit.is_signal_port(port); }));
        CHECK(signals > 0);
        CHECK(pins.size() == signals);
        for (const auto& pin : pins) {
            INFO(cellgen::describe_landings(pin, tech()));
            CHECK(pin.free.size() >= 2);
        }
    }
}

// The block router's M1M2_PR pad fits between two of the cell's straps on
// neighbouring tracks only where the straps are 0.14 um wide. Notch fills
// where a strap meets a pad are narrower still.
TEST_CASE("met1 of every cell under cells/ is at most 0.14 um wide outside its mcon pads", "[met1][cells]") {
    for (const auto& folder : cell_folders()) {
        cellgen::Request request = cell_request(folder);
        INFO(request.cell);
        cellgen::Result result = cellgen::generate(request);
        size_t straps = 0;
        for (const auto& shape : result.layout.shapes) {
            if (shape.layer != Layer::Metal1 || shape.net == "VPWR" || shape.net == "VGND") continue;
            double width = (shape.rect.x1 - shape.rect.x0) * 0.005, height = (shape.rect.y1 - shape.rect.y0) * 0.005;
            INFO(shape.net << " " << width << " by " << height << " um at (" << shape.rect.x0 * 0.005 << ", " << shape.rect.y0 * 0.005 << ")");
            bool pad = std::abs(width - 0.29) < 1e-9 && std::abs(height - 0.23) < 1e-9;
            CHECK((pad || std::min(width, height) < 0.14 + 1e-9));
            straps += !pad && std::abs(std::min(width, height) - 0.14) < 1e-9;
        }
        CHECK(straps > 0);
    }
}

// every pair of poly contacts whose npc Magic would bridge across a corner, as "(x, y) and (x, y)" in um
static std::vector<std::string> diagonal_npc(const std::vector<cellgen::Rect>& contacts) {
    std::vector<std::string> pairs;
    for (size_t a = 0; a < contacts.size(); ++a)
        for (size_t b = a + 1; b < contacts.size(); ++b)
            if (cellgen::npc_diagonal_clash(contacts[a], contacts[b], tech().rule("npc_licon_enclosure"),
                                            tech().rule("npc_spacing"))) {
                std::ostringstream text;
                text << "(" << contacts[a].x0 * 0.005 << ", " << contacts[a].y0 * 0.005 << ") and ("
                     << contacts[b].x0 * 0.005 << ", " << contacts[b].y0 * 0.005 << ")";
                pairs.push_back(text.str());
            }
    return pairs;
}

TEST_CASE("npc of two poly contacts clashes only diagonally and closer than npc.2, in either order", "[npc]") {
    using cellgen::Rect;
    cellgen::Coord enclosure = units(0.10), spacing = units(0.27);
    Rect cut{0, 0, units(0.17), units(0.17)};
    auto at = [&](double dx, double dy) {
        return Rect{cut.x0 + units(dx), cut.y0 + units(dy), cut.x1 + units(dx), cut.y1 + units(dy)};
    };
    // npc gaps of 0.165 by 0.215 um lie 0.2710 um apart on the diagonal, 0.160 by 0.215 um 0.2680 um
    Rect corner = at(0.17 + 0.2 + 0.165, 0.17 + 0.2 + 0.215);
    Rect nearer = at(0.17 + 0.2 + 0.160, 0.17 + 0.2 + 0.215);
    Rect beside = at(0.17 + 0.2 + 0.10, 0.0);
    for (bool swapped : {false, true}) {
        auto clash = [&](const Rect& other) {
            return swapped ? cellgen::npc_diagonal_clash(other, cut, enclosure, spacing)
                           : cellgen::npc_diagonal_clash(cut, other, enclosure, spacing);
        };
        CHECK_FALSE(clash(corner));
        CHECK(clash(nearer));
        CHECK_FALSE(clash(beside));
        CHECK_FALSE(clash(at(0.17 + 0.2, 0.17 + 0.2)));
    }
}

// The case is ifk_ll__dlclkn_1 as cellgen drew it before the rule: KLayout's deck found npc.2 at (5.70, 1.26),
// where Magic had bridged the npc of the contacts at (4.955, 1.105) and (5.435, 1.615) into a patch 0.23 um
// from the contact at (5.905, 0.935).
TEST_CASE("no two poly contacts of a cell under cells/ clash in npc, and the case drawn before the rule does",
          "[npc][cells]") {
    std::vector<cellgen::Rect> before;
    std::istringstream mag(contents(fs::path(CELLGEN_CASES) / "npc_diagonal.mag"));
    std::string line;
    bool inside = false;
    while (std::getline(mag, line)) {
        if (line.rfind("<< ", 0) == 0) inside = line == "<< polycont >>";
        else if (inside && line.rfind("rect ", 0) == 0) {
            cellgen::Rect rect;
            std::istringstream words(line.substr(5));
            REQUIRE(static_cast<bool>(words >> rect.x0 >> rect.y0 >> rect.x1 >> rect.y1));
            before.push_back(rect);
        }
    }
    REQUIRE(before.size() == 9);
    CHECK(diagonal_npc(before) == std::vector<std::string>{"(4.955, 1.105) and (5.435, 1.615)"});

    for (const auto& folder : cell_folders()) {
        cellgen::Request request = cell_request(folder);
        INFO(request.cell);
        cellgen::Result result = cellgen::generate(request);
        std::vector<cellgen::Rect> contacts;
        for (const auto& shape : result.layout.shapes)
            if (shape.layer == Layer::Polycont) contacts.push_back(shape.rect);
        CHECK(contacts.size() > 0);
        CHECK(diagonal_npc(contacts) == std::vector<std::string>{});
    }
}

// command line

TEST_CASE("the summary line gives the internal met1 and the least free landings", "[landing][cli]") {
    Scratch scratch("landings");
    fs::path out = scratch / "nand2.mag";
    REQUIRE(run_cellgen(nand2(), out, scratch / "nand2.err", scratch / "nand2.out") == 0);
    CHECK(fs::exists(out));

    cellgen::Result result = cellgen::generate(nand2());
    cellgen::Circuit circuit = cellgen::read_circuit(nand2().schematic, "case_nand2", tech());
    auto fewest = cellgen::fewest_free_landings(cellgen::find_landings(result.layout, circuit, tech()));
    REQUIRE(fewest);
    std::ostringstream met1;
    met1 << std::fixed << std::setprecision(3) << cellgen::internal_met1_area(result.layout, tech());

    std::string summary = contents(scratch / "nand2.out");
    CHECK_THAT(summary, ContainsSubstring(", " + met1.str() + " um2 internal met1, ") &&
                            ContainsSubstring(", at least " + std::to_string(*fewest) + " free landings per pin, "));
}

TEST_CASE("a pin short of landings fails the command line with CG-056 and no .mag", "[landing][cli]") {
    // the project's table, asking every pin for more landings than nand2 has
    Scratch scratch("landings");
    std::ifstream in(CELLGEN_TECH);
    std::ostringstream table;
    int replaced = 0;
    for (std::string line; std::getline(in, line);) {
        if (line.rfind("cost pin_landings ", 0) == 0) {
            line = "cost pin_landings 99";
            ++replaced;
        }
        table << line << "\n";
    }
    REQUIRE(replaced == 1);
    cellgen::Request greedy = nand2();
    greedy.tech = (scratch / "greedy.tech").string();
    std::ofstream(greedy.tech) << table.str();

    fs::path out = scratch / "nand2.mag";
    CHECK(run_cellgen(greedy, out, scratch / "nand2.err", scratch / "nand2.out") == 1);
    CHECK_FALSE(fs::exists(out));
    CHECK_FALSE(fs::exists(out.string() + ".partial"));
    std::string errors = contents(scratch / "nand2.err");
    CHECK_THAT(errors, Catch::Matchers::StartsWith("CG-056 case_nand2: "));
    CHECK_THAT(errors, ContainsSubstring("pin A: ") && ContainsSubstring("pin B: ") && ContainsSubstring("pin Y: ") &&
                           ContainsSubstring("free landing"));
}
