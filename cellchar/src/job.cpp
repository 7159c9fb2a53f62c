#include "job.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <set>
#include <sstream>

#include "error.hpp"
#include "log_text.hpp"

namespace cellchar {

namespace {

// full-swing ramp, in seconds, of a straight edge whose 20 to 80% time is the Liberty transition in ns
double ramp_of(double transition_ns)
{
    return transition_ns * 1e-9 / 0.6;
}

// the names under which the control block prints a search's result
std::string constraint_id(std::size_t index, std::size_t i, std::size_t j)
{
    return "c" + std::to_string(index) + "_" + std::to_string(i) + "_" + std::to_string(j);
}

std::string pulse_id(std::size_t index, std::size_t i)
{
    return "p" + std::to_string(index) + "_" + std::to_string(i);
}

// each transient runs this far beyond the times it measures, and saves from one largest step more before
// them, because the first point saved can lie a whole step after tstart
constexpr double kTail = 10e-12;

std::string node_of_port(const std::string& port)
{
    if (port == "VPWR" || port == "VPB")
        return "vpwr";
    if (port == "VGND" || port == "VNB")
        return "vgnd";
    return lower(port);
}

std::string source_of(const std::string& pin)
{
    return "vin_" + lower(pin);
}

std::string load_of(const std::string& pin)
{
    return "cload_" + lower(pin);
}

std::string probe_of(const Description& description, const std::string& node)
{
    if (std::find(description.ports.begin(), description.ports.end(), node) != description.ports.end())
        return lower(node);
    return "xdut." + lower(node);
}

double step_length(const Timing& timing, double load)
{
    return timing.step_base + timing.step_per_farad * load;
}

double max_step(const Timing& timing, double load)
{
    return timing.max_step_base + timing.max_step_per_farad * load;
}

// The points that a search computes go into a vector, because '$&' text keeps six digits, 10 fs at 20 ns,
// which put both corners of a narrow pulse on one time point. Each tail point is a time and a level as
// control-block expressions.
std::string wave_vector(const std::string& pin, const std::vector<std::pair<std::string, std::string>>& fixed,
                        const std::vector<std::pair<std::string, std::string>>& tail)
{
    std::string vector = "wave_" + lower(pin);
    std::string text = "compose " + vector + " values";
    for (const auto& [time, volts] : fixed)
        text += " " + time + " " + volts;
    for (std::size_t k = 0; k < tail.size(); ++k)
        text += " 0 0";
    text += "\n";
    for (std::size_t k = 0; k < tail.size(); ++k) {
        std::size_t index = 2 * (fixed.size() + k);
        text += "let " + vector + "[" + std::to_string(index) + "] = " + tail[k].first + "\n";
        text += "let " + vector + "[" + std::to_string(index + 1) + "] = " + tail[k].second + "\n";
    }
    return text + "alter @" + source_of(pin) + "[pwl] = " + vector + "\n";
}

// piecewise-linear input waveforms, as text so that a search can splice in its own times
struct Waves {
    std::map<std::string, std::vector<std::pair<std::string, std::string>>> points;
    std::map<std::string, int> level;
    double end = 0;

    void edge(const Job& job, const std::string& pin, int to, double start, double ramp)
    {
        double vdd = job.corner.vdd;
        points[pin].emplace_back(format_number(start), format_number(level.at(pin) * vdd));
        points[pin].emplace_back(format_number(start + ramp), format_number(to * vdd));
        level[pin] = to;
    }

    std::string alter(const std::string& pin) const
    {
        std::string text = "alter @" + source_of(pin) + "[pwl] = [";
        for (const auto& [time, volts] : points.at(pin))
            text += " " + time + " " + volts;
        return text + " ]\n";
    }

    std::string alter_vector(const std::string& pin, const std::vector<std::pair<std::string, std::string>>& tail) const
    {
        return wave_vector(pin, points.at(pin), tail);
    }

    std::string alter_all(const Job& job, const std::set<std::string>& except = {}) const
    {
        std::string text;
        for (const auto& pin : job.description.inputs)
            if (!except.count(pin))
                text += alter(pin);
        return text;
    }
};

// the steps before the measured edges, each lasting one step length
Waves preamble(const Job& job, const std::vector<Step>& steps, double step)
{
    Waves waves;
    for (const auto& assignment : steps.at(0)) {
        waves.level[assignment.pin] = assignment.level;
        waves.points[assignment.pin].emplace_back("0", format_number(assignment.level * job.corner.vdd));
    }
    for (std::size_t index = 1; index < steps.size(); ++index)
        for (const auto& assignment : steps[index])
            waves.edge(job, assignment.pin, assignment.level, index * step, job.timing.preamble_ramp);
    waves.end = steps.size() * step;
    return waves;
}

std::string cross_direction(Edge edge)
{
    return edge == Edge::rise ? "rise=1" : "fall=1";
}

struct DelayRun {
    std::size_t arc;
    std::size_t i;
    std::size_t j;
    double ramp;
    double load;
    double edge;  // start of the measured input ramp
    double stop;
};

std::vector<DelayRun> delay_runs(const Job& job)
{
    std::vector<DelayRun> runs;
    for (std::size_t arc = 0; arc < job.description.delays.size(); ++arc) {
        const auto& steps = job.description.delays[arc].steps;
        for (std::size_t i = 0; i < job.grids.transition.size(); ++i)
            for (std::size_t j = 0; j < job.grids.load.size(); ++j) {
                DelayRun run{arc, i, j, ramp_of(job.grids.transition[i]),
                             job.grids.load[j] * 1e-12, 0, 0};
                double step = step_length(job.timing, run.load);
                run.edge = (steps.size() - 1) * step;
                run.stop = run.edge + run.ramp + step;
                runs.push_back(run);
            }
    }
    return runs;
}

struct CapacitanceRun {
    std::size_t state;
    std::size_t k;
    double ramp;
    double load;
    double rise;  // start of the pin's rising ramp
    double fall;  // start of its falling ramp
    double stop;
};

std::vector<CapacitanceRun> capacitance_runs(const Job& job)
{
    std::vector<CapacitanceRun> runs;
    double load = job.grids.load.at(0) * 1e-12;
    double step = step_length(job.timing, load);
    for (std::size_t state = 0; state < job.description.capacitances.size(); ++state)
        for (std::size_t k = 0; k < job.grids.power_transition.size(); ++k) {
            CapacitanceRun run{state, k, ramp_of(job.grids.power_transition[k]), load, 0, 0, 0};
            run.rise = job.description.capacitances[state].steps.size() * step;
            run.fall = run.rise + run.ramp + step;
            run.stop = run.fall + run.ramp + step;
            runs.push_back(run);
        }
    return runs;
}

// one search: its trials move the constrained edge, or the second edge of a pulse
struct Search {
    std::string id;
    std::string pin;              // the pin whose edge moves
    std::string related;          // the reference pin, empty for a pulse
    std::string output;
    Expect expect = Expect::keep;
    bool pulse = false;
    bool later_is_value = false;  // hold and removal: the constrained edge follows the reference
    double ramp = 0;              // of the moved pin
    double related_ramp = 0;
    double first = 0;             // 50% time of whichever edge comes first
    double start = 0;
    double settle = 0;            // after the last edge
    double load = 0;
    Waves waves;                  // the steps before the edges
    int base_level = 0;           // the moved pin's level before its edge
    int related_level = 0;        // the reference pin's level before its edge

