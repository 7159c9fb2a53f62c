#include "netlist/spice.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using netlist::ParseError;
using Strings = std::vector<std::string>;
namespace error_id = netlist::error_id;

namespace {

ParseError read_error(const std::string& text)
{
    try {
        netlist::read_string(text, "case.spice");
    } catch (const ParseError& error) {
        return error;
    }
    FAIL("no ParseError for:\n" << text);
    throw std::logic_error("unreachable");
}

const netlist::Element& element(const netlist::Subckt& subckt, const std::string& name)
{
    for (const netlist::Element& candidate : subckt.elements)
        if (candidate.name == name)
            return candidate;
    FAIL("no element " << name << " in " << subckt.name);
    throw std::logic_error("unreachable");
}

}  // namespace

TEST_CASE("two subcircuits with continuations and comments")
{
    const netlist::Netlist netlist = netlist::read_file(NETLIST_CASES "/two_cells.spice");
    REQUIRE(netlist.subckts.size() == 2);
    CHECK(netlist.top.empty());

    const netlist::Subckt* inv = netlist.find("inv");
    REQUIRE(inv != nullptr);
    CHECK(inv->line == 3);
    CHECK(inv->ports == Strings{"A", "Y", "VGND", "VNB", "VPB", "VPWR"});
    REQUIRE(inv->elements.size() == 2);

    const netlist::Element& pull_up = element(*inv, "XP");
    CHECK(pull_up.kind == 'X');
    CHECK(pull_up.line == 5);
    CHECK(pull_up.nodes == Strings{"Y", "A", "VPWR", "VPB"});
    CHECK(pull_up.model == "sky130_fd_pr__pfet_01v8_hvt");
    CHECK(pull_up.params == std::map<std::string, std::string>{{"w", "630000u"}, {"l", "150000u"}});

    const netlist::Subckt* buf = netlist.find("buf");
    REQUIRE(buf != nullptr);
    REQUIRE(buf->elements.size() == 3);
    CHECK(element(*buf, "X1").nodes == Strings{"mid", "X", "VGND", "VNB", "VPB", "VPWR"});
    CHECK(element(*buf, "X1").model == "inv");

    const netlist::Element& cap = element(*buf, "C0");
    CHECK(cap.kind == 'C');
    CHECK(cap.nodes == Strings{"mid", "VGND"});
    CHECK(cap.value == "1.2fF");
    CHECK(cap.model.empty());
}

TEST_CASE("spaces around '=' are folded into key=value")
{
    const netlist::Netlist netlist = netlist::read_string(".subckt cell a b params: W = 1 l=2\n"
                                                          "M1 a b a a nch W = 0.42 l= 150e-3 NF =2 m={2 * k}\n"
                                                          ".ends\n");
    const netlist::Subckt& cell = netlist.subckts.at(0);
    CHECK(cell.ports == Strings{"a", "b"});
    CHECK(cell.params == std::map<std::string, std::string>{{"w", "1"}, {"l", "2"}});

    const netlist::Element& transistor = cell.elements.at(0);
    CHECK(transistor.kind == 'M');
    CHECK(transistor.model == "nch");
    CHECK(transistor.params ==
          std::map<std::string, std::string>{{"w", "0.42"}, {"l", "150e-3"}, {"nf", "2"}, {"m", "{2 * k}"}});
}

TEST_CASE("kit-style values convert to SI units")
{
    CHECK(netlist::parse_value("420000u") == 0.42);
    CHECK(netlist::parse_value("150000u") == 0.15);
    CHECK(netlist::parse_value("1e+06u") == 1.0);
    CHECK_THAT(netlist::parse_value("150e-3"), WithinRel(0.15, 1e-15));
}

