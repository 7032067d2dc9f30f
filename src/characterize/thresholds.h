#pragma once

namespace liberty {
struct Header;
}

namespace otsh {

// Liberty's trip points in percent of the swing, with Liberty's defaults
struct Thresholds {
    double input_rise = 50, input_fall = 50;
    double output_rise = 50, output_fall = 50;
    double slew_lower_rise = 20, slew_upper_rise = 80;
    double slew_lower_fall = 20, slew_upper_fall = 80;
    double slew_derate = 1.0;
};

// the corner's trip points and slew_derate_from_library, as read from its Liberty header
Thresholds thresholds_of(const liberty::Header& header);

}  // namespace otsh