    // a pulse follows the clock's sense, so an output that pulses low rests high
    int rest_level() const { return pulse ? base_level : related_level; }

    // a relaxed trial gives the nominal delay of an expected edge; a pulse search judges its output pulse
    // against its own input pulse and needs none
    bool has_nominal() const { return expect == Expect::rise || expect == Expect::fall || (expect == Expect::pulse && !pulse); }
};

// both edges, and the end of the transient, follow the value, so that any value fits the window
void emit_trial(std::ostringstream& deck, const Job& job, const Search& search, bool nominal)
{
    double vdd = job.corner.vdd;
    double half = vdd / 2;
    const Timing& timing = job.timing;

    if (search.pulse) {
        deck << "let width = $s_value\n"
             << "if width lt 0\n  let width = 0\nend\n"
             << pulse_wave(search.pin, search.waves.points.at(search.pin), search.base_level, vdd, search.first,
                           search.ramp)
             << "let stop = p3 + " << format_number(search.settle) << "\n";
    } else {
        // offset is the constrained edge's time less the reference edge's
        deck << "let offset = " << (search.later_is_value ? "" : "-1 * ") << "($s_value)\n"
             << "if offset ge 0\n"
             << "  let reference = " << format_number(search.first) << "\n"
             << "  let moved = reference + offset\n"
             << "  let last = moved\n"
             << "else\n"
             << "  let moved = " << format_number(search.first) << "\n"
             << "  let reference = moved - offset\n"
             << "  let last = reference\n"
             << "end\n"
             << "let c0 = moved - " << format_number(search.ramp / 2) << "\n"
             << "let c1 = moved + " << format_number(search.ramp / 2) << "\n"
             << "let r0 = reference - " << format_number(search.related_ramp / 2) << "\n"
             << "let r1 = reference + " << format_number(search.related_ramp / 2) << "\n"
             << search.waves.alter_vector(search.pin, {{"c0", format_number(search.base_level * vdd)},
                                                       {"c1", format_number((1 - search.base_level) * vdd)}});
        std::string from = format_number(search.related_level * vdd);
        std::string to = format_number((1 - search.related_level) * vdd);
        if (search.expect == Expect::pulse) {
            // the reference pin returns after a fixed pulse, whose width the output pulse is held to
            deck << "let width = " << format_number(timing.clock_pulse + search.related_ramp) << "\n"
                 << "let back = reference + width\n"
                 << "let r2 = back - " << format_number(search.related_ramp / 2) << "\n"
                 << "let r3 = back + " << format_number(search.related_ramp / 2) << "\n"
                 << "if back gt last\n  let last = back\nend\n"
                 << search.waves.alter_vector(search.related, {{"r0", from}, {"r1", to}, {"r2", to}, {"r3", from}});
        } else {
            deck << search.waves.alter_vector(search.related, {{"r0", from}, {"r1", to}});
        }
        deck << "let stop = last + " << format_number(search.settle) << "\n";
    }

    // A run of whole largest steps that ended a rounding error short of an input corner made ngspice force a
    // step too short to converge, and the trial stopped with "Timestep too small". A step of few binary
    // digits, written with all 17 digits so that ngspice reads back the same double, adds to the time
    // without rounding, and no gap between the decimal times that a trial writes is a whole number of such steps.
    std::string step = format_number(timing.search_step, 17);
    deck << "let tran_stop = stop + " << format_number(kTail) << "\n"
         << "tran " << step << " $&tran_stop " << format_number(search.start) << " " << step << "\n";
    std::string out = lower(search.output);
    deck << "meas tran m_end find v(" << out << ") at=$&stop\n";

    if (nominal) {
        // an output pulse answers the reference edge, any other expected edge the moved one
        bool falls = search.expect == Expect::pulse ? search.rest_level() == 1 : search.expect == Expect::fall;
        deck << "meas tran m_cross when v(" << out << ")=" << format_number(half) << " "
             << cross_direction(falls ? Edge::fall : Edge::rise) << "\n"
             << "let nominal = m_cross - " << (search.expect == Expect::pulse ? "reference" : "moved") << "\n";
        if (search.pulse) {
            // an output that moves only after the pulse has ended answers its closing edge
            deck << "set s_answer = 0\n"
                 << "if m_cross gt (moved + width)\n"
                 << "  set s_answer = 1\n"
                 << "  let nominal = m_cross - moved - width\n"
                 << "end\n";
        }
        deck << "set s_nominal = \"$&nominal\"\n"
             << "echo cellchar nominal " << search.id << " $&nominal $&m_end\n";
        return;
    }

    double high = (1 - timing.rail_margin) * vdd;
    double low = timing.rail_margin * vdd;
    if (search.expect == Expect::pulse) {
        // exactly one pulse from the rest level, at least its share of the input pulse between the 50%
        // points, begun by the deadline where there is one, and back at rest by the end
        bool low_pulse = search.rest_level() == 1;
        deck << "let away = v(" << out << ") " << (low_pulse ? "lt " : "gt ") << format_number(half) << "\n"
             << "let count = length(away)\n"
             << "let last_point = count - 1\n"
             << "let prior_point = count - 2\n"
             << "let moves = away[1,$&last_point] - away[0,$&prior_point]\n"
             << "let starts = mean(moves gt 0.5) * (count - 1)\n"
             << "let ends = mean(moves lt -0.5) * (count - 1)\n"
             << "let pass = 0\n"
             << "if (away[0] lt 0.5) and (abs(starts - 1) lt 0.5) and (abs(ends - 1) lt 0.5)\n"
             << "  meas tran m_start when v(" << out << ")=" << format_number(half) << " "
             << (low_pulse ? "fall=1" : "rise=1") << "\n"
             << "  meas tran m_stop when v(" << out << ")=" << format_number(half) << " "
             << (low_pulse ? "rise=1" : "fall=1") << "\n"
             << "  let pass = ((m_stop - m_start) ge " << format_number(timing.pulse_share) << " * width) and (m_end "
             << (low_pulse ? "gt " + format_number(high) : "lt " + format_number(low)) << ")\n";
        if (!search.pulse)
            deck << "  let deadline = reference + " << format_number(timing.delay_margin) << " * ($s_nominal)\n"
                 << "  let pass = pass and (m_start le deadline)\n";
        deck << "end\n";
    } else if (search.expect == Expect::keep) {
        deck << "let pass = (vecmin(v(" << out << ")) gt " << format_number(high) << ") or (vecmax(v(" << out
             << ")) lt " << format_number(low) << ")\n";
    } else {
        // for a pulse the output answers the edge its relaxed trial answered, otherwise the moved edge
        deck << "let deadline = moved + " << (search.pulse ? "$s_answer * width + " : "")
             << format_number(timing.delay_margin) << " * ($s_nominal)\n"
             << "meas tran m_deadline find v(" << out << ") at=$&deadline\n";
        if (search.expect == Expect::rise)
            deck << "let pass = (m_deadline gt " << format_number(half) << ") and (m_end gt " << format_number(high)
                 << ")\n";
        else
            deck << "let pass = (m_deadline lt " << format_number(half) << ") and (m_end lt " << format_number(low)
                 << ")\n";
    }
    deck << "set s_pass = \"$&pass\"\n"
         << "echo cellchar trial " << search.id << " $s_value $&pass\n";
}

// a bisection with a bracket seeded from the previous grid point, ended by count
void emit_search(std::ostringstream& deck, const Job& job, const Search& search, bool first)
{
    const Timing& timing = job.timing;
    deck << "* search " << search.id << "\n"
         << "echo cellchar begin " << search.id << "\n";
    deck << search.waves.alter_all(job, {search.pin, search.related}) << "alter " << load_of(search.output) << " "
         << format_number(search.load) << "\n";
    if (first)
        deck << "set s_seed = \"" << format_number(search.pulse ? timing.relaxed / 4 : 0.0) << "\"\n";

    if (search.has_nominal()) {
        double relaxed = timing.relaxed + search.ramp + search.related_ramp;
        deck << "set s_value = \"" << format_number(relaxed) << "\"\n";
        emit_trial(deck, job, search, true);
        deck << "destroy all\n";
    }

    deck << "let tmp = ($s_seed) - " << format_number(timing.bracket / 2) << "\n"
         << "set s_lo = \"$&tmp\"\n"
         << "let tmp = ($s_seed) + " << format_number(timing.bracket / 2) << "\n"
         << "set s_hi = \"$&tmp\"\n"
         << "set s_width = \"" << format_number(timing.bracket) << "\"\n"
         << "set s_phase = 0\nset s_lo_known = 0\nset s_widen = 0\nset s_status = 0\n";

    int cap = 2 + 2 * timing.widen_limit + timing.bisect_limit;
    deck << "repeat " << cap << "\n"
         << "if $s_status eq 0\n"
         << "if $s_phase eq 0\n  set s_value = \"$s_hi\"\nend\n"
         << "if $s_phase eq 1\n  set s_value = \"$s_lo\"\nend\n"
         << "if $s_phase eq 2\n  let tmp = (($s_hi) + ($s_lo)) / 2\n  set s_value = \"$&tmp\"\nend\n";
    emit_trial(deck, job, search, false);
    deck << "destroy all\n";

    // hi must pass and lo must fail; each side doubles its step until it does
    deck << "if $s_phase eq 0\n"
         << "  if $s_pass eq 1\n"
         << "    set s_phase = 1\n"
         << "    if $s_lo_known eq 1\n      set s_phase = 2\n    end\n"
         << "  else\n"
         << "    set s_lo = \"$s_hi\"\n    set s_lo_known = 1\n"
         << "    let tmp = ($s_hi) + ($s_width)\n    set s_hi = \"$&tmp\"\n"
         << "    let tmp = 2 * ($s_width)\n    set s_width = \"$&tmp\"\n"
         << "    let tmp = $s_widen + 1\n    set s_widen = \"$&tmp\"\n"
         << "    if $s_widen gt " << timing.widen_limit << "\n      set s_status = 2\n    end\n"
         << "  end\n"
         << "else\n"
         << "  if $s_phase eq 1\n"
         << "    if $s_pass eq 0\n"
         << "      set s_phase = 2\n"
         << "    else\n"
         << "      set s_hi = \"$s_lo\"\n"
         << "      let tmp = ($s_lo) - ($s_width)\n      set s_lo = \"$&tmp\"\n"
         << "      let tmp = 2 * ($s_width)\n      set s_width = \"$&tmp\"\n"
         << "      let tmp = $s_widen + 1\n      set s_widen = \"$&tmp\"\n"
         << "      if $s_widen gt " << timing.widen_limit << "\n        set s_status = 3\n      end\n"
         << "    end\n"
         << "  else\n"
         << "    if $s_pass eq 1\n      set s_hi = \"$s_value\"\n    else\n      set s_lo = \"$s_value\"\n    end\n"
         << "  end\n"
         << "end\n";

    // stop once the bracket is under its share of the value or the floor
    deck << "if $s_phase eq 2\n"
         << "  let limit = " << format_number(timing.stop_fraction) << " * abs($s_hi)\n"
         << "  if limit lt " << format_number(timing.stop_floor) << "\n    let limit = "
         << format_number(timing.stop_floor) << "\n  end\n"
         << "  let tmp = (($s_hi) - ($s_lo)) lt limit\n"
         << "  if tmp\n    set s_status = 1\n  end\n"
         << "end\n"
         << "end\n"
         << "end\n";

    deck << "echo cellchar search " << search.id << " $s_hi $s_lo $s_status\n"
         << "if $s_status eq 1\n  set s_seed = \"$s_hi\"\nend\n";
}

// grid points in a snake, so that each search starts next to the one before
std::vector<std::pair<std::size_t, std::size_t>> snake(std::size_t rows, std::size_t columns)
{
    std::vector<std::pair<std::size_t, std::size_t>> order;
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t k = 0; k < columns; ++k)
            order.emplace_back(i, i % 2 == 0 ? k : columns - 1 - k);
    return order;
}

std::vector<Search> searches(const Job& job)
{
    std::vector<Search> result;
    const Timing& timing = job.timing;
    double load = job.grids.load.at(0) * 1e-12;
    double step = step_length(timing, load);

    for (std::size_t index = 0; index < job.description.constraints.size(); ++index) {
        const Constraint& constraint = job.description.constraints[index];
        bool later = constraint.timing_type.rfind("hold", 0) == 0 || constraint.timing_type.rfind("removal", 0) == 0;
        for (auto [i, j] : snake(job.grids.related_transition.size(), job.grids.constrained_transition.size())) {
            Search search;
            search.id = constraint_id(index, i, j);
            search.pin = constraint.pin;
            search.related = constraint.related;
            search.output = constraint.output;
            search.expect = constraint.expect;
            search.later_is_value = later;
            search.load = load;
            search.waves = preamble(job, constraint.steps, step);
            search.related_ramp = ramp_of(job.grids.related_transition[i]);
            search.ramp = ramp_of(job.grids.constrained_transition[j]);
            search.base_level = search.waves.level.at(constraint.pin);
            search.related_level = search.waves.level.at(constraint.related);
            search.start = search.waves.end - kTail;
            search.first = search.waves.end + std::max(search.ramp, search.related_ramp) / 2 + kTail;
            search.settle = std::max(search.ramp, search.related_ramp) / 2 + step;
            result.push_back(search);
        }
    }

    for (std::size_t index = 0; index < job.description.pulses.size(); ++index) {
        const Pulse& pulse = job.description.pulses[index];
        for (std::size_t i = 0; i < job.grids.pulse_transition.size(); ++i) {
            Search search;
            search.id = pulse_id(index, i);
            search.pin = pulse.pin;
            search.output = pulse.output;
            search.expect = pulse.expect;
            search.pulse = true;
            search.load = load;
            search.waves = preamble(job, pulse.steps, step);
            search.ramp = ramp_of(job.grids.pulse_transition[i]);
            search.base_level = search.waves.level.at(pulse.pin);
            search.start = search.waves.end - kTail;
            search.first = search.waves.end + search.ramp / 2 + kTail;
            search.settle = step;
            result.push_back(search);
        }
    }
    return result;
}

}  // namespace