TEST_CASE("parse_value accepts numbers with engineering suffixes")
{
    const std::vector<std::pair<std::string, double>> cases = {
        {"1", 1},         {"1.5", 1.5},     {"-2e-3", -2e-3}, {"0.42", 0.42},  {"1.5meg", 1.5e6},
        {"10f", 10e-15},  {"3p", 3e-12},    {"2n", 2e-9},     {"4m", 4e-3},    {"1k", 1e3},
        {"1g", 1e9},      {"1t", 1e12},     {"10fF", 10e-15}, {"2pF", 2e-12},  {"1MEG", 1e6},
        {"1mil", 25.4e-6}, {"1.8V", 1.8},   {".5", 0.5},      {"+3.", 3},      {"2.5E+1K", 25e3},
    };
    for (const auto& [text, expected] : cases) {
        CAPTURE(text);
        CHECK_THAT(netlist::parse_value(text), WithinRel(expected, 1e-12));
    }
}

TEST_CASE("parse_value rejects malformed numbers")
{
    for (const std::string text : {"", "abc", "1..2", "1e", "nan", "inf", "-", ".", "1e+", "1k2", "1 k", "1e999"}) {
        CAPTURE(text);
        try {
            netlist::parse_value(text, "values.spice", 7);
            FAIL("accepted");
        } catch (const ParseError& error) {
            CHECK(error.id() == error_id::bad_number);
            CHECK(error.file() == "values.spice");
            CHECK(error.line() == 7);
        }
    }
}

TEST_CASE("a garbled line reports its own line number")
{
    const ParseError error = read_error("* header\n"
                                        ".subckt cell a b\n"
                                        "X1 a b\n"
                                        "+ other\n"
                                        "42 bottles of beer\n"
                                        ".ends\n");
    CHECK(error.id() == error_id::unknown_line);
    CHECK(error.file() == "case.spice");
    CHECK(error.line() == 5);
    CHECK_THAT(error.what(), ContainsSubstring("'42'") && ContainsSubstring("case.spice:5"));
}

TEST_CASE("nested .subckt is an error")
{
    const ParseError error = read_error(".subckt outer a\n.subckt inner b\n.ends\n.ends\n");
    CHECK(error.id() == error_id::nested_subckt);
    CHECK(error.line() == 2);
}

TEST_CASE("missing .ends is an error")
{
    const ParseError error = read_error("\n.subckt cell a\nX1 a sub\n");
    CHECK(error.id() == error_id::unclosed_subckt);
    CHECK(error.line() == 2);
}

TEST_CASE("a stray or mismatched .ends is an error")
{
    CHECK(read_error("X1 a sub\n.ends\n").id() == error_id::stray_ends);
    CHECK(read_error(".subckt cell a\n.ends other\n").id() == error_id::ends_mismatch);
}

TEST_CASE("a missing file is an error")
{
    for (const std::string& path : {std::string(NETLIST_CASES "/absent.spice"), std::string(NETLIST_CASES)}) {
        CAPTURE(path);
        try {
            netlist::read_file(path);
            FAIL("no ParseError");
        } catch (const ParseError& error) {
            CHECK(error.id() == error_id::missing_file);
            CHECK(error.file() == path);
        }
    }
}

TEST_CASE("an empty netlist is an error")
{
    CHECK(read_error("").id() == error_id::empty_netlist);
    CHECK(read_error(".param x=1\n.end\n").id() == error_id::empty_netlist);
    try {
        netlist::read_file(NETLIST_CASES "/comments_only.spice");
        FAIL("no ParseError");
    } catch (const ParseError& error) {
        CHECK(error.id() == error_id::empty_netlist);
    }
}

TEST_CASE("an unknown dot-card is an error")
{
    const ParseError error = read_error("X1 a sub\n.tran 1n 10n\n");
    CHECK(error.id() == error_id::unknown_card);
    CHECK(error.line() == 2);
    CHECK_THAT(error.what(), ContainsSubstring("'.tran'"));
}

