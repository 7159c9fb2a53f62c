#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "pexcheck.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

const std::string kCases = PROJECT_ROOT "/tests/cases/pexcheck";

std::string case_file(const std::string& name)
{
    return kCases + "/" + name;
}

void write_text(const std::string& path, const std::string& text)
{
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream stream(path, std::ios::binary);
    stream << text;
    REQUIRE(stream);
}

// the text with exactly one occurrence of a string replaced
std::string edited(const std::string& text, const std::string& from, const std::string& to)
{
    const std::size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    REQUIRE(text.find(from, at + 1) == std::string::npos);
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// a folder of the test case's own, removed afterwards
class Scratch {
public:
    Scratch()
    {
        static int count = 0;
        path_ = fs::temp_directory_path() /
                ("pexcheck_test_" + std::to_string(::getpid()) + "_" + std::to_string(++count));
        fs::create_directories(path_);
    }
    ~Scratch()
    {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    std::string file(const std::string& name) const { return (path_ / name).string(); }

    std::string write(const std::string& name, const std::string& text) const
    {
        write_text(file(name), text);
        return file(name);
    }

private:
    fs::path path_;
};

std::vector<std::string> ids(const std::vector<cellchar::PexFault>& faults)
{
    std::vector<std::string> list;
    for (const cellchar::PexFault& fault : faults)
        list.push_back(fault.id);
    return list;
}

std::string all_text(const std::vector<cellchar::PexFault>& faults)
{
    std::string text;
    for (const cellchar::PexFault& fault : faults)
        text += fault.text() + "\n";
    return text;
}

cellchar::PexReport check_small(const std::string& from, const std::string& to)
{
    return cellchar::check_pex_text(edited(read_text(case_file("small.off.spice")), from, to), "small.spice");
}

const std::string kX2 = "X2 a_435_47# a_616_47# a_846_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0763 pd=0.92333 "
                        "as=0.0588 ps=0.7 w=0.42 l=0.18";

// every device line with the comment lines below it, moved as a block to a fixed permutation
std::string shuffled_devices(const std::string& text, unsigned seed)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);

    std::vector<std::vector<std::string>> blocks;
    std::size_t first = lines.size();
    std::size_t end = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (lines[i].rfind("X", 0) == 0) {
            REQUIRE((blocks.empty() || i == end));
            first = std::min(first, i);
            blocks.push_back({lines[i]});
            end = i + 1;
        } else if (!blocks.empty() && i == end && lines[i].rfind("**", 0) == 0) {
            blocks.back().push_back(lines[i]);
            end = i + 1;
        }
    }
    REQUIRE(blocks.size() > 2);

    const std::vector<std::vector<std::string>> original = blocks;
    std::mt19937 engine(seed);
    for (std::size_t k = blocks.size() - 1; k > 0; --k)
        std::swap(blocks[k], blocks[engine() % (k + 1)]);
    REQUIRE(blocks != original);

    std::string result;
    for (std::size_t i = 0; i < first; ++i)
        result += lines[i] + "\n";
    for (const auto& block : blocks)
        for (const std::string& line : block)
            result += line + "\n";
    for (std::size_t i = end; i < lines.size(); ++i)
        result += lines[i] + "\n";
    return result;
}

struct Run {
    int status = -1;
    std::string output;
};

Run run_binary(const std::string& arguments)
{
    const std::string command = std::string("'") + PEXCHECK_BINARY + "' " + arguments + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe != nullptr);
    Run run;
    char buffer[4096];
    for (std::size_t count; (count = fread(buffer, 1, sizeof buffer, pipe)) > 0;)
        run.output.append(buffer, count);
    const int status = pclose(pipe);
    REQUIRE(WIFEXITED(status));
    run.status = WEXITSTATUS(status);
    return run;
}

}  // namespace

// check