std::string format_number(double value, int digits)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string pulse_wave(const std::string& pin, const std::vector<std::pair<std::string, std::string>>& fixed,
                       int base_level, double vdd, double first, double ramp)
{
    // A pulse narrower than its ramps is a triangle whose 50% points are still the width apart. Its apex
    // is one point, so the times rise strictly at every width.
    std::string base = format_number(base_level * vdd);
    std::string full = format_number((1 - base_level) * vdd);
    std::string ramp_text = format_number(ramp);
    std::string half_ramp = format_number(ramp / 2);
    std::string apex = base + (base_level == 0 ? " + " : " - ") + format_number(vdd) + " * (width + " + ramp_text
                       + ") / " + format_number(2 * ramp);
    std::ostringstream lines;
    lines << "let moved = " << format_number(first) << "\n"
          << "let p0 = moved - " << half_ramp << "\n"
          << "let p3 = moved + width + " << half_ramp << "\n"
          << "if width gt " << ramp_text << "\n"
          << wave_vector(pin, fixed,
                         {{"p0", base}, {"moved + " + half_ramp, full}, {"moved + width - " + half_ramp, full},
                          {"p3", base}})
          << "else\n"
          << wave_vector(pin, fixed, {{"p0", base}, {"moved + width / 2", apex}, {"p3", base}})
          << "end\n";
    return lines.str();
}

