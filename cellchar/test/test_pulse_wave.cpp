#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "description.hpp"
#include "job.hpp"
#include "runner.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kIdeal = CELLCHAR_CASES "/ideal";

// ramp of a 0.5 ns index transition, wider than every width below it
constexpr double kRamp = 0.5e-9 / 0.6;

struct WaveRun {
    double width;
    int base_level;
};

// one deck that draws each pulse on a source into a resistor and prints its width between the 50% points
std::string wave_deck(const std::vector<WaveRun>& runs)
{
    std::ostringstream deck;
    deck << "pulse waves\n"
         << "vin_gate gate 0 pwl(0 0 1 0)\n"
         << "rgate gate 0 1meg\n"
         << ".control\n"
         << "set num_threads=1\n";
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const auto& run = runs[k];
        std::string base = run.base_level ? "1.8" : "0";
        bool crosses = run.width > 0;
        deck << "let width = " << cellchar::format_number(run.width) << "\n"
             << cellchar::pulse_wave("GATE", {{"0", base}, {"1e-09", base}}, run.base_level, 1.8, 5e-9, kRamp)
             << "let tran_stop = p3 + 1e-09\n"
             << "tran 1e-11 $&tran_stop 0 1e-11\n";
        if (crosses)
            deck << "meas tran m_first when v(gate)=0.9 " << (run.base_level ? "fall=1" : "rise=1") << "\n"
                 << "meas tran m_second when v(gate)=0.9 " << (run.base_level ? "rise=1" : "fall=1") << "\n"
                 << "let error = m_second - m_first - width\n"
                 << "echo wave " << k << " $&error\n";
        else
            deck << "echo wave " << k << " none\n";
        deck << "destroy all\n";
    }
    deck << "echo waves end\n.endc\n.end\n";
    return deck.str();
}

// the error that each run printed, keyed by its index; a run with no crossing prints none
std::map<std::size_t, std::string> wave_errors(const std::string& log)
{
    std::map<std::size_t, std::string> errors;
    std::istringstream stream(log);
    for (std::string line; std::getline(stream, line);) {
        std::istringstream words(line);
        std::string first, index, value;
        words >> first >> index >> value;
        if (first == "wave")
            errors[std::stoul(index)] = value;
    }
    return errors;
}

cellchar::Job triangle_job()
{
    cellchar::Job job;
    job.description = cellchar::read_description(kIdeal + "/reset.char", "reset_slow");
    cellchar::bind(job.description, {"D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"});
    job.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    job.grids.load = {0.0005};
    job.grids.pulse_transition = {0.5};
    job.netlist = kIdeal + "/reset_slow.spice";
    job.models = kIdeal + "/ideal.lib";
    job.folder = (std::filesystem::temp_directory_path() / "cellchar_pulse_wave_triangle").string();
    job.timing.step_base = 2e-9;
    job.timing.max_step_base = 0.2e-12;
    job.timing.max_step_per_farad = 0;
    job.timing.search_step = 1e-12;
    return job;
}

}  // namespace

TEST_CASE("pulses narrower than, as wide as and wider than their ramps rise strictly in time and keep their width",
          "[pulse]")
{
    std::vector<WaveRun> runs;
    for (int base_level : {0, 1})
        for (double share : {0.0, 1e-6, 0.1, 0.5, 1.0, 1.5})
            runs.push_back({share * kRamp, base_level});

    auto folder = (std::filesystem::temp_directory_path() / "cellchar_pulse_wave").string();
    auto log = cellchar::run_ngspice(wave_deck(runs), folder, "waves", "");
    INFO(folder << "/waves.log");

    // ngspice warns about any time point that does not rise above the one before
    CHECK_THAT(log, !ContainsSubstring("arning"));
    CHECK_THAT(log, ContainsSubstring("waves end"));

    auto errors = wave_errors(log);
    REQUIRE(errors.size() == runs.size());
    for (std::size_t k = 0; k < runs.size(); ++k) {
        INFO("width " << runs[k].width << " s from level " << runs[k].base_level);
        if (runs[k].width == 0) {
            CHECK(errors[k] == "none");
            continue;
        }
        char* end = nullptr;
        double error = std::strtod(errors[k].c_str(), &end);
        REQUIRE(end != errors[k].c_str());
        REQUIRE(*end == '\0');
        CHECK(std::fabs(error) < 1e-15);
    }
}