TEST_CASE("pexcheck passes a good netlist and gives its devices and junction totals", "[pexcheck]")
{
    const cellchar::PexReport full = cellchar::check_pex(case_file("ifk_ll__dlrtp_1.off.spice"));
    INFO(all_text(full.faults));
    REQUIRE(full.ok());
    CHECK(full.subckt.name == "ifk_ll__dlrtp_1");
    CHECK(full.devices == 16);
    CHECK(full.resistors == 0);

    const cellchar::PexReport small = cellchar::check_pex(case_file("small.off.spice"));
    REQUIRE(small.ok());
    CHECK(small.devices == 4);
    CHECK(small.junction_area == Catch::Approx(0.6734).epsilon(1e-12));
    CHECK(small.junction_perimeter == Catch::Approx(7.55808).epsilon(1e-12));
    CHECK_THAT(small.line(), ContainsSubstring("cell ifk_ll__dlrtp_1, 4 devices, junction area 0.6734 um2, "
                                               "perimeter 7.55808 um"));
}

TEST_CASE("pexcheck refuses a zero AD and names the device and line", "[pexcheck]")
{
    const cellchar::PexReport report = cellchar::check_pex(case_file("zero_ad.spice"));
    REQUIRE(ids(report.faults) == std::vector<std::string>{"PX-006"});
    const cellchar::PexFault& fault = report.faults.front();
    CHECK(fault.line == 7);
    CHECK(fault.junction);
    CHECK_THAT(fault.text(), ContainsSubstring("zero_ad.spice:7: PX-006: device X2: AD=0"));
    CHECK(report.zeroed == std::set<std::string>{"X2"});
}

TEST_CASE("pexcheck holds every size to be positive, a little above zero passing", "[pexcheck]")
{
    auto x2 = [](const std::string& from, const std::string& to) { return check_small(kX2, edited(kX2, from, to)); };
    CHECK(x2("ad=0.0763", "ad=1e-9").ok());
    CHECK(ids(x2("ad=0.0763", "ad=-0.0763").faults) == std::vector<std::string>{"PX-006"});
    CHECK(ids(x2("ad=0.0763", "ad=0.0").faults) == std::vector<std::string>{"PX-006"});

    const cellchar::PexReport zero_l = check_small(kX2, edited(kX2, "l=0.18", "l=0"));
    REQUIRE(ids(zero_l.faults) == std::vector<std::string>{"PX-006"});
    CHECK_FALSE(zero_l.faults.front().junction);
    CHECK(zero_l.zeroed.empty());
}

TEST_CASE("pexcheck refuses a missing PS", "[pexcheck]")
{
    const cellchar::PexReport report = cellchar::check_pex(case_file("missing_ps.spice"));
    REQUIRE(ids(report.faults) == std::vector<std::string>{"PX-005"});
    CHECK_THAT(report.faults.front().text(), ContainsSubstring("missing_ps.spice:5: PX-005: device X1: no PS"));
    CHECK(report.faults.front().junction);

    const cellchar::PexReport no_w = check_small(kX2, edited(kX2, " w=0.42", ""));
    REQUIRE(ids(no_w.faults) == std::vector<std::string>{"PX-005"});
    CHECK_FALSE(no_w.faults.front().junction);
}

TEST_CASE("pexcheck refuses a size written with a unit suffix and takes a plain exponent", "[pexcheck]")
{
    const cellchar::PexReport report = cellchar::check_pex(case_file("suffixed_as.spice"));
    REQUIRE(ids(report.faults) == std::vector<std::string>{"PX-007"});
    CHECK_THAT(report.faults.front().text(), ContainsSubstring("suffixed_as.spice:9: PX-007: device X3: AS=0.1526u"));
    CHECK(report.faults.front().junction);

    auto x2 = [](const std::string& from, const std::string& to) { return check_small(kX2, edited(kX2, from, to)); };
    CHECK(x2("as=0.0588 ps=0.7", "as=5.88e-2 ps=0.7E0").ok());
    CHECK(ids(x2("w=0.42", "w=0.42u").faults) == std::vector<std::string>{"PX-007"});
    CHECK(ids(x2("as=0.0588", "as=0.0588x").faults) == std::vector<std::string>{"PX-007"});
    CHECK(ids(x2("ps=0.7", "ps=7e").faults) == std::vector<std::string>{"PX-004"});
}