double worst_of(const std::vector<double>& values)
{
    if (values.empty())
        throw CharError("CC-040", "worst of no values");
    return *std::max_element(values.begin(), values.end());
}

double least_of(const std::vector<double>& values)
{
    if (values.empty())
        throw CharError("CC-040", "least of no values");
    return *std::min_element(values.begin(), values.end());
}

double hold_power(const Description& description, const LeakageState& state, const std::vector<double>& currents,
                  double vdd)
{
    std::map<std::string, int> level;
    for (const auto& assignment : state.inputs)
        level[assignment.pin] = assignment.level;
    double power = -vdd * currents.at(0);
    for (std::size_t k = 0; k < description.inputs.size(); ++k)
        power -= level.at(description.inputs[k]) * vdd * currents.at(1 + k);
    return power;
}

void check_hold(const Job& job, const HoldFigure& hold, const std::vector<LeakageFigure>& leakages)
{
    auto state = std::find_if(leakages.begin(), leakages.end(),
                              [&](const LeakageFigure& figure) { return figure.when == hold.when; });
    std::string where = job.description.cell + " at " + job.corner.name + ": ";
    if (state == leakages.end())
        throw CharError("CC-064", where + "no operating point for the hold state " + hold.when);
    if (!(state->power > 0) || std::fabs(hold.power - state->power) > job.timing.hold_tolerance * state->power)
        throw CharError("CC-064", where + hold.when + " draws " + format_number(hold.power)
                                      + " W at the end of a " + format_number(job.timing.hold_time)
                                      + " s hold, against " + format_number(state->power)
                                      + " W from its operating point");
}

