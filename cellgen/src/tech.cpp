#include "tech.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include "error.hpp"
#include "netlist/words.hpp"

namespace cellgen {

namespace {

double number(const std::string& text, const std::string& where) {
    try {
        size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size() && std::isfinite(value)) return value;
    } catch (const std::exception&) {
    }
    throw GenError("CG-002", "technology " + where + ": '" + text + "' is not a number");
}

// The placer keeps each set of placed columns as the bits of an int, so a
// column limit past 30 would overflow its search.
constexpr int kMostPolyColumns = 30;

int poly_columns(const std::string& text, const std::string& where) {
    try {
        size_t used = 0;
        int value = std::stoi(text, &used);
        if (used == text.size() && value >= 1 && value <= kMostPolyColumns) return value;
    } catch (const std::exception&) {
    }
    throw GenError("CG-002", "technology " + where + ": limit poly_columns must be a whole number from 1 to " +
                                 std::to_string(kMostPolyColumns) + ", not '" + text + "'");
}

}  // namespace

Tech Tech::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw GenError("CG-001", "technology file " + path + " cannot be read");

    Tech tech;
    tech.path_ = path;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::vector<std::string> tokens = netlist::words_of(line);
        if (tokens.empty()) continue;

        std::string where = path + ":" + std::to_string(number_of_line);
        const std::string& key = tokens[0];
        if (key == "unit" && tokens.size() == 2) {
            tech.unit_ = number(tokens[1], where);
        } else if (key == "rule" && tokens.size() == 4) {
            tech.rules_[tokens[1]] = {number(tokens[2], where), tokens[3]};
        } else if (key == "grid" && tokens.size() == 3) {
            tech.grid_[tokens[1]] = number(tokens[2], where);
        } else if (key == "cost" && tokens.size() == 3) {
            tech.costs_[tokens[1]] = number(tokens[2], where);
        } else if (key == "limit" && tokens.size() == 3) {
            if (tokens[1] != "poly_columns")
                throw GenError("CG-002", "technology " + where + ": unknown limit " + tokens[1]);
            auto given = tech.limits_.find(tokens[1]);
            if (given != tech.limits_.end())
                throw GenError("CG-002", "technology " + where + ": limit " + tokens[1] + " is already given at " +
                                             given->second.where);
            tech.limits_[tokens[1]] = {poly_columns(tokens[2], where), where};
        } else if (key == "device" && tokens.size() >= 5) {
            DeviceRule device;
            device.model = tokens[1];
            if (tokens[2] != "n" && tokens[2] != "p")
                throw GenError("CG-002", "technology " + where + ": device row must be n or p");
            device.row = tokens[2][0];
            if (tokens[3] == "nmos") device.gate = Layer::Nmos;
            else if (tokens[3] == "pmoshvt") device.gate = Layer::Pmoshvt;
            else throw GenError("CG-002", "technology " + where + ": unknown gate type " + tokens[3]);
            for (size_t index = 4; index < tokens.size(); ++index)
                device.lengths.push_back(tech.to_db(number(tokens[index], where)));
            tech.devices_.push_back(device);
        } else {
            throw GenError("CG-002", "technology " + where + ": cannot read '" + line + "'");
        }
    }
    return tech;
}

Coord Tech::to_db(double um) const {
    double units = um / unit_;
    Coord rounded = Coord(std::llround(units));
    if (std::fabs(units - double(rounded)) > 1e-6)
        throw GenError("CG-003", "value " + std::to_string(um) + " um is off the " + std::to_string(unit_) + " um grid");
    return rounded;
}

double Tech::rule_um(const std::string& name) const {
    auto found = rules_.find(name);
    if (found == rules_.end()) throw GenError("CG-004", "technology " + path_ + " has no rule " + name);
    return found->second.um;
}

Coord Tech::rule(const std::string& name) const { return to_db(rule_um(name)); }

const std::string& Tech::source(const std::string& name) const {
    auto found = rules_.find(name);
    if (found == rules_.end()) throw GenError("CG-004", "technology " + path_ + " has no rule " + name);
    return found->second.source;
}

Coord Tech::grid(const std::string& name) const {
    auto found = grid_.find(name);
    if (found == grid_.end()) throw GenError("CG-004", "technology " + path_ + " has no grid value " + name);
    return to_db(found->second);
}

double Tech::cost(const std::string& name) const {
    auto found = costs_.find(name);
    if (found == costs_.end()) throw GenError("CG-004", "technology " + path_ + " has no cost " + name);
    return found->second;
}

int Tech::limit(const std::string& name) const {
    auto found = limits_.find(name);
    if (found == limits_.end()) throw GenError("CG-004", "technology " + path_ + " has no limit " + name);
    return found->second.count;
}

const std::string& Tech::limit_source(const std::string& name) const {
    auto found = limits_.find(name);
    if (found == limits_.end()) throw GenError("CG-004", "technology " + path_ + " has no limit " + name);
    return found->second.where;
}

const DeviceRule* Tech::device(const std::string& model) const {
    for (const auto& device : devices_)
        if (device.model == model) return &device;
    return nullptr;
}

}  // namespace cellgen