TEST_CASE("pexcheck refuses a capacitor marked FLOATING and no other comment", "[pexcheck]")
{
    const cellchar::PexReport report = cellchar::check_pex(case_file("floating_cap.spice"));
    REQUIRE(ids(report.faults) == std::vector<std::string>{"PX-008"});
    CHECK_THAT(report.faults.front().text(), ContainsSubstring("floating_cap.spice:15: PX-008: capacitor C4"));

    CHECK(check_small("C3 VGND VNB 0.74032f", "C3 VGND VNB 0.74032f $ to the substrate").ok());
}

TEST_CASE("pexcheck reports every garbled line of a file, each with its line", "[pexcheck]")
{
    const cellchar::PexReport report = cellchar::check_pex(case_file("garbled.spice"));
    INFO(all_text(report.faults));
    REQUIRE(ids(report.faults) == std::vector<std::string>{"PX-003", "PX-004", "PX-006", "PX-002"});
    CHECK_THAT(report.faults[0].text(), ContainsSubstring("garbled.spice:5: PX-003: device X1 has 3 terminals"));
    CHECK_THAT(report.faults[1].text(), ContainsSubstring("garbled.spice:7: PX-004: device X2: W=0.4.2"));
    CHECK_THAT(report.faults[2].text(), ContainsSubstring("garbled.spice:9: PX-006: device X3: AD=0"));
    CHECK_THAT(report.faults[3].text(), ContainsSubstring("garbled.spice:12: PX-002: "));
    CHECK_THAT(report.faults[3].text(), ContainsSubstring("NET-003"));

    const cellchar::PexReport five = check_small(kX2, edited(kX2, " VNB ", " VNB VPB "));
    CHECK(ids(five.faults) == std::vector<std::string>{"PX-003"});

    // the reader refuses the line, and the devices after it are still checked
    const cellchar::PexReport refused =
        check_small(kX2, kX2 + " junk\nX9 a b c d sky130_fd_pr__nfet_01v8 ad=0 pd=1 as=1 ps=1 w=1 l=1");
    REQUIRE(ids(refused.faults) == std::vector<std::string>{"PX-002", "PX-006"});
    CHECK(refused.faults[0].line == 7);
    CHECK(refused.faults[1].line == 8);
    CHECK(refused.devices == 4);
}

TEST_CASE("pexcheck refuses a missing or unreadable file", "[pexcheck]")
{
    const cellchar::PexReport missing = cellchar::check_pex(case_file("no_such_netlist.spice"));
    REQUIRE(ids(missing.faults) == std::vector<std::string>{"PX-001"});
    CHECK_THAT(missing.faults.front().text(), ContainsSubstring("no_such_netlist.spice"));
    CHECK_FALSE(missing.parsed);

    CHECK(ids(cellchar::check_pex(kCases).faults) == std::vector<std::string>{"PX-001"});
}

TEST_CASE("pexcheck refuses an empty subcircuit, a file without one and a file with two", "[pexcheck]")
{
    const cellchar::PexReport empty = cellchar::check_pex(case_file("empty_subckt.spice"));
    REQUIRE(ids(empty.faults) == std::vector<std::string>{"PX-012"});
    CHECK(empty.faults.front().line == 2);

    CHECK(ids(cellchar::check_pex(case_file("no_subckt.spice")).faults) ==
          std::vector<std::string>{"PX-009", "PX-011"});
    CHECK(ids(cellchar::check_pex_text("", "empty.spice").faults) == std::vector<std::string>{"PX-009"});
    CHECK(ids(cellchar::check_pex_text("* comment only\n", "empty.spice").faults) ==
          std::vector<std::string>{"PX-009"});

    const std::string text = read_text(case_file("small.off.spice"));
    const cellchar::PexReport two =
        cellchar::check_pex_text(text + edited(text, ".subckt ifk_ll__dlrtp_1", ".subckt other"), "two.spice");
    CHECK(ids(two.faults) == std::vector<std::string>{"PX-010"});

    const cellchar::PexReport unclosed = cellchar::check_pex_text(edited(text, ".ends\n", ""), "unclosed.spice");
    CHECK(ids(unclosed.faults) == std::vector<std::string>{"PX-002"});
    CHECK_FALSE(unclosed.parsed);
}

