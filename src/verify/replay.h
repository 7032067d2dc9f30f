#pragma once
#include "characterize/grid_points.h"
#include "characterize/setuphold.h"
#include "common/config.h"

namespace otsh {

// the measured push-out equals the criterion within share (of t_ref)
bool replay_within(double pushout, double criterion, double share);

// Two resolution steps past a written end, on the side where it is violated (less setup or
// less hold). The search stops within one step of the contour, so the value there must fail.
double past_value(double written, double resolution);

// Trials of one written end with the other skew ample: the written value, and for an
// excursion-bound end also the value past it.
std::vector<Replay> replay_trials(Bound bound, Side side, double clock_slew, double data_slew, double written,
                                  double resolution);

// An excursion-bound end passes at its written value and fails past it. Both runs must have
// been read.
bool replay_two_sided(const ReplayResult& at_value, const ReplayResult& past);

}  // namespace otsh
