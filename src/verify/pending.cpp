#include "verify/pending.h"

#include <cctype>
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

namespace {

// signoff's checks of a library against ngspice, the kit, a bound or a record
const std::set<std::string> signoff_accuracy = {"arcs", "reference", "goals", "spec", "logic", "rebuilt", "record"};

// check parts that stand for any check of ours
const std::set<std::string> own_check_parts = {"check", "checks", "verify", "accuracy"};

// Our own accuracy checks, anywhere in a key once its separators are dropped, so that
// timed_paths, off-grid and rise_capacitance count. The kit is matched as a whole word because
// its letters occur inside other words.
const std::vector<std::string> own_accuracy = {"offgrid", "replay", "median", "unseen", "accuracy",
                                               "timedpath", "capacitance", "pincap"};
const std::set<std::string> own_accuracy_words = {"kit", "kits"};

std::string lower(std::string text) {
    for (auto& c : text) c = (char)std::tolower((unsigned char)c);
    return text;
}

// lower-case words of a key, split at every character that is no letter or digit
std::vector<std::string> words_of(const std::string& key) {
    std::vector<std::string> words(1);
    for (char c : lower(key)) {
        if (std::isalnum((unsigned char)c))
            words.back() += c;
        else if (!words.back().empty())
            words.emplace_back();
    }
    if (words.back().empty()) words.pop_back();
    return words;
}

}  // namespace

bool is_accuracy(const PendingRow& row) {
    std::string check = lower(row.check);
    if (signoff_accuracy.count(check) || own_check_parts.count(check)) return true;
    std::vector<std::string> words = words_of(row.key);
    std::string joined;
    for (const auto& word : words) {
        if (own_accuracy_words.count(word)) return true;
        joined += word;
    }
    for (const auto& name : own_accuracy)
        if (joined.find(name) != std::string::npos) return true;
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
