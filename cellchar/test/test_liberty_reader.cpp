#include "error.hpp"
#include "support.hpp"
#include "liberty_reader.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;
using cellchar::CharError;
using Numbers = std::vector<double>;
using Strings = std::vector<std::string>;
namespace error_id = liberty::error_id;

namespace {

const std::string small_lib = CELLCHAR_CASES "/liberty/small.lib";

CharError read_error(const std::string& text)
{
    try {
        liberty::read_string(text, "broken.lib");
    } catch (const CharError& error) {
        return error;
    }
    FAIL("no CharError for:\n" << text);
    throw std::logic_error("unreachable");
}


}  // namespace

TEST_CASE("a small library reads into nested groups with their arguments and lines")
{
    const liberty::Group library = liberty::read_file(small_lib);
    CHECK(library.type == "library");
    CHECK(library.args == Strings{"small_lib"});
    CHECK(library.line == 2);

    REQUIRE(library.groups.size() == 3);
    CHECK(library.groups[0].type == "lu_table_template");
    CHECK(library.groups_of("cell").size() == 2);

    const liberty::Group* inverter = library.group("cell", "small_inv");
    REQUIRE(inverter != nullptr);
    CHECK(inverter->line == 17);
    CHECK(inverter->value("area") == "3.7536");

    const liberty::Group* output = inverter->group("pin", "Y");
    REQUIRE(output != nullptr);
    CHECK(output->value("function") == "!A");
    const liberty::Group* timing = output->group("timing");
    REQUIRE(timing != nullptr);
    CHECK(timing->args.empty());
    CHECK(timing->value("timing_sense") == "negative_unate");
}

TEST_CASE("simple and complex attributes keep their values without quotes")
{
    const liberty::Group library = liberty::read_file(small_lib);

    const liberty::Attribute* delay_model = library.attribute("delay_model");
    REQUIRE(delay_model != nullptr);
    CHECK_FALSE(delay_model->complex);
    CHECK(delay_model->values == Strings{"table_lookup"});
    CHECK(delay_model->line == 4);

    const liberty::Attribute* load_unit = library.attribute("capacitive_load_unit");
    REQUIRE(load_unit != nullptr);
    CHECK(load_unit->complex);
    CHECK(load_unit->values == Strings{"1", "pf"});

    CHECK(library.attribute("define")->values == Strings{"sim_opt", "timing", "string"});
    CHECK(library.attribute("technology")->values == Strings{"cmos"});
    CHECK(library.attribute("missing") == nullptr);
}

TEST_CASE("comments, continuations and quoted strings are taken apart")
{
    const liberty::Group library = liberty::read_file(small_lib);

    CHECK(library.value("comment") == "a string with : ; , { } ( ) /* inside");
    CHECK(library.value("revision") == "1.0");

    const liberty::Group* pattern = library.group("lu_table_template", "del_2_3");
    REQUIRE(pattern != nullptr);
    CHECK(pattern->attribute("index_2")->values == Strings{"0.0005, 0.0034, 0.1575"});

    const liberty::Group* timing = library.group("cell", "small_inv")->group("pin", "Y")->group("timing");
    const liberty::Group* rise = timing->group("cell_rise");
    REQUIRE(rise != nullptr);
    CHECK(rise->args == Strings{"del_2_3"});
    CHECK(rise->attribute("values")->values == Strings{"0.0210, 0.0305, 0.1650", "0.0480, 0.0620, 0.2100"});
    CHECK(rise->attribute("values")->line == 30);

    const liberty::Group* bus = library.group("cell", "small_bus")->group("bus", "data");
    REQUIRE(bus != nullptr);
    CHECK(bus->group("pin", "data[3:0]") != nullptr);
}

TEST_CASE("group lookups match the type and the first argument")
{
    const liberty::Group library = liberty::read_file(small_lib);
    const liberty::Group* inverter = library.group("cell", "small_inv");
    REQUIRE(inverter != nullptr);

    CHECK(inverter->group("pin")->args == Strings{"A"});
    CHECK(inverter->group("pin", "Y")->args == Strings{"Y"});
    CHECK(inverter->group("pin", "Z") == nullptr);
    CHECK(inverter->group("bus") == nullptr);
    CHECK(inverter->groups_of("pin").size() == 2);
    CHECK(inverter->groups_of("timing").empty());
}

