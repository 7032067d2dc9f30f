#include "verify/pending.h"

#include <fstream>
#include <set>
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

bool is_accuracy(const PendingRow& row) {
    // signoff's accuracy checks, and our own
    static const std::set<std::string> checks = {"reference", "goals", "arcs", "accuracy", "verify"};
    if (checks.count(row.check)) return true;
    for (const char* word : {"kit_median", "offgrid", "timed_path", "unseen"})
        if (row.key.find(word) != std::string::npos) return true;
    return false;
}

int pending_check(const std::string& path, std::ostream& out) {
    std::vector<PendingRow> rows;
    try {
        rows = read_pending(path);
    } catch (const std::exception& e) {
        out << "pending check: " << e.what() << "\n";
        return 1;
    }
    int accuracy = 0;
    for (const auto& row : rows)
        if (is_accuracy(row)) {
            out << path << ":" << row.line << ": accuracy check stands on the pending list: " << row.key << "\n";
            ++accuracy;
        }
    out << "pending check: " << rows.size() << " rows, " << accuracy << " accuracy checks among them\n";
    return accuracy ? 1 : 0;
}

}  // namespace otsh