int transient_limit(const Job& job)
{
    int cap = 2 + 2 * job.timing.widen_limit + job.timing.bisect_limit;
    int count = static_cast<int>(delay_runs(job).size() + capacitance_runs(job).size() + job.description.holds.size());
    for (const auto& search : searches(job))
        count += cap + (search.has_nominal() ? 1 : 0);
    return count;
}

std::string write_deck(const Job& job)
{
    const Description& description = job.description;
    const Timing& timing = job.timing;
    double vdd = job.corner.vdd;
    std::ostringstream deck;

    deck << description.cell << " at " << job.corner.name << ", written by cellchar\n"
         << ".lib " << job.models << " " << job.corner.process << "\n"
         << ".include " << job.netlist << "\n"
         << ".option gmin=" << format_number(timing.gmin) << "\n"
         << ".temp " << format_number(job.corner.temp) << "\n";

    // sources, cell and loads
    deck << "vvpwr vpwr 0 " << format_number(vdd) << "\n"
         << "vvgnd vgnd 0 0\n";
    for (const auto& pin : description.inputs)
        deck << source_of(pin) << " " << lower(pin) << " 0 pwl(0 0 1 0)\n";
    deck << "xdut";
    for (const auto& port : description.ports)
        deck << " " << node_of_port(port);
    deck << " " << description.cell << "\n";
    for (const auto& [pin, function] : description.functions)
        deck << load_of(pin) << " " << lower(pin) << " 0 1e-15\n";
    deck << ".control\n"
         << "set num_threads=1\n";

    // delay, slew and energy tables
    for (const auto& run : delay_runs(job)) {
        const DelayArc& arc = description.delays[run.arc];
        double step = step_length(timing, run.load);
        Waves waves = preamble(job, std::vector<Step>(arc.steps.begin(), arc.steps.end() - 1), step);
        waves.edge(job, arc.related, 1 - waves.level.at(arc.related), run.edge, run.ramp);
        std::string out = lower(arc.output);
        std::string direction = cross_direction(arc.output_edge);
        double low = 0.2 * vdd;
        double high = 0.8 * vdd;
        double tmax = max_step(timing, run.load);
        deck << "* delay " << run.arc << " " << run.i << " " << run.j << "\n"
             << waves.alter_all(job) << "alter " << load_of(arc.output) << " " << format_number(run.load) << "\n"
             << "tran " << format_number(tmax) << " " << format_number(run.stop + kTail) << " "
             << format_number(run.edge - kTail - tmax) << " " << format_number(tmax) << "\n"
             << "meas tran m_cross when v(" << out << ")=" << format_number(vdd / 2) << " " << direction << "\n"
             << "meas tran m_slew trig v(" << out << ") val="
             << format_number(arc.output_edge == Edge::rise ? low : high) << " " << direction << " targ v(" << out
             << ") val=" << format_number(arc.output_edge == Edge::rise ? high : low) << " " << direction << "\n"
             << "meas tran m_charge integ i(vvpwr) from=" << format_number(run.edge) << " to="
             << format_number(run.stop) << "\n"
             << "meas tran m_before find i(vvpwr) at=" << format_number(run.edge - kTail) << "\n"
             << "meas tran m_end find v(" << out << ") at=" << format_number(run.stop) << "\n"
             << "echo cellchar delay " << run.arc << " " << run.i << " " << run.j
             << " $&m_cross $&m_slew $&m_charge $&m_before $&m_end\n"
             << "destroy all\n";
    }

    // pin capacitance and input power, each output held
    for (const auto& run : capacitance_runs(job)) {
        const CapacitanceState& state = description.capacitances[run.state];
        double step = step_length(timing, run.load);
        Waves waves = preamble(job, state.steps, step);
        waves.edge(job, state.pin, 1, run.rise, run.ramp);
        waves.edge(job, state.pin, 0, run.fall, run.ramp);
        double tmax = max_step(timing, run.load);
        deck << "* capacitance " << run.state << " " << run.k << "\n" << waves.alter_all(job);
        for (const auto& [pin, function] : description.functions)
            deck << "alter " << load_of(pin) << " " << format_number(run.load) << "\n";
        deck << "tran " << format_number(tmax) << " " << format_number(run.stop + kTail) << " "
             << format_number(run.rise - kTail - tmax) << " " << format_number(tmax) << "\n"
             << "meas tran m_pin_rise integ i(" << source_of(state.pin) << ") from=" << format_number(run.rise)
             << " to=" << format_number(run.fall) << "\n"
             << "meas tran m_pin_fall integ i(" << source_of(state.pin) << ") from=" << format_number(run.fall)
             << " to=" << format_number(run.stop) << "\n"
             << "meas tran m_supply_rise integ i(vvpwr) from=" << format_number(run.rise) << " to="
             << format_number(run.fall) << "\n"
             << "meas tran m_supply_fall integ i(vvpwr) from=" << format_number(run.fall) << " to="
             << format_number(run.stop) << "\n"
             << "meas tran m_before find i(vvpwr) at=" << format_number(run.rise - kTail) << "\n";
        std::string line = "echo cellchar capacitance " + std::to_string(run.state) + " " + std::to_string(run.k)
                           + " $&m_pin_rise $&m_pin_fall $&m_supply_rise $&m_supply_fall $&m_before";
        for (const auto& [pin, function] : description.functions) {
            deck << "let out_low = vecmin(v(" << lower(pin) << "))\n"
                 << "let out_high = vecmax(v(" << lower(pin) << "))\n"
                 << "set s_" << lower(pin) << "_low = \"$&out_low\"\nset s_" << lower(pin) << "_high = \"$&out_high\"\n";
            line += " $s_" + lower(pin) + "_low $s_" + lower(pin) + "_high";
        }
        deck << line << "\n"
             << "destroy all\n";
    }

    // constraints and pulse widths
    std::string previous;
    for (const auto& search : searches(job)) {
        std::string group = search.id.substr(0, search.id.find('_'));
        emit_search(deck, job, search, group != previous);
        previous = group;
    }

    // the hold state: written by edges, then the mean supply power over the end of a long hold
    for (const auto& hold : description.holds) {
        double load = job.grids.load.at(0) * 1e-12;
        Waves waves = preamble(job, hold.steps, step_length(timing, load));
        double stop = waves.end + timing.hold_time;
        double from = stop - timing.hold_window;
        deck << "* hold " << hold.when << "\n" << waves.alter_all(job);
        for (const auto& [pin, function] : description.functions)
            deck << "alter " << load_of(pin) << " " << format_number(load) << "\n";
        deck << "tran " << format_number(timing.hold_step) << " " << format_number(stop) << " 0 "
             << format_number(timing.hold_step) << "\n"
             << "meas tran m_vpwr avg i(vvpwr) from=" << format_number(from) << " to=" << format_number(stop) << "\n";
        std::string line = "echo cellchar hold $&m_vpwr";
        for (const auto& pin : description.inputs) {
            deck << "meas tran m_" << lower(pin) << " avg i(" << source_of(pin) << ") from=" << format_number(from)
                 << " to=" << format_number(stop) << "\n";
            line += " $&m_" + lower(pin);
        }
        const auto& nodes = description.leakages.at(hold.state).nodes;
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            deck << "meas tran m_node_" << k << " find v(" << probe_of(description, nodes[k].first)
                 << ") at=" << format_number(stop) << "\n";
            line += " $&m_node_" + std::to_string(k);
        }
        deck << line << "\n"
             << "destroy all\n";
    }

    deck << "echo cellchar end\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

}  // namespace cellchar

