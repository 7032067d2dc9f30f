#pragma once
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

}  // namespace otsh
