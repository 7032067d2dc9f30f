#include "verify/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <tuple>

#include "liberty/table.h"

namespace otsh {

namespace {

// a table group of a timing group, with where it sits
struct TableSite {
    TableKey key;
    std::string when;  // "" when the timing group has none
    bool has_related_pin = true;
    const liberty::Group* table = nullptr;
};

// every delay, slew and constraint table of a cell's timing groups
void for_each_table(const liberty::Group& cell, const std::function<void(const TableSite&)>& visit) {
    for (const auto* pin : cell.groups("pin"))
        for (const auto* timing : pin->groups("timing")) {
            const liberty::Value* related = timing->simple_value("related_pin");
            const liberty::Value* type = timing->simple_value("timing_type");
            const liberty::Value* when = timing->simple_value("when");
            for (const auto& child : timing->children) {
                if (!child.is_group() || table_class(child.keyword).empty()) continue;
                TableSite site;
                site.key = {cell.name(), pin->name(), related ? related->text : "",
                            type ? type->text : "combinational", child.keyword};
                site.when = when ? when->text : "";
                site.has_related_pin = related != nullptr;
                site.table = &child;
                visit(site);
            }
        }
}

struct KitTable {
    TableSite site;
    bool matched = false;
};

// The kit's table that a table of ours with this `when` is compared with: the one of the same
// `when`, else the only one of its key. nullptr when there is none or more than one.
KitTable* counterpart(std::vector<KitTable>& candidates, const std::string& when) {
    KitTable* match = nullptr;
    int same_when = 0;
    for (auto& candidate : candidates)
        if (candidate.site.when == when && ++same_when == 1) match = &candidate;
    if (same_when > 1) return nullptr;
    if (same_when == 0 && candidates.size() == 1) return &candidates.front();
    return match;
}

int dimensions(const liberty::Table2& table) {
    return table.index_2.empty() ? (table.index_1.empty() ? 0 : 1) : 2;
}

// a table with the variable of each axis, in the table's order
struct NamedTable {
    liberty::Table2 table;
    std::vector<std::string> variables;
};

std::string joined(const std::vector<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
    return "(" + text + ")";
}

// A table group read with its lu_table_template in its library, whose name is the group's name. The
// table's own index_1 and index_2 override the template's, and the variables always come from the
// template. Liberty's built-in `scalar` needs no template. `who` is "our" or "the kit's".
NamedTable read_named(const liberty::Group& library, const liberty::Group& group, const std::string& who) {
    const std::string& name = group.name();
    const liberty::Group* lut = name == "scalar" ? nullptr : library.find_group("lu_table_template", name);
    if (!lut && name != "scalar")
        throw std::runtime_error(who + " template " + name + " is not in " + who + " library");

    liberty::Group filled = group;
    if (lut)
        for (const char* index : {"index_1", "index_2"})
            if (!filled.find_attribute(liberty::Kind::complex, index))
                if (const liberty::Node* from = lut->find_attribute(liberty::Kind::complex, index))
                    filled.children.insert(filled.children.begin(), *from);

    NamedTable named{liberty::read_table(filled), {}};
    int table_dimensions = dimensions(named.table);
    for (int k = 1; k <= 3; ++k) {
        std::string keyword = "variable_" + std::to_string(k);
        const liberty::Value* variable = lut ? lut->simple_value(keyword) : nullptr;
        if (k <= table_dimensions && !variable)
            throw std::runtime_error(who + " template " + name + " names no " + keyword + " for its " +
                                     std::to_string(table_dimensions) + "-D table");
        if (k > table_dimensions && variable)
            throw std::runtime_error(who + " template " + name + " names " + keyword + ", but its table is " +
                                     std::to_string(table_dimensions) + "-D");
        if (variable) named.variables.push_back(variable->text);
    }
    if (named.variables.size() == 2 && named.variables[0] == named.variables[1])
        throw std::runtime_error(who + " template " + name + " names " + named.variables[0] + " twice");
    return named;
}

// |ours - kit| / |kit| at each entry of ours, the kit's table interpolated at our point
std::vector<double> table_errors(const NamedTable& mine, const NamedTable& reference) {
    int mine_dimensions = dimensions(mine.table);
    int reference_dimensions = dimensions(reference.table);
    if (mine_dimensions == 0) throw std::runtime_error("a scalar table yields no entries to compare");
    if (mine_dimensions != reference_dimensions)
        throw std::runtime_error("ours is " + std::to_string(mine_dimensions) + "-D and the kit's " +
                                 std::to_string(reference_dimensions) + "-D");
    if (std::set<std::string>(mine.variables.begin(), mine.variables.end()) !=
        std::set<std::string>(reference.variables.begin(), reference.variables.end()))
        throw std::runtime_error("our variables " + joined(mine.variables) + " are not the kit's " +
                                 joined(reference.variables));

    // Our point is taken to the kit's axes by variable. A template of ours that declares the two
    // variables in the other order from the kit's holds the same physical point transposed.
    bool transposed = mine_dimensions == 2 && mine.variables[0] != reference.variables[0];
    std::vector<double> errors;
    auto add = [&](double value, double x1, double x2) {
        double expected = transposed ? liberty::bilinear(reference.table, x2, x1)
                                     : liberty::bilinear(reference.table, x1, x2);
        if (expected == 0.0) throw std::runtime_error("kit value of zero at an entry");
        errors.push_back(std::fabs(value - expected) / std::fabs(expected));
    };
    // a 1-D table holds its entries in one row over index_1
    const liberty::Table2& table = mine.table;
    if (table.index_2.empty())
        for (size_t i = 0; i < table.index_1.size(); ++i) add(table.values[0][i], table.index_1[i], 0.0);
    else
        for (size_t i = 0; i < table.index_1.size(); ++i)
            for (size_t j = 0; j < table.index_2.size(); ++j)
                add(table.values[i][j], table.index_1[i], table.index_2[j]);
    if (errors.empty()) throw std::runtime_error("the table yields no entries to compare");
    return errors;
}

std::string format(const char* pattern, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, arguments);
    va_end(arguments);
    return buffer;
}

}  // namespace