namespace cellchar {

namespace {

double number_of(const Job& job, const std::string& text, const std::string& line)
{
    double value = 0;
    if (!parse_number(text, value))
        throw CharError("CC-051", job.folder + ": cannot parse '" + text + "' in '" + line + "'");
    return value;
}

double mean_of(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value;
    return values.empty() ? 0 : sum / values.size();
}

Table grid_table(const std::vector<double>& index_1, const std::vector<double>& index_2)
{
    Table table;
    table.index_1 = index_1;
    table.index_2 = index_2;
    table.values.assign(index_1.size(), std::vector<double>(std::max<std::size_t>(index_2.size(), 1), 0.0));
    return table;
}

// the description line of a search, from its id (c2_0_1 is constraint 2, p1_0 pulse 1)
int search_line(const Description& description, const std::string& id)
{
    std::size_t index = std::strtoul(id.c_str() + 1, nullptr, 10);
    if (id[0] == 'c' && index < description.constraints.size())
        return description.constraints[index].line;
    if (id[0] == 'p' && index < description.pulses.size())
        return description.pulses[index].line;
    return 0;
}

const char* search_status(int status)
{
    switch (status) {
    case 2:
        return "the upper end never passed, so the search did not bracket the boundary";
    case 3:
        return "the lower end never failed, so the search did not bracket the boundary";
    case 0:
        return "the bracket was still too wide after the last bisection step";
    default:
        return "the search printed an unknown status";
    }
}

}  // namespace

CellResults parse_results(const Job& job, const std::string& log)
{
    const Description& description = job.description;
    const Timing& timing = job.timing;
    double vdd = job.corner.vdd;
    auto fail = [&](const std::string& id, const std::string& what) -> void {
        throw CharError(id, job.folder + ": " + what);
    };

    // every line cellchar printed, by kind and key
    std::map<std::string, std::vector<double>> lines;
    std::map<std::string, int> trials;
    bool ended = false;
    int transients = 0;
    std::string open_search;  // begun and not yet ended
    std::istringstream stream(log);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (is_ngspice_failure(line)) {
            if (!open_search.empty())
                fail("CC-062", "search " + open_search + " (" + description.file + " line "
                                   + std::to_string(search_line(description, open_search))
                                   + ") stopped where ngspice reported '" + line + "'");
            fail("CC-050", "ngspice reported '" + line + "'");
        }

        // ngspice goes on after a warning with an input it has changed, such as a waveform whose
        // times do not rise, so the figures no longer measure what the deck asked for
        if (is_ngspice_warning(line))
            fail("CC-056", "deck.log line " + std::to_string(number) + ": ngspice warned '" + line + "'"
                               + (open_search.empty() ? std::string()
                                                      : " in search " + open_search + " (" + description.file
                                                            + " line "
                                                            + std::to_string(search_line(description, open_search))
                                                            + ")"));
        if (line.rfind("cellchar ", 0) != 0)
            continue;
        auto words = split_words(line);
        if (words.size() >= 2 && words[1] == "begin") {
            if (words.size() != 3 || !open_search.empty())
                fail("CC-051", "cannot parse '" + line + "'");
            open_search = words[2];
            continue;
        }
        if (words.size() >= 3 && words[1] == "search") {
            if (words[2] != open_search)
                fail("CC-051", "'" + line + "' ends a search that did not begin");
            open_search.clear();
        }
        if (words.size() < 2)
            fail("CC-051", "cannot parse '" + line + "'");
        const std::string& kind = words[1];
        std::size_t keys = 0;
        if (kind == "end") {
            if (words.size() != 2 || ended)
                fail("CC-051", "cannot parse '" + line + "'");
            ended = true;
            continue;
        }
        if (kind == "capacitance")
            keys = 2;
        else if (kind == "delay")
            keys = 3;
        else if (kind == "nominal" || kind == "trial" || kind == "search")
            keys = 1;
        else if (kind == "hold")
            keys = 0;
        else
            fail("CC-051", "unknown result '" + line + "'");
        if (words.size() < 2 + keys + 1)
            fail("CC-051", "cannot parse '" + line + "'");
        std::string key = kind;
        for (std::size_t k = 0; k < keys; ++k)
            key += " " + words[2 + k];
        std::vector<double> values;
        for (std::size_t k = 2 + keys; k < words.size(); ++k)
            values.push_back(number_of(job, words[k], line));
        if (kind == "trial") {
            ++trials[key];
            ++transients;
            continue;
        }
        if (kind == "delay" || kind == "capacitance" || kind == "nominal" || kind == "hold")
            ++transients;
        if (!lines.emplace(key, values).second)
            fail("CC-052", "'" + key + "' was printed twice");
    }
    if (!ended)
        fail("CC-053", "ngspice stopped before the end of the control block");
    if (transients > transient_limit(job))
        fail("CC-054", "ran " + std::to_string(transients) + " transients, more than the "
                           + std::to_string(transient_limit(job)) + " its loops allow");

