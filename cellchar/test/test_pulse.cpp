#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "description.hpp"
#include "job.hpp"
#include "runner.hpp"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kIdeal = CELLCHAR_CASES "/ideal";

// clearing width of reset_slow and reset_drop, worked out in their netlists
constexpr double kClearWidth = 330e-12;

// The timer cells clear within this much of kClearWidth. The timer charge is exact for straight
// ramps under trapezoidal integration, and what is left is the backward Euler step that ngspice
// takes after each of the pulse's four corners (at most 3 uA x (1 ps)^2 / (2 x 16.7 ps) each,
// 0.03 ps of width), the 1 fs that the deck adds to every pulse and the 1 Tohm leak on the timer.
constexpr double kTimerError = 0.2e-12;

cellchar::Job reset_job(const std::string& cell, const std::string& run)
{
    cellchar::Job job;
    job.description = cellchar::read_description(kIdeal + "/reset.char", cell);
    cellchar::bind(job.description, {"D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"});
    job.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    job.grids.load = {0.0005};
    job.grids.pulse_transition = {0.01};
    job.netlist = kIdeal + "/" + cell + ".spice";
    job.models = kIdeal + "/ideal.lib";
    job.folder =
        (std::filesystem::temp_directory_path() / ("cellchar_pulse_" + run + "_" + cell)).string();
    job.timing.step_base = 0.5e-9;
    job.timing.max_step_base = 0.2e-12;
    job.timing.max_step_per_farad = 0;
    job.timing.search_step = 1e-12;
    return job;
}

struct Trial {
    double width = 0;     // s, between the pulse's 50% points
    bool pass = false;
    double deadline = 0;  // V at Q by the deadline
    double end = 0;       // V at Q at the end of the window
};

struct SearchLog {
    std::vector<Trial> trials;
    double hi = 0;
    double lo = 0;
    int status = -1;
};

double number_in(const std::string& text, const std::string& line)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    INFO("deck.log line: " << line);
    REQUIRE(!text.empty());
    REQUIRE(end == text.c_str() + text.size());
    return value;
}

// The trials and the result of one search, as the control block printed them. Each trial takes the
// m_deadline and m_end values that ngspice printed since the trial before.
SearchLog read_search(const std::string& folder, const std::string& id)
{
    std::ifstream file(std::filesystem::path(folder) / "deck.log");
    REQUIRE(file.good());

    SearchLog log;
    int results = 0;
    std::map<std::string, double> measures;
    for (std::string line; std::getline(file, line);) {
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.size() == 3 && (words[0] == "m_deadline" || words[0] == "m_end") && words[1] == "=")
            measures[words[0]] = number_in(words[2], line);
        if (words.size() < 3 || words[0] != "cellchar" || words[2] != id)
            continue;
        INFO("deck.log line: " << line);
        if (words[1] == "nominal") {
            measures.clear();
        } else if (words[1] == "trial") {
            REQUIRE(words.size() == 5);
            double pass = number_in(words[4], line);
            REQUIRE((pass == 0 || pass == 1));
            REQUIRE(measures.count("m_deadline") == 1);
            REQUIRE(measures.count("m_end") == 1);
            log.trials.push_back({number_in(words[3], line), pass == 1, measures["m_deadline"], measures["m_end"]});
            measures.clear();
        } else if (words[1] == "search") {
            REQUIRE(words.size() == 6);
            log.hi = number_in(words[3], line);
            log.lo = number_in(words[4], line);
            log.status = static_cast<int>(number_in(words[5], line));
            ++results;
        }
    }
    REQUIRE(results == 1);
    REQUIRE(!log.trials.empty());
    return log;
}

std::string describe(const std::vector<Trial>& trials)
{
    std::string text;
    for (const auto& trial : trials)
        text += cellchar::format_number(trial.width * 1e12) + " ps " + (trial.pass ? "pass" : "fail") + "\n";
    return text;
}

}  // namespace

TEST_CASE("a RESET_B pulse just short of the clearing width leaves the stored 1, so the search settles above it",
          "[pulse]")
{
    auto cell = GENERATE(as<std::string>{}, "reset_slow", "reset_drop");
    auto job = reset_job(cell, "short");
    auto outcome = cellchar::run_job(job);
    INFO(cell << ": " << outcome.message);
    REQUIRE(outcome.ok);
    auto log = read_search(job.folder, "p0_0");
    INFO("trials:\n" << describe(log.trials));

    // reset_drop has Q low by the deadline of every trial, so only the end of the window fails a short pulse
    bool drops = cell == "reset_drop";
    double vdd = job.corner.vdd;
    bool near_miss = false;
    double longest_failure = 0;
    for (const auto& trial : log.trials) {
        INFO(cellchar::format_number(trial.width * 1e12) << " ps trial");
        if (trial.width < kClearWidth - kTimerError)
            CHECK_FALSE(trial.pass);
        if (trial.pass) {
            CHECK(trial.width >= kClearWidth - kTimerError);
            continue;
        }
        CHECK((trial.deadline < vdd / 2) == drops);
        CHECK(trial.end > (1 - job.timing.rail_margin) * vdd);
        longest_failure = std::max(longest_failure, trial.width);
        if (trial.width >= 0.95 * kClearWidth && trial.width < kClearWidth)
            near_miss = true;
    }
    CHECK(near_miss);

    double reported = outcome.results.pulses.at(0).value.values.at(0).at(0) * 1e-9;
    CHECK(reported > longest_failure);
}

