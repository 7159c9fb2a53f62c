#pragma once

#include <cstddef>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "netlist/spice.hpp"

namespace cellchar {

// message IDs of pexcheck
namespace pex_id {
inline constexpr char missing_file[] = "PX-001";       // file missing or unreadable
inline constexpr char garbled_line[] = "PX-002";       // line that the netlist reader refuses
inline constexpr char terminal_count[] = "PX-003";     // MOS device without exactly four terminals
inline constexpr char bad_size[] = "PX-004";           // W, L, AD, AS, PD or PS that is not a number
inline constexpr char missing_size[] = "PX-005";       // W, L, AD, AS, PD or PS missing
inline constexpr char zero_size[] = "PX-006";          // W, L, AD, AS, PD or PS zero or negative
inline constexpr char suffixed_size[] = "PX-007";      // W, L, AD, AS, PD or PS with a unit suffix
inline constexpr char floating_cap[] = "PX-008";       // capacitor marked FLOATING
inline constexpr char no_subckt[] = "PX-009";          // no subcircuit
inline constexpr char extra_subckt[] = "PX-010";       // more than one subcircuit
inline constexpr char outside[] = "PX-011";            // element outside the subcircuit
inline constexpr char no_device[] = "PX-012";          // subcircuit without a MOS device
inline constexpr char stray_element[] = "PX-013";      // element that is no MOS device, resistor or capacitor
inline constexpr char off_refused[] = "PX-014";        // merge: the --off netlist fails the check
inline constexpr char on_refused[] = "PX-015";         // merge: --on fails for more than its junction sizes
inline constexpr char roles[] = "PX-016";              // merge: no resistor in --on, or one in --off
inline constexpr char cell_differs[] = "PX-017";       // merge: subcircuit names differ
inline constexpr char ports_differ[] = "PX-018";       // merge: port lists differ
inline constexpr char unmatched[] = "PX-019";          // merge: device in one netlist only
inline constexpr char model_differs[] = "PX-020";      // merge: device model differs
inline constexpr char parameter_differs[] = "PX-021";  // merge: W, L or another parameter differs
inline constexpr char terminal_differs[] = "PX-022";   // merge: terminal base names differ
inline constexpr char merged_refused[] = "PX-023";     // merge: the merged netlist fails the check
inline constexpr char unwritable[] = "PX-024";         // output cannot be written
inline constexpr char usage[] = "PX-025";              // command line
inline constexpr char internal[] = "PX-026";           // unexpected failure of the tool itself
}  // namespace pex_id

struct PexFault {
    std::string id;
    std::string file;
    int line = 0;                // 0 for the file as a whole
    std::string what;            // names the device or quotes the line
    bool junction = false;       // AD, AS, PD or PS zero, missing or suffixed, as Magic leaves them
    std::string text() const;    // FILE:LINE: PX-nnn: what
};

struct PexReport {
    std::string file;
    bool parsed = false;                 // the reader returned a netlist, garbled lines left out
    netlist::Subckt subckt;              // the first subcircuit
    std::vector<PexFault> faults;        // in line order
    std::set<std::string> zeroed;        // devices with a junction fault
    std::size_t devices = 0;
    std::size_t resistors = 0;
    double junction_area = 0.0;          // sum of AD and AS, square microns
    double junction_perimeter = 0.0;     // sum of PD and PS, microns

    bool ok() const { return faults.empty(); }
    std::string line() const;            // the one line that a passing file prints
};

struct PexMerge {
    std::vector<PexFault> faults;
    std::string text;                    // the merged netlist, empty when refused
    PexReport merged;                    // the merged netlist checked again
    std::size_t zeroed_devices = 0;      // devices of the raw --on netlist with a junction fault

    bool ok() const { return faults.empty(); }
    std::string summary() const;         // cell,devices,zeroed_devices,junction_area_um2
};

bool is_mos_model(const std::string& model);

// the net name less Magic's .tN or .nN suffix
std::string base_net(const std::string& net);

// digit runs compare as numbers, so X2 sorts before X10
bool natural_less(const std::string& one, const std::string& other);

PexReport check_pex_text(const std::string& text, const std::string& file);
PexReport check_pex(const std::string& path);

// out_file only names the merged netlist in its own faults, and nothing is written
PexMerge merge_pex(const std::string& on_file, const std::string& off_file, const std::string& out_file);

// every file or none: each is written beside itself and renamed into place once all are written
std::vector<PexFault> write_all(const std::vector<std::pair<std::string, std::string>>& files);

}  // namespace cellchar
