#pragma once
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "common/pending.h"

namespace otsh {

// True when the row stands for an accuracy check, which may never be pending: a check part
// that is one of signoff's accuracy checks (arcs, reference, goals, spec, logic, rebuilt, record)
// or stands for any check of ours (check, verify, accuracy), or a key that names one of our
// accuracy checks anywhere (offgrid, replay, kit, median, unseen, timed path, capacitance).
bool is_accuracy(const PendingRow& row);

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

// Prints each accuracy row and each cell row without a corner that names a configured cell;
// returns 1 when there is one or the file can't be read, else 0.
int pending_check(const std::string& path, const std::set<std::string>& configured_cells, std::ostream& out);

}  // namespace otsh
