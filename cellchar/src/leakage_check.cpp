#include "leakage_check.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "description.hpp"
#include "error.hpp"
#include "log_text.hpp"
#include "job.hpp"
#include "netlist/spice.hpp"
#include "runner.hpp"

namespace cellchar {

namespace {

namespace fs = std::filesystem;

// an output this far from its level, as a share of the supply, is in another state
constexpr double kRailMargin = 0.10;

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

bool is_pin_name(const std::string& text)
{
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0])))
        return false;
    return std::all_of(text.begin(), text.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}


// "1nW" gives 1, "1pW" 1e-3
double nanowatts_per_unit(const liberty::Group& library)
{
    const liberty::Attribute* attribute = library.attribute("leakage_power_unit");
    if (!attribute || attribute->values.size() != 1)
        throw CharError("CC-102", "the library has no leakage_power_unit");
    const std::string& text = attribute->values[0];
    std::size_t end = text.find_first_not_of("0123456789.");
    double count = 0;
    if (end == 0 || end == std::string::npos || !parse_number(text.substr(0, end), count))
        throw CharError("CC-102", "leakage_power_unit '" + text + "' is not a number and a unit");
    static const std::map<std::string, double> scales = {
        {"W", 1e9}, {"mW", 1e6}, {"uW", 1e3}, {"nW", 1}, {"pW", 1e-3}, {"fW", 1e-6}};
    auto scale = scales.find(text.substr(end));
    if (scale == scales.end())
        throw CharError("CC-102", "leakage_power_unit '" + text + "' is not in watts");
    return count * scale->second;
}

bool is_mos(const netlist::Element& element)
{
    if (element.nodes.size() < 4)
        return false;
    return element.kind == 'M' || (element.kind == 'X' && lower(element.model).find("fet") != std::string::npos);
}

// Follows the output back through static inverters (one gate, every channel from the node to a rail) and
// stops at the first node that is driven otherwise, normally the storage node itself.
std::vector<std::string> inverter_chain(const netlist::Subckt& subckt, const std::string& output)
{
    std::set<std::string> ports, rails;
    for (const auto& port : subckt.ports) {
        ports.insert(lower(port));
        if (is_supply(port))
            rails.insert(lower(port));
    }

    std::vector<std::string> chain;
    std::set<std::string> seen = {lower(output)};
    std::string node = lower(output);
    while (true) {
        std::set<std::string> gates;
        bool static_stage = true;
        for (const auto& element : subckt.elements) {
            if (!is_mos(element))
                continue;
            std::string drain = lower(element.nodes[0]);
            std::string source = lower(element.nodes[2]);
            if (drain != node && source != node)
                continue;
            gates.insert(lower(element.nodes[1]));
            if (!rails.count(drain == node ? source : drain))
                static_stage = false;
        }
        if (gates.size() != 1 || !static_stage)
            break;
        std::string gate = *gates.begin();
        if (ports.count(gate) || seen.count(gate))
            break;
        chain.push_back(gate);
        seen.insert(gate);
        node = gate;
    }
    return chain;
}

std::string percent(double share)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f%%", 100 * share);
    return text;
}

}  // namespace

std::vector<LeakageClaim> leakage_claims(const liberty::Group& library, const std::vector<std::string>& cells)
{
    double scale = nanowatts_per_unit(library);
    std::vector<LeakageClaim> claims;
    for (const auto& name : cells) {
        const liberty::Group* cell = library.group("cell", name);
        if (!cell)
            throw CharError("CC-100", name + ": no such cell in the library");
        auto groups = cell->groups_of("leakage_power");
        if (groups.empty())
            throw CharError("CC-101", name + ": the cell has no leakage_power group");
        for (const liberty::Group* group : groups) {
            std::string where = name + ": leakage_power on line " + std::to_string(group->line);
            const liberty::Attribute* value = group->attribute("value");
            const liberty::Attribute* when = group->attribute("when");
            if (!value || value->values.size() != 1 || !when || when->values.size() != 1)
                throw CharError("CC-102", where + " needs one value and one when");
            double number = 0;
            if (!parse_number(value->values[0], number))
                throw CharError("CC-102", where + " has the value '" + value->values[0] + "'");
            claims.push_back({name, when->values[0], number * scale});
        }
    }
    return claims;
}

std::map<std::string, int> parse_when(const std::string& when, const std::string& cell)
{
    auto fail = [&](const std::string& id, const std::string& what) -> void {
        throw CharError(id, cell + ": when \"" + when + "\": " + what);
    };

    std::map<std::string, int> levels;
    std::size_t start = 0;
    while (true) {
        std::size_t end = when.find('&', start);
        std::string term = trim(when.substr(start, end == std::string::npos ? std::string::npos : end - start));
        if (term.empty())
            fail("CC-103", "empty term");
        int level = 1;
        std::string pin = term;
        if (pin[0] == '!') {
            level = 0;
            pin = trim(pin.substr(1));
        }
        if (!is_pin_name(pin))
            fail("CC-103", "'" + term + "' is neither PIN nor !PIN, and only & may join them");
        if (!levels.emplace(pin, level).second)
            fail("CC-104", pin + " appears twice");
        if (end == std::string::npos)
            break;
        start = end + 1;
    }
    return levels;
}

