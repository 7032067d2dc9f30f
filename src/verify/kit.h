#pragma once
#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "characterize/flow.h"
#include "common/config.h"
#include "liberty/tree.h"

namespace otsh {

// Where a table sits. Our table is compared with the kit's table of the same key. A `when` of ours
// is not part of it: a conditioned table of ours is compared with the kit's table of the same pin,
// timing_type and edge, or with the kit's table of the same `when` where the kit has several.
struct TableKey {
    std::string cell, pin, related_pin, timing_type, table;

    std::string text() const;  // CELL/PIN/RELATED/TYPE/TABLE
    bool operator<(const TableKey& other) const;
};

// a kit table of the next release, and the pending list's key that it stands under
struct NotCompared {
    std::string table;
    std::string pending_key;
};

// a table of ours compared with a kit table of another `when`, most often a conditioned table of
// ours with the kit's only table of its key, which has none
struct OtherCondition {
    std::string table;           // TableKey::text(), and " when WHEN" for ours
    std::string when, kit_when;  // "" for none
};

// errors of our tables against the kit's
struct KitComparison {
    std::map<std::string, std::vector<double>> errors;    // arc class -> |ours - kit| / |kit|, per entry
    std::map<std::string, std::vector<double>> by_table;  // TableKey::text() -> errors
    std::map<std::string, TableKey> keys;                 // by_table's name -> its key
    std::map<std::string, std::map<std::string, std::vector<double>>> by_cell;  // cell -> arc class -> errors
    std::vector<std::string> problems;                    // each fails the check
    std::vector<NotCompared> not_compared;                // kit tables of the next release
    std::vector<OtherCondition> other_condition;          // printed, never a failure
};

// class of a table group: "delay" (cell_rise, cell_fall), "slew" (rise_transition, fall_transition),
// "constraint" (rise_constraint, fall_constraint), or "" for a table we do not compare
std::string table_class(const std::string& table_type);

// arc class of a table: "delay", "slew", "clear and preset delay", "clear and preset slew", or the
// constraint's timing_type (setup_rising, hold_rising)
std::string arc_class(const std::string& timing_type, const std::string& table_type);

// true for the delay and slew classes, which take the delay and slew bound
bool timing_class(const std::string& arc);

// timing types that this release writes, and the pending list's key of those it leaves to the next
// release ("" for a type that is neither)
bool written_timing_type(const std::string& timing_type);
std::string next_release_key(const std::string& timing_type);

// Each entry of every table of ours in these cells against bilinear interpolation of the kit's table
// at our point, and each kit table of these cells that has no counterpart in ours. Each table's axes
// are named by the variables of its lu_table_template, in ours and in the kit's, and our point is
// taken to the kit's axes by variable. A template that is missing, names no variable for a dimension
// of its table, or whose variables are not the same set as the other side's is a problem.
KitComparison compare_with_kit(const liberty::Group& ours, const liberty::Group& kit,
                               const std::vector<std::string>& cells);

double median(std::vector<double> values);  // throws on an empty list

// Prints the corner's not-compared tables, problems, tables compared under another condition,
// per-table medians and the medians of each arc class (and of all delays and slews, and all
// constraints) with their bounds; returns the number of failures. A not-compared table fails when
// its key is not among the pending keys. A class fails when it has no entries, or, at a gated
// corner, when its median is past its bound. Under each class, each cell's own median of that
// class is printed, and a cell past the bound is named in a closing line. The gate is the pooled
// class, so a cell's own median fails nothing.
int report_kit(const std::string& corner, bool gated, const KitComparison& comparison,
               const VerifyLimits& limits, const std::set<std::string>& pending_keys, std::ostream& out);

// The cells that verify kit compares: those named, else the configuration's sample, or every
// configured cell for "all".
std::vector<std::string> kit_cells(const Config& config, const Selection& selection);

// the cells less those that the configuration leaves out of the corner, each printed with its reason
std::vector<std::string> corner_kit_cells(const Config& config, const std::vector<std::string>& cells,
                                          const std::string& corner, std::ostream& out);

// verify kit over the selected corners and cells, printed to out; 0 on a pass, else 1
int verify_kit(const Config& config, const Selection& selection, const std::string& pending_path,
               std::ostream& out);

}  // namespace otsh
