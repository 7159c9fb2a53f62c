#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>

#include "description.hpp"
#include "error.hpp"
#include "job.hpp"
#include "runner.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kIdeal = CELLCHAR_CASES "/ideal";

// a job on one of the ideal cells, with one constraint point at the slews given (ns)
cellchar::Job ideal_job(const std::string& cell, const std::string& description, double related, double constrained)
{
    cellchar::Job job;
    job.description = cellchar::read_description(kIdeal + "/" + description, cell);
    cellchar::bind(job.description, {"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"});
    job.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    job.grids.transition = {0.01};
    job.grids.load = {0.0005};
    job.grids.related_transition = {related};
    job.grids.constrained_transition = {constrained};
    job.netlist = kIdeal + "/" + cell + ".spice";
    job.models = kIdeal + "/ideal.lib";
    job.folder = (std::filesystem::temp_directory_path() / ("cellchar_test_" + cell)).string();
    job.timing.step_base = 0.5e-9;

    // an ideal switch acts between two time points, so the trials step finely
    job.timing.search_step = 1e-12;
    return job;
}

// what the hold_dip deck prints when everything works, leaving out the lines a case replaces
std::string good_log(const std::string& leave_out = "")
{
    std::string lines[] = {
        "cellchar begin c0_0_0",
        "cellchar trial c0_0_0 3.2E-11 1",
        "cellchar search c0_0_0 5.0E-11 4.8E-11 1",
        "cellchar hold -1.8E-09 0 0 1.8",
        "cellchar end",
    };
    std::string log = "Circuit: hold_dip\n";
    for (const auto& line : lines)
        if (leave_out.empty() || line.rfind(leave_out, 0) != 0)
            log += line + "\n";
    return log;
}

}  // namespace

TEST_CASE("worst-of picks the greatest and least-of the smallest in either order")
{
    CHECK(cellchar::worst_of({0.25, 0.75}) == 0.75);
    CHECK(cellchar::worst_of({0.75, 0.25}) == 0.75);
    CHECK(cellchar::worst_of({-0.3, -0.1}) == -0.1);
    CHECK(cellchar::least_of({0.25, 0.75}) == 0.25);
    CHECK(cellchar::least_of({0.75, 0.25}) == 0.25);
    CHECK(cellchar::least_of({-0.1, -0.3}) == -0.3);
    CHECK_THROWS_WITH(cellchar::worst_of({}), ContainsSubstring("CC-040"));
    CHECK_THROWS_WITH(cellchar::least_of({}), ContainsSubstring("CC-040"));
}

TEST_CASE("side states keep the slowest delay and slew and the greatest constraint, in either order")
{
    auto job = ideal_job("hold_dip", "sides.char", 0.1, 0.01);
    // edge at one step (0.5 ns plus 25 ps of load) for the first arc, two steps for the second; ramp 16.67 ps
    double step = 0.5e-9 + 5e4 * 0.5e-15;
    double middle[2] = {step + 0.01e-9 / 0.6 / 2, 2 * step + 0.01e-9 / 0.6 / 2};
    auto log_with = [&](double first_delay, double second_delay, const char* first_slew, const char* second_slew,
                        double first_hold, double second_hold) {
        std::string log;
        log += "cellchar delay 0 0 0 " + cellchar::format_number(middle[0] + first_delay) + " " + first_slew + " -1E-15 0 1.8\n";
        log += "cellchar delay 1 0 0 " + cellchar::format_number(middle[1] + second_delay) + " " + second_slew + " -3E-15 0 1.8\n";
        log += "cellchar begin c0_0_0\ncellchar search c0_0_0 " + cellchar::format_number(first_hold) + " -1E-9 1\n";
        log += "cellchar begin c1_0_0\ncellchar search c1_0_0 " + cellchar::format_number(second_hold) + " -1E-9 1\n";
        return log + "cellchar end\n";
    };
    for (bool swapped : {false, true}) {
        auto results = swapped ? cellchar::parse_results(job, log_with(2e-10, 1e-10, "5E-11", "3E-11", 3e-11, -4e-11))
                               : cellchar::parse_results(job, log_with(1e-10, 2e-10, "3E-11", "5E-11", -4e-11, 3e-11));
        REQUIRE(results.delays.size() == 1);
        CHECK(std::abs(results.delays[0].delay.values[0][0] - 0.2) < 1e-6);
        CHECK(std::abs(results.delays[0].slew.values[0][0] - 0.05) < 1e-9);
        // energy is the mean of 1.8 fJ and 5.4 fJ less each rising load's 1.62 fJ
        CHECK(std::abs(results.delays[0].energy.values[0][0] - (3.6e-3 - 1.62e-3)) < 1e-7);
        REQUIRE(results.constraints.size() == 1);
        CHECK(std::abs(results.constraints[0].value.values[0][0] - 0.03) < 1e-9);
    }
}