TEST_CASE("pexcheck refuses an element that is no MOS device, resistor or capacitor", "[pexcheck]")
{
    CHECK(ids(check_small("C3 VGND VNB 0.74032f", "V1 VPWR VGND 1.8").faults) == std::vector<std::string>{"PX-013"});
    CHECK(ids(check_small("sky130_fd_pr__nfet_01v8 ad=0.0763", "sky130_fd_pr__res_generic_po ad=0.0763").faults) ==
          std::vector<std::string>{"PX-013"});
}

TEST_CASE("pexcheck knows the kit's MOS models, base names and name order", "[pexcheck]")
{
    CHECK(cellchar::is_mos_model("sky130_fd_pr__special_nfet_01v8"));
    CHECK(cellchar::is_mos_model("sky130_fd_pr__pfet_01v8_hvt"));
    CHECK(cellchar::is_mos_model("SKY130_FD_PR__NFET_01V8"));
    CHECK_FALSE(cellchar::is_mos_model("sky130_fd_pr__res_generic_po"));
    CHECK_FALSE(cellchar::is_mos_model("nfet_01v8"));

    CHECK(cellchar::base_net("VPWR.t1") == "VPWR");
    CHECK(cellchar::base_net("VPWR.n14") == "VPWR");
    CHECK(cellchar::base_net("a_120_21#") == "a_120_21#");
    CHECK(cellchar::base_net("VPWR.t") == "VPWR.t");
    CHECK(cellchar::base_net("VPWR.x1") == "VPWR.x1");
    CHECK(cellchar::base_net("VNB.t2x") == "VNB.t2x");

    CHECK(cellchar::natural_less("X2", "X10"));
    CHECK_FALSE(cellchar::natural_less("X10", "X2"));
    CHECK(cellchar::natural_less("C9", "X0"));
    CHECK_FALSE(cellchar::natural_less("X0", "C9"));
    CHECK(cellchar::natural_less("X02", "X2") != cellchar::natural_less("X2", "X02"));
    CHECK_FALSE(cellchar::natural_less("X2", "X2"));
}

// merge

TEST_CASE("pexcheck merge gives every device its areas from the off netlist and records the raw rejection",
          "[pexcheck]")
{
    const std::string on = case_file("ifk_ll__dlrtp_1.on.spice");
    const std::string off = case_file("ifk_ll__dlrtp_1.off.spice");

    const cellchar::PexReport raw = cellchar::check_pex(on);
    REQUIRE_FALSE(raw.ok());
    CHECK(raw.zeroed.size() == 10);

    const cellchar::PexMerge merge = cellchar::merge_pex(on, off, "merged.spice");
    INFO(all_text(merge.faults));
    REQUIRE(merge.ok());
    CHECK(merge.zeroed_devices == 10);
    CHECK(merge.merged.ok());
    CHECK(merge.merged.devices == 16);
    CHECK(merge.merged.resistors == 72);
    CHECK(merge.summary() == "ifk_ll__dlrtp_1,16,10,3.25359\n");

    const cellchar::PexReport areas = cellchar::check_pex(off);
    CHECK(merge.merged.junction_area == Catch::Approx(areas.junction_area).epsilon(1e-12));
    CHECK(merge.merged.junction_perimeter == Catch::Approx(areas.junction_perimeter).epsilon(1e-12));

    CHECK_THAT(merge.text, StartsWith("* written by pexcheck merge from ifk_ll__dlrtp_1.on.spice, with AD, AS, PD "
                                      "and PS from ifk_ll__dlrtp_1.off.spice\n"
                                      ".subckt ifk_ll__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q\n"));
    CHECK_THAT(merge.text, ContainsSubstring("X4 VPWR.t0 a_120_21# Q.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt "
                                             "ad=0.1806 pd=1.57143 as=0.2226 ps=2.21 w=0.84 l=0.18\n"));
    CHECK_THAT(merge.text, ContainsSubstring("R71 VNB.t7 VNB.t4 1310.03\n"));
    CHECK(merge.text.find("\nX2 ") < merge.text.find("\nX10 "));
    CHECK(merge.text.find("\nX15 ") < merge.text.find("\nR0 "));
    CHECK(merge.text.find("\nR71 ") < merge.text.find("\nC0 "));
}