    auto take = [&](const std::string& key, std::size_t count) -> const std::vector<double>& {
        auto found = lines.find(key);
        if (found == lines.end())
            fail("CC-055", "no result for '" + key + "'");
        if (found->second.size() != count)
            fail("CC-051", "'" + key + "' has " + std::to_string(found->second.size()) + " numbers, not "
                               + std::to_string(count));
        return found->second;
    };

    CellResults results;
    results.transients = transients;

    // the hold state's power over the end of its hold, and its storage nodes at the end
    for (const auto& hold : description.holds) {
        const auto& state = description.leakages.at(hold.state);
        const auto& values = take("hold", 1 + description.inputs.size() + state.nodes.size());
        double power = hold_power(description, state, values, vdd);
        for (std::size_t k = 0; k < state.nodes.size(); ++k) {
            double volts = values[1 + description.inputs.size() + k];
            if (std::fabs(volts - state.nodes[k].second * vdd) > timing.rail_margin * vdd)
                fail("CC-063", "the hold of " + hold.when + " ends with " + state.nodes[k].first + " at "
                                   + format_number(volts) + " V, not at its level");
        }
        results.hold = HoldFigure{hold.when, power};
    }

    // delays: the slowest side state at each point, energy averaged over them
    std::map<std::string, std::size_t> tables;
    std::map<std::string, std::vector<std::size_t>> sides;
    for (std::size_t arc = 0; arc < description.delays.size(); ++arc) {
        const DelayArc& delay = description.delays[arc];
        std::string key = delay.output + " " + edge_name(delay.output_edge) + " " + delay.related + " "
                          + delay.timing_type + " " + delay.timing_sense;
        if (!tables.count(key)) {
            tables[key] = results.delays.size();
            DelayTables entry;
            entry.output = delay.output;
            entry.output_edge = delay.output_edge;
            entry.related = delay.related;
            entry.timing_type = delay.timing_type;
            entry.timing_sense = delay.timing_sense;
            entry.delay = entry.slew = entry.energy = grid_table(job.grids.transition, job.grids.load);
            results.delays.push_back(entry);
        }
        sides[key].push_back(arc);
    }
    std::map<std::string, std::vector<double>> samples;
    for (const auto& run : delay_runs(job)) {
        const DelayArc& delay = description.delays[run.arc];
        std::string point = std::to_string(run.i) + " " + std::to_string(run.j);
        const auto& values = take("delay " + std::to_string(run.arc) + " " + point, 5);
        double end = values[4];
        bool settled = delay.output_edge == Edge::rise ? end > (1 - timing.rail_margin) * vdd
                                                       : end < timing.rail_margin * vdd;
        if (!settled)
            fail("CC-059", "delay arc on line " + std::to_string(delay.line) + " at point " + point + ": "
                               + delay.output + " ended at " + format_number(end) + " V");
        if (!(values[1] > 0))
            fail("CC-059", "delay arc on line " + std::to_string(delay.line) + " at point " + point
                               + ": slew of zero or less");
        double energy = -vdd * (values[2] - values[3] * (run.stop - run.edge));
        if (delay.output_edge == Edge::rise)
            energy -= run.load * vdd * vdd;
        std::string tail = " " + point + " " + std::to_string(run.arc);
        samples["delay" + tail] = {(values[0] - run.edge - run.ramp / 2) * 1e9};
        samples["slew" + tail] = {values[1] * 1e9};
        samples["energy" + tail] = {energy * 1e12};
    }
    for (const auto& [key, arcs] : sides) {
        DelayTables& entry = results.delays[tables.at(key)];
        for (std::size_t i = 0; i < job.grids.transition.size(); ++i)
            for (std::size_t j = 0; j < job.grids.load.size(); ++j) {
                std::vector<double> delays, slews, energies;
                for (std::size_t arc : arcs) {
                    std::string tail = " " + std::to_string(i) + " " + std::to_string(j) + " " + std::to_string(arc);
                    delays.push_back(samples.at("delay" + tail)[0]);
                    slews.push_back(samples.at("slew" + tail)[0]);
                    energies.push_back(samples.at("energy" + tail)[0]);
                }
                entry.delay.values[i][j] = worst_of(delays);
                entry.slew.values[i][j] = worst_of(slews);
                entry.energy.values[i][j] = mean_of(energies);
            }
    }

