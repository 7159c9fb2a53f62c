#include "error.hpp"
#include "support.hpp"
#include "liberty_reader.hpp"
#include "verilog_writer.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <catch2/matchers/catch_matchers_vector.hpp>

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
using cellchar::CharError;
using Strings = std::vector<std::string>;
namespace error_id = cellchar::verilog_error_id;

namespace {

const std::string case_dir = CELLCHAR_CASES "/verilog";

const liberty::Group& case_library()
{
    static const liberty::Group library = liberty::read_file(case_dir + "/case_tt.lib");
    return library;
}

std::string write_cases(const Strings& cells = {"case_dlrtp", "case_dlclkp"})
{
    return cellchar::verilog_library(case_library(), "lib/case_tt.lib", cells, case_dir + "/cells");
}

// the lines between specify and endspecify of one module, without indentation
Strings specify_lines(const std::string& text, const std::string& module)
{
    std::istringstream stream(text.substr(text.find("module " + module + " ")));
    Strings lines;
    bool inside = false;
    for (std::string line; std::getline(stream, line);) {
        line.erase(0, line.find_first_not_of(' '));
        if (line == "endspecify")
            break;
        if (inside)
            lines.push_back(line);
        if (line == "specify")
            inside = true;
    }
    return lines;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const std::size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}


}  // namespace

TEST_CASE("the file names its writer and Liberty, then sets the timescale")
{
    const std::string text = write_cases();
    CHECK_THAT(text, StartsWith("// written by cellchar from lib/case_tt.lib\n"
                                "`timescale 1ns/1ps\n"
                                "\n"
                                "module case_dlrtp ("));
}

TEST_CASE("the latch gets its delays and checks from the nearest table entries")
{
    CHECK(specify_lines(write_cases(), "case_dlrtp") == Strings{
                                                          "(D => Q) = (0.5314, 0.3191);",
                                                          "(posedge GATE => (Q +: D)) = (0.4924, 0.3652);",
                                                          "(RESET_B => Q) = (0.2063);",
                                                          "$setuphold(negedge GATE, posedge D, 0.2217, -0.2092);",
                                                          "$setuphold(negedge GATE, negedge D, 0.0386, -0.0261);",
                                                          "$recrem(posedge RESET_B, negedge GATE, -0.0383, 0.0520);",
                                                          "$width(posedge GATE, 0.1819);",
                                                          "$width(negedge RESET_B, 0.1094);",
                                                      });
}

TEST_CASE("the clock gate gets lone setups and reads a load-first table the right way round")
{
    CHECK(specify_lines(write_cases(), "case_dlclkp") == Strings{
                                                           "(CLK => GCLK) = (0.1812, 0.1357);",
                                                           "$setup(posedge GATE, posedge CLK, 0.0820);",
                                                           "$setup(negedge GATE, posedge CLK, 0.1130);",
                                                           "$width(negedge CLK, 0.1521);",
                                                       });
}

TEST_CASE("another point picks other table entries")
{
    const std::string text = cellchar::verilog_library(case_library(), "lib/case_tt.lib", {"case_dlrtp"},
                                                       case_dir + "/cells", {1.0, 0.0005});
    const Strings lines = specify_lines(text, "case_dlrtp");
    REQUIRE(lines.size() == 8);
    CHECK(lines[0] == "(D => Q) = (1.1000, 0.6000);");
    CHECK(lines[3] == "$setuphold(negedge GATE, posedge D, 0.4100, -0.3500);");
    CHECK(lines[6] == "$width(posedge GATE, 0.8333);");
    CHECK(cellchar::specify_mismatches(case_library(), text, {1.0, 0.0005}).empty());
    CHECK_FALSE(cellchar::specify_mismatches(case_library(), text).empty());
}

TEST_CASE("the cell's own text is kept and the block sits above endmodule")
{
    const std::string text = write_cases();
    const std::string original = read_text(case_dir + "/cells/case_dlclkp/case_dlclkp.v");
    const std::string head = original.substr(0, original.find("endmodule"));
    CHECK_THAT(text, ContainsSubstring(head + "    specify\n"));
    CHECK_THAT(text, ContainsSubstring("    endspecify\n\nendmodule\n"));
    CHECK_THAT(text, ContainsSubstring("// enable is caught while CLK is low"));
}

TEST_CASE("the writer's own output has no mismatches")
{
    CHECK(cellchar::specify_mismatches(case_library(), write_cases()).empty());
}

TEST_CASE("a scalar table gives a delay with no index")
{
    const std::string text = "module case_buf (X, A);\n"
                             "    specify\n"
                             "        (A => X) = (0.0500, 0.04);\n"
                             "    endspecify\n"
                             "endmodule\n";
    CHECK(cellchar::specify_mismatches(case_library(), text).empty());
}

