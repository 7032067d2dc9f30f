#pragma once
#include <string>
#include <vector>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "common/config.h"
#include "liberty/table.h"
#include "liberty/tree.h"

namespace otsh {

// an off-grid pair of slews (ns), never used in a table, and what it tests
struct OffgridPoint {
    double clock_slew = 0, data_slew = 0;
    std::string what;
};

// One third into the first interval of each axis alone and of both together, into an interior
// interval likewise, and into the last interval of both. The interior interval is the one that
// starts at the middle index, and never the first. Axes of fewer than four points throw.
std::vector<OffgridPoint> offgrid_points(const Grid& grid);

// Liberty names of the tables that hold a race's setup and hold: the data-rising race's
// setup is rise_constraint and its hold (timed at the return, a falling edge) fall_constraint.
struct ConstraintNames {
    std::string setup_type, hold_type;    // setup_rising, hold_rising, ...
    std::string setup_table, hold_table;  // rise_constraint or fall_constraint
};
ConstraintNames constraint_names(const Race& race);

// A race's written setup and hold tables. Each table's index_1 and index_2 must be the grid's
// clock and data slews, because the checks read a written value by the configured point; throws
// when a table is missing or an axis differs.
struct WrittenTables {
    liberty::Table2 setup, hold;
};
WrittenTables written_tables(const liberty::Group& library, const std::string& cell, const Race& race,
                             const Grid& grid);

// one compared value of verify offgrid
struct OffgridValue {
    size_t point = 0;
    std::string side;  // setup or hold
    double table_ps = 0, simulated_ps = 0, error_ps = 0, bound_ps = 0;
    bool pass = false;
};

struct OffgridVerdict {
    std::vector<OffgridValue> values;
    std::vector<std::string> problems;  // a table that can't be read, a failed point, a count that differs
    double worst_ratio = 0;             // largest error over its bound among the values

    int failures() const;  // the problems and the values past their bound
};

// The verdict of verify offgrid on one race: the written tables, read against the configured
// grid and interpolated at each held-out point, against the ends simulated there. A point
// whose search failed is a problem and is not compared.
OffgridVerdict judge_offgrid(const liberty::Group& library, const std::string& cell, const Race& race,
                             const Grid& grid, const std::vector<OffgridPoint>& held,
                             const std::vector<PointResult>& results, const VerifyLimits& limits);

}  // namespace otsh
