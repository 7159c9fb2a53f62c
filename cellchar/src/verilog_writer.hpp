#pragma once

#include "liberty_reader.hpp"

#include <string>
#include <vector>

namespace cellchar {

// message IDs carried by CharError
namespace verilog_error_id {
inline constexpr char missing_cell_file[] = "VLG-001";
inline constexpr char missing_cell[] = "VLG-002";
inline constexpr char missing_module[] = "VLG-003";
inline constexpr char has_specify[] = "VLG-004";
inline constexpr char unknown_timing_type[] = "VLG-005";
inline constexpr char duplicate_arc[] = "VLG-006";
inline constexpr char bad_timing[] = "VLG-007";
inline constexpr char bad_unit[] = "VLG-008";
}  // namespace verilog_error_id

// every specify number is the table entry at the index values nearest these
struct SpecifyPoint {
    double transition_ns;
    double load_pf;
};

// one module for each cell, from cells_dir/CELL/CELL.v, with a specify block taken from the library
std::string verilog_library(const liberty::Group& library, const std::string& liberty_path,
                            const std::vector<std::string>& cells, const std::string& cells_dir,
                            const SpecifyPoint& point = {0.12, 0.0034});

// every specify entry of verilog_text that is not the Liberty table entry it stands for, every entry
// with no Liberty arc, and every Liberty arc of a module's cell with no entry
std::vector<std::string> specify_mismatches(const liberty::Group& library, const std::string& verilog_text,
                                            const SpecifyPoint& point = {0.12, 0.0034});

}  // namespace cellchar
