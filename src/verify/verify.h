#pragma once
#include "characterize/flow.h"
#include "common/config.h"

namespace otsh {

int verify_offgrid(const Config& config, const Selection& selection);
int verify_replay(const Config& config, const Selection& selection);
int verify_kit(const Config& config, const Selection& selection);

}  // namespace otsh
