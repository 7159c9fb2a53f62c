#include "leakage_solve.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

#include "error.hpp"
#include "job.hpp"
#include "log_text.hpp"
#include "runner.hpp"

namespace cellchar {

namespace {

namespace fs = std::filesystem;

// the operating point at gmin and at gmin_check, written when device currents are read
const char* const kPointRaw[2] = {"point0.raw", "point1.raw"};

const Description& description_of(const SleepState& state)
{
    return *state.cell->description;
}

const LeakageState& leakage_of(const SleepState& state)
{
    return description_of(state).leakages.at(state.state);
}

std::string tag(const SleepState& state)
{
    return "_" + std::to_string(state.index);
}

std::string instance_of(const SleepState& state)
{
    return "x" + std::to_string(state.index);
}

std::string supply_of(const SleepState& state)
{
    return "vpwr" + tag(state);
}

std::string ground_of(const SleepState& state)
{
    return "vgnd" + tag(state);
}

std::string net_of(const SleepState& state, const std::string& port)
{
    return sleep_net(port, state.index);
}

std::string probe_of(const SleepState& state, const std::string& node)
{
    return sleep_probe(description_of(state), node, state.index);
}

std::string naming(const SleepState& state)
{
    return description_of(state).cell + " when \"" + leakage_of(state).when + "\"";
}

struct Source {
    std::string name;
    std::string net;
    double volts = 0;
};

std::vector<Source> sources_of(const SleepState& state, double vdd)
{
    const Description& description = description_of(state);
    const LeakageState& leakage = leakage_of(state);
    std::vector<Source> sources = {{"vvpwr" + tag(state), supply_of(state), vdd},
                                   {"vvgnd" + tag(state), ground_of(state), 0}};
    for (const auto& pin : description.inputs) {
        auto found = std::find_if(leakage.inputs.begin(), leakage.inputs.end(),
                                  [&](const Assignment& assignment) { return assignment.pin == pin; });
        if (found == leakage.inputs.end())
            throw CharError("CC-131", naming(state) + ": the state gives the input " + pin + " no level");
        sources.push_back({"vin_" + lower(pin) + tag(state), net_of(state, pin), found->level * vdd});
    }
    return sources;
}

void check_state(const SleepState& state)
{
    if (!state.cell || !state.cell->description)
        throw CharError("CC-131", "a leakage state was given without its cell's description");
    const Description& description = description_of(state);
    if (description.ports.empty())
        throw CharError("CC-131", description.cell + ": the description is not bound to a netlist");
    if (state.state >= description.leakages.size())
        throw CharError("CC-131", description.cell + ": no leakage state " + std::to_string(state.state));
    if (leakage_of(state).nodes.empty())
        throw CharError("CC-131", naming(state) + ": the state lists no nodes");
    for (const auto& device : state.cell->devices)
        if (device.name.empty() || device.inner.empty()
            || !std::isalpha(static_cast<unsigned char>(device.inner.front())))
            throw CharError("CC-131", description.cell + ": device '" + device.name + "' has no instance '"
                                          + device.inner + "' to read its currents from");
}

void write_header(std::ostringstream& deck, const std::vector<SleepState>& states, const LeakageSettings& settings,
                  const std::string& what)
{
    std::vector<std::string> cells, netlists;
    for (const auto& state : states) {
        check_state(state);
        if (std::find(cells.begin(), cells.end(), description_of(state).cell) == cells.end())
            cells.push_back(description_of(state).cell);
        if (std::find(netlists.begin(), netlists.end(), state.cell->netlist) == netlists.end())
            netlists.push_back(state.cell->netlist);
    }
    std::string names;
    for (const auto& cell : cells)
        names += (names.empty() ? "" : ", ") + cell;

    deck << what << " of " << names << " at " << settings.corner.name << ", written by cellchar\n"
         << ".lib " << settings.models << " " << settings.corner.process << "\n";
    for (const auto& netlist : netlists)
        deck << ".include " << netlist << "\n";
    deck << ".temp " << format_number(settings.corner.temp) << "\n";
}

void write_instance(std::ostringstream& deck, const SleepState& state, const LeakageSettings& settings,
                    const Seeds& seeds)
{
    const Description& description = description_of(state);
    deck << "* " << description.cell << " " << leakage_of(state).when << "\n";
    for (const auto& source : sources_of(state, settings.corner.vdd))
        deck << source.name << " " << source.net << " 0 " << format_number(source.volts) << "\n";
    deck << instance_of(state);
    for (const auto& port : description.ports)
        deck << " " << net_of(state, port);
    deck << " " << description.cell << "\n";

    std::string nodesets;
    for (const auto& [node, level] : leakage_of(state).nodes) {
        std::string probe = probe_of(state, node);
        if (!seeds.count(probe))
            nodesets += " v(" + probe + ")=" + format_number(level * settings.corner.vdd);
    }
    if (!nodesets.empty())
        deck << ".nodeset" << nodesets << "\n";
}

void write_seeds(std::ostringstream& deck, const Seeds& seeds)
{
    std::size_t count = 0;
    for (const auto& [net, volts] : seeds) {
        if (count == 0)
            deck << ".nodeset";
        else if (count % 4 == 0)
            deck << "\n+";
        deck << " v(" << net << ")=" << format_number(volts);
        ++count;
    }
    if (count > 0)
        deck << "\n";
}

void write_readout(std::ostringstream& deck, const SleepState& state, int pass, double vdd)
{
    std::string index = std::to_string(state.index);
    std::string power;
    for (const auto& source : sources_of(state, vdd))
        power += (power.empty() ? "" : " + ") + std::string("v(") + source.net + ") * i(" + source.name + ")";
    deck << "let power" << tag(state) << " = -(" << power << ")\n";
    std::string line = "echo cellchar sleep " + index + " " + std::to_string(pass) + " $&power" + tag(state);
    const auto& nodes = leakage_of(state).nodes;
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        std::string name = "node" + tag(state) + "_" + std::to_string(k);
        deck << "let " << name << " = v(" << probe_of(state, nodes[k].first) << ")\n";
        line += " $&" + name;
    }
    deck << line << "\n";
}

// the BSIM4 instance inside the kit's model subcircuit, as ngspice names it below the state's instance
// (m.x5.x2.msky130_fd_pr__pfet_01v8_hvt)
std::string device_vector(const SleepState& state, const SleepDevice& device)
{
    std::string inner = lower(device.inner);
    return inner.substr(0, 1) + "." + instance_of(state) + "." + lower(device.name) + "." + inner;
}

// Each device quantity is saved and the whole point written to an ASCII raw file, because every let in a
// control block costs tens of milliseconds in a deck of many states: 8,880 lets of device quantities took
// 190 s in a deck of 108 states, and the 408 lets of the states' power and nodes 16 s.
void write_saves(std::ostringstream& deck, const std::vector<SleepState>& states)
{
    deck << ".save all\n";
    for (const auto& state : states)
        for (const auto& device : state.cell->devices)
            for (const auto& quantity : device_quantities())
                deck << ".save @" << device_vector(state, device) << "[" << quantity << "]\n";
}

std::string tail_of(const std::string& log)
{
    return log.size() > 600 ? log.substr(log.size() - 600) : log;
}

// ngspice 45 exits with status 1 after a failed operating point, and that case must go on to the next deck
// rather than end the run, so the status is judged here
NgspiceRun run_deck(const std::string& text, const std::string& folder, const std::string& deck,
                    const LeakageSettings& settings, const std::string& ngspice,
                    const std::vector<std::string>& outputs = {})
{
    for (const auto& output : outputs)
        fs::remove(fs::path(folder) / output);
    return start_ngspice(text, folder, deck, settings.spinit, ngspice);
}

void require_clean_exit(const NgspiceRun& run, const std::string& folder, const std::string& deck)
{
    if (run.status != 0)
        throw CharError("CC-120", folder + ": ngspice exited with status " + std::to_string(run.status) + " on "
                                      + deck + ".sp, its log ends:\n" + tail_of(run.log));
}

// no ngspice error, and the end line exactly once
void check_log(const std::string& log, const std::string& folder)
{
    std::istringstream stream(log);
    std::string line;
    int ends = 0;
    while (std::getline(stream, line)) {
        if (is_ngspice_failure(line))
            throw CharError("CC-121", folder + ": ngspice reported '" + line + "'");
        auto words = split_words(line);
        if (!words.empty() && words[0] == "cellchar") {
            if (words.size() != 2 || words[1] != "end")
                throw CharError("CC-122", folder + ": cannot parse '" + line + "'");
            ++ends;
        }
    }
    if (ends > 1)
        throw CharError("CC-124", folder + ": the end line was printed twice");
    if (ends == 0)
        throw CharError("CC-125", folder + ": ngspice stopped before the end of the control block");
}

std::string read_text(const fs::path& path, const std::string& folder)
{
    std::ifstream file(path);
    if (!file)
        throw CharError("CC-130", folder + ": ngspice wrote no " + path.filename().string());
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string state_folder(const LeakageSettings& settings, const std::string& route, const SleepState& state)
{
    return (fs::path(settings.folder) / route / (description_of(state).cell + "_" + std::to_string(state.state)))
        .string();
}

SolvedState solved(const SleepState& state, const SleepReading& reading, double power, const std::string& route)
{
    return {description_of(state).cell, leakage_of(state).when, power, route, reading.devices, reading.imbalance[0]};
}

// the log's own lines, or with device currents the two raw files that the deck wrote beside it
std::vector<SleepReading> read_sleep_run(const std::string& log, const std::vector<SleepState>& states,
                                         const LeakageSettings& settings, const std::string& folder)
{
    if (!settings.device_currents)
        return parse_sleep_log(log, states, folder);
    check_log(log, folder);
    std::map<std::string, double> points[2];
    for (int pass = 0; pass < 2; ++pass)
        points[pass] = parse_raw(read_text(fs::path(folder) / kPointRaw[pass], folder), folder);
    auto readings = sleep_readings(points, states, settings.corner.vdd, folder);
    read_device_currents(points[0], states, readings, folder);
    return readings;
}

// a deck whose operating points converged: its one reading, checked, or nothing when ngspice gave up
std::optional<SleepReading> settled_reading(const NgspiceRun& run, const SleepState& state,
                                            const LeakageSettings& settings, const std::string& folder,
                                            const std::string& deck)
{
    if (!op_converged(run.log))
        return std::nullopt;
    require_clean_exit(run, folder, deck);
    SleepReading reading = read_sleep_run(run.log, {state}, settings, folder).front();
    std::string fault = settle_fault(reading, state, settings);
    if (!fault.empty())
        throw CharError("CC-126", naming(state) + ": in a deck of its own in " + folder + ", " + fault);
    return reading;
}

[[noreturn]] void unsolvable(const SleepState& state, const std::string& folder, const NgspiceRun& run,
                             const std::string& what)
{
    throw CharError("CC-129", naming(state) + ": no operating point converged, " + what + " (" + folder
                                  + ", ngspice: '" + convergence_failure(run.log) + "')");
}

// The rshunt solution only seeds a second deck without rshunt, because ngspice also shunts the models'
// internal nodes and so moves the figure itself.
SolvedState solve_seeded(const SleepState& state, const LeakageSettings& settings, const std::string& ngspice)
{
    std::string folder = state_folder(settings, "seeded", state);
    const std::string raw = "shunt.raw";
    NgspiceRun shunt = run_deck(shunt_deck(state, settings, raw), folder, "shunt", settings, ngspice, {raw});
    if (!op_converged(shunt.log))
        unsolvable(state, folder, shunt, "not even with rshunt " + format_number(settings.rshunt));
    require_clean_exit(shunt, folder, "shunt");
    check_log(shunt.log, folder);
    Seeds seeds = shunt_seeds(parse_raw(read_text(fs::path(folder) / raw, folder), folder), state);
    if (seeds.empty())
        throw CharError("CC-130", folder + ": " + raw + " holds no net of " + naming(state));

    NgspiceRun run = run_deck(sleep_deck({state}, settings, seeds), folder, "seeded", settings, ngspice, {kPointRaw[0], kPointRaw[1]});
    auto reading = settled_reading(run, state, settings, folder, "seeded");
    if (!reading)
        unsolvable(state, folder, run, "not even from the rshunt solution");
    return solved(state, *reading, leakage_figure(*reading, state, settings, folder), "seeded");
}

SolvedState solve_alone(const SleepState& state, const LeakageSettings& settings, const std::string& ngspice)
{
    std::string folder = state_folder(settings, "alone", state);
    NgspiceRun run = run_deck(sleep_deck({state}, settings), folder, "alone", settings, ngspice, {kPointRaw[0], kPointRaw[1]});
    auto reading = settled_reading(run, state, settings, folder, "alone");
    if (!reading)
        return solve_seeded(state, settings, ngspice);
    return solved(state, *reading, leakage_figure(*reading, state, settings, folder), "alone");
}

bool whole_number(const std::string& text, std::size_t& value)
{
    if (text.empty() || text.size() > 9
        || !std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return false;
    value = static_cast<std::size_t>(std::stoul(text));
    return true;
}

// A limit written in decimal is seldom a double, so a figure printed at exactly the limit could fall
// either side of it. Limits are therefore drawn this much inside, and exactly the limit fails.
constexpr double kRoundOff = 1e-9;

}  // namespace

const std::vector<std::string>& device_quantities()
{
    static const std::vector<std::string> quantities = {"id",  "ibd", "ibs", "igidl", "igisl", "isub",
                                                        "igs", "igd", "igb", "vgs",   "vds",   "vth"};
    return quantities;
}

double DeviceCurrents::channel() const
{
    return std::fabs(id);
}

double DeviceCurrents::bulk() const
{
    return std::fabs(ibd) + std::fabs(ibs) + std::fabs(igidl) + std::fabs(igisl) + std::fabs(isub);
}

double DeviceCurrents::gate() const
{
    return std::fabs(igs) + std::fabs(igd) + std::fabs(igb);
}

// A device whose drain sits below its source in its own sense runs in reverse, with the drain as its
// source, as an output nfet does whose drain is on VGND. Judged from vgs alone it would count as on.
bool DeviceCurrents::off() const
{
    return std::max(vgs, vgs - vds) < vth;
}

std::string sleep_net(const std::string& port, std::size_t index)
{
    std::string tag = "_" + std::to_string(index);
    if (port == "VPWR" || port == "VPB")
        return "vpwr" + tag;
    if (port == "VGND" || port == "VNB")
        return "vgnd" + tag;
    return lower(port) + tag;
}

// a listed node is the instance's own net when it is a port, otherwise a net inside the instance
std::string sleep_probe(const Description& description, const std::string& node, std::size_t index)
{
    const auto& ports = description.ports;
    if (std::find(ports.begin(), ports.end(), node) != ports.end())
        return sleep_net(node, index);
    return "x" + std::to_string(index) + "." + lower(node);
}

std::vector<SleepState> sleep_states(const std::vector<SleepCell>& cells)
{
    std::vector<SleepState> states;
    for (const auto& cell : cells) {
        if (!cell.description)
            throw CharError("CC-131", "a cell was given without its description");
        if (cell.description->leakages.empty())
            throw CharError("CC-131", cell.description->cell + ": the description has no leakage state");
        for (std::size_t state = 0; state < cell.description->leakages.size(); ++state)
            states.push_back({&cell, state, states.size()});
    }
    return states;
}

std::string sleep_deck(const std::vector<SleepState>& states, const LeakageSettings& settings, const Seeds& seeds)
{
    std::ostringstream deck;
    write_header(deck, states, settings, "sleep states");
    for (const auto& state : states)
        write_instance(deck, state, settings, seeds);
    write_seeds(deck, seeds);
    if (settings.device_currents)
        write_saves(deck, states);
    if (settings.klu)
        deck << ".options klu\n";

    deck << ".control\n"
         << "set num_threads=1\n";
    if (settings.device_currents)
        deck << "set filetype=ascii\n";
    for (int pass = 0; pass < 2; ++pass) {
        deck << "option gmin=" << format_number(pass == 0 ? settings.gmin : settings.gmin_check) << "\n"
             << "op\n";
        if (settings.device_currents)
            deck << "write " << kPointRaw[pass] << "\n";
        else
            for (const auto& state : states)
                write_readout(deck, state, pass, settings.corner.vdd);
        deck << "destroy all\n";
    }
    deck << "echo cellchar end\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

std::string shunt_deck(const SleepState& state, const LeakageSettings& settings, const std::string& raw)
{
    std::ostringstream deck;
    write_header(deck, {state}, settings, "shunted sleep state");
    deck << ".option rshunt=" << format_number(settings.rshunt) << "\n";
    write_instance(deck, state, settings, {});
    deck << ".control\n"
         << "set num_threads=1\n"
         << "option gmin=" << format_number(settings.gmin) << "\n"
         << "op\n"
         << "set filetype=ascii\n"
         << "write " << raw << "\n"
         << "echo cellchar end\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

// Gmin and source stepping end on a true operating point and are accepted. The transient op is not: it
// ends wherever the capacitors leave a node that has no DC path, so it counts as a failure.
std::string convergence_failure(const std::string& log)
{
    static const char* const marks[] = {"simulation(s) aborted", "could not be simulated", "dc solution failed",
                                        "transient op", "source stepping failed", "timestep too small",
                                        "iteration limit"};
    std::istringstream stream(log);
    std::string line;
    while (std::getline(stream, line)) {
        std::string text = lower(line);
        for (const char* mark : marks)
            if (text.find(mark) != std::string::npos)
                return line;
    }
    return "";
}

bool op_converged(const std::string& log)
{
    return convergence_failure(log).empty();
}

std::vector<SleepReading> parse_sleep_log(const std::string& log, const std::vector<SleepState>& states,
                                          const std::string& folder)
{
    auto fail = [&](const std::string& id, const std::string& what) -> void {
        throw CharError(id, folder + ": " + what);
    };

    std::map<std::size_t, std::size_t> position;
    for (std::size_t k = 0; k < states.size(); ++k)
        position[states[k].index] = k;
    std::vector<SleepReading> readings(states.size());
    std::vector<std::vector<bool>> seen(states.size(), std::vector<bool>(2, false));
    bool ended = false;
    std::istringstream stream(log);
    std::string line;
    while (std::getline(stream, line)) {
        if (is_ngspice_failure(line))
            fail("CC-121", "ngspice reported '" + line + "'");
        auto words = split_words(line);
        if (words.empty() || words[0] != "cellchar")
            continue;
        if (words.size() == 2 && words[1] == "end") {
            if (ended)
                fail("CC-124", "the end line was printed twice");
            ended = true;
            continue;
        }

        std::size_t printed = 0, pass = 0;
        if (words.size() < 5 || words[1] != "sleep" || !whole_number(words[2], printed) || !position.count(printed)
            || !whole_number(words[3], pass) || pass > 1)
            fail("CC-122", "cannot parse '" + line + "'");
        std::size_t index = position.at(printed);
        const SleepState& state = states[index];
        std::size_t count = leakage_of(state).nodes.size();
        if (words.size() != 5 + count)
            fail("CC-122", "'" + line + "' has " + std::to_string(words.size() - 4) + " numbers, not "
                               + std::to_string(count + 1));
        std::vector<double> numbers;
        for (std::size_t k = 4; k < words.size(); ++k) {
            double value = 0;
            if (!parse_number(words[k], value))
                fail("CC-122", "cannot parse '" + words[k] + "' in '" + line + "'");
            numbers.push_back(value);
        }
        if (seen[index][pass])
            fail("CC-124", "state " + std::to_string(printed) + " (" + naming(state) + ") at pass "
                               + std::to_string(pass) + " was printed twice");
        seen[index][pass] = true;
        readings[index].power[pass] = numbers[0];
        readings[index].nodes[pass].assign(numbers.begin() + 1, numbers.end());
    }
    if (!ended)
        fail("CC-125", "ngspice stopped before the end of the control block");
    for (std::size_t index = 0; index < states.size(); ++index)
        for (std::size_t pass = 0; pass < 2; ++pass)
            if (!seen[index][pass])
                fail("CC-123", "no result for state " + std::to_string(states[index].index) + " (" + naming(states[index])
                                   + ") at pass " + std::to_string(pass));
    return readings;
}

void read_device_currents(const std::map<std::string, double>& vectors, const std::vector<SleepState>& states,
                          std::vector<SleepReading>& readings, const std::string& folder)
{
    if (readings.size() != states.size())
        throw CharError("CC-123", folder + ": " + std::to_string(readings.size()) + " readings for "
                                      + std::to_string(states.size()) + " states");
    for (std::size_t index = 0; index < states.size(); ++index) {
        const SleepState& state = states[index];
        auto& devices = readings[index].devices;
        devices.clear();
        for (const auto& device : state.cell->devices) {
            DeviceCurrents currents;
            currents.name = device.name;
            currents.model = device.model;
            double* fields[] = {&currents.id,  &currents.ibd, &currents.ibs, &currents.igidl,
                                &currents.igisl, &currents.isub, &currents.igs, &currents.igd,
                                &currents.igb, &currents.vgs, &currents.vds, &currents.vth};
            const auto& quantities = device_quantities();
            for (std::size_t q = 0; q < quantities.size(); ++q) {
                // ngspice writes a saved current as i(@...) and a voltage as v(@...)
                std::string vector = "@" + device_vector(state, device) + "[" + quantities[q] + "]";
                auto found = vectors.find("i(" + vector + ")");
                if (found == vectors.end())
                    found = vectors.find("v(" + vector + ")");
                if (found == vectors.end())
                    found = vectors.find(vector);
                if (found == vectors.end())
                    throw CharError("CC-123", folder + ": " + kPointRaw[0] + " holds no " + quantities[q] + " of device "
                                                  + device.name + " of state " + std::to_string(state.index) + " ("
                                                  + naming(state) + ")");
                *fields[q] = found->second;
            }
            devices.push_back(currents);
        }
    }
}

std::vector<SleepReading> sleep_readings(const std::map<std::string, double> (&points)[2],
                                        const std::vector<SleepState>& states, double vdd, const std::string& folder)
{
    auto vector = [&](int pass, const std::string& name, const SleepState& state) {
        auto found = points[pass].find(name);
        if (found == points[pass].end())
            throw CharError("CC-123", folder + ": " + kPointRaw[pass] + " holds no " + name + " of state "
                                          + std::to_string(state.index) + " (" + naming(state) + ")");
        return found->second;
    };

    std::vector<SleepReading> readings(states.size());
    for (std::size_t index = 0; index < states.size(); ++index) {
        const SleepState& state = states[index];
        check_state(state);
        for (int pass = 0; pass < 2; ++pass) {
            double power = 0, imbalance = 0;
            for (const auto& source : sources_of(state, vdd)) {
                double current = vector(pass, "i(" + lower(source.name) + ")", state);
                power -= vector(pass, "v(" + lower(source.net) + ")", state) * current;
                imbalance += current;
            }
            readings[index].power[pass] = power;
            readings[index].imbalance[pass] = imbalance;
            for (const auto& [node, level] : leakage_of(state).nodes)
                readings[index].nodes[pass].push_back(vector(pass, "v(" + probe_of(state, node) + ")", state));
        }
    }
    return readings;
}

std::string point_raw_file(int pass)
{
    return kPointRaw[pass == 0 ? 0 : 1];
}

std::string settle_fault(const SleepReading& reading, const SleepState& state, const LeakageSettings& settings)
{
    double vdd = settings.corner.vdd;
    const auto& nodes = leakage_of(state).nodes;
    for (int pass = 0; pass < 2; ++pass) {
        if (reading.nodes[pass].size() != nodes.size())
            return "the reading holds " + std::to_string(reading.nodes[pass].size()) + " nodes, not "
                   + std::to_string(nodes.size());
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            double volts = reading.nodes[pass][k];
            double level = nodes[k].second * vdd;
            if (!(std::fabs(volts - level) <= settings.rail_margin * vdd))
                return nodes[k].first + " settled at " + format_number(volts) + " V at gmin "
                       + format_number(pass == 0 ? settings.gmin : settings.gmin_check) + ", more than "
                       + format_number(100 * settings.rail_margin) + "% of the supply from its level of "
                       + format_number(level) + " V";
        }
    }
    return "";
}

double leakage_figure(const SleepReading& reading, const SleepState& state, const LeakageSettings& settings,
                      const std::string& folder)
{
    double power = reading.power[0];
    double check = reading.power[1];
    if (!(power > 0))
        throw CharError("CC-127", naming(state) + ": the power is " + format_number(power) + " W, not above zero ("
                                      + folder + ")");
    if (!(std::fabs(check - power) < settings.gmin_tolerance * power * (1 - kRoundOff)))
        throw CharError("CC-128", naming(state) + ": moves from " + format_number(power) + " W at gmin "
                                      + format_number(settings.gmin) + " to " + format_number(check) + " W at gmin "
                                      + format_number(settings.gmin_check) + ", not less than "
                                      + format_number(100 * settings.gmin_tolerance) + "% (" + folder + ")");
    return power;
}

std::map<std::string, double> parse_raw(const std::string& text, const std::string& folder)
{
    auto fail = [&](const std::string& what) -> void { throw CharError("CC-130", folder + ": raw file " + what); };

    std::istringstream stream(text);
    std::string line;
    std::size_t variables = 0;
    bool counted = false;
    while (std::getline(stream, line) && line != "Variables:") {
        auto words = split_words(line);
        if (words.size() >= 2 && words[0] == "No." && words[1] == "Variables:") {
            if (words.size() != 3 || !whole_number(words[2], variables) || variables == 0)
                fail("has the count '" + line + "'");
            counted = true;
        }
        if (words.size() >= 2 && words[0] == "No." && words[1] == "Points:" && (words.size() != 3 || words[2] != "1"))
            fail("does not hold exactly one point: '" + line + "'");
    }
    if (!counted || line != "Variables:")
        fail("has no variable list");

    std::vector<std::string> names;
    for (std::size_t k = 0; k < variables; ++k) {
        std::size_t index = 0;
        if (!std::getline(stream, line))
            fail("ends inside its variable list");
        auto words = split_words(line);
        if (words.size() != 3 || !whole_number(words[0], index) || index != k)
            fail("has the variable line '" + line + "'");
        names.push_back(words[1]);
    }
    if (!std::getline(stream, line) || line != "Values:")
        fail("has no values after its variables");

    std::map<std::string, double> vectors;
    for (std::size_t k = 0; k < variables; ++k) {
        if (!std::getline(stream, line))
            fail("ends inside its values");
        auto words = split_words(line);
        std::size_t point = 0;
        bool first = k == 0;
        double value = 0;
        if (words.size() != (first ? 2u : 1u) || (first && (!whole_number(words[0], point) || point != 0))
            || !parse_number(words.back(), value))
            fail("has the value line '" + line + "'");
        if (!vectors.emplace(names[k], value).second)
            fail("names " + names[k] + " twice");
    }
    while (std::getline(stream, line))
        if (!split_words(line).empty())
            fail("goes on after its values: '" + line + "'");
    return vectors;
}

Seeds shunt_seeds(const std::map<std::string, double>& vectors, const SleepState& state)
{
    std::set<std::string> driven;
    for (const auto& source : sources_of(state, 0))
        driven.insert(source.net);
    std::set<std::string> outputs;
    for (const auto& port : description_of(state).ports)
        if (!driven.count(net_of(state, port)))
            outputs.insert(net_of(state, port));
    std::string inside = instance_of(state) + ".";

    Seeds seeds;
    for (const auto& [name, value] : vectors) {
        if (name.size() < 4 || name.rfind("v(", 0) != 0 || name.back() != ')')
            continue;
        std::string net = name.substr(2, name.size() - 3);
        if (net.find('#') != std::string::npos)
            continue;
        if (outputs.count(net) || net.rfind(inside, 0) == 0)
            seeds[net] = value;
    }
    return seeds;
}

std::vector<std::vector<SolvedState>> solve_leakage(const std::vector<SleepCell>& cells,
                                                    const LeakageSettings& settings, const std::string& ngspice)
{
    std::vector<SleepState> states = sleep_states(cells);
    if (states.empty())
        throw CharError("CC-131", settings.folder + ": no leakage states to solve");
    for (const auto& state : states)
        check_state(state);
    fs::remove_all(fs::path(settings.folder) / "alone");
    fs::remove_all(fs::path(settings.folder) / "seeded");

    // every state in one deck
    std::vector<std::optional<SolvedState>> results(states.size());
    std::vector<std::size_t> pending;
    NgspiceRun joint = run_deck(sleep_deck(states, settings), settings.folder, "joint", settings, ngspice, {kPointRaw[0], kPointRaw[1]});
    if (op_converged(joint.log)) {
        require_clean_exit(joint, settings.folder, "joint");
        auto readings = read_sleep_run(joint.log, states, settings, settings.folder);
        for (std::size_t index = 0; index < states.size(); ++index) {
            if (!settle_fault(readings[index], states[index], settings).empty()) {
                pending.push_back(index);
                continue;
            }
            double power = leakage_figure(readings[index], states[index], settings, settings.folder);
            results[index] = solved(states[index], readings[index], power, "joint");
        }
    } else {
        for (std::size_t index = 0; index < states.size(); ++index)
            pending.push_back(index);
    }

    // the rest one by one
    for (std::size_t index : pending)
        results[index] = solve_alone(states[index], settings, ngspice);

    std::vector<std::vector<SolvedState>> figures(cells.size());
    std::size_t next = 0;
    for (std::size_t cell = 0; cell < cells.size(); ++cell)
        for (std::size_t state = 0; state < cells[cell].description->leakages.size(); ++state)
            figures[cell].push_back(*results[next++]);
    return figures;
}

}  // namespace cellchar
