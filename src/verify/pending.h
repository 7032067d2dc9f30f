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

// true when the row stands for an accuracy check, which may never be pending
bool is_accuracy(const PendingRow& row);

// prints each accuracy row; returns 1 when there is one or the file can't be read, else 0
int pending_check(const std::string& path, std::ostream& out);

}  // namespace otsh
