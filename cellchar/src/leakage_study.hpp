#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "corner.hpp"
#include "description.hpp"
#include "job.hpp"
#include "leakage_solve.hpp"
#include "netlist/spice.hpp"
#include "netlist_check.hpp"

namespace cellchar {

struct StudyOptions {
    std::string corners;  // a file of [[corner]] tables
    std::string out;      // the raw tables
    std::string work;
    std::vector<std::pair<std::string, std::string>> netlists;  // kind and path, {cell} standing for the cell
    std::string cells = "cells";
    std::string kit_cells = "benches/kit";
    std::vector<std::string> names;
    int workers = 1;
    std::string models;  // sky130.lib.spice
    std::string spinit;
    std::string ngspice = "ngspice";
};

// on (extresist on, with the areas of the off netlist), off and signoff, in the order of the tables
const std::vector<std::string>& study_kinds();

// cells/CELL/CELL.char, or the kit cells' own where the library has none
std::string study_description(const std::string& cells, const std::string& kit_cells, const std::string& cell);

// the kit cell of the same function, from the description's kit line; empty for a kit cell, whose line
// names itself
std::string partner_of(const Description& description, const std::string& cell);

std::string study_subckt(const std::string& cell, const std::string& kind);

// Writes subcircuit CELL of the source as FOLDER/CELL__KIND.spice, renamed to CELL__KIND and with Magic's
// '#' removed from its net names, so that three netlists of one cell can share a deck. Returns the copy.
std::string copy_netlist(const std::string& source, const std::string& cell, const std::string& kind,
                         const std::string& folder);

// every kit MOS device of the subcircuit with the BSIM4 instance inside its model subcircuit
std::vector<SleepDevice> mos_devices(const netlist::Subckt& subckt, const std::string& file,
                                     const std::vector<netlist::Library>& models);

// AD + AS over every device, in square microns, the kit's scale
double junction_area(const netlist::Subckt& subckt, const std::string& file);

struct StudyNetlist {
    std::string kind;
    std::string source;
    LoadedCell loaded;  // the copy, and the description renamed to its subcircuit
    std::vector<SleepDevice> devices;
    double junction_area = 0;
};

// the copy, checked by load_cell
StudyNetlist prepare_netlist(const std::string& description_file, const std::string& source, const std::string& cell,
                             const std::string& kind, const std::string& folder,
                             const std::vector<netlist::Library>& models);

// the state of greatest leakage, the first of equals
std::size_t worst_state(const std::vector<SolvedState>& states);

struct RankedDevice {
    DeviceCurrents device;
    double counted = 0;  // A: the channel of an off device, drain-to-bulk and gate currents
    double share = 0;    // of the supply current
};

// the devices by counted current, down to 90% of the supply current and at least three
std::vector<RankedDevice> rank_devices(const std::vector<DeviceCurrents>& devices, double supply_current);

struct StateRow {
    std::string cell;
    std::string partner;
    std::string corner;
    std::string netlist;
    std::string when;
    double power = 0;  // W
    std::string route;
    double imbalance = 0;  // A
};

struct SummaryRow {
    std::string cell;
    std::string corner;
    std::string netlist;
    double mean = 0;  // W
    double worst = 0;
    std::string worst_when;
    std::string partner;
    std::optional<double> partner_mean;  // when the partner is in the study
    std::optional<double> ratio;         // mean over the partner's mean
};

// one row for each cell, corner and netlist, in the order they first appear
std::vector<SummaryRow> summarize(const std::vector<StateRow>& rows);

// every hold state side by side in one transient, each cell on its own sources
std::string hold_deck(const std::vector<SleepCell>& cells, const Corner& corner, const std::string& models,
                      const Timing& timing);

// each cell's mean power over the end of its hold, after its nodes are checked at their levels
std::vector<HoldFigure> parse_hold_log(const std::string& log, const std::vector<SleepCell>& cells,
                                       const Corner& corner, const Timing& timing, const std::string& folder);

// a comment line naming the writer, the header and the rows; fields with a comma or quote are quoted
std::string csv_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows);

// the whole study; prints its progress and returns the exit status
int run_leakage_study(const StudyOptions& options);

}  // namespace cellchar
