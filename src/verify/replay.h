#pragma once
#include "characterize/setuphold.h"
#include "common/config.h"

namespace otsh {

// the table point that verify replay simulates: the middle of both axes
Point replay_point(const Grid& grid);

// the measured push-out equals the criterion within share (of t_ref)
bool replay_within(double pushout, double criterion, double share);

}  // namespace otsh
