#include <filesystem>
#include <iostream>

#include "characterize/flow.h"
#include "liberty/reader.h"
#include "verify/kit.h"
#include "verify/pending.h"
#include "verify/verify.h"

namespace otsh {

namespace {

std::string count_of(size_t n, const std::string& noun) { return std::to_string(n) + " " + noun + (n == 1 ? "" : "s"); }

}  // namespace

// The comparison needs no cell configuration, so a named cell need not be configured.
std::vector<std::string> kit_cells(const Config& config, const Selection& selection) {
    std::vector<std::string> names;
    bool all = selection.cells.size() == 1 && selection.cells[0] == "all";
    if (selection.cells.empty() || all) {
        for (const CellConfig* cell : selected_cells(config, selection)) names.push_back(cell->name);
        return names;
    }
    for (const auto& name : selection.cells)
        names.push_back(name.find("__") == std::string::npos ? "sky130_fd_sc_hd__" + name : name);
    return names;
}

std::vector<std::string> corner_kit_cells(const Config& config, const std::vector<std::string>& cells,
                                          const std::string& corner, std::ostream& out) {
    std::vector<std::string> kept;
    for (const auto& name : cells) {
        std::string reason;
        for (const auto& cell : config.cells)
            if (cell.name == name) reason = cell.left_out_at(corner);
        if (reason.empty()) {
            kept.push_back(name);
            continue;
        }
        out << corner << ": " << name << " is left out of this corner by the configuration: " << reason << "\n";
    }
    return kept;
}

int verify_kit(const Config& config, const Selection& selection, const std::string& pending_path,
               std::ostream& out) {
    int failures = 0;
    size_t without_condition = 0, other_condition = 0;  // tables compared with a kit table of another when
    std::vector<std::string> cells = kit_cells(config, selection);

    // the kit tables that we leave to the next release must stand on the pending list
    std::set<std::string> pending_keys;
    try {
        for (const PendingRow& row : read_pending(pending_path)) pending_keys.insert(row.key);
    } catch (const std::exception& e) {
        out << "verify kit: FAIL, " << e.what() << "\n";
        ++failures;
    }

    for (const Corner* corner : selected_corners(config, selection)) {
        bool gated = false;
        for (const auto& name : config.verify.kit_corners) gated |= name == corner->name;
        std::string ours_path = library_path(config, corner->name);
        if (!std::filesystem::exists(ours_path)) {
            out << corner->name << ": FAIL, " << ours_path << " is missing\n";
            ++failures;
            continue;
        }
        // a cell that the configuration leaves out of this corner is not compared here
        std::vector<std::string> corner_cells = corner_kit_cells(config, cells, corner->name, out);
        try {
            liberty::Group ours = liberty::parse_file(ours_path);
            liberty::Group kit = liberty::parse_file(corner->kit_lib);
            KitComparison comparison = compare_with_kit(ours, kit, corner_cells);
            failures += report_kit(corner->name, gated, comparison, config.verify, pending_keys, out);
            for (const auto& table : comparison.other_condition)
                ++(!table.when.empty() && table.kit_when.empty() ? without_condition : other_condition);
        } catch (const std::exception& e) {
            out << corner->name << ": FAIL, " << e.what() << "\n";
            ++failures;
        }
    }
    out << (failures ? "verify kit: FAIL" : "verify kit: PASS");
    if (without_condition)
        out << ", " << count_of(without_condition, "conditioned table")
            << " compared with the kit's table without a condition";
    if (other_condition)
        out << ", " << count_of(other_condition, "table") << " compared with the kit's table of another condition";
    out << "\n";
    return failures ? 1 : 0;
}

int verify_kit(const Config& config, const Selection& selection) {
    // the configuration's own list, so that a run from another folder reads the same one
    if (config.pending.empty()) {
        std::cout << "verify kit: FAIL, the configuration names no pending list (files.pending)\n";
        return 1;
    }
    return verify_kit(config, selection, config.pending, std::cout);
}

}  // namespace otsh