TEST_CASE("pexcheck merge gives the same bytes whatever the order of the device lines", "[pexcheck]")
{
    const Scratch scratch;
    const std::string on_text = read_text(case_file("ifk_ll__dlrtp_1.on.spice"));
    const std::string off_text = read_text(case_file("ifk_ll__dlrtp_1.off.spice"));
    const std::string on = scratch.write("given/ifk_ll__dlrtp_1.on.spice", on_text);
    const std::string off = scratch.write("given/ifk_ll__dlrtp_1.off.spice", off_text);
    const std::string on_shuffled = scratch.write("shuffled/ifk_ll__dlrtp_1.on.spice", shuffled_devices(on_text, 1));
    const std::string off_shuffled = scratch.write("shuffled/ifk_ll__dlrtp_1.off.spice", shuffled_devices(off_text, 2));

    auto merged = [&](const std::string& on_file, const std::string& off_file, const std::string& name) {
        const cellchar::PexMerge merge = cellchar::merge_pex(on_file, off_file, scratch.file(name));
        INFO(all_text(merge.faults));
        REQUIRE(merge.ok());
        REQUIRE(cellchar::write_all({{scratch.file(name), merge.text}, {scratch.file(name + ".csv"), merge.summary()}})
                    .empty());
        return read_text(scratch.file(name)) + read_text(scratch.file(name + ".csv"));
    };

    const std::string reference = merged(on, off, "reference.spice");
    CHECK(merged(on_shuffled, off, "on_shuffled.spice") == reference);
    CHECK(merged(on, off_shuffled, "off_shuffled.spice") == reference);
    CHECK(merged(on_shuffled, off_shuffled, "both_shuffled.spice") == reference);
}

TEST_CASE("pexcheck merge refuses the two netlists given in each other's roles", "[pexcheck]")
{
    const std::string on = case_file("small.on.spice");
    const std::string off = case_file("small.off.spice");

    const cellchar::PexMerge swapped = cellchar::merge_pex(off, on, "merged.spice");
    REQUIRE_FALSE(swapped.ok());
    CHECK(swapped.text.empty());
    CHECK(ids(swapped.faults) ==
          std::vector<std::string>{"PX-014", "PX-006", "PX-006", "PX-006", "PX-006", "PX-016", "PX-016"});
    CHECK_THAT(swapped.faults.front().text(), ContainsSubstring("small.on.spice: PX-014: the --off netlist fails"));

    const cellchar::PexMerge off_twice = cellchar::merge_pex(off, off, "merged.spice");
    CHECK(ids(off_twice.faults) == std::vector<std::string>{"PX-016"});
    CHECK_THAT(off_twice.faults.front().text(), ContainsSubstring("--on netlist holds no resistor"));

    CHECK(cellchar::merge_pex(on, off, "merged.spice").ok());
}

