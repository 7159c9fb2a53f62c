#pragma once

#include <string>

#include "netlist/spice.hpp"

namespace cellgen {

// a name with every byte outside printable ASCII written as \xNN
std::string printable_name(const std::string& name);

// a port listed twice (CG-060)
void check_ports(const netlist::Subckt& subckt, const std::string& cell, const std::string& file);

// a signal port on no terminal (CG-061), an undriven gate net (CG-062) and an
// internal net with one terminal (CG-063); every element must be a transistor
void check_nets(const netlist::Subckt& subckt, const std::string& cell, const std::string& file);

}  // namespace cellgen
