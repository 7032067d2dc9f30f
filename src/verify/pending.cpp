#include "verify/pending.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace otsh {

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

std::vector<std::string> listed_misses(const std::vector<PendingRow>& rows) {
    std::vector<std::string> names;
    for (const auto& row : rows)
        if (row.name == "ot-setuphold" && row.check == "miss") names.push_back(row.item);
    return names;
}

std::vector<std::string> pair_misses(const std::vector<std::string>& listed, const std::set<std::string>& miss_label,
                                     const std::set<std::string>& other_labels) {
    const std::string prefix = "miss.";
    std::vector<std::string> problems;
    std::set<std::string> rows;
    for (const auto& name : listed) {
        size_t dot = name.find('.');
        if (dot == std::string::npos || dot == 0 || dot + 1 == name.size() || name.find('.', dot + 1) != std::string::npos) {
            problems.push_back("ot-setuphold:miss:" + name + " does not name one test case as SUITE.NAME");
            continue;
        }
        rows.insert(name);
        if (!miss_label.count(prefix + name))
            problems.push_back("ot-setuphold:miss:" + name + " has no test " + prefix + name + " under the label miss");
        if (other_labels.count(name))
            problems.push_back("ot-setuphold:miss:" + name + " also runs as " + name + " under a gating label");
    }
    for (const auto& test : miss_label) {
        bool named = test.compare(0, prefix.size(), prefix) == 0 && rows.count(test.substr(prefix.size()));
        if (!named) problems.push_back(test + " runs under the label miss, and no row ot-setuphold:miss: names it");
    }
    return problems;
}

std::string bare_cell(const PendingRow& row, const std::set<std::string>& configured_cells) {
    if (row.name != "ot-setuphold" || row.check != "cell" || row.item.empty()) return "";
    if (row.item.find('/') != std::string::npos) return "";
    std::string cell = row.item.find("__") == std::string::npos ? "sky130_fd_sc_hd__" + row.item : row.item;
    return configured_cells.count(cell) ? cell : "";
}

int pending_check(const std::string& path, const std::set<std::string>& configured_cells, std::ostream& out) {
    std::vector<PendingRow> rows;
    try {
        rows = read_pending(path);
    } catch (const std::exception& e) {
        out << "pending check: " << e.what() << "\n";
        return 1;
    }
    int accuracy = 0, bare = 0;
    for (const auto& row : rows) {
        if (is_accuracy(row)) {
            out << path << ":" << row.line << ": accuracy check stands on the pending list: " << row.key << "\n";
            ++accuracy;
        }
        std::string cell = bare_cell(row, configured_cells);
        if (!cell.empty()) {
            out << path << ":" << row.line << ": " << row.key << " names the configured cell " << cell
                << " without a corner; a configured cell stands here only as ot-setuphold:cell:" << cell
                << "/CORNER with its measured error\n";
            ++bare;
        }
    }
    out << "pending check: " << rows.size() << " rows, " << accuracy << " accuracy checks and " << bare
        << " cell rows without a corner among them\n";
    return accuracy || bare ? 1 : 0;
}

}  // namespace otsh