TEST_CASE("a RESET_B pulse just past the clearing width clears, and the reported width lies within the last bracket",
          "[pulse]")
{
    auto cell = GENERATE(as<std::string>{}, "reset_slow", "reset_drop");
    auto job = reset_job(cell, "past");
    auto outcome = cellchar::run_job(job);
    INFO(cell << ": " << outcome.message);
    REQUIRE(outcome.ok);
    auto log = read_search(job.folder, "p0_0");
    INFO("trials:\n" << describe(log.trials));
    REQUIRE(log.status == 1);

    double shortest_pass = 1;
    for (const auto& trial : log.trials) {
        if (trial.width >= kClearWidth + kTimerError)
            CHECK(trial.pass);
        if (trial.pass)
            shortest_pass = std::min(shortest_pass, trial.width);
    }

    // the passing end is reported, in ns
    const auto& table = outcome.results.pulses.at(0);
    CHECK(table.pin == "RESET_B");
    CHECK(table.first_edge == cellchar::Edge::fall);
    double reported = table.value.values.at(0).at(0) * 1e-9;
    CHECK(reported == Approx(log.hi).epsilon(1e-9));
    CHECK(reported == Approx(shortest_pass).epsilon(1e-9));

    double stop = std::max(job.timing.stop_fraction * reported, job.timing.stop_floor);
    CHECK(reported >= kClearWidth - kTimerError);
    CHECK(reported <= kClearWidth + stop + kTimerError);
    CHECK(log.lo < kClearWidth + kTimerError);
}

// the relaxed trial finds no fall of Q, and its measure's ngspice error ends the search
TEST_CASE("a latch that RESET_B never clears fails the pulse search, naming it", "[pulse]")
{
    auto job = reset_job("reset_stuck", "stuck");
    auto outcome = cellchar::run_job(job);
    CHECK_FALSE(outcome.ok);
    CHECK_THAT(outcome.message, ContainsSubstring("CC-062") && ContainsSubstring("p0_0")
                                    && ContainsSubstring("line 3") && ContainsSubstring(job.folder));
}

TEST_CASE("a latch whose stored 1 comes back after every RESET_B pulse fails the pulse search, naming it", "[pulse]")
{
    auto job = reset_job("reset_return", "return");
    auto outcome = cellchar::run_job(job);
    CHECK_FALSE(outcome.ok);
    // the relaxed trial already leaves Q high, which fails the search before its bracket is judged
    CHECK_THAT(outcome.message, ContainsSubstring("CC-062") && ContainsSubstring("p0_0")
                                    && ContainsSubstring(job.folder) && ContainsSubstring("relaxed trial left Q"));

    auto log = read_search(job.folder, "p0_0");
    INFO("trials:\n" << describe(log.trials));
    for (const auto& trial : log.trials)
        CHECK_FALSE(trial.pass);
}

TEST_CASE("a relaxed trial that leaves Q short of its new rail fails the search before its trials count", "[pulse]")
{
    auto job = reset_job("reset_slow", "canned");
    auto log_with = [](const std::string& end) {
        return "cellchar begin p0_0\ncellchar nominal p0_0 3.3E-10 " + end
               + "\ncellchar trial p0_0 3.4E-10 1\ncellchar search p0_0 3.4E-10 3.24E-10 1\ncellchar end\n";
    };
    CHECK(cellchar::parse_results(job, log_with("0.17")).pulses.at(0).value.values[0][0] == Approx(0.34));
    CHECK_THROWS_WITH(cellchar::parse_results(job, log_with("0.19")),
                      ContainsSubstring("CC-062") && ContainsSubstring("p0_0") && ContainsSubstring("relaxed trial"));
    CHECK_THROWS_WITH(cellchar::parse_results(job, "cellchar begin p0_0\ncellchar search p0_0 3.4E-10 3.24E-10 1\n"
                                                   "cellchar end\n"),
                      ContainsSubstring("CC-055") && ContainsSubstring("nominal p0_0"));
}