TEST_CASE("pexcheck merge refuses a device of another W, and one a step past the same", "[pexcheck]")
{
    const cellchar::PexMerge wider = cellchar::merge_pex(case_file("small.on.spice"), case_file("other_w.off.spice"),
                                                         "merged.spice");
    REQUIRE(ids(wider.faults) == std::vector<std::string>{"PX-021"});
    CHECK_THAT(wider.faults.front().text(), ContainsSubstring("small.on.spice:7: PX-021: device X2: W=0.42 here, "
                                                              "0.52 in"));
    CHECK_THAT(wider.faults.front().text(), ContainsSubstring("other_w.off.spice:7"));
    CHECK(wider.text.empty());

    const Scratch scratch;
    const std::string off_text = read_text(case_file("small.off.spice"));
    const std::string near = scratch.write("near.spice", edited(off_text, kX2, edited(kX2, "w=0.42", "w=0.4200001")));
    const std::string same = scratch.write("same.spice", edited(off_text, kX2, edited(kX2, "w=0.42", "w=0.420")));
    CHECK(ids(cellchar::merge_pex(case_file("small.on.spice"), near, "m.spice").faults) ==
          std::vector<std::string>{"PX-021"});
    CHECK(cellchar::merge_pex(case_file("small.on.spice"), same, "m.spice").ok());

    const std::string multiplied = scratch.write("m2.spice", edited(off_text, kX2, kX2 + " m=2"));
    CHECK(ids(cellchar::merge_pex(case_file("small.on.spice"), multiplied, "m.spice").faults) ==
          std::vector<std::string>{"PX-021"});
}

TEST_CASE("pexcheck merge refuses a device in one netlist only, in both directions", "[pexcheck]")
{
    const cellchar::PexMerge on_only = cellchar::merge_pex(case_file("small.on.spice"),
                                                           case_file("without_x3.off.spice"), "merged.spice");
    REQUIRE(ids(on_only.faults) == std::vector<std::string>{"PX-019"});
    CHECK_THAT(on_only.faults.front().text(),
               ContainsSubstring("small.on.spice:9: PX-019: device X3 is in the --on netlist only"));

    const cellchar::PexMerge off_only = cellchar::merge_pex(case_file("without_x3.on.spice"),
                                                            case_file("small.off.spice"), "merged.spice");
    REQUIRE(ids(off_only.faults) == std::vector<std::string>{"PX-019"});
    CHECK_THAT(off_only.faults.front().text(),
               ContainsSubstring("small.off.spice:9: PX-019: device X3 is in the --off netlist only"));
}

TEST_CASE("pexcheck merge refuses terminals whose base names differ", "[pexcheck]")
{
    const cellchar::PexMerge gate = cellchar::merge_pex(case_file("small.on.spice"), case_file("other_gate.off.spice"),
                                                        "merged.spice");
    REQUIRE(ids(gate.faults) == std::vector<std::string>{"PX-022"});
    CHECK_THAT(gate.faults.front().text(), ContainsSubstring("device X2: gate on a_616_47# here, on GATE in"));

    const Scratch scratch;
    const std::string on_text = read_text(case_file("small.on.spice"));
    const std::string body = scratch.write("body.spice", edited(on_text, "a_846_47# VNB.t2 ", "a_846_47# VNB.t2x "));
    const cellchar::PexMerge suffix = cellchar::merge_pex(body, case_file("small.off.spice"), "merged.spice");
    REQUIRE(ids(suffix.faults) == std::vector<std::string>{"PX-022"});
    CHECK_THAT(suffix.faults.front().text(), ContainsSubstring("body on VNB.t2x here, on VNB in"));
}

