#pragma once

#include <string>
#include <vector>

#include "corner.hpp"
#include "description.hpp"
#include "job.hpp"
#include "liberty_reader.hpp"

namespace cellchar {

struct CellView {
    const Description* description = nullptr;
    const CellResults* results = nullptr;
    double area = 0;  // um2
    double max_transition = 0;  // ns, the largest transition index
    double max_capacitance = 0;  // pF, the largest load index
};

// one Liberty file for a corner, every cell in the order given
std::string write_liberty(const std::string& library, const Corner& corner, const std::vector<CellView>& cells);

// the table of a clock gate's enable latch, which stores the AND of its enable pins while the clock is at
// the level that opens it, with the clock and the enables in that order as its inputs
std::string statetable(const ClockGate& gate);

// index values of the nearest kit cell's tables
Grids kit_grids(const liberty::Group& library, const std::string& kit_cell, const std::string& file);

// width times height from a LEF SIZE line
double lef_area(const std::string& path, const std::string& cell);

}  // namespace cellchar