std::string TableKey::text() const { return cell + "/" + pin + "/" + related_pin + "/" + timing_type + "/" + table; }

bool TableKey::operator<(const TableKey& other) const {
    return std::tie(cell, pin, related_pin, timing_type, table) <
           std::tie(other.cell, other.pin, other.related_pin, other.timing_type, other.table);
}

std::string table_class(const std::string& table_type) {
    if (table_type == "cell_rise" || table_type == "cell_fall") return "delay";
    if (table_type == "rise_transition" || table_type == "fall_transition") return "slew";
    if (table_type == "rise_constraint" || table_type == "fall_constraint") return "constraint";
    return "";
}

std::string arc_class(const std::string& timing_type, const std::string& table_type) {
    std::string kind = table_class(table_type);
    if (kind == "constraint") return timing_type;
    if (timing_type == "clear" || timing_type == "preset") return "clear and preset " + kind;
    return kind;
}

bool timing_class(const std::string& arc) {
    return arc == "delay" || arc == "slew" || arc == "clear and preset delay" || arc == "clear and preset slew";
}

bool written_timing_type(const std::string& timing_type) {
    static const std::set<std::string> written = {"setup_rising", "setup_falling", "hold_rising", "hold_falling",
                                                  "rising_edge",  "falling_edge",  "combinational", "clear",
                                                  "preset"};
    return written.count(timing_type) > 0;
}

