#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace cellgen {

struct DeviceRule {
    std::string model;
    char row = 'n';             // 'n' or 'p'
    Layer gate = Layer::Nmos;
    std::vector<Coord> lengths; // allowed channel lengths
};

struct RuleValue {
    double um = 0;
    std::string source;
};

struct LimitValue {
    int count = 0;
    std::string where;  // file:line of the limit line
};

class Tech {
public:
    static Tech load(const std::string& path);

    double unit_um() const { return unit_; }
    Coord to_db(double um) const;
    double to_um(Coord value) const { return double(value) * unit_; }

    Coord rule(const std::string& name) const;      // length rules in database units
    double rule_um(const std::string& name) const;  // raw value, for areas
    const std::string& source(const std::string& name) const;
    Coord grid(const std::string& name) const;
    double cost(const std::string& name) const;
    int limit(const std::string& name) const;
    const std::string& limit_source(const std::string& name) const;
    const DeviceRule* device(const std::string& model) const;

private:
    double unit_ = 0.005;
    std::map<std::string, RuleValue> rules_;
    std::map<std::string, double> grid_;
    std::map<std::string, double> costs_;
    std::map<std::string, LimitValue> limits_;
    std::vector<DeviceRule> devices_;
    std::string path_;
};

}  // namespace cellgen
