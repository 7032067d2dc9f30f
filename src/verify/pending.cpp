#include "verify/pending.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace otsh {

namespace {

// The parts of the plan that may stand on the list as not built yet, besides cells, corners and
// listed misses. Each name is the plan's own.
const std::set<std::string> plan_cells = {"sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1",
                                          "sky130_fd_sc_hd__sdfxtp_2", "sky130_fd_sc_hd__edfxtp_1",
                                          "sky130_fd_sc_hd__dfsbp_1", "sky130_fd_sc_hd__dlxtn_1"};
const std::set<std::string> plan_arcs = {"recovery", "removal", "min_pulse_width"};
const std::set<std::string> plan_uses = {"corner_sdf",        "sdf_in_opensta",       "roundtrip_slacks",
                                         "library_operations", "contour_report",      "jointly_safe_library",
                                         "full_library_signoff", "emit_jobs",         "user_corners"};
const std::set<std::string> plan_faults = {"setuphold_swapped_in_sdf", "minmax_swapped_in_sdf", "latch_posedge_iopath",
                                           "pushout_x1000", "clock_length_doubled"};

std::string full_cell(const std::string& name) {
    return name.find("__") == std::string::npos ? "sky130_fd_sc_hd__" + name : name;
}

bool miss_name(const std::string& name) {
    size_t dot = name.find('.');
    return dot != std::string::npos && dot > 0 && dot + 1 < name.size() && name.find('.', dot + 1) == std::string::npos;
}

// CELL/CORNER of a known cell and a configured corner, split; false for anything else
bool cell_at_corner(const std::string& item, const PlanParts& parts, std::string& cell, std::string& corner) {
    size_t slash = item.find('/');
    if (slash == std::string::npos || item.find('/', slash + 1) != std::string::npos) return false;
    cell = full_cell(item.substr(0, slash));
    corner = item.substr(slash + 1);
    return (plan_cells.count(cell) || parts.configured_cells.count(cell)) && parts.corners.count(corner);
}

}  // namespace

std::string part_of(const PendingRow& row, const std::vector<PendingRow>& rows, const PlanParts& parts) {
    std::string cell, corner;
    if (row.name == "ot-setuphold") {
        if (row.check == "cell" && cell_at_corner(row.item, parts, cell, corner)) return "cell " + cell + " at " + corner;
        if (row.check == "cell" && row.item.find('/') == std::string::npos && plan_cells.count(full_cell(row.item)) &&
            !parts.configured_cells.count(full_cell(row.item)))
            return "cell " + full_cell(row.item) + ", not configured yet";
        if (row.check == "corner" && parts.corners.count(row.item)) return "corner " + row.item;
        if (row.check == "arc" && plan_arcs.count(row.item)) return "arc type " + row.item;
        if (row.check == "use" && plan_uses.count(row.item)) return "use case " + row.item;
        if (row.check == "fault" && plan_faults.count(row.item)) return "fault " + row.item;
        if (row.check == "miss" && miss_name(row.item)) return "listed miss " + row.item;
        return "";
    }
    // signoff's own rows: a cell missing from a corner's library beside the project's row that
    // gives its error, or a fault of the command itself
    if (row.reason.compare(0, 5, "tool:") == 0) return "signoff's own item, open for a fault of the command";
    const std::string present = "/present";
    if (row.check == "liberty" && row.item.size() > present.size() &&
        row.item.compare(row.item.size() - present.size(), present.size(), present) == 0 &&
        cell_at_corner(row.item.substr(0, row.item.size() - present.size()), parts, cell, corner)) {
        std::string partner = "ot-setuphold:cell:" + cell + "/" + corner;
        for (const auto& other : rows)
            if (other.key == partner) return "cell " + cell + " missing at " + corner + ", beside " + partner;
    }
    return "";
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
    std::string cell = full_cell(row.item);
    return configured_cells.count(cell) ? cell : "";
}

int pending_check(const std::string& path, const PlanParts& parts, std::ostream& out) {
    std::vector<PendingRow> rows;
    try {
        rows = read_pending(path);
    } catch (const std::exception& e) {
        out << "pending check: " << e.what() << "\n";
        return 1;
    }
    int accuracy = 0, bare = 0;
    for (const auto& row : rows) {
        std::string cell = bare_cell(row, parts.configured_cells);
        if (!cell.empty()) {
            out << path << ":" << row.line << ": " << row.key << " names the configured cell " << cell
                << " without a corner; a configured cell stands here only as ot-setuphold:cell:" << cell
                << "/CORNER with its measured error\n";
            ++bare;
            continue;
        }
        if (part_of(row, rows, parts).empty()) {
            out << path << ":" << row.line << ": accuracy check stands on the pending list: " << row.key
                << " (its key names no part of the plan)\n";
            ++accuracy;
        }
    }
    out << "pending check: " << rows.size() << " rows, " << accuracy << " accuracy checks and " << bare
        << " cell rows without a corner among them\n";
    return accuracy || bare ? 1 : 0;
}

}  // namespace otsh