TEST_CASE("a missing simple attribute throws LIB-008 naming the group and line")
{
    const liberty::Group library = liberty::read_file(small_lib);
    const liberty::Group* input = library.group("cell", "small_inv")->group("pin", "A");

    const CharError error = call_error([&] { input->value("function"); });
    CHECK(error.id() == error_id::missing_attribute);
    CHECK_THAT(error.what(), ContainsSubstring("pin (A) at line 19"));
    CHECK_THAT(error.what(), ContainsSubstring("'function'"));

    CHECK(call_error([&] { library.value("capacitive_load_unit"); }).id() == error_id::missing_attribute);
}

TEST_CASE("number lists allow spaces, signs and exponents")
{
    CHECK(liberty::numbers("0.01, 0.5,1.5") == Numbers{0.01, 0.5, 1.5});
    CHECK(liberty::numbers(" -0.2, +3e-3 ,1E2 ") == Numbers{-0.2, 0.003, 100.0});
    CHECK(liberty::numbers("7") == Numbers{7.0});
}

TEST_CASE("table values come back as rows")
{
    const liberty::Group library = liberty::read_file(small_lib);
    const liberty::Group* timing = library.group("cell", "small_inv")->group("pin", "Y")->group("timing");

    const std::vector<Numbers> rise = liberty::table_values(*timing->group("cell_rise"));
    REQUIRE(rise.size() == 2);
    CHECK(rise[0] == Numbers{0.0210, 0.0305, 0.1650});
    CHECK(rise[1] == Numbers{0.0480, 0.0620, 0.2100});
    CHECK(liberty::table_values(*timing->group("cell_fall")).size() == 2);
}

TEST_CASE("the kit's typical library gives the dlrtp_1 GATE to Q delay")
{
    const char* root = std::getenv("PDK_ROOT");
    const std::string path = std::string(root ? root : "/opt/pdk") +
                             "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    if (!std::filesystem::exists(path))
        SKIP("no kit library at " << path);

    const liberty::Group library = liberty::read_file(path);
    CHECK(library.args == Strings{"sky130_fd_sc_hd__tt_025C_1v80"});

    const liberty::Group* cell = library.group("cell", "sky130_fd_sc_hd__dlrtp_1");
    REQUIRE(cell != nullptr);
    const liberty::Group* output = cell->group("pin", "Q");
    REQUIRE(output != nullptr);

    const liberty::Group* gate = nullptr;
    for (const liberty::Group* timing : output->groups_of("timing"))
        if (timing->value("related_pin") == "GATE")
            gate = timing;
    REQUIRE(gate != nullptr);
    CHECK(gate->value("timing_type") == "rising_edge");

    const liberty::Group* rise = gate->group("cell_rise");
    REQUIRE(rise != nullptr);
    const liberty::Attribute* index = rise->attribute("index_1");
    REQUIRE(index != nullptr);
    REQUIRE(index->values.size() == 1);
    const Numbers transitions = liberty::numbers(index->values.front());
    REQUIRE(transitions.size() == 7);
    CHECK(transitions.front() == 0.01);
    CHECK(liberty::table_values(*rise).size() == 7);
}

TEST_CASE("a missing file fails with LIB-001")
{
    const std::string path = CELLCHAR_CASES "/liberty/no_such.lib";
    const CharError error = call_error([&] { liberty::read_file(path); });
    CHECK(error.id() == error_id::missing_file);
    CHECK_THAT(error.what(), ContainsSubstring(path));
}

TEST_CASE("an unclosed group fails with LIB-002 at the line it opens")
{
    const CharError error = read_error("library (x) {\n"
                                       "    cell (a) {\n"
                                       "        area : 1;\n"
                                       "}\n");
    CHECK(error.id() == error_id::unbalanced_brace);
    CHECK_THAT(error.what(), StartsWith("LIB-002 broken.lib:1: "));
    CHECK_THAT(error.what(), ContainsSubstring("'library'"));
}

