#pragma once
#include <map>
#include <string>

#include "characterize/delay.h"
#include "characterize/thresholds.h"

namespace otsh {

// The pin's ramp stands for a kit driver's edge. A kit clkbuf_2 driving eight dfxtp_4
// pins gave edges of 40 to 119 ps over the three corners, and the charge up to the
// midpoint under a 100 ps ramp came within 0.4% of that driver's delay-equivalent load.
struct PincapSettings {
    double start = 100e-12;    // s, where the rising ramp begins
    double slew = 100e-12;     // s between the header's slew thresholds
    double settle = 2e-9;      // s from each ramp's start to the next event
    double tmax = 2e-12;       // s
    double tail_share = 0.1;   // last share of each settling window whose charge must be small
    double tail_limit = 1e-3;  // of the window's charge
};

// Side state of a pin's bench: for the clock pin every other input low, for any other
// pin the clock at its inactive level and every other input low; IQ low. A clear or
// preset pin is held at its inactive level from the cell's function, and on its own
// bench IQ starts at the value that it forces. side_levels replaces any other level. A latch's
// GATE_N is thus measured with D held low, and its D with the latch closed. D of
// dlxtn_1 drew the same charge open (GATE_N low) within 0.0002 fF at all three corners,
// because up to D's midpoint the charge goes into D's own input inverter.
struct PincapState {
    std::map<std::string, bool> holds;
    bool iq = false;
};
PincapState pincap_state(const CellConfig& cell, const CellPorts& ports, const std::string& pin,
                         const std::map<std::string, bool>& side_levels = {});

// Ramp the pin up and down. Each edge's capacitance is the charge its source delivers
// from the ramp's start to the pin's input threshold, over that share of the swing. It
// echoes status, rise_capacitance, fall_capacitance and capacitance in F.
spice::Deck pincap_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                        const std::string& pin, const PincapState& state, const Thresholds& thresholds,
                        const PincapSettings& settings = {});

struct PinCapacitance {
    double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;  // pF
};

// throws when the run failed, the status is not 0 or a line is missing
PinCapacitance parse_pincap(const spice::RunOutcome& outcome, const std::string& label);

// load check

// a kit cell that drives the pins, with its extracted subcircuit
struct Driver {
    std::string cell;
    std::string netlist;
    std::string input = "A", output = "X";
};

struct LoadSettings {
    int copies = 8;                // pins on the driver's output
    double input_slew = 100e-12;   // s between the slew thresholds at the driver's input
    double start = 100e-12;        // s, where the rising input begins
    double gap = 1e-9;             // s from the rising input's start to the falling one's
    double tail = 1e-9;            // s after the falling input's start
    double tmax = 2e-12;           // s
    double first_low = 0.25e-15;   // F a copy, the search's lower end
    double first_high = 4e-15;     // F a copy, the first upper end
    int max_doublings = 6;
    double resolution = 1e-3;      // last step over the capacitor
    int max_trials = 20;           // a search
};

// 50% delay from the driver's input and slew between the slew thresholds (s), each edge
struct DriverTiming {
    double delay_rise = 0, delay_fall = 0, slew_rise = 0, slew_fall = 0;
};

// The driver into copies of the pin, each copy in the pin's side state. It echoes the
// four DriverTiming lines in s.
spice::Deck pincap_drive_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                              const Driver& driver, const std::string& pin, const PincapState& state,
                              const Thresholds& thresholds, const LoadSettings& settings = {});
DriverTiming parse_pincap_drive(const spice::RunOutcome& outcome, const std::string& label);

// The driver into one ideal capacitor, searched four times: for each of the pins' delays
// and slews, the capacitor that gives it. It echoes status@Q, trials@Q and equivalent@Q
// (F, all copies) for Q from 1 to 4 in DriverTiming's order.
spice::Deck pincap_equivalent_deck(const std::string& template_text, const std::string& models,
                                   const Corner& corner, const Driver& driver, const DriverTiming& pins,
                                   const Thresholds& thresholds, const LoadSettings& settings = {});

// pF a pin
struct LoadEquivalents {
    double delay_rise = 0, delay_fall = 0, slew_rise = 0, slew_fall = 0;
};
LoadEquivalents parse_pincap_equivalent(const spice::RunOutcome& outcome, const std::string& label, int copies);

// A written capacitance passes when it lies between the delay-equivalent and the
// slew-equivalent load, in either order, or within share of the nearer one.
struct LoadBound {
    bool within = false;
    double low = 0, high = 0;  // the two equivalents, ordered
    double outside = 0;        // share of the nearer end by which the value lies outside, 0 inside
};
LoadBound check_load(double written, double delay_equivalent, double slew_equivalent, double share = 0.05);

// The written edges must be ordered as the driver orders them. The driver orders them where
// the delay-equivalent and the slew-equivalent difference (rise - fall) have the same sign
// and each lies beyond its resolution, the search's last-step share of the sum of its two
// loads. There the written difference may not lie on the other side of zero by more than
// the delay pair's resolution. A swap of rise and fall within the 5% band fails here.
struct LoadOrder {
    bool within = false;
    int order = 0;                           // +1 rise heavier, -1 fall heavier, 0 no order
    double written = 0, delay = 0, slew = 0;  // rise - fall, pF
    double delay_resolution = 0, slew_resolution = 0;  // pF
    double against = 0;                      // written difference times the order, pF
};
LoadOrder check_load_order(double written_rise, double written_fall, const LoadEquivalents& equivalents,
                           double resolution_share = LoadSettings{}.resolution);

}  // namespace otsh
