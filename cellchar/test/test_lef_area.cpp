#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <string>

#include "error.hpp"
#include "liberty_writer.hpp"
#include "support.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kLef = CELLCHAR_CASES "/lef/two_cells.lef";

}  // namespace

TEST_CASE("the area is the SIZE of the cell's own MACRO in a library LEF, whichever comes first")
{
    CHECK(cellchar::lef_area(kLef, "second_1") == Approx(6.44 * 2.72));
    CHECK(cellchar::lef_area(kLef, "first_1") == Approx(0.92 * 2.72));
}

TEST_CASE("a cell with no MACRO, a garbled SIZE and a missing LEF fail with CC-073 naming the cell")
{
    auto absent = call_error([] { cellchar::lef_area(kLef, "fourth_1"); });
    CHECK(absent.id() == "CC-073");
    CHECK_THAT(absent.what(), ContainsSubstring("fourth_1") && ContainsSubstring("no SIZE line"));

    auto garbled = call_error([] { cellchar::lef_area(kLef, "third_1"); });
    CHECK(garbled.id() == "CC-073");
    CHECK_THAT(garbled.what(), ContainsSubstring("third_1") && ContainsSubstring("garbled SIZE"));

    auto missing = call_error([] { cellchar::lef_area(CELLCHAR_CASES "/lef/no_such.lef", "first_1"); });
    CHECK(missing.id() == "CC-073");
    CHECK_THAT(missing.what(), ContainsSubstring("cannot read"));
}
