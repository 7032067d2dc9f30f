#pragma once
// The enable flop's ff group and pins, for tests of the tools that read the written library.
// Capacitances and the area are round stand-in values.
#include <string>

#include "characterize/model.h"

namespace enable_models {

inline const std::string edfxtp_1 = "sky130_fd_sc_hd__edfxtp_1";

// edfxtp_1 with no timing group
inline otsh::CellModel enable_flop(const std::string& next_state = "(D&DE) | (IQ&!DE)") {
    otsh::CellModel cell;
    cell.name = edfxtp_1;
    cell.area = 30.0288;
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = next_state;
    otsh::PinModel clk{"CLK", "input", true, 0.0018, 0.0018, 0.0018, 1.5, "", {}};
    otsh::PinModel d{"D", "input", false, 0.0018, 0.0018, 0.0018, 1.5, "", {}};
    otsh::PinModel de{"DE", "input", false, 0.0033, 0.0033, 0.0033, 1.5, "", {}};
    otsh::PinModel q{"Q", "output", false, 0, 0, 0, 0, "IQ", {}};
    cell.pins = {clk, d, de, q};
    return cell;
}

}  // namespace enable_models
