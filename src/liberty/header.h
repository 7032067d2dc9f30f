#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/tree.h"

namespace liberty {

// A unit as written ("1ns" or capacitive_load_unit(1, "pf")).
struct Unit {
    double value = 0;
    std::string unit;

    // size of the unit in SI base units (1ns gives 1e-9)
    double si() const;
};

struct OperatingConditions {
    std::string name;
    double process = 0;
    double voltage = 0;
    double temperature = 0;
};

struct Header {
    std::string library_name;

    Unit time_unit;
    Unit voltage_unit;
    Unit capacitive_load_unit;
    Unit current_unit;
    Unit leakage_power_unit;
    Unit pulling_resistance_unit;

    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;

    double nom_process = 0;
    double nom_voltage = 0;
    double nom_temperature = 0;

    std::string default_operating_conditions;
    OperatingConditions operating_conditions;  // the group named by the default

    std::vector<std::pair<std::string, double>> voltage_map;  // in file order
};

// Every field is required; a missing or non-numeric one throws ParseError
// naming the file and the attribute.
Header read_header(const Group& library);

// The kit library's defines, simple and complex attributes (less the
// default_wire_load ones), operating_conditions, lu_table_template and
// normalized_driver_waveform groups, under new_name. Cells, wire loads and
// power templates are left out. When operating_conditions_name is given, the
// default operating conditions and their group are renamed to it.
Group header_only(const Group& kit_library, const std::string& new_name,
                  const std::optional<std::string>& operating_conditions_name = std::nullopt);

}  // namespace liberty