TEST_CASE("a complete log parses into the search's passing end and the hold state's power")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    auto results = cellchar::parse_results(job, good_log());
    REQUIRE(results.constraints.size() == 1);
    CHECK(results.constraints[0].value.values[0][0] == 0.05);
    REQUIRE(results.hold.has_value());
    CHECK(results.hold->when == "D&!GATE");
    CHECK(results.hold->power == 1.8 * 1.8e-9);
    CHECK(results.transients == 2);
}

TEST_CASE("a measure line that cannot be parsed fails with CC-051 naming the folder")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    std::string log = good_log("cellchar search") + "cellchar search c0_0_0 5.0E-11 &m_hi 1\n";
    CHECK_THROWS_WITH(cellchar::parse_results(job, log),
                      ContainsSubstring("CC-051") && ContainsSubstring(job.folder) && ContainsSubstring("&m_hi"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, good_log() + "cellchar shape 1 2\n"), ContainsSubstring("CC-051"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, good_log("cellchar search") + "cellchar search c0_0_0 5.0E-11\n"),
                      ContainsSubstring("CC-051"));
}

TEST_CASE("ngspice errors, a missing end, a missing result and a repeated one each fail")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    CHECK_THROWS_WITH(cellchar::parse_results(job, good_log() + "Error: measure m_cross failed!\n"),
                      ContainsSubstring("CC-050"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, "cellchar begin c0_0_0\n" + good_log()), ContainsSubstring("CC-051"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, "cellchar search c0_0_0 5.0E-11 4.8E-11 1\n" + good_log()),
                      ContainsSubstring("CC-051") && ContainsSubstring("did not begin"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, good_log("cellchar end")), ContainsSubstring("CC-053"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, good_log("cellchar search")), ContainsSubstring("CC-055"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, good_log() + "cellchar hold -1.8E-09 0 0 1.8\n"),
                      ContainsSubstring("CC-052"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, good_log("cellchar hold")), ContainsSubstring("CC-055"));
}

TEST_CASE("an ngspice error inside a search fails with CC-062 naming the search and its line")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    std::string log = "cellchar begin c0_0_0\nError: measure m_cross when(WHEN) : out of interval\n" + good_log();
    CHECK_THROWS_WITH(cellchar::parse_results(job, log),
                      ContainsSubstring("CC-062") && ContainsSubstring("c0_0_0") && ContainsSubstring("line 3")
                          && ContainsSubstring("out of interval"));
}

TEST_CASE("more transients than the loops allow fail with CC-054")
{
    // the hold in good_log is one transient of the limit
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    int limit = cellchar::transient_limit(job);
    std::string trials;
    for (int count = 0; count < limit; ++count)
        trials += "cellchar trial c0_0_0 3.2E-11 1\n";
    CHECK_NOTHROW(cellchar::parse_results(job, trials.substr(trials.find('\n') + 1) + good_log("cellchar trial")));
    CHECK_THROWS_WITH(cellchar::parse_results(job, trials + good_log("cellchar trial")), ContainsSubstring("CC-054"));
}

TEST_CASE("a storage node just past 10% of the supply from its level at the end of the hold fails")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    auto with_node = [](const std::string& volts) {
        return good_log("cellchar hold") + "cellchar hold -1.8E-09 0 0 " + volts + "\n";
    };
    CHECK_NOTHROW(cellchar::parse_results(job, with_node("1.63")));
    CHECK_THROWS_WITH(cellchar::parse_results(job, with_node("1.61")), ContainsSubstring("CC-063"));
}