TEST_CASE("a changed delay is a mismatch naming the entry and its table")
{
    const std::string text = replaced(write_cases(), "(D => Q) = (0.5314, 0.3191);", "(D => Q) = (0.5315, 0.3191);");
    const Strings mismatches = cellchar::specify_mismatches(case_library(), text);
    REQUIRE(mismatches.size() == 1);
    CHECK_THAT(mismatches[0], StartsWith("case_dlrtp: (D => Q) rise is 0.5315"));
    CHECK_THAT(mismatches[0], ContainsSubstring("cell_rise of pin Q from D"));
    CHECK_THAT(mismatches[0], ContainsSubstring("is 0.5314"));
}

TEST_CASE("rise and fall swapped are two mismatches")
{
    const std::string text = replaced(write_cases(), "(posedge GATE => (Q +: D)) = (0.4924, 0.3652);",
                                      "(posedge GATE => (Q +: D)) = (0.3652, 0.4924);");
    const Strings mismatches = cellchar::specify_mismatches(case_library(), text);
    REQUIRE(mismatches.size() == 2);
    CHECK_THAT(mismatches[0], StartsWith("case_dlrtp: (posedge GATE => (Q +: D)) rise is 0.3652"));
    CHECK_THAT(mismatches[1], StartsWith("case_dlrtp: (posedge GATE => (Q +: D)) fall is 0.4924"));
}

TEST_CASE("a removed entry is a Liberty arc with no specify entry")
{
    const std::string text = replaced(write_cases(), "        $width(negedge CLK, 0.1521);\n", "");
    CHECK(cellchar::specify_mismatches(case_library(), text) ==
          Strings{"case_dlclkp: Liberty arc $width(negedge CLK) has no specify entry"});
}

TEST_CASE("a new Liberty arc with no specify entry is a mismatch")
{
    liberty::Group library = case_library();
    liberty::Group* cell = nullptr;
    for (liberty::Group& candidate : library.groups)
        if (candidate.type == "cell" && candidate.args == Strings{"case_dlclkp"})
            cell = &candidate;
    REQUIRE(cell != nullptr);
    liberty::Group* output = nullptr;
    for (liberty::Group& candidate : cell->groups)
        if (candidate.type == "pin" && candidate.args == Strings{"GCLK"})
            output = &candidate;
    REQUIRE(output != nullptr);

    liberty::Group arc = output->groups.front();
    for (liberty::Attribute& attribute : arc.attributes)
        if (attribute.name == "related_pin")
            attribute.values = {"GATE"};
    output->groups.push_back(arc);

    CHECK(cellchar::specify_mismatches(library, write_cases()) ==
          Strings{"case_dlclkp: Liberty arc (GATE => GCLK) has no specify entry"});
}

TEST_CASE("a specify entry with no Liberty arc is a mismatch")
{
    const std::string text = replaced(write_cases(), "        $width(negedge CLK, 0.1521);\n",
                                      "        $width(negedge CLK, 0.1521);\n"
                                      "        $hold(posedge CLK, posedge GATE, 0.0100);\n");
    CHECK(cellchar::specify_mismatches(case_library(), text) ==
          Strings{"case_dlclkp: $hold(posedge CLK, posedge GATE) has no Liberty arc"});
}

TEST_CASE("a delay with a value that has no table is a mismatch")
{
    const std::string text =
        replaced(write_cases(), "(RESET_B => Q) = (0.2063);", "(RESET_B => Q) = (0.1000, 0.2063);");
    const Strings mismatches = cellchar::specify_mismatches(case_library(), text);
    REQUIRE(mismatches.size() == 1);
    CHECK_THAT(mismatches[0], StartsWith("case_dlrtp: (RESET_B => Q) has 2 values, Liberty gives 1 (fall)"));
}

TEST_CASE("a missing cell Verilog file fails with VLG-001 naming the cell")
{
    const CharError error = call_error([] { write_cases({"case_dlrtp", "case_buf"}); });
    CHECK(error.id() == error_id::missing_cell_file);
    CHECK_THAT(error.what(), ContainsSubstring("cell case_buf"));
    CHECK_THAT(error.what(), ContainsSubstring("case_buf/case_buf.v"));
}

TEST_CASE("a cell that is not in the Liberty fails with VLG-002 naming the cell")
{
    const CharError error = call_error([] { write_cases({"case_dlrtn"}); });
    CHECK(error.id() == error_id::missing_cell);
    CHECK_THAT(error.what(), ContainsSubstring("cell case_dlrtn"));
}
