#pragma once
// Cell models of the clear and preset flops for tests of the writer and of the tools that read
// its output. Capacitances and areas are round stand-in values.
#include <string>

#include "characterize/model.h"

namespace async_models {

inline const std::string dfrtp_1 = "sky130_fd_sc_hd__dfrtp_1";
inline const std::string dfsbp_1 = "sky130_fd_sc_hd__dfsbp_1";

// a 2 by 2 delay table whose four values all differ
inline otsh::LutTable delay_table(double base) {
    otsh::LutTable t;
    t.variable_1 = "input_net_transition";
    t.variable_2 = "total_output_net_capacitance";
    t.index_1 = {0.01, 1.5};
    t.index_2 = {0.0005, 0.17};
    t.values = {{base, base + 0.5}, {base + 0.2, base + 0.9}};
    return t;
}

// a CLK to output rising_edge group with its four tables
inline otsh::ArcModel clock_arc() {
    otsh::ArcModel arc;
    arc.related_pin = "CLK";
    arc.timing_type = "rising_edge";
    arc.timing_sense = "non_unate";
    arc.tables["cell_rise"] = delay_table(0.31);
    arc.tables["cell_fall"] = delay_table(0.32);
    arc.tables["rise_transition"] = delay_table(0.033);
    arc.tables["fall_transition"] = delay_table(0.034);
    return arc;
}

// dfrtp_1's ff group and pins, with no timing group
inline otsh::CellModel clear_flop(const std::string& clear = "!RESET_B") {
    otsh::CellModel cell;
    cell.name = dfrtp_1;
    cell.area = 25.024;
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = "D";
    cell.clear = clear;
    otsh::PinModel clk{"CLK", "input", true, 0.0018, 0.0018, 0.0018, 1.5, "", {}};
    otsh::PinModel d{"D", "input", false, 0.0017, 0.0017, 0.0017, 1.5, "", {}};
    otsh::PinModel reset{"RESET_B", "input", false, 0.0035, 0.0036, 0.0034, 1.5, "", {}};
    otsh::PinModel q{"Q", "output", false, 0, 0, 0, 0, "IQ", {}};
    cell.pins = {clk, d, reset, q};
    return cell;
}

// dfsbp_1's ff group and pins, with no timing group
inline otsh::CellModel preset_flop(const std::string& var1 = "", const std::string& var2 = "") {
    otsh::CellModel cell;
    cell.name = dfsbp_1;
    cell.area = 30.0288;
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = "D";
    cell.preset = "!SET_B";
    cell.clear_preset_var1 = var1;
    cell.clear_preset_var2 = var2;
    otsh::PinModel clk{"CLK", "input", true, 0.0018, 0.0018, 0.0018, 1.5, "", {}};
    otsh::PinModel d{"D", "input", false, 0.0019, 0.0019, 0.0019, 1.5, "", {}};
    otsh::PinModel set{"SET_B", "input", false, 0.0035, 0.0036, 0.0034, 1.5, "", {}};
    otsh::PinModel q{"Q", "output", false, 0, 0, 0, 0, "IQ", {}};
    otsh::PinModel q_n{"Q_N", "output", false, 0, 0, 0, 0, "IQ_N", {}};
    cell.pins = {clk, d, set, q, q_n};
    return cell;
}

}  // namespace async_models