TEST_CASE("pexcheck merge refuses another model, cell name or port list", "[pexcheck]")
{
    const Scratch scratch;
    const std::string on_text = read_text(case_file("small.on.spice"));
    const std::string off = case_file("small.off.spice");

    const std::string model = scratch.write(
        "model.spice", edited(on_text, "VNB.t2 sky130_fd_pr__nfet_01v8", "VNB.t2 sky130_fd_pr__special_nfet_01v8"));
    CHECK(ids(cellchar::merge_pex(model, off, "m.spice").faults) == std::vector<std::string>{"PX-020"});

    const std::string cell = scratch.write("cell.spice", edited(on_text, ".subckt ifk_ll__dlrtp_1", ".subckt other"));
    CHECK(ids(cellchar::merge_pex(cell, off, "m.spice").faults) == std::vector<std::string>{"PX-017"});

    const std::string ports = scratch.write("ports.spice", edited(on_text, "VPWR Q\n", "Q VPWR\n"));
    CHECK(ids(cellchar::merge_pex(ports, off, "m.spice").faults) == std::vector<std::string>{"PX-018"});

    const std::string floating = scratch.write("floating.spice", edited(on_text, "C4 GATE.t2 VNB 0.09841f",
                                                                        "C4 GATE.t2 VNB 0.09841f $ **FLOATING"));
    CHECK(ids(cellchar::merge_pex(floating, off, "m.spice").faults) == std::vector<std::string>{"PX-015", "PX-008"});

    CHECK(ids(cellchar::merge_pex(scratch.file("absent.spice"), off, "m.spice").faults) ==
          std::vector<std::string>{"PX-015", "PX-001"});
}

TEST_CASE("pexcheck writes every output file or none", "[pexcheck]")
{
    const Scratch scratch;
    const std::string merged = scratch.file("merged.spice");
    const std::string summary = scratch.file("summary.csv");

    const std::vector<cellchar::PexFault> refused =
        cellchar::write_all({{merged, "text\n"}, {scratch.file("absent/summary.csv"), "line\n"}});
    REQUIRE(ids(refused) == std::vector<std::string>{"PX-024"});
    CHECK(fs::is_empty(scratch.file("")));

    REQUIRE(cellchar::write_all({{merged, "text\n"}, {summary, "line\n"}}).empty());
    CHECK(read_text(merged) == "text\n");
    CHECK(read_text(summary) == "line\n");
    CHECK_FALSE(fs::exists(merged + ".partial"));
}

// command line

TEST_CASE("pexcheck exits 1 naming the fault of a refused netlist, and 0 on a good one", "[pexcheck]")
{
    const Run refused = run_binary("check '" + case_file("small.off.spice") + "' '" + case_file("zero_ad.spice") + "'");
    CHECK(refused.status == 1);
    CHECK_THAT(refused.output, ContainsSubstring("zero_ad.spice:7: PX-006: device X2: AD=0 is not positive"));
    CHECK_THAT(refused.output, ContainsSubstring("small.off.spice: cell ifk_ll__dlrtp_1, 4 devices"));

    const Run good = run_binary("check '" + case_file("small.off.spice") + "'");
    CHECK(good.status == 0);
    CHECK_THAT(good.output, ContainsSubstring("4 devices, junction area 0.6734 um2"));

    CHECK(run_binary("check").status == 2);
    CHECK_THAT(run_binary("merge --on x").output, ContainsSubstring("PX-025"));
}

TEST_CASE("pexcheck merge on the command line writes the netlist and summary only when both netlists agree",
          "[pexcheck]")
{
    const Scratch scratch;
    const std::string on = case_file("small.on.spice");
    const std::string off = case_file("small.off.spice");
    const std::string merged = scratch.file("merged.spice");
    const std::string summary = scratch.file("summary.csv");

    const Run swapped = run_binary("merge --on '" + off + "' --off '" + on + "' --out '" + merged + "' --summary '" +
                                   summary + "'");
    CHECK(swapped.status == 1);
    CHECK_THAT(swapped.output, ContainsSubstring("PX-014"));
    CHECK_FALSE(fs::exists(merged));
    CHECK_FALSE(fs::exists(summary));

    const Run good = run_binary("merge --on '" + on + "' --off '" + off + "' --out '" + merged + "' --summary '" +
                                summary + "'");
    INFO(good.output);
    CHECK(good.status == 0);
    CHECK_THAT(good.output, ContainsSubstring("2 of 4 devices had a zero, missing or suffixed AD, AS, PD or PS"));
    CHECK(read_text(summary) == "ifk_ll__dlrtp_1,4,2,0.6734\n");

    const Run again = run_binary("check '" + merged + "'");
    CHECK(again.status == 0);
}
