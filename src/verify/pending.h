#pragma once
#include <ostream>
#include <string>
#include <vector>

namespace otsh {

struct PendingRow {
    int line = 0;
    std::string key, reason;
    std::string name, check, item;  // key split at its first two colons
};

// rows of the pending list; throws on a row with no reason or a key that is not NAME:CHECK[:ITEM]
std::vector<PendingRow> read_pending(const std::string& path);

// True when the row stands for an accuracy check, which may never be pending: a check part
// that is one of signoff's accuracy checks (arcs, reference, goals, spec, logic, rebuilt, record)
// or stands for any check of ours (check, verify, accuracy), or a key that names one of our
// accuracy checks anywhere (offgrid, replay, kit, median, unseen, timed path, capacitance).
bool is_accuracy(const PendingRow& row);

// prints each accuracy row; returns 1 when there is one or the file can't be read, else 0
int pending_check(const std::string& path, std::ostream& out);

}  // namespace otsh
