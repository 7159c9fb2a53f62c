#pragma once

#include <string>
#include <vector>

#include "description.hpp"
#include "netlist/spice.hpp"

namespace cellchar {

// the kit's models file read once for each process section named, in that order
std::vector<netlist::Library> read_models(const std::string& models, const std::vector<std::string>& processes);

// Refuses an extracted netlist that ngspice would simulate wrongly or fail on late: ports that are not the
// description's pins, devices and parameters that the kit's models do not define, missing or non-positive
// geometry, a body off the supply ports, and internal nets that nothing drives or that end at one terminal.
// The description need not be bound yet.
void check_netlist(const netlist::Subckt& subckt, const std::string& file, const Description& description,
                   const std::vector<netlist::Library>& models);

// a cell's timing description, bound to the ports of its extracted netlist
struct LoadedCell {
    Description description;
    std::string netlist;  // absolute path
};

LoadedCell load_cell(const std::string& description_file, const std::string& netlist_file, const std::string& cell,
                     const std::vector<netlist::Library>& models);

}  // namespace cellchar