std::string next_release_key(const std::string& timing_type) {
    if (timing_type == "min_pulse_width") return "ot-setuphold:arc:min_pulse_width";
    if (timing_type == "recovery_rising" || timing_type == "recovery_falling") return "ot-setuphold:arc:recovery";
    if (timing_type == "removal_rising" || timing_type == "removal_falling") return "ot-setuphold:arc:removal";
    return "";
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median of no values");
    std::sort(values.begin(), values.end());
    size_t n = values.size();
    return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

KitComparison compare_with_kit(const liberty::Group& ours, const liberty::Group& kit,
                               const std::vector<std::string>& cells) {
    KitComparison result;
    result.errors["delay"];
    result.errors["slew"];

    for (const auto& cell_name : cells) {
        const liberty::Group* our_cell = ours.find_group("cell", cell_name);
        const liberty::Group* kit_cell = kit.find_group("cell", cell_name);
        if (!our_cell) result.problems.push_back(cell_name + ": not in our library");
        if (!kit_cell) result.problems.push_back(cell_name + ": not in the kit's library");
        if (!our_cell || !kit_cell) continue;

        // the kit's tables by key, each marked once a table of ours is compared with it
        std::map<TableKey, std::vector<KitTable>> kit_tables;
        for_each_table(*kit_cell, [&](const TableSite& site) { kit_tables[site.key].push_back({site, false}); });

        std::set<std::pair<std::string, std::string>> seen;  // our key text and when
        for_each_table(*our_cell, [&](const TableSite& site) {
            std::string name = site.key.text() + (site.when.empty() ? "" : " when " + site.when);
            std::string arc = arc_class(site.key.timing_type, site.key.table);
            result.errors[arc];
            try {
                if (!site.has_related_pin) throw std::runtime_error("timing group without related_pin");
                if (!seen.insert({site.key.text(), site.when}).second)
                    throw std::runtime_error("more than one such table in our library");

                auto found = kit_tables.find(site.key);
                if (found == kit_tables.end()) throw std::runtime_error("no such table in the kit's library");
                KitTable* match = counterpart(found->second, site.when);
                if (!match)
                    throw std::runtime_error("the kit has " + std::to_string(found->second.size()) +
                                             " such tables and not exactly one with this when");
                match->matched = true;

                std::vector<double> errors = table_errors(read_named(ours, *site.table, "our"),
                                                          read_named(kit, *match->site.table, "the kit's"));
                result.errors[arc].insert(result.errors[arc].end(), errors.begin(), errors.end());
                std::vector<double>& own = result.by_cell[cell_name][arc];
                own.insert(own.end(), errors.begin(), errors.end());
                result.by_table[name] = errors;
                result.keys[name] = site.key;
                if (match->site.when != site.when) result.other_condition.push_back({name, site.when, match->site.when});
            } catch (const std::exception& e) {
                result.problems.push_back(name + ": " + e.what());
            }
        });

        // kit tables that nothing of ours was compared with
        for (const auto& [key, tables] : kit_tables)
            for (const auto& table : tables) {
                if (table.matched) continue;
                std::string name = key.text() + (table.site.when.empty() ? "" : " when " + table.site.when);
                if (written_timing_type(key.timing_type)) {
                    result.errors[arc_class(key.timing_type, key.table)];
                    result.problems.push_back(name + ": kit table with no counterpart in our library");
                } else if (!next_release_key(key.timing_type).empty()) {
                    result.not_compared.push_back({name, next_release_key(key.timing_type)});
                } else {
                    result.problems.push_back(name + ": kit table of timing type " + key.timing_type +
                                              ", which this release neither writes nor leaves to the next");
                }
            }
    }
    return result;
}

int report_kit(const std::string& corner, bool gated, const KitComparison& comparison, const VerifyLimits& limits,
               const std::set<std::string>& pending_keys, std::ostream& out) {
    int failures = 0;
    for (const auto& table : comparison.not_compared) {
        if (pending_keys.count(table.pending_key)) {
            out << corner << ": not compared: " << table.table << " (the next release's, pending as "
                << table.pending_key << ")\n";
            continue;
        }
        out << corner << ": FAIL, not compared: " << table.table << ", and " << table.pending_key
            << " is not on the pending list\n";
        ++failures;
    }
    for (const auto& problem : comparison.problems) {
        out << corner << ": FAIL, " << problem << "\n";
        ++failures;
    }
    for (const auto& table : comparison.other_condition)
        out << corner << ": " << table.table << ": compared with the kit's table "
            << (table.kit_when.empty() ? "without a condition" : "when " + table.kit_when) << "\n";
    for (const auto& [table, errors] : comparison.by_table)
        out << format("%s: %-60s median %6.2f%% of %zu entries\n", corner.c_str(), table.c_str(),
                      100 * median(errors), errors.size());

    // delay and slew first, then each constraint timing_type, then the two totals
    struct Class {
        std::string name;
        std::vector<double> errors;
        double bound;
        bool per_cell = true;  // the two totals are not shown per cell
    };
    std::vector<Class> classes;
    Class timing{"delays and slews", {}, limits.kit_delay_slew_pct, false};
    Class constraints{"constraints", {}, limits.kit_constraint_pct, false};
    for (const char* name : {"delay", "slew"}) {
        auto found = comparison.errors.find(name);
        std::vector<double> errors = found == comparison.errors.end() ? std::vector<double>() : found->second;
        classes.push_back({name, errors, limits.kit_delay_slew_pct});
        timing.errors.insert(timing.errors.end(), errors.begin(), errors.end());
    }
    for (const char* name : {"clear and preset delay", "clear and preset slew"}) {
        auto found = comparison.errors.find(name);
        if (found == comparison.errors.end()) continue;
        classes.push_back({name, found->second, limits.kit_delay_slew_pct});
        timing.errors.insert(timing.errors.end(), found->second.begin(), found->second.end());
    }
    for (const auto& [name, errors] : comparison.errors) {
        if (timing_class(name)) continue;
        classes.push_back({name, errors, limits.kit_constraint_pct});
        constraints.errors.insert(constraints.errors.end(), errors.begin(), errors.end());
    }
    classes.push_back(timing);
    classes.push_back(constraints);
    std::vector<std::string> over_bound;  // cells over a class bound, as printed

    for (const Class& c : classes) {
        if (c.errors.empty()) {
            out << corner << ": FAIL, no " << c.name << " entries to compare\n";
            ++failures;
            continue;
        }
        double m = 100 * median(c.errors);
        bool pass = m <= c.bound;
        out << format("%s: %s median error %.2f%% of %zu entries, bound %g%%: %s\n", corner.c_str(),
                      c.name.c_str(), m, c.errors.size(), c.bound,
                      gated ? (pass ? "PASS" : "FAIL") : "not gated here (not in verify.kit_corners)");
        if (gated && !pass) ++failures;
        if (!c.per_cell) continue;
        for (const auto& [cell, classes] : comparison.by_cell) {
            auto own = classes.find(c.name);
            if (own == classes.end() || own->second.empty()) continue;
            double cell_median = 100 * median(own->second);
            bool over = cell_median > c.bound;
            out << format("%s:   %s alone: %s median error %.2f%% of %zu entries%s\n", corner.c_str(), cell.c_str(),
                          c.name.c_str(), cell_median, own->second.size(),
                          over ? ", over the class bound (shown, not gated)" : "");
            if (over) over_bound.push_back(format("%s %s %.2f%% against %g%%", cell.c_str(), c.name.c_str(),
                                                  cell_median, c.bound));
        }
    }
    if (over_bound.empty()) {
        out << corner << ": no cell's own class median is over its bound\n";
    } else {
        out << corner << ": cells whose own class median is over its bound (the gate is the pooled class):\n";
        for (const auto& line : over_bound) out << corner << ":   " << line << "\n";
    }
    return failures;
}

}  // namespace otsh
