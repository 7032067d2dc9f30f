#pragma once
#include <string>
#include <vector>

#include "characterize/race.h"
#include "common/config.h"

namespace otsh {

// an off-grid pair of slews (ns), never used in a table, and what it tests
struct OffgridPoint {
    double clock_slew = 0, data_slew = 0;
    std::string what;
};

// One third into an interior interval of each axis alone, of both together, and of the last
// interval of both. The interior interval is the one that starts at the middle index.
std::vector<OffgridPoint> offgrid_points(const Grid& grid);

// min(offgrid_ps, max(offgrid_pct of |reference|, offgrid_floor_ps)), in ps
double offgrid_bound_ps(const VerifyLimits& limits, double reference_ps);

// Liberty names of the tables that hold a race's setup and hold: the data-rising race's
// setup is rise_constraint and its hold (timed at the return, a falling edge) fall_constraint.
struct ConstraintNames {
    std::string setup_type, hold_type;    // setup_rising, hold_rising, ...
    std::string setup_table, hold_table;  // rise_constraint or fall_constraint
};
ConstraintNames constraint_names(const Race& race);

}  // namespace otsh
