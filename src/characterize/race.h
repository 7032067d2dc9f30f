#pragma once
#include <map>
#include <string>
#include <vector>

#include "common/config.h"

namespace otsh {

// A race is one constrained pin's data edge against the clock's storing edge, under one side
// state of the other inputs. It states the outcome that the cell's function expects, so that
// a trial can be judged, and the stored value before the race, which every trial sets with .ic.

enum class Edge { rise, fall };

enum class Outcome {
    flop_switches,   // clock-to-Q at most t_ref * (1 + pushout), new level kept to the end
    latch_switches,  // D-to-Q at most the open latch's t_ref * (1 + pushout), kept after closing
    output_holds,    // largest excursion at most glitch of the swing, final level right
};

struct Race {
    std::string cell;        // full kit name
    std::string clock;       // storing pin
    Edge clock_edge = Edge::rise;  // the edge that stores (closes a latch)
    std::string pin;         // constrained pin
    Edge data_edge = Edge::rise;   // leading edge of the data pulse
    std::map<std::string, int> side;  // other inputs held at 0 or 1
    std::string when, sdf_cond;       // side state as Liberty writes it; empty when none
    std::string output;      // observed output pin
    std::vector<std::string> outputs;  // every output pin, each gets the load
    Outcome outcome = Outcome::flop_switches;
    int stored_old = 0;      // IQ before the race
    int stored_new = 1;      // IQ the function expects after it
    int output_old = 0;      // observed output before and after
    int output_new = 1;
    std::map<std::string, int> state_nodes;  // netlist node -> level from the old state

    // CELL/PIN/EDGE, with the side state when there is one
    std::string label() const;
};

std::string edge_name(Edge edge);   // "rise" or "fall"
Edge opposite(Edge edge);

// The two ends of a race's contour, and the quantity that binds the search of each. A switching
// flop's ends and a latch's setup are bound by the push-out, a latch's hold and both ends of an
// output-holds race by the output's largest excursion.
enum class Side { setup, hold };
enum class Bound { pushout, excursion };

Bound bound_of(Outcome outcome, Side side);
std::string side_name(Side side);    // "setup" or "hold"
std::string bound_name(Bound bound);  // "push-out" or "excursion"

// The pins that a Liberty expression names, in order of first use: "(D&!SCE) | (SCD&SCE)"
// names D, SCE and SCD. Storage variables (IQ, IQ_N) are not pins and are left out.
std::vector<std::string> expression_pins(const CellConfig& cell, const std::string& expression);

// The level at which each asynchronous pin leaves the storage alone, from the cell's clear and
// preset: "!RESET_B" holds RESET_B high, "CLR" would hold CLR low. Empty for a cell with
// neither. Throws when a clear or preset is not one pin or its inverse.
std::map<std::string, bool> side_levels(const CellConfig& cell);

// Races of a cell whose next state (ff) or data input (latch) is one of its pins, such as
// next_state "D" with clocked_on "CLK": D rising stores 0 then 1, D falling 1 then 0.
// Other functions throw, naming the cell and the function.
std::vector<Race> races_of(const CellConfig& cell);

}  // namespace otsh
