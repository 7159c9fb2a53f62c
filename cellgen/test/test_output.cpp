#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <vector>

#include "flow.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
namespace fs = std::filesystem;

namespace {

using namespace cellgen_test;

using Box = std::vector<long long>;

cellgen::Request latch() {
    const std::string folder = CELLGEN_CASES "/../../../cells/ifk_ll__dlrtp_1/";
    return {"ifk_ll__dlrtp_1", folder + "ifk_ll__dlrtp_1.spice", folder + "ifk_ll__dlrtp_1.layout", CELLGEN_TECH};
}

Box property(const std::string& mag, const std::string& key) {
    std::istringstream lines(mag);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string kind, name;
        if (!(words >> kind >> name) || kind != "string" || name != key) continue;
        Box values;
        for (long long value; words >> value;) values.push_back(value);
        return values;
    }
    FAIL("no property " << key);
    throw std::logic_error("unreachable");
}

std::vector<Box> rects(const std::string& mag, const std::string& layer) {
    std::vector<Box> found;
    bool inside = false;
    std::istringstream lines(mag);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("<< ", 0) == 0) {
            inside = line == "<< " + layer + " >>";
            continue;
        }
        std::istringstream words(line);
        std::string kind;
        Box box(4);
        if (inside && words >> kind >> box[0] >> box[1] >> box[2] >> box[3] && kind == "rect") found.push_back(box);
    }
    return found;
}

// row template of the unithd site, in um
void check_row_template(const cellgen::Result& result) {
    const std::string& mag = result.mag;
    long long width = units(0.46) * result.placement.sites;
    INFO("cell " << result.layout.cell << ", " << result.placement.sites << " sites");

    CHECK(mag.substr(0, mag.find('\n')) == "magic");
    CHECK_THAT(mag, ContainsSubstring("\nstring GENERATOR cellgen\n"));
    CHECK(property(mag, "FIXED_BBOX") == Box{0, 0, width, units(2.72)});

    CHECK(property(mag, "MASKHINTS_HVTP") == Box{0, units(1.25), width, units(2.72)});
    CHECK(property(mag, "MASKHINTS_NSDM") == Box{0, units(-0.19), width, units(1.015)});
    CHECK(property(mag, "MASKHINTS_PSDM") == Box{0, units(1.355), width, units(2.91)});

    CHECK(rects(mag, "nwell") == std::vector<Box>{{units(-0.19), units(1.305), width + units(0.19), units(2.91)}});
}

}  // namespace

// row template

TEST_CASE("dlrtp_1 bands and well follow the row template", "[mag]") {
    check_row_template(cellgen::generate(latch()));
}

TEST_CASE("inverter bands and well follow the row template", "[mag]") {
    check_row_template(cellgen::generate(request("case_inv", "inv.spice")));
}

// repeatability

TEST_CASE("second generation gives the same text", "[mag]") {
    for (const cellgen::Request& cell : {latch(), request("case_aoi22", "aoi22.spice")}) {
        INFO(cell.cell);
        CHECK(cellgen::generate(cell).mag == cellgen::generate(cell).mag);
    }
}

TEST_CASE("second run of the command line writes the same bytes", "[cli]") {
    Scratch scratch("repeat");
    fs::path first = scratch / "first.mag", second = scratch / "second.mag";

    REQUIRE(run_cellgen(latch(), first, scratch / "first.err") == 0);
    REQUIRE(run_cellgen(latch(), second, scratch / "second.err") == 0);
    CHECK_FALSE(fs::exists(first.string() + ".partial"));

    std::string text = contents(first);
    CHECK_FALSE(text.empty());
    CHECK(text == contents(second));
    CHECK(text == cellgen::generate(latch()).mag);
}

// failed runs

TEST_CASE("failed run leaves neither a .mag nor a partial file", "[cli]") {
    Scratch scratch("failure");
    struct Case {
        const char* name;
        cellgen::Request request;
        fs::path out;
    };
    const Case cases[] = {
        {"routing", request("case_crowded_nodes", "crowded.spice", "crowded_13sites.layout"), scratch / "crowded.mag"},
        {"schematic", request("case_inv", "absent.spice"), scratch / "inv.mag"},
        {"unwritable", request("case_inv", "inv.spice"), scratch / "absent" / "inv.mag"},
    };
    for (const Case& failing : cases) {
        INFO(failing.name);
        fs::path errors = scratch / (std::string(failing.name) + ".err");
        CHECK(run_cellgen(failing.request, failing.out, errors) == 1);
        CHECK_FALSE(fs::exists(failing.out));
        CHECK_FALSE(fs::exists(failing.out.string() + ".partial"));
        CHECK_THAT(contents(errors), StartsWith("CG-"));
    }
}

// internal net list for the leakage study's extraction
TEST_CASE("dlrtp_1 lists each internal net on li once, inside a rectangle of that net, and no pin", "[nets]") {
    cellgen::Result result = cellgen::generate(latch());
    std::string text = cellgen::net_points(result.layout);
    INFO(text);

    std::istringstream lines(text);
    std::string line;
    REQUIRE(std::getline(lines, line));
    CHECK(line == "# internal nets of ifk_ll__dlrtp_1, written by cellgen");

    std::vector<std::string> nets;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string net, layer;
        Box box(4);
        REQUIRE(words >> net >> layer >> box[0] >> box[1] >> box[2] >> box[3]);
        CHECK(layer == "locali");
        nets.push_back(net);

        bool drawn = false;
        for (const auto& shape : result.layout.shapes)
            drawn = drawn || (shape.layer == cellgen::Layer::Locali && shape.net == net
                              && Box{shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1} == box);
        CHECK(drawn);
    }
    CHECK(nets == std::vector<std::string>{"F", "GN", "M", "NR"});
}