// reset_slow clears once the integral of (1 - v(RESET_B)/VPWR) reaches W0 = 330 ps, and a trial passes
// when Q has fallen by 1.1 times the relaxed trial's delay after the first 50% point. Times below run
// from the pulse's first point, on ramps of r = 833.3 ps. The relaxed pulse clears at sqrt(2 r W0),
// 324.9 ps after its 50% point, so the deadline is t = r/2 + 1.1 x 324.9 ps = 774.1 ps. A triangle whose
// apex lies at a (between t/2 and t) has the integral (2 a t - a^2 - t^2/2) / r by then, which reaches W0
// at a = t - sqrt(t^2/2 - r W0) = 617.2 ps, a width of 2 a - r = 401.0 ps. The timer's 0.2 ps moves the
// deadline by 0.22 ps and the width by about three times that, so 1 ps is allowed.
TEST_CASE("a RESET_B pulse search on ramps wider than the pulse settles at the triangle's own clearing width",
          "[pulse]")
{
    auto job = triangle_job();
    auto outcome = cellchar::run_job(job);
    INFO(outcome.message);
    REQUIRE(outcome.ok);

    double clear = 330e-12;
    double deadline = kRamp / 2 + job.timing.delay_margin * (std::sqrt(2 * kRamp * clear) - kRamp / 2);
    double apex = deadline - std::sqrt(deadline * deadline / 2 - kRamp * clear);
    double clearing = 2 * apex - kRamp;
    double reported = outcome.results.pulses.at(0).value.values.at(0).at(0) * 1e-9;
    double stop = std::max(job.timing.stop_fraction * reported, job.timing.stop_floor);
    CHECK(std::fabs(clearing - 401.0e-12) < 0.1e-12);
    CHECK(reported < kRamp);
    CHECK(reported >= clearing - 1e-12);
    CHECK(reported <= clearing + stop + 1e-12);
}

TEST_CASE("a warning in a deck log fails the run with CC-056, naming the log line and the search", "[pulse]")
{
    auto job = triangle_job();
    std::string glued = " Reference value :  6.08500e-09Warning : voltage source vin_reset_b has non-increasing PWL "
                        "time points.";
    std::string log = "Circuit: reset_slow\ncellchar begin p0_0\n" + glued
                      + "\ncellchar nominal p0_0 3.3E-10 0.1\ncellchar trial p0_0 3.4E-10 1\n"
                        "cellchar search p0_0 3.4E-10 3.24E-10 1\ncellchar end\n";
    CHECK_THROWS_WITH(cellchar::parse_results(job, log),
                      ContainsSubstring("CC-056") && ContainsSubstring("deck.log line 3")
                          && ContainsSubstring("vin_reset_b") && ContainsSubstring("p0_0")
                          && ContainsSubstring("reset.char line 3") && ContainsSubstring(job.folder));

    std::string clean = "Circuit: reset_slow\ncellchar begin p0_0\ncellchar nominal p0_0 3.3E-10 0.1\n"
                        "cellchar trial p0_0 3.4E-10 1\ncellchar search p0_0 3.4E-10 3.24E-10 1\ncellchar end\n";
    CHECK(cellchar::parse_results(job, clean).pulses.size() == 1);
    CHECK_THROWS_WITH(cellchar::parse_results(job, clean + "Warning: singular matrix:  check node q\n"),
                      ContainsSubstring("CC-056") && ContainsSubstring("deck.log line 7"));
}
