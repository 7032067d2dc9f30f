#pragma once
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "common/pending.h"

namespace otsh {

// What the project builds now: the configured cells and corners.
struct PlanParts {
    std::set<std::string> configured_cells;  // full names
    std::set<std::string> corners;
};

// The part of the plan that a row names, as printed, or "" when it names none, which makes the
// row an accuracy check that may never stand on the list. The project's keys name a cell left out
// of a corner (cell:CELL/CORNER), a cell of the plan not configured yet (cell:CELL), a corner, an
// arc type, use case or fault of the plan not built yet, or a listed miss (miss:SUITE.NAME).
// signoff's rows NAME:liberty:CELL/CORNER/present stand only beside the project's
// cell:CELL/CORNER row, and any signoff row whose reason starts with "tool:" names a fault of the
// command itself.
std::string part_of(const PendingRow& row, const std::vector<PendingRow>& rows, const PlanParts& parts);

// The configured cell that a row ot-setuphold:cell:CELL without a corner names, or "" for any
// other row. Such a row would excuse the cell at every corner, so it may not stand for a
// configured cell; a cell that is not configured yet may stand as a whole.
std::string bare_cell(const PendingRow& row, const std::set<std::string>& configured_cells);

// The failing test cases that the list's rows ot-setuphold:miss:SUITE.NAME name, in list order.
std::vector<std::string> listed_misses(const std::vector<PendingRow>& rows);

// Pairs the listed misses with ctest's tests: each listed SUITE.NAME must run as miss.SUITE.NAME
// under the label miss and nowhere else, and each test under that label must be listed. A listed
// name that is not SUITE.NAME is a problem too. Returns the problems, none when they pair.
std::vector<std::string> pair_misses(const std::vector<std::string>& listed, const std::set<std::string>& miss_label,
                                     const std::set<std::string>& other_labels);

// Prints each row that names no part (an accuracy check) and each cell row without a corner that
// names a configured cell; returns 1 when there is one or the file can't be read, else 0.
int pending_check(const std::string& path, const PlanParts& parts, std::ostream& out);

}  // namespace otsh
