#include "leakage_study.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "error.hpp"
#include "log_text.hpp"
#include "runner.hpp"

namespace cellchar {

namespace {

namespace fs = std::filesystem;

// the output load of a hold; capacitors carry no current at its end
constexpr double kHoldLoad = 1e-15;

constexpr double kDeviceShare = 0.90;
constexpr std::size_t kLeastDevices = 3;

std::string without_marks(const std::string& net)
{
    std::string plain;
    for (char c : net)
        if (c != '#')
            plain += c;
    return plain;
}

std::string text_of(const std::string& path, const std::string& id, const std::string& what)
{
    std::ifstream file(path);
    if (!file)
        throw CharError(id, "cannot read " + what + " " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string number(double value, const char* format = "%.5g")
{
    char text[40];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

std::string picowatts(double watts)
{
    return number(watts * 1e12);
}

std::string seconds_since(std::chrono::steady_clock::time_point start)
{
    return number(std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(), "%.1f");
}

std::string csv_field(const std::string& text)
{
    if (text.find_first_of(",\"\n") == std::string::npos)
        return text;
    std::string quoted = "\"";
    for (char c : text)
        quoted += c == '"' ? std::string("\"\"") : std::string(1, c);
    return quoted + "\"";
}

std::string tag(std::size_t index)
{
    return "_" + std::to_string(index);
}

const HoldState& hold_of(const SleepCell& cell)
{
    if (!cell.description || cell.description->holds.empty())
        throw CharError("CC-156", (cell.description ? cell.description->cell : std::string("a cell"))
                                      + ": the description has no hold state to check the leakage against");
    return cell.description->holds.front();
}

// the input levels after every step of the hold, as times and levels of a piecewise-linear source
std::map<std::string, std::vector<std::pair<double, int>>> hold_waves(const SleepCell& cell, const Timing& timing,
                                                                      double step)
{
    const Description& description = *cell.description;
    const HoldState& hold = hold_of(cell);
    std::map<std::string, std::vector<std::pair<double, int>>> waves;
    for (const auto& assignment : hold.steps.at(0))
        waves[assignment.pin].push_back({0, assignment.level});
    for (const auto& pin : description.inputs)
        if (!waves.count(pin))
            throw CharError("CC-156", description.cell + ": " + description.file + ":" + std::to_string(hold.line)
                                          + ": the hold's first step gives the input " + pin + " no level");
    for (std::size_t index = 1; index < hold.steps.size(); ++index)
        for (const auto& assignment : hold.steps[index]) {
            auto& points = waves.at(assignment.pin);
            double start = index * step;
            points.push_back({start, points.back().second});
            points.push_back({start + timing.preamble_ramp, assignment.level});
        }
    return waves;
}

double hold_stop(const std::vector<SleepCell>& cells, const Timing& timing, double step)
{
    std::size_t steps = 0;
    for (const auto& cell : cells)
        steps = std::max(steps, hold_of(cell).steps.size());
    return steps * step + timing.hold_time;
}

double hold_step_length(const Timing& timing)
{
    return timing.step_base + timing.step_per_farad * kHoldLoad;
}

struct StudyCell {
    std::string name;
    std::string description_file;
    std::string partner;
    std::vector<StudyNetlist> netlists;  // in the order of study_kinds()
};

struct CornerRun {
    std::vector<std::vector<SolvedState>> solved;  // by sleeper
    std::string solve_error;
    double solve_seconds = 0;
    std::vector<HoldFigure> holds;  // by cell
    std::string hold_error;
    double hold_seconds = 0;
};

std::string pattern_path(const std::string& pattern, const std::string& cell)
{
    std::string path = pattern;
    for (std::size_t at = path.find("{cell}"); at != std::string::npos; at = path.find("{cell}", at + cell.size()))
        path.replace(at, 6, cell);
    return path;
}

void check_options(const StudyOptions& options)
{
    if (options.corners.empty() || options.out.empty() || options.work.empty() || options.models.empty())
        throw CharError("CC-150", "leakage-study needs --corners, --out and --work");
    if (options.names.empty())
        throw CharError("CC-150", "leakage-study names no cells");
    std::set<std::string> given;
    for (const auto& [kind, pattern] : options.netlists) {
        const auto& kinds = study_kinds();
        if (std::find(kinds.begin(), kinds.end(), kind) == kinds.end())
            throw CharError("CC-150", "--netlist " + kind + "=" + pattern + ": the kind is not on, off or signoff");
        if (pattern.find("{cell}") == std::string::npos)
            throw CharError("CC-150", "--netlist " + kind + "=" + pattern + ": the path holds no {cell}");
        if (!given.insert(kind).second)
            throw CharError("CC-150", "--netlist " + kind + " is given twice");
    }
    for (const auto& kind : study_kinds())
        if (!given.count(kind))
            throw CharError("CC-150", "no --netlist " + kind + "=PATH");
    std::set<std::string> names;
    for (const auto& name : options.names)
        if (!names.insert(name).second)
            throw CharError("CC-150", "the cell " + name + " is named twice");
}

std::string pattern_of(const StudyOptions& options, const std::string& kind)
{
    for (const auto& [given, pattern] : options.netlists)
        if (given == kind)
            return pattern;
    return "";
}

std::vector<std::string> processes_of(const std::vector<Corner>& corners)
{
    std::vector<std::string> processes;
    for (const auto& corner : corners)
        processes.push_back(corner.process);
    return processes;
}

std::size_t kind_index(const std::string& kind)
{
    const auto& kinds = study_kinds();
    return static_cast<std::size_t>(std::find(kinds.begin(), kinds.end(), kind) - kinds.begin());
}

}  // namespace

const std::vector<std::string>& study_kinds()
{
    static const std::vector<std::string> kinds = {"on", "off", "signoff"};
    return kinds;
}

std::string study_description(const std::string& cells, const std::string& kit_cells, const std::string& cell)
{
    for (const auto& folder : {cells, kit_cells}) {
        fs::path path = fs::path(folder) / cell / (cell + ".char");
        if (fs::is_regular_file(path))
            return path.string();
    }
    throw CharError("CC-151", cell + ": no timing description at " + (fs::path(cells) / cell / (cell + ".char")).string()
                                  + " or " + (fs::path(kit_cells) / cell / (cell + ".char")).string());
}

std::string partner_of(const Description& description, const std::string& cell)
{
    if (description.kit_cell == cell || description.kit_cell == "none")
        return "";
    return description.kit_cell;
}

std::string study_subckt(const std::string& cell, const std::string& kind)
{
    return cell + "__" + kind;
}

std::string copy_netlist(const std::string& source, const std::string& cell, const std::string& kind,
                         const std::string& folder)
{
    netlist::Netlist parsed;
    try {
        parsed = netlist::read_file(source);
    } catch (const netlist::ParseError& error) {
        throw CharError("CC-140", cell + ": " + error.what());
    }
    const netlist::Subckt* subckt = parsed.find(cell);
    if (!subckt || subckt->elements.empty())
        throw CharError("CC-152", cell + ": " + source + " holds no subcircuit " + cell + " with devices");

    // nets by their names without '#', which must stay apart
    std::map<std::string, std::pair<std::string, int>> plain;
    std::set<std::string> marked;
    auto add = [&](const std::string& net, int line) {
        auto [entry, added] = plain.try_emplace(lower(without_marks(net)), net, line);
        if (!added && lower(entry->second.first) != lower(net))
            throw CharError("CC-152", cell + ": " + source + ":" + std::to_string(line) + ": net " + net + " and net "
                                          + entry->second.first + " (line " + std::to_string(entry->second.second)
                                          + ") are one net once '#' is removed");
        if (net.find('#') != std::string::npos)
            marked.insert(net);
    };
    for (const auto& port : subckt->ports)
        add(port, subckt->line);
    for (const auto& element : subckt->elements)
        for (const auto& node : element.nodes)
            add(node, element.line);

    std::istringstream stream(text_of(source, "CC-152", "the netlist"));
    std::ostringstream copy;
    copy << "* " << study_subckt(cell, kind) << ": subcircuit " << cell << " of " << source
         << " with '#' removed from its net names, written by cellchar leakage-study\n";
    std::string line;
    int number = 0;
    bool inside = false;
    bool done = false;
    while (std::getline(stream, line)) {
        ++number;
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '*')
            continue;
        std::string card = lower(words[0]);
        if (!inside && !done && card == ".subckt" && words.size() > 1 && lower(words[1]) == lower(cell)) {
            inside = true;
            words[1] = study_subckt(cell, kind);
        } else if (!inside) {
            continue;
        } else if (card == ".ends") {
            if (words.size() > 1)
                words[1] = study_subckt(cell, kind);
            inside = false;
            done = true;
        }
        for (std::size_t k = card == ".subckt" ? 2 : 0; k < words.size(); ++k) {
            std::string& word = words[k];
            if (word.find('#') == std::string::npos || word.find('=') != std::string::npos)
                continue;
            if (!marked.count(word))
                throw CharError("CC-152", cell + ": " + source + ":" + std::to_string(number) + ": '" + word
                                              + "' holds '#' and is no net of " + cell);
            word = without_marks(word);
        }
        std::string text;
        for (const auto& word : words)
            text += (text.empty() ? "" : " ") + word;
        copy << text << "\n";
    }
    if (!done)
        throw CharError("CC-152", cell + ": " + source + ": the subcircuit " + cell + " has no .ends line");

    std::string path = (fs::path(folder) / (study_subckt(cell, kind) + ".spice")).string();
    write_file(path, copy.str());
    return fs::absolute(path).string();
}

std::vector<SleepDevice> mos_devices(const netlist::Subckt& subckt, const std::string& file,
                                     const std::vector<netlist::Library>& models)
{
    std::vector<SleepDevice> devices;
    for (const auto& element : subckt.elements) {
        if (element.kind != 'X')
            continue;
        SleepDevice device{element.name, element.model, ""};
        for (const auto& library : models) {
            const netlist::Subckt* model = library.find(element.model);
            std::vector<std::string> inner;
            if (model)
                for (const auto& part : model->elements)
                    if (part.kind == 'M')
                        inner.push_back(part.name);
            std::string where = subckt.name + ": " + file + ":" + std::to_string(element.line) + ": device "
                                + element.name + " calls " + element.model;
            if (inner.size() != 1)
                throw CharError("CC-153", where + ", whose subcircuit in section " + library.section + " holds "
                                              + std::to_string(inner.size())
                                              + " MOS instances, so its currents cannot be read");
            if (!device.inner.empty() && lower(device.inner) != lower(inner.front()))
                throw CharError("CC-153", where + ", whose MOS instance is " + device.inner + " in one section and "
                                              + inner.front() + " in section " + library.section);
            device.inner = inner.front();
        }
        devices.push_back(device);
    }
    if (devices.empty())
        throw CharError("CC-153", subckt.name + ": " + file + " holds no device");
    return devices;
}

double junction_area(const netlist::Subckt& subckt, const std::string& file)
{
    double area = 0;
    for (const auto& element : subckt.elements) {
        if (element.kind != 'X')
            continue;
        for (const char* key : {"ad", "as"}) {
            auto found = element.params.find(key);
            double value = 0;
            if (found == element.params.end() || !parse_number(found->second, value) || value < 0)
                throw CharError("CC-154", subckt.name + ": " + file + ":" + std::to_string(element.line) + ": device "
                                              + element.name + " gives " + key + " as '"
                                              + (found == element.params.end() ? std::string() : found->second)
                                              + "', not a plain number of square microns");
            area += value;
        }
    }
    return area;
}

StudyNetlist prepare_netlist(const std::string& description_file, const std::string& source, const std::string& cell,
                             const std::string& kind, const std::string& folder,
                             const std::vector<netlist::Library>& models)
{
    StudyNetlist prepared;
    prepared.kind = kind;
    prepared.source = source;
    std::string copy = copy_netlist(source, cell, kind, folder);
    std::string name = study_subckt(cell, kind);
    prepared.loaded = load_cell(description_file, copy, name, models);

    netlist::Netlist parsed = netlist::read_file(copy);
    const netlist::Subckt& subckt = *parsed.find(name);
    prepared.devices = mos_devices(subckt, copy, models);
    prepared.junction_area = junction_area(subckt, copy);
    return prepared;
}

std::size_t worst_state(const std::vector<SolvedState>& states)
{
    if (states.empty())
        throw CharError("CC-155", "no states to pick the worst from");
    std::size_t worst = 0;
    for (std::size_t index = 1; index < states.size(); ++index)
        if (states[index].power > states[worst].power)
            worst = index;
    return worst;
}

std::vector<RankedDevice> rank_devices(const std::vector<DeviceCurrents>& devices, double supply_current)
{
    if (!(supply_current > 0))
        throw CharError("CC-155", "a supply current of " + format_number(supply_current)
                                      + " A cannot be shared among devices");
    std::vector<RankedDevice> ranked;
    for (const auto& device : devices) {
        double counted = (device.off() ? device.channel() : 0) + device.bulk() + device.gate();
        ranked.push_back({device, counted, counted / supply_current});
    }
    std::stable_sort(ranked.begin(), ranked.end(),
                     [](const RankedDevice& a, const RankedDevice& b) { return a.counted > b.counted; });

    double held = 0;
    std::size_t count = 0;
    while (count < ranked.size() && (count < kLeastDevices || held < kDeviceShare * supply_current))
        held += ranked[count++].counted;
    ranked.resize(count);
    return ranked;
}

std::vector<SummaryRow> summarize(const std::vector<StateRow>& rows)
{
    std::vector<SummaryRow> summary;
    std::map<std::string, std::size_t> position;
    std::vector<std::vector<SolvedState>> states;
    auto key = [](const std::string& cell, const std::string& corner, const std::string& netlist) {
        return cell + "\n" + corner + "\n" + netlist;
    };
    for (const auto& row : rows) {
        auto [entry, added] = position.try_emplace(key(row.cell, row.corner, row.netlist), summary.size());
        if (added) {
            summary.push_back({row.cell, row.corner, row.netlist, 0, 0, "", row.partner, std::nullopt, std::nullopt});
            states.emplace_back();
        }
        states[entry->second].push_back({row.cell, row.when, row.power, row.route, {}});
    }
    for (std::size_t index = 0; index < summary.size(); ++index) {
        double sum = 0;
        for (const auto& state : states[index])
            sum += state.power;
        summary[index].mean = sum / states[index].size();
        const SolvedState& worst = states[index][worst_state(states[index])];
        summary[index].worst = worst.power;
        summary[index].worst_when = worst.when;
    }
    for (auto& row : summary) {
        if (row.partner.empty())
            continue;
        auto found = position.find(key(row.partner, row.corner, row.netlist));
        if (found == position.end())
            continue;
        row.partner_mean = summary[found->second].mean;
        row.ratio = row.mean / *row.partner_mean;
    }
    return summary;
}

std::string hold_deck(const std::vector<SleepCell>& cells, const Corner& corner, const std::string& models,
                      const Timing& timing)
{
    double vdd = corner.vdd;
    double step = hold_step_length(timing);
    double stop = hold_stop(cells, timing, step);
    double from = stop - timing.hold_window;

    std::ostringstream deck;
    std::vector<std::string> netlists;
    std::string names;
    for (const auto& cell : cells) {
        if (std::find(netlists.begin(), netlists.end(), cell.netlist) == netlists.end())
            netlists.push_back(cell.netlist);
        names += (names.empty() ? "" : ", ") + cell.description->cell;
    }
    deck << "holds of " << names << " at " << corner.name << ", written by cellchar\n"
         << ".lib " << models << " " << corner.process << "\n";
    for (const auto& netlist : netlists)
        deck << ".include " << netlist << "\n";
    deck << ".option gmin=" << format_number(timing.gmin) << "\n"
         << ".temp " << format_number(corner.temp) << "\n";

    for (std::size_t index = 0; index < cells.size(); ++index) {
        const Description& description = *cells[index].description;
        deck << "* " << description.cell << " " << hold_of(cells[index]).when << "\n"
             << "vvpwr" << tag(index) << " vpwr" << tag(index) << " 0 " << format_number(vdd) << "\n"
             << "vvgnd" << tag(index) << " vgnd" << tag(index) << " 0 0\n";
        for (const auto& [pin, points] : hold_waves(cells[index], timing, step)) {
            deck << "vin_" << lower(pin) << tag(index) << " " << lower(pin) << tag(index) << " 0 pwl(";
            for (std::size_t k = 0; k < points.size(); ++k)
                deck << (k ? " " : "") << format_number(points[k].first) << " "
                     << format_number(points[k].second * vdd);
            deck << ")\n";
        }
        deck << "x" << index;
        for (const auto& port : description.ports)
            deck << " " << sleep_net(port, index);
        deck << " " << description.cell << "\n";
        for (const auto& [pin, function] : description.functions)
            deck << "cload_" << lower(pin) << tag(index) << " " << lower(pin) << tag(index) << " 0 "
                 << format_number(kHoldLoad) << "\n";
    }

    deck << ".control\n"
         << "set num_threads=1\n"
         << "tran " << format_number(timing.hold_step) << " " << format_number(stop) << " 0 "
         << format_number(timing.hold_step) << "\n";
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const Description& description = *cells[index].description;
        std::string window = " from=" + format_number(from) + " to=" + format_number(stop) + "\n";
        std::string line = "echo cellchar hold " + std::to_string(index) + " $&hp" + tag(index);
        deck << "meas tran hp" << tag(index) << " avg i(vvpwr" << tag(index) << ")" << window;
        for (std::size_t k = 0; k < description.inputs.size(); ++k) {
            std::string name = "hi" + tag(index) + tag(k);
            deck << "meas tran " << name << " avg i(vin_" << lower(description.inputs[k]) << tag(index) << ")"
                 << window;
            line += " $&" + name;
        }
        const auto& nodes = description.leakages.at(hold_of(cells[index]).state).nodes;
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            std::string name = "hn" + tag(index) + tag(k);
            deck << "meas tran " << name << " find v(" << sleep_probe(description, nodes[k].first, index)
                 << ") at=" << format_number(stop) << "\n";
            line += " $&" + name;
        }
        deck << line << "\n";
    }
    deck << "echo cellchar end\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

std::vector<HoldFigure> parse_hold_log(const std::string& log, const std::vector<SleepCell>& cells,
                                       const Corner& corner, const Timing& timing, const std::string& folder)
{
    auto fail = [&](const std::string& what) -> void { throw CharError("CC-157", folder + ": " + what); };
    double vdd = corner.vdd;
    std::vector<std::optional<HoldFigure>> figures(cells.size());
    bool ended = false;
    std::istringstream stream(log);
    std::string line;
    while (std::getline(stream, line)) {
        if (is_ngspice_failure(line))
            fail("ngspice reported '" + line + "'");
        auto words = split_words(line);
        if (words.empty() || words[0] != "cellchar")
            continue;
        if (words.size() == 2 && words[1] == "end") {
            if (ended)
                fail("the end line was printed twice");
            ended = true;
            continue;
        }

        if (words.size() < 4 || words[1] != "hold" || words[2].empty() || words[2].size() > 6
            || words[2].find_first_not_of("0123456789") != std::string::npos
            || std::stoul(words[2]) >= cells.size())
            fail("cannot parse '" + line + "'");
        std::size_t index = std::stoul(words[2]);
        const Description& description = *cells[index].description;
        const HoldState& hold = hold_of(cells[index]);
        const LeakageState& state = description.leakages.at(hold.state);
        std::size_t count = 1 + description.inputs.size() + state.nodes.size();
        if (words.size() != 3 + count)
            fail("'" + line + "' has " + std::to_string(words.size() - 3) + " numbers, not " + std::to_string(count));
        std::vector<double> values;
        for (std::size_t k = 3; k < words.size(); ++k) {
            double value = 0;
            if (!parse_number(words[k], value))
                fail("cannot parse '" + words[k] + "' in '" + line + "'");
            values.push_back(value);
        }
        if (figures[index])
            fail("the hold of " + description.cell + " was printed twice");

        double power = hold_power(description, state, values, vdd);
        for (std::size_t k = 0; k < state.nodes.size(); ++k) {
            double volts = values[1 + description.inputs.size() + k];
            double target = state.nodes[k].second * vdd;
            if (!(std::fabs(volts - target) <= timing.rail_margin * vdd))
                throw CharError("CC-158", description.cell + " at " + corner.name + ": the hold of " + hold.when
                                              + " ends with " + state.nodes[k].first + " at " + format_number(volts)
                                              + " V, not within " + format_number(100 * timing.rail_margin)
                                              + "% of the supply of its level " + format_number(target) + " V ("
                                              + folder + ")");
        }
        figures[index] = HoldFigure{hold.when, power};
    }
    if (!ended)
        fail("ngspice stopped before the end of the control block");

    std::vector<HoldFigure> holds;
    for (std::size_t index = 0; index < cells.size(); ++index) {
        if (!figures[index])
            fail("no result for the hold of " + cells[index].description->cell);
        holds.push_back(*figures[index]);
    }
    return holds;
}

std::string csv_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows)
{
    std::string text = "# generated file, written by cellchar leakage-study\n";
    auto add = [&](const std::vector<std::string>& fields) {
        for (std::size_t k = 0; k < fields.size(); ++k)
            text += (k ? "," : "") + csv_field(fields[k]);
        text += "\n";
    };
    add(header);
    for (const auto& row : rows) {
        if (row.size() != header.size())
            throw CharError("CC-159", "a table row holds " + std::to_string(row.size()) + " fields, not "
                                          + std::to_string(header.size()));
        add(row);
    }
    return text;
}

int run_leakage_study(const StudyOptions& options)
{
    auto start = std::chrono::steady_clock::now();
    check_options(options);
    std::vector<Corner> corners = read_corners(options.corners);
    std::vector<netlist::Library> models = read_models(options.models, processes_of(corners));
    std::string work = fs::absolute(options.work).string();
    std::string copies = (fs::path(work) / "netlists").string();
    const auto& kinds = study_kinds();
    Timing timing;

    // every netlist copied and checked before any simulation
    std::vector<StudyCell> cells;
    for (const auto& name : options.names) {
        StudyCell cell;
        cell.name = name;
        cell.description_file = study_description(options.cells, options.kit_cells, name);
        for (const auto& kind : kinds)
            cell.netlists.push_back(prepare_netlist(cell.description_file, pattern_path(pattern_of(options, kind), name),
                                                    name, kind, copies, models));
        const Description& description = cell.netlists.front().loaded.description;
        cell.partner = partner_of(description, name);
        hold_of({&description, ""});
        cells.push_back(std::move(cell));
    }

    std::vector<SleepCell> sleepers;
    std::vector<SleepCell> holders;
    for (const auto& cell : cells)
        for (const auto& netlist : cell.netlists) {
            const LoadedCell& loaded = netlist.loaded;
            bool on = netlist.kind == "on";
            sleepers.push_back({&loaded.description, loaded.netlist, on ? netlist.devices : std::vector<SleepDevice>{}});
            if (on)
                holders.push_back({&loaded.description, loaded.netlist});
        }

    // Each corner's solve and its holds are tasks of their own, every solve queued before any hold: a solve
    // takes about five times as long, and one left for last would run alone.
    std::vector<CornerRun> runs(corners.size());
    std::vector<std::function<void()>> tasks, holds;
    for (std::size_t c = 0; c < corners.size(); ++c) {
        std::string folder = (fs::path(work) / corners[c].name).string();
        tasks.push_back([&, c, folder] {
            LeakageSettings settings;
            settings.corner = corners[c];
            settings.models = options.models;
            settings.spinit = options.spinit;
            settings.folder = folder + "/sleep";
            settings.device_currents = true;
            settings.klu = true;
            auto begun = std::chrono::steady_clock::now();
            try {
                runs[c].solved = solve_leakage(sleepers, settings, options.ngspice);
            } catch (const std::exception& error) {
                runs[c].solve_error = error.what();
            }
            runs[c].solve_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
        });
        holds.push_back([&, c, folder] {
            auto begun = std::chrono::steady_clock::now();
            std::string hold_folder = folder + "/hold";
            try {
                std::string log = run_ngspice(hold_deck(holders, corners[c], options.models, timing), hold_folder,
                                              "hold", options.spinit, options.ngspice);
                runs[c].holds = parse_hold_log(log, holders, corners[c], timing, hold_folder);
            } catch (const std::exception& error) {
                runs[c].hold_error = error.what();
            }
            runs[c].hold_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
        });
    }
    tasks.insert(tasks.end(), holds.begin(), holds.end());
    run_tasks(tasks, options.workers);

    bool failed = false;
    for (std::size_t c = 0; c < corners.size(); ++c) {
        const CornerRun& run = runs[c];
        if (!run.solve_error.empty()) {
            std::cerr << run.solve_error << "\n";
            failed = true;
        } else {
            std::map<std::string, int> routes;
            std::size_t count = 0;
            for (const auto& states : run.solved)
                for (const auto& state : states) {
                    ++routes[state.route];
                    ++count;
                }
            std::string by_route;
            for (const auto& [route, number] : routes)
                by_route += (by_route.empty() ? "" : ", ") + route + " " + std::to_string(number);
            std::printf("cellchar leakage-study: %s: %zu states solved in %.1f s (%s)\n", corners[c].name.c_str(), count,
                        run.solve_seconds, by_route.c_str());
        }
        if (!run.hold_error.empty()) {
            std::cerr << run.hold_error << "\n";
            failed = true;
        } else {
            std::printf("cellchar leakage-study: %s: %zu holds of %.3g ms in %.1f s\n", corners[c].name.c_str(),
                        run.holds.size(), timing.hold_time * 1e3, run.hold_seconds);
        }
    }

    // holds against the on netlist's operating points, and the worst state's devices
    std::vector<std::vector<std::string>> hold_rows;
    std::vector<std::vector<std::string>> device_rows;
    for (std::size_t c = 0; c < corners.size(); ++c) {
        const CornerRun& run = runs[c];
        if (!run.solve_error.empty())
            continue;
        for (std::size_t index = 0; index < cells.size(); ++index) {
            const StudyCell& cell = cells[index];
            const StudyNetlist& on = cell.netlists[kind_index("on")];
            const auto& states = run.solved.at(index * kinds.size() + kind_index("on"));

            if (run.hold_error.empty()) {
                Job job;
                job.description = on.loaded.description;
                job.corner = corners[c];
                job.timing = timing;
                std::vector<LeakageFigure> leakages;
                for (const auto& state : states)
                    leakages.push_back({state.when, state.power});
                const HoldFigure& hold = run.holds.at(index);
                auto point = std::find_if(leakages.begin(), leakages.end(),
                                          [&](const LeakageFigure& figure) { return figure.when == hold.when; });
                double point_power = point == leakages.end() ? 0 : point->power;
                double difference = point_power > 0 ? 100 * (hold.power - point_power) / point_power : 0;
                std::printf("cellchar leakage-study: %s at %s: %s held %.3g ms draws %s pW, its operating point %s pW"
                            " (%+.2f%%)\n",
                            cell.name.c_str(), corners[c].name.c_str(), hold.when.c_str(), timing.hold_time * 1e3,
                            picowatts(hold.power).c_str(), picowatts(point_power).c_str(), difference);
                try {
                    check_hold(job, hold, leakages);
                } catch (const std::exception& error) {
                    std::cerr << error.what() << "\n";
                    failed = true;
                }
                hold_rows.push_back({cell.name, corners[c].name, "on", hold.when, number(timing.hold_time * 1e3),
                                     picowatts(hold.power), picowatts(point_power), number(difference, "%.2f")});
            }

            try {
                const SolvedState& worst = states.at(worst_state(states));
                double supply = worst.power / corners[c].vdd;
                auto ranked = rank_devices(worst.devices, supply);
                for (std::size_t rank = 0; rank < ranked.size(); ++rank) {
                    const RankedDevice& entry = ranked[rank];
                    const DeviceCurrents& device = entry.device;
                    device_rows.push_back({cell.name, corners[c].name, "on", worst.when, number(supply * 1e12),
                                           std::to_string(rank + 1), device.name, device.model,
                                           device.off() ? "off" : "on", number(device.channel() * 1e12),
                                           number(device.bulk() * 1e12), number(device.gate() * 1e12),
                                           number(entry.counted * 1e12), number(100 * entry.share, "%.1f")});
                }
            } catch (const std::exception& error) {
                std::cerr << cell.name << " at " << corners[c].name << ": " << error.what() << "\n";
                failed = true;
            }
        }
    }
    if (failed) {
        std::printf("cellchar leakage-study: failed, no tables written, after %s s\n", seconds_since(start).c_str());
        return 1;
    }

    // the raw tables
    std::vector<StateRow> rows;
    for (std::size_t c = 0; c < corners.size(); ++c)
        for (std::size_t index = 0; index < cells.size(); ++index)
            for (std::size_t k = 0; k < kinds.size(); ++k)
                for (const auto& state : runs[c].solved.at(index * kinds.size() + k))
                    rows.push_back({cells[index].name, cells[index].partner, corners[c].name, kinds[k], state.when,
                                    state.power, state.route, state.imbalance});
    std::vector<std::vector<std::string>> state_rows;
    for (const auto& row : rows)
        state_rows.push_back(
            {row.cell, row.partner, row.corner, row.netlist, row.when, picowatts(row.power), row.route,
             number(row.imbalance * 1e12, "%.4f")});
    std::vector<std::vector<std::string>> summary_rows;
    for (const auto& row : summarize(rows)) {
        summary_rows.push_back({row.cell, row.corner, row.netlist, picowatts(row.mean), picowatts(row.worst),
                                row.worst_when, row.partner, row.partner_mean ? picowatts(*row.partner_mean) : "",
                                row.ratio ? number(*row.ratio, "%.4g") : ""});
        std::string against;
        if (row.ratio)
            against = ", " + number(*row.ratio, "%.3g") + " of " + row.partner;
        else if (!row.partner.empty())
            against = ", no ratio, " + row.partner + " is not in the study";
        std::printf("cellchar leakage-study: %s at %s, %s netlist: mean %s pW, worst %s pW (%s)%s\n", row.cell.c_str(),
                    row.corner.c_str(), row.netlist.c_str(), picowatts(row.mean).c_str(), picowatts(row.worst).c_str(),
                    row.worst_when.c_str(), against.c_str());
    }
    std::vector<std::vector<std::string>> cell_rows;
    for (const auto& cell : cells) {
        const StudyNetlist& off = cell.netlists[kind_index("off")];
        cell_rows.push_back({cell.name, std::to_string(off.devices.size()), number(off.junction_area, "%.6g"),
                             cell.partner});
    }

    fs::path out(options.out);
    write_file((out / "states.csv").string(),
               csv_table({"cell", "partner", "corner", "netlist", "when", "leakage_pW", "route", "imbalance_pA"},
                         state_rows));
    write_file((out / "summary.csv").string(),
               csv_table({"cell", "corner", "netlist", "mean_pW", "worst_pW", "worst_state", "partner",
                          "partner_mean_pW", "ratio"},
                         summary_rows));
    write_file((out / "holds.csv").string(),
               csv_table({"cell", "corner", "netlist", "when", "hold_ms", "hold_pW", "operating_point_pW",
                          "difference_percent"},
                         hold_rows));
    write_file((out / "devices.csv").string(),
               csv_table({"cell", "corner", "netlist", "when", "supply_pA", "rank", "device", "model", "region",
                          "channel_pA", "drain_bulk_pA", "gate_pA", "counted_pA", "share_percent"},
                         device_rows));
    write_file((out / "cells.csv").string(),
               csv_table({"cell", "devices", "junction_area_um2", "partner"}, cell_rows));
    std::printf("cellchar leakage-study: wrote %s in %s s\n", options.out.c_str(), seconds_since(start).c_str());
    return 0;
}

}  // namespace cellchar
