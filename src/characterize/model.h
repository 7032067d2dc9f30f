#pragma once
#include <map>
#include <string>
#include <vector>

namespace otsh {

// a lookup table: values[i][j], i over index_1, j over index_2 (one row for a 1-D table)
struct LutTable {
    std::string variable_1, variable_2;
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
};

struct ArcModel {
    std::string related_pin;
    std::string timing_type;   // rising_edge, falling_edge, combinational, setup_rising, hold_rising
    std::string timing_sense;  // empty for constraints
    std::string when, sdf_cond;
    std::map<std::string, LutTable> tables;  // cell_rise, rise_transition, rise_constraint, ...
};

struct PinModel {
    std::string name;
    std::string direction;  // input, output
    bool clock = false;
    double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;  // pF
    double max_transition = 0;  // ns, inputs
    std::string function;       // outputs
    std::vector<ArcModel> timing;
};

struct CellModel {
    std::string name;
    double area = 0;  // um2
    std::string storage;  // ff or latch
    std::string iq = "IQ", iqn = "IQ_N";
    std::string clocked_on, next_state;
    std::string clear, preset;                         // "" when none
    std::string clear_preset_var1, clear_preset_var2;  // "" when not given
    std::vector<PinModel> pins;
};

// MACRO SIZE from the kit LEF, in um2; throws when the macro or its SIZE is missing
double lef_area(const std::string& lef_path, const std::string& cell);

}  // namespace otsh