std::string leakage_deck(const std::vector<LeakageCell>& cells, const std::vector<LeakageClaim>& claims,
                         const Corner& corner, const std::string& models, double gmin)
{
    double vdd = corner.vdd;

    // cells and their netlists, in the order the claims first use them
    std::map<std::string, const LeakageCell*> by_name;
    std::map<std::string, netlist::Netlist> netlists;
    std::vector<std::string> includes;
    for (const auto& claim : claims) {
        if (by_name.count(claim.cell))
            continue;
        auto found = std::find_if(cells.begin(), cells.end(),
                                  [&](const LeakageCell& cell) { return cell.cell == claim.cell; });
        if (found == cells.end())
            throw CharError("CC-106", claim.cell + ": the leakage check was given no netlist for the cell");
        by_name[claim.cell] = &*found;
        if (!netlists.count(found->netlist)) {
            netlists.emplace(found->netlist, netlist::read_file(found->netlist));
            includes.push_back(found->netlist);
        }
        const netlist::Subckt* subckt = netlists.at(found->netlist).find(found->cell);
        if (!subckt)
            throw CharError("CC-106", found->cell + ": " + found->netlist + " holds no subcircuit of that name");
        if (subckt->ports != found->ports)
            throw CharError("CC-106", found->cell + ": the ports given differ from those of " + found->netlist);
        for (const auto& output : found->outputs)
            if (std::find(found->ports.begin(), found->ports.end(), output) == found->ports.end())
                throw CharError("CC-106", found->cell + ": the output " + output + " is not a port");
    }

    std::ostringstream deck;
    std::string names;
    for (const auto& [name, cell] : by_name)
        names += (names.empty() ? "" : ", ") + name;
    deck << "leakage check of " << names << " at " << corner.name << ", written by cellchar\n"
         << ".lib " << models << " " << corner.process << "\n";
    for (const auto& path : includes)
        deck << ".include " << path << "\n";
    deck << ".option gmin=" << format_number(gmin) << "\n"
         << ".temp " << format_number(corner.temp) << "\n";

    // one instance per claim
    std::vector<std::string> echoes;
    for (std::size_t k = 0; k < claims.size(); ++k) {
        const LeakageClaim& claim = claims[k];
        const LeakageCell& cell = *by_name.at(claim.cell);
        const netlist::Subckt& subckt = *netlists.at(cell.netlist).find(cell.cell);
        auto levels = parse_when(claim.when, claim.cell);
        std::string tag = "_" + std::to_string(k);
        std::string supply = "vpwr" + tag;

        auto is_output = [&](const std::string& pin) {
            return std::find(cell.outputs.begin(), cell.outputs.end(), pin) != cell.outputs.end();
        };
        std::vector<std::string> inputs;
        for (const auto& port : cell.ports)
            if (!is_supply(port) && !is_output(port))
                inputs.push_back(port);
        for (const auto& [pin, level] : levels)
            if (!is_output(pin) && std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
                throw CharError("CC-105", claim.cell + ": when \"" + claim.when + "\" names " + pin
                                              + ", which is neither an input nor an output of the cell");
        for (const auto& pin : inputs)
            if (!levels.count(pin))
                throw CharError("CC-105", claim.cell + ": when \"" + claim.when + "\" leaves the input " + pin
                                              + " without a level");

        deck << "* " << claim.cell << " " << claim.when << "\n"
             << supply << " " << supply << " 0 " << format_number(vdd) << "\n";
        std::string line = "echo leakage_check " + std::to_string(k) + " " + format_number(vdd);
        std::string lets = "let i_" + supply + " = i(" + supply + ")\n";
        line += " source " + supply + " " + format_number(vdd) + " $&i_" + supply;
        for (const auto& pin : inputs) {
            std::string node = lower(pin) + tag;
            std::string source = "vin_" + node;
            std::string volts = format_number(levels.at(pin) * vdd);
            deck << source << " " << node << " 0 " << volts << "\n";
            lets += "let i_" + source + " = i(" + source + ")\n";
            line += " source " + source + " " + volts + " $&i_" + source;
        }

        deck << "x" << k;
        for (const auto& port : cell.ports) {
            if (port == "VPWR" || port == "VPB")
                deck << " " << supply;
            else if (is_supply(port))
                deck << " 0";
            else
                deck << " " << lower(port) << tag;
        }
        deck << " " << cell.cell << "\n";

        std::string nodesets;
        for (const auto& pin : cell.outputs) {
            if (!levels.count(pin))
                continue;
            int level = levels.at(pin);
            std::string node = lower(pin) + tag;
            nodesets += " v(" + node + ")=" + format_number(level * vdd);
            for (const auto& inner : inverter_chain(subckt, pin)) {
                level = 1 - level;
                nodesets += " v(x" + std::to_string(k) + "." + inner + ")=" + format_number(level * vdd);
            }
            lets += "let v_" + node + " = v(" + node + ")\n";
            line += " node " + node + " " + format_number(levels.at(pin) * vdd) + " $&v_" + node;
        }
        if (!cell.enable.empty()) {
            std::string inner = "x" + std::to_string(k) + "." + lower(cell.enable);
            std::string name = "v_enable" + tag;
            nodesets += " v(" + inner + ")=0";
            lets += "let " + name + " = v(" + inner + ")\n";
            line += " node " + inner + " 0 $&" + name;
        }
        if (!nodesets.empty())
            deck << ".nodeset" << nodesets << "\n";
        echoes.push_back(lets + line + "\n");
    }

    deck << ".control\n"
         << "set num_threads=1\n"
         << "op\n";
    for (const auto& echo : echoes)
        deck << echo;
    deck << ".endc\n"
         << ".end\n";
    return deck.str();
}

std::vector<double> parse_leakage_log(const std::string& log, std::size_t claims, const std::string& folder)
{
    auto fail = [&](const std::string& id, const std::string& what) -> void {
        throw CharError(id, folder + ": " + what);
    };

    std::map<std::size_t, double> powers;
    std::istringstream stream(log);
    std::string line;
    while (std::getline(stream, line)) {
        if (is_ngspice_failure(line))
            fail("CC-107", "ngspice reported '" + line + "'");
        auto words = split_words(line);
        if (words.empty() || words[0] != "leakage_check")
            continue;

        auto number = [&](const std::string& text) {
            double value = 0;
            if (!parse_number(text, value))
                fail("CC-109", "cannot parse '" + text + "' in '" + line + "'");
            return value;
        };
        if (words.size() < 3 || (words.size() - 3) % 4 != 0)
            fail("CC-109", "cannot parse '" + line + "'");
        double index = number(words[1]);
        if (index < 0 || index >= static_cast<double>(claims) || index != std::floor(index))
            fail("CC-109", "'" + line + "' is for no claim");
        std::size_t claim = static_cast<std::size_t>(index);
        double vdd = number(words[2]);

        double power = 0;
        for (std::size_t k = 3; k < words.size(); k += 4) {
            const std::string& kind = words[k];
            const std::string& name = words[k + 1];
            double first = number(words[k + 2]);
            double second = number(words[k + 3]);
            if (kind == "source")
                power -= first * second;
            else if (kind == "node") {
                if (std::fabs(second - first) > kRailMargin * vdd)
                    fail("CC-110", "claim " + std::to_string(claim) + ": " + name + " settled at "
                                       + format_number(second) + " V, not at its level of " + format_number(first)
                                       + " V, so the operating point is in another state");
            } else
                fail("CC-109", "cannot parse '" + line + "'");
        }
        if (!(power > 0))
            fail("CC-111", "claim " + std::to_string(claim) + " draws no power");
        if (!powers.emplace(claim, power).second)
            fail("CC-109", "claim " + std::to_string(claim) + " was printed twice");
    }

    std::vector<double> watts;
    for (std::size_t claim = 0; claim < claims; ++claim) {
        auto found = powers.find(claim);
        if (found == powers.end())
            fail("CC-108", "no operating point printed for claim " + std::to_string(claim));
        watts.push_back(found->second);
    }
    return watts;
}

std::vector<std::string> leakage_mismatches(const std::vector<LeakageClaim>& claims, const std::vector<double>& watts,
                                            double tolerance)
{
    if (watts.size() != claims.size())
        throw CharError("CC-111", std::to_string(claims.size()) + " leakage claims but "
                                      + std::to_string(watts.size()) + " operating points");
    std::vector<std::string> mismatches;
    for (std::size_t k = 0; k < claims.size(); ++k) {
        double simulated = watts[k] * 1e9;
        double share = (claims[k].nanowatts - simulated) / simulated;
        if (std::fabs(share) > tolerance)
            mismatches.push_back(claims[k].cell + " when \"" + claims[k].when + "\": the Liberty gives "
                                 + format_number(claims[k].nanowatts) + " nW, the operating point "
                                 + format_number(simulated) + " nW (" + (share > 0 ? "+" : "") + percent(share) + ")");
    }
    return mismatches;
}

}  // namespace cellchar
