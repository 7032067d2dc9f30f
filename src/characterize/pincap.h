#pragma once
#include <map>
#include <string>

#include "characterize/delay.h"

namespace otsh {

struct PincapSettings {
    double start = 100e-12;    // s, where the rising ramp begins
    double ramp = 100e-12;     // s, 0 to vdd
    double settle = 2e-9;      // s after each ramp, inside its integration window
    double tmax = 2e-12;       // s
    double tail_share = 0.1;   // last share of each window whose charge must be small
    double tail_limit = 1e-3;  // of the window's charge
    int ac_points = 73;        // biases from 0 to vdd in the small-signal check
    double ac_frequency = 1e6;  // Hz
};

// Side state of a pin's bench: for the clock pin every other input low, for any other
// pin the clock at its inactive level and every other input low; IQ low. side_levels
// replaces the level of a pin that must not be low (a clear or preset).
struct PincapState {
    std::map<std::string, bool> holds;
    bool iq = false;
};
PincapState pincap_state(const CellConfig& cell, const CellPorts& ports, const std::string& pin,
                         const std::map<std::string, bool>& side_levels = {});

// Ramp the pin up and down and integrate its source's current over each ramp and
// its settling. It echoes status, rise_capacitance, fall_capacitance and capacitance in F.
spice::Deck pincap_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                        const std::string& pin, const PincapState& state, const PincapSettings& settings = {});

// Im(Y)/omega at biases over the swing, averaged; echoes ac_capacitance in F
spice::Deck pincap_ac_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                           const std::string& pin, const PincapState& state, const PincapSettings& settings = {});

struct PinCapacitance {
    double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;  // pF
};

// throws when the run failed, the status is not 0 or a line is missing
PinCapacitance parse_pincap(const spice::RunOutcome& outcome, const std::string& label);
double parse_pincap_ac(const spice::RunOutcome& outcome, const std::string& label);  // pF

}  // namespace otsh