    // capacitance and input power, averaged over the states of each pin
    std::map<std::string, std::vector<double>> rise_caps, fall_caps;
    std::map<std::string, std::vector<std::vector<double>>> rise_energy, fall_energy;
    for (const auto& run : capacitance_runs(job)) {
        const CapacitanceState& state = description.capacitances[run.state];
        auto& rises = rise_energy[state.pin];
        auto& falls = fall_energy[state.pin];
        rises.resize(job.grids.power_transition.size());
        falls.resize(job.grids.power_transition.size());
        std::string key = "capacitance " + std::to_string(run.state) + " " + std::to_string(run.k);
        const auto& values = take(key, 5 + 2 * description.functions.size());
        for (std::size_t output = 0; output < description.functions.size(); ++output) {
            double low = values[5 + 2 * output];
            double high = values[6 + 2 * output];
            bool held = low > (1 - timing.rail_margin) * vdd || high < timing.rail_margin * vdd;
            if (!held)
                fail("CC-060", "capacitance state on line " + std::to_string(state.line) + ": "
                                   + description.functions[output].first + " moved while " + state.pin + " switched");
        }
        rise_caps[state.pin].push_back(-values[0] / vdd * 1e12);
        fall_caps[state.pin].push_back(values[1] / vdd * 1e12);
        rises[run.k].push_back(-vdd * (values[2] - values[4] * (run.fall - run.rise)) * 1e12);
        falls[run.k].push_back(-vdd * (values[3] - values[4] * (run.stop - run.fall)) * 1e12);
    }
    for (const auto& [pin, caps] : rise_caps) {
        PinFigures figures;
        figures.rise_capacitance = mean_of(caps);
        figures.fall_capacitance = mean_of(fall_caps.at(pin));
        figures.rise_energy = grid_table(job.grids.power_transition, {});
        figures.fall_energy = grid_table(job.grids.power_transition, {});
        for (std::size_t k = 0; k < job.grids.power_transition.size(); ++k) {
            figures.rise_energy.values[k][0] = mean_of(rise_energy.at(pin)[k]);
            figures.fall_energy.values[k][0] = mean_of(fall_energy.at(pin)[k]);
        }
        if (!(figures.rise_capacitance > 0) || !(figures.fall_capacitance > 0))
            fail("CC-061", pin + " has a capacitance of zero or less");
        results.pins[pin] = figures;
    }

    // constraints and pulse widths: the greatest over the lines of one key
    std::map<std::string, Search> by_id;
    for (auto& search : searches(job))
        by_id.emplace(search.id, std::move(search));
    auto search_value = [&](const std::string& id, int line_number, const std::string& output, Expect expect) {
        const Search& search = by_id.at(id);
        if (search.has_nominal()) {
            double end = take("nominal " + id, 2)[1];
            double rail = expect == Expect::rise ? vdd : 0;
            if (expect == Expect::pulse)
                rail = search.rest_level() * vdd;
            if (std::fabs(end - rail) > timing.rail_margin * vdd)
                fail("CC-062", "search " + id + " from line " + std::to_string(line_number) + ": the relaxed trial left "
                                   + output + " at " + format_number(end) + " V, so no trial can pass");
        }
        const auto& values = take("search " + id, 3);
        int status = static_cast<int>(values[2]);
        if (status != 1)
            fail("CC-062", "search " + id + " from line " + std::to_string(line_number) + ": " + search_status(status)
                               + " (last bracket " + format_number(values[1]) + " to " + format_number(values[0])
                               + " s)");
        return values[0] * 1e9;
    };
    std::map<std::string, std::size_t> constraint_tables;
    for (std::size_t index = 0; index < description.constraints.size(); ++index) {
        const Constraint& constraint = description.constraints[index];
        std::string key = constraint.pin + " " + edge_name(constraint.pin_edge) + " " + constraint.related + " "
                          + constraint.timing_type;
        if (!constraint_tables.count(key)) {
            constraint_tables[key] = results.constraints.size();
            ConstraintTable entry;
            entry.pin = constraint.pin;
            entry.pin_edge = constraint.pin_edge;
            entry.related = constraint.related;
            entry.timing_type = constraint.timing_type;
            entry.value = grid_table(job.grids.related_transition, job.grids.constrained_transition);
            for (auto& row : entry.value.values)
                for (double& value : row)
                    value = -1e9;
            results.constraints.push_back(entry);
        }
        Table& table = results.constraints[constraint_tables.at(key)].value;
        for (std::size_t i = 0; i < job.grids.related_transition.size(); ++i)
            for (std::size_t j = 0; j < job.grids.constrained_transition.size(); ++j) {
                std::string id = constraint_id(index, i, j);
                table.values[i][j] = worst_of(
                    {table.values[i][j], search_value(id, constraint.line, constraint.output, constraint.expect)});
            }
    }
    std::map<std::string, std::size_t> pulse_tables;
    for (std::size_t index = 0; index < description.pulses.size(); ++index) {
        const Pulse& pulse = description.pulses[index];
        std::string key = pulse.pin + " " + edge_name(pulse.first_edge);
        if (!pulse_tables.count(key)) {
            pulse_tables[key] = results.pulses.size();
            PulseTable entry;
            entry.pin = pulse.pin;
            entry.first_edge = pulse.first_edge;
            entry.output = pulse.output;
            entry.value = grid_table(job.grids.pulse_transition, {});
            for (auto& row : entry.value.values)
                row[0] = -1e9;
            results.pulses.push_back(entry);
        }
        Table& table = results.pulses[pulse_tables.at(key)].value;
        for (std::size_t i = 0; i < job.grids.pulse_transition.size(); ++i)
            table.values[i][0] = worst_of(
                {table.values[i][0], search_value(pulse_id(index, i), pulse.line, pulse.output, pulse.expect)});
    }
    return results;
}

}  // namespace cellchar