TEST_CASE("malformed lines are errors")
{
    const std::vector<std::pair<std::string, const char*>> cases = {
        {".subckt\n", error_id::missing_name},
        {".subckt w=1\n.ends\n", error_id::missing_name},
        {"X1 sub\n", error_id::too_few_tokens},
        {"M1 d g s nch\n", error_id::too_few_tokens},
        {"M1 d g s b nch extra\n", error_id::unexpected_token},
        {"R1 a b\n", error_id::too_few_tokens},
        {"C1 a b 1p 2p\n", error_id::unexpected_token},
        {"R1 a b 1k r=2k\n", error_id::duplicate_param},
        {"C1 a b 1.2.3f\n", error_id::bad_number},
        {"X1 a sub w=\n", error_id::empty_value},
        {"X1 a sub w = l=1\n", error_id::empty_value},
        {"X1 a sub 2=1\n", error_id::bad_key},
        {"X1 a sub {w}=1\n", error_id::bad_key},
        {"X1 a sub w=1 W=2\n", error_id::duplicate_param},
        {"X1 a sub w=1 b\n", error_id::unexpected_token},
        {".include \"models.spice\nX1 a sub\n", error_id::unbalanced},
        {"X1 a sub w={1+2\n", error_id::unbalanced},
        {"X1 a sub w=1+2}\n", error_id::unbalanced},
        {"+ a b\nX1 a sub\n", error_id::orphan_continuation},
        {"X1 a\x01 sub\n", error_id::bad_character},
        {".subckt a x\n.ends\n.subckt a y\n.ends\n", error_id::duplicate_subckt},
        {"X1 a sub\nX1 b sub\n", error_id::duplicate_element},
        {"X1 a {w\n+ }\n", error_id::bad_name},
        {".subckt cell \"a\"\n.ends\n", error_id::bad_name},
    };
    for (const auto& [text, id] : cases) {
        CAPTURE(text);
        CHECK(read_error(text).id() == id);
    }
}

TEST_CASE("inline comments need whitespace before the marker")
{
    const netlist::Netlist netlist = netlist::read_string("X1 a$1 b;2 sub $ comment\n;whole line\nX2 c sub ; comment\n");
    REQUIRE(netlist.top.size() == 2);
    CHECK(netlist.top[0].nodes == Strings{"a$1", "b;2"});
    CHECK(netlist.top[1].nodes == Strings{"c"});
}

TEST_CASE("other dot-cards are ignored and includes are not followed")
{
    const netlist::Netlist netlist = netlist::read_string(".INCLUDE \"/nonexistent/models.spice\"\n"
                                                          ".lib /nonexistent/models.lib tt\n"
                                                          ".param vdd = 1.8\n.options scale=1e-6\n"
                                                          ".global VDD\n.model dmod d (is=1e-14 n=1)\n"
                                                          "X1 a sub\n.end\n");
    CHECK(netlist.subckts.empty());
    CHECK(netlist.top.size() == 1);
}

TEST_CASE("other element kinds are kept")
{
    const netlist::Netlist netlist = netlist::read_string("D1 a k dmod area=2\n"
                                                          "Q1 c b e qmod\n"
                                                          "vclk clk 0 PULSE(0 1.8 0 10p 10p 1n 2n)\n"
                                                          "E1 out 0 in 0 2\n"
                                                          "R1 a b {rval}\n"
                                                          "R2 a b sky130_fd_pr__res_generic_m1 w=1 l=2\n"
                                                          "R3 a b r = {2 * k}\n"
                                                          "C1 a b 1p cmod\n");
    REQUIRE(netlist.top.size() == 8);
    CHECK(netlist.top[0].kind == 'D');
    CHECK(netlist.top[0].nodes == Strings{"a", "k"});
    CHECK(netlist.top[0].model == "dmod");
    CHECK(netlist.top[1].nodes == Strings{"c", "b", "e"});
    CHECK(netlist.top[2].kind == 'V');
    CHECK(netlist.top[2].nodes == Strings{"clk", "0"});
    CHECK(netlist.top[2].value == "PULSE(0 1.8 0 10p 10p 1n 2n)");
    CHECK(netlist.top[3].value == "in 0 2");
    CHECK(netlist.top[4].value == "{rval}");
    CHECK(netlist.top[5].model == "sky130_fd_pr__res_generic_m1");
    CHECK(netlist.top[5].value.empty());
    CHECK(netlist.top[6].value == "{2 * k}");
    CHECK(netlist.top[7].value == "1p");
    CHECK(netlist.top[7].model == "cmod");
}