TEST_CASE("a stray closing brace fails with LIB-002 at its line")
{
    const CharError error = read_error("library (x) {\n"
                                       "    area : 1;\n"
                                       "}\n"
                                       "}\n");
    CHECK(error.id() == error_id::unbalanced_brace);
    CHECK_THAT(error.what(), StartsWith("LIB-002 broken.lib:4: "));
}

TEST_CASE("an unterminated string fails with LIB-003 at the line it opens")
{
    const CharError error = read_error("library (x) {\n"
                                       "    cell (a) {\n"
                                       "        cell_footprint : \"inv ;\n"
                                       "        area : 1;\n"
                                       "    }\n"
                                       "}\n");
    CHECK(error.id() == error_id::unterminated_string);
    CHECK_THAT(error.what(), StartsWith("LIB-003 broken.lib:3: "));
}

TEST_CASE("an unterminated comment fails with LIB-004 at the line it opens")
{
    const CharError error = read_error("library (x) {\n"
                                       "    area : 1;\n"
                                       "    /* the end is missing\n"
                                       "}\n");
    CHECK(error.id() == error_id::unterminated_comment);
    CHECK_THAT(error.what(), StartsWith("LIB-004 broken.lib:3: "));
}

TEST_CASE("garbled statements fail with LIB-005 at their line")
{
    struct Case {
        const char* text;
        const char* where;
    };
    const Case cases[] = {
        {"library (x) {\n  pin (A) {\n    direction input;\n  }\n}\n", "broken.lib:3: "},
        {"library (x) {\n  capacitance : ;\n}\n", "broken.lib:2: "},
        {"library (x) {\n  area : 1 2;\n}\n", "broken.lib:2: "},
        {"library (x) {\n  index_1 (\"1, 2\" \"3\");\n}\n", "broken.lib:2: "},
        {"library (x) {\n  values (1, 2;\n}\n", "broken.lib:2: "},
        {"library (x) {\n  area : 1; \\ x\n}\n", "broken.lib:2: "},
        {"library (x) {\n}\ncell (y) {\n}\n", "broken.lib:3: "},
        {"/* nothing */\n", "broken.lib:2: "},
    };
    for (const Case& entry : cases) {
        const CharError error = read_error(entry.text);
        CHECK(error.id() == error_id::garbled_statement);
        CHECK_THAT(error.what(), StartsWith(std::string("LIB-005 ") + entry.where));
    }
}

TEST_CASE("garbled number lists fail with LIB-006")
{
    for (const char* list : {"0.01, 0.5x, 1.5", "0.01,, 0.5", "", "0.01, 0.5,", "1 2"}) {
        const CharError error = call_error([&] { liberty::numbers(list); });
        CHECK(error.id() == error_id::garbled_number);
        CHECK_THAT(error.what(), ContainsSubstring(std::string("'") + list + "'"));
    }
}

TEST_CASE("a ragged values table fails with LIB-007 naming the table")
{
    const liberty::Group library = liberty::read_string("library (x) {\n"
                                                        "  cell_rise (del) {\n"
                                                        "    values (\"1, 2, 3\", \\\n"
                                                        "            \"4, 5\");\n"
                                                        "  }\n"
                                                        "  cell_fall (del) {\n"
                                                        "    index_1 (\"1, 2\");\n"
                                                        "  }\n"
                                                        "  rise_transition (del) {\n"
                                                        "    values (\"1, 2\", \"3, x\");\n"
                                                        "  }\n"
                                                        "}\n");

    const CharError ragged = call_error([&] { liberty::table_values(*library.group("cell_rise")); });
    CHECK(ragged.id() == error_id::bad_table);
    CHECK_THAT(ragged.what(), ContainsSubstring("cell_rise (del) at line 2"));
    CHECK_THAT(ragged.what(), ContainsSubstring("row 2 has 2 entries"));

    const CharError missing = call_error([&] { liberty::table_values(*library.group("cell_fall")); });
    CHECK(missing.id() == error_id::bad_table);
    CHECK_THAT(missing.what(), ContainsSubstring("cell_fall (del) at line 6"));

    const CharError garbled = call_error([&] { liberty::table_values(*library.group("rise_transition")); });
    CHECK(garbled.id() == error_id::garbled_number);
    CHECK_THAT(garbled.what(), ContainsSubstring("rise_transition (del) at line 9"));
}
