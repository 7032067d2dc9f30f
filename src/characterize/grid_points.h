#pragma once
#include <vector>

#include "characterize/parts.h"
#include "characterize/setuphold.h"
#include "common/config.h"

namespace otsh {

// the table point that verify replay simulates: the nearest to the middle whose indices and
// slews differ; throws when the grid has none (a 1 by 1 grid)
Point replay_point(const Grid& grid);

// The points of a race that --only selects on the grid: its one point, replay's point for
// CELL/CORNER/PIN/EDGE/replay, or none for the whole table.
std::vector<Point> only_points(const OnlySpec& only, const Grid& grid);

}  // namespace otsh