TEST_CASE("find compares names case-sensitively")
{
    const netlist::Netlist netlist = netlist::read_string(".subckt Cell a\n.ends\n");
    CHECK(netlist.find("Cell") != nullptr);
    CHECK(netlist.find("cell") == nullptr);
    CHECK(netlist.find("other") == nullptr);
}

TEST_CASE("kit schematic of sky130_fd_sc_hd__dlrtp_1")
{
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    const std::string path = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    REQUIRE(std::filesystem::is_regular_file(path));

    const netlist::Netlist netlist = netlist::read_file(path);
    const netlist::Subckt* latch = netlist.find("sky130_fd_sc_hd__dlrtp_1");
    REQUIRE(latch != nullptr);
    CHECK(latch->ports == Strings{"D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"});
    REQUIRE(latch->elements.size() == 20);
    for (const netlist::Element& transistor : latch->elements) {
        CHECK(transistor.nodes.size() == 4);
        CHECK(netlist::parse_value(transistor.params.at("l")) == 0.15);
    }
}

TEST_CASE("parameter lines inside a subcircuit are kept by name")
{
    const netlist::Netlist netlist = netlist::read_string(".param top = 1\n"
                                                          ".subckt dev d g s b mult=1\n"
                                                          "+\n"
                                                          ".param l = 1 W=2 nrd = {0.14/w}\n"
                                                          "+ swx = shift * 2 + 0.01 sa=0\n"
                                                          "M1 d g s b nmos l={l}\n"
                                                          ".ends\n");
    const netlist::Subckt& device = netlist.subckts.at(0);
    CHECK(device.params == std::map<std::string, std::string>{{"mult", "1"}});
    CHECK(device.locals == std::map<std::string, std::string>{
                               {"l", "1"}, {"w", "2"}, {"nrd", "{0.14/w}"}, {"swx", "shift * 2 + 0.01"}, {"sa", "0"}});
}

TEST_CASE("malformed parameter lines inside a subcircuit are errors")
{
    const std::vector<std::pair<std::string, const char*>> cases = {
        {".subckt dev a\n.param 1\n.ends\n", error_id::unexpected_token},
        {".subckt dev a\n.param l =\n.ends\n", error_id::empty_value},
        {".subckt dev a\n.param f(x) = {x}\n.ends\n", error_id::bad_key},
        {".subckt dev a\n.param 2w = 1\n.ends\n", error_id::bad_key},
    };
    for (const auto& [text, id] : cases) {
        CAPTURE(text);
        CHECK(read_error(text).id() == id);
    }
}

TEST_CASE("include and library cards are recorded with their section")
{
    const netlist::Netlist netlist = netlist::read_string(".include top.spice\n"
                                                          ".lib tt\n"
                                                          ".inc \"a b.spice\"\n"
                                                          ".lib 'corners.spice' fets\n"
                                                          ".subckt dev a\n.ends\n"
                                                          ".endl tt\n"
                                                          ".subckt other a\n.ends\n");
    REQUIRE(netlist.includes.size() == 3);
    CHECK(netlist.includes[0].path == "top.spice");
    CHECK(netlist.includes[0].within.empty());
    CHECK(netlist.includes[1].path == "a b.spice");
    CHECK(netlist.includes[1].within == "tt");
    CHECK(netlist.includes[1].line == 3);
    CHECK(netlist.includes[2].path == "corners.spice");
    CHECK(netlist.includes[2].section == "fets");
    CHECK(netlist.sections == Strings{"tt"});
    CHECK(netlist.find("dev")->section == "tt");
    CHECK(netlist.find("other")->section.empty());
    CHECK(read_error(".include\n").id() == error_id::missing_name);
}

