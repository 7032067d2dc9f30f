#pragma once
#include "characterize/setuphold.h"
#include "common/config.h"

namespace otsh {

// the table point that verify replay simulates: the nearest to the middle whose indices and
// slews differ; throws when the grid has none (a 1 by 1 grid)
Point replay_point(const Grid& grid);

// the measured push-out equals the criterion within share (of t_ref)
bool replay_within(double pushout, double criterion, double share);

}  // namespace otsh