TEST_CASE("a hold just past 5% from the operating point fails, above it and below it")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    std::vector<cellchar::LeakageFigure> points = {{"!D&!GATE", 4e-12}, {"D&!GATE", 2e-12}};
    auto hold = [](double watts) { return cellchar::HoldFigure{"D&!GATE", watts}; };
    CHECK_NOTHROW(cellchar::check_hold(job, hold(2.098e-12), points));
    CHECK_NOTHROW(cellchar::check_hold(job, hold(1.902e-12), points));
    CHECK_THROWS_WITH(cellchar::check_hold(job, hold(2.102e-12), points),
                      ContainsSubstring("CC-064") && ContainsSubstring("D&!GATE"));
    CHECK_THROWS_WITH(cellchar::check_hold(job, hold(1.898e-12), points), ContainsSubstring("CC-064"));
    CHECK_THROWS_WITH(cellchar::check_hold(job, cellchar::HoldFigure{"D&GATE", 2e-12}, points),
                      ContainsSubstring("CC-064") && ContainsSubstring("no operating point"));
}

TEST_CASE("a search that did not bracket fails with CC-062 naming the search")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    std::string log = good_log("cellchar search") + "cellchar search c0_0_0 1.6E-08 8.0E-09 2\n";
    CHECK_THROWS_WITH(cellchar::parse_results(job, log),
                      ContainsSubstring("CC-062") && ContainsSubstring("c0_0_0") && ContainsSubstring("bracket"));
    std::string unfinished = good_log("cellchar search") + "cellchar search c0_0_0 5.0E-11 4.0E-11 0\n";
    CHECK_THROWS_WITH(cellchar::parse_results(job, unfinished),
                      ContainsSubstring("CC-062") && ContainsSubstring("still too wide"));
}

TEST_CASE("an output that dips 15% where no edge is expected fails its trial, so the hold lands on the dip")
{
    // the hold boundary is 50 ps: GATE's switch opens 50 ps after its 50% point
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    auto outcome = cellchar::run_job(job);
    INFO(outcome.message);
    REQUIRE(outcome.ok);
    double hold = outcome.results.constraints.at(0).value.values[0][0];
    CHECK(hold >= 0.049);
    CHECK(hold <= 0.05 * 1.05 + 0.001);

    // the cell's only steady current is rleak's 1.8 V / 1 Gohm
    REQUIRE(outcome.results.hold.has_value());
    CHECK(std::abs(outcome.results.hold->power - 1.8 * 1.8e-9) < 0.01 * 1.8 * 1.8e-9);
}

TEST_CASE("a hold boundary of 0.2 ps comes out where the cell works and fails 30% short of it")
{
    auto job = ideal_job("hold_sharp", "hold.char", 0.01, 0.01);
    job.timing.step_base = 20e-12;
    job.timing.max_step_base = 0.002e-12;
    job.timing.max_step_per_farad = 0;
    job.timing.search_step = 0.01e-12;
    auto outcome = cellchar::run_job(job);
    INFO(outcome.message);
    REQUIRE(outcome.ok);
    double hold = outcome.results.constraints.at(0).value.values[0][0] * 1e3;
    CHECK(hold >= 0.2 - 0.01);
    CHECK(0.7 * hold < 0.2);
}

TEST_CASE("a cell that never passes makes the search fail for want of a bracket")
{
    auto job = ideal_job("stuck", "stuck.char", 0.1, 0.01);
    auto outcome = cellchar::run_job(job);
    CHECK_FALSE(outcome.ok);
    CHECK_THAT(outcome.message, ContainsSubstring("CC-062") && ContainsSubstring(job.folder)
                                    && ContainsSubstring("upper end never passed"));
}

TEST_CASE("a deck that ngspice rejects fails the job naming its folder")
{
    auto job = ideal_job("rejected", "hold.char", 0.1, 0.01);
    auto outcome = cellchar::run_job(job);
    CHECK_FALSE(outcome.ok);
    CHECK_THAT(outcome.message, ContainsSubstring(job.folder));
    CHECK((outcome.message.find("CC-050") != std::string::npos || outcome.message.find("CC-081") != std::string::npos));
}

TEST_CASE("a missing netlist fails the job naming its folder")
{
    auto job = ideal_job("hold_dip", "hold.char", 0.1, 0.01);
    job.netlist = kIdeal + "/no_such_netlist.spice";
    job.folder += "_missing";
    auto outcome = cellchar::run_job(job);
    CHECK_FALSE(outcome.ok);
    CHECK_THAT(outcome.message, ContainsSubstring(job.folder));
}
