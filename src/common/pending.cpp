#include "common/pending.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace otsh {

std::vector<PendingRow> read_pending(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot read the pending list");
    std::vector<PendingRow> rows;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        size_t start = text.find_first_not_of(" \t");
        if (start == std::string::npos || text[start] == '#') continue;
        PendingRow row;
        row.line = number;
        std::istringstream words(text);
        words >> row.key;
        std::getline(words, row.reason);
        size_t first = row.reason.find_first_not_of(" \t");
        row.reason = first == std::string::npos ? "" : row.reason.substr(first);
        if (row.reason.empty())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": row '" + row.key + "' has no reason");
        size_t a = row.key.find(':');
        if (a == std::string::npos || a == 0 || a + 1 == row.key.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": key '" + row.key +
                                     "' is not NAME:CHECK or NAME:CHECK:ITEM");
        row.name = row.key.substr(0, a);
        size_t b = row.key.find(':', a + 1);
        row.check = row.key.substr(a + 1, b == std::string::npos ? std::string::npos : b - a - 1);
        if (b != std::string::npos) row.item = row.key.substr(b + 1);
        if (row.check.empty())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": key '" + row.key + "' has an empty check");
        rows.push_back(row);
    }
    return rows;
}

}  // namespace otsh
