#pragma once
#include "characterize/grid_points.h"
#include "characterize/setuphold.h"
#include "common/config.h"

namespace otsh {

// A written end is judged by what the search resolves: the trial at the written value passes and
// a trial past it, on the side where the end is violated (less setup or less hold), fails.

// One resolution step past a push-out-bound end. The search's last failing trial lies within one
// step of its written (passing) end, so every trial there or further fails where the push-out
// rises with less setup or hold.
double pushout_past_value(double written, double resolution);

// Two resolution steps past an excursion-bound end, the same rule with a step to spare.
double past_value(double written, double resolution);

// Trials of one written end with the other skew ample: the written value and the value past it.
std::vector<Replay> replay_trials(Bound bound, Side side, double clock_slew, double data_slew, double written,
                                  double resolution);

// A push-out-bound trial meets the criterion when it was read, Q switched, and its push-out is at
// most the criterion.
bool meets_pushout(const ReplayResult& result, double criterion);

// A push-out-bound end passes when the trial at its value meets the criterion and the one past it
// was read and does not (its push-out is over the criterion or Q did not switch).
bool replay_resolved(const ReplayResult& at_value, const ReplayResult& past, double criterion);

// A push-out-bound end of several side states: the written value is the greatest of the states'
// ends, so every state meets the criterion at it, and at least one (the state that set it) does
// not one step past it. One state is replay_resolved. Throws on an empty list.
bool replay_states_resolved(const std::vector<std::pair<ReplayResult, ReplayResult>>& states, double criterion);

// An excursion-bound end passes at its written value and fails past it. Both runs must have
// been read.
bool replay_two_sided(const ReplayResult& at_value, const ReplayResult& past);

// An excursion-bound end of several side states: each state passes at the written value, and at
// least one fails past it. One state is replay_two_sided. Throws on an empty list.
bool replay_states_two_sided(const std::vector<std::pair<ReplayResult, ReplayResult>>& states);

}  // namespace otsh
