#include "characterize/thresholds.h"

#include <stdexcept>
#include <string>

#include "liberty/header.h"

namespace otsh {

Thresholds thresholds_of(const liberty::Header& header) {
    Thresholds t;
    t.input_rise = header.input_threshold_pct_rise;
    t.input_fall = header.input_threshold_pct_fall;
    t.output_rise = header.output_threshold_pct_rise;
    t.output_fall = header.output_threshold_pct_fall;
    t.slew_lower_rise = header.slew_lower_threshold_pct_rise;
    t.slew_upper_rise = header.slew_upper_threshold_pct_rise;
    t.slew_lower_fall = header.slew_lower_threshold_pct_fall;
    t.slew_upper_fall = header.slew_upper_threshold_pct_fall;
    t.slew_derate = header.slew_derate_from_library;

    for (double pct : {t.input_rise, t.input_fall, t.output_rise, t.output_fall, t.slew_lower_rise, t.slew_upper_rise,
                       t.slew_lower_fall, t.slew_upper_fall})
        if (!(pct > 0 && pct < 100))
            throw std::runtime_error("a threshold of " + std::to_string(pct) + " % in the Liberty header is out of range");
    if (!(t.slew_lower_rise < t.slew_upper_rise && t.slew_lower_fall < t.slew_upper_fall))
        throw std::runtime_error("the Liberty header's lower slew thresholds are not below the upper ones");
    if (!(t.slew_derate > 0))
        throw std::runtime_error("slew_derate_from_library in the Liberty header is not positive");
    return t;
}

}  // namespace otsh