TEST_CASE("a capacitor may give its charge")
{
    const netlist::Netlist netlist = netlist::read_string("cg a b q='1e-15*v(a,b)'\n");
    CHECK(netlist.top.at(0).value == "'1e-15*v(a,b)'");
    CHECK(read_error("C1 a b 1f q='v(a)'\n").id() == error_id::duplicate_param);
}

TEST_CASE("a library section is read with the files it includes")
{
    const netlist::Library library = netlist::read_library(NETLIST_CASES "/library/models.lib.spice", "TYPICAL");
    CHECK(library.unread.empty());
    REQUIRE(library.netlists.size() == 4);
    CHECK(library.netlists[1].file == NETLIST_CASES "/library/parameters.spice");
    CHECK(library.netlists[3].file == NETLIST_CASES "/library/corners/slow.spice");

    const netlist::Netlist* holder = nullptr;
    const netlist::Subckt* nfet = library.find("TEST_NFET", &holder);
    REQUIRE(nfet != nullptr);
    CHECK(holder->file == NETLIST_CASES "/library/devices.spice");
    CHECK(nfet->line == 2);
    CHECK(nfet->ports == Strings{"d", "g", "s", "b"});
    CHECK(nfet->params == std::map<std::string, std::string>{{"mult", "1"}});
    CHECK(nfet->locals.size() == 10);
    CHECK(nfet->locals.at("swx_vth") == "vth_shift * 2 + 0.01");

    CHECK(library.find("test_varactor") != nullptr);
    CHECK(library.find("test_pfet") != nullptr);
    CHECK(library.find("test_pfet_fast") == nullptr);
    CHECK(library.find("test_nmos") == nullptr);
}

TEST_CASE("a library file that the reader refuses is listed, and the rest is read")
{
    const netlist::Library library = netlist::read_library(NETLIST_CASES "/library/models.lib.spice", "broken");
    REQUIRE(library.unread.size() == 1);
    CHECK(library.unread[0].file() == NETLIST_CASES "/library/garbled.spice");
    CHECK(library.unread[0].line() == 4);
    CHECK(library.unread[0].id() == error_id::unexpected_token);
    CHECK(library.find("test_alias") == nullptr);
    CHECK(library.find("test_nfet") != nullptr);
}

TEST_CASE("a missing section or included file is an error")
{
    try {
        netlist::read_library(NETLIST_CASES "/library/models.lib.spice", "fast");
        FAIL("no ParseError");
    } catch (const ParseError& error) {
        CHECK(error.id() == error_id::missing_section);
        CHECK_THAT(error.what(), ContainsSubstring("'fast'"));
    }
    try {
        netlist::read_library(NETLIST_CASES "/library/models.lib.spice", "slow");
        FAIL("no ParseError");
    } catch (const ParseError& error) {
        CHECK(error.id() == error_id::missing_file);
        CHECK(error.file() == NETLIST_CASES "/library/models.lib.spice");
        CHECK(error.line() == 14);
        CHECK_THAT(error.what(), ContainsSubstring("corners/absent.spice"));
    }
}

// one alias in the kit names its subcircuit after the parameters, which ngspice would take for 'b'
TEST_CASE("the kit's tt section and its device parameters")
{
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    const std::string path = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    const netlist::Library library = netlist::read_library(path, "tt");
    CHECK(library.netlists.size() > 100);
    for (const ParseError& error : library.unread) {
        CAPTURE(error.what());
        CHECK_THAT(error.file(), ContainsSubstring("sky130_fd_pr__special_pfet_latch.pm3.spice"));
    }

    for (const std::string name : {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}) {
        CAPTURE(name);
        const netlist::Netlist* holder = nullptr;
        const netlist::Subckt* device = library.find(name, &holder);
        REQUIRE(device != nullptr);
        CHECK_THAT(holder->file, ContainsSubstring("models_fet.spice"));
        CHECK(device->ports == Strings{"d", "g", "s", "b"});
        CHECK(device->params.count("mult") == 1);
        for (const std::string key : {"w", "l", "nf", "ad", "as", "pd", "ps"})
            CHECK(device->locals.count(key) == 1);
        CHECK(device->locals.count("wx") == 0);
    }
}
