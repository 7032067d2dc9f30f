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

// A push-out-bound end of a table whose pin has several side states: the written value is the
// greatest of the states' ends, so every state's push-out must be at most criterion + share (the
// value is safe in each), and the greatest push-out must be within share of the criterion (the
// state that set the value meets it). One state is replay_within. Throws on an empty list.
bool replay_states_within(const std::vector<double>& pushouts, double criterion, double share);

// An excursion-bound end of several side states: each state passes at the written value, and at
// least one fails past it. One state is replay_two_sided. Throws on an empty list.
bool replay_states_two_sided(const std::vector<std::pair<ReplayResult, ReplayResult>>& states);

}  // namespace otsh
