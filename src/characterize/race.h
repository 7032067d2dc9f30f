#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/config.h"

namespace otsh {

// A race is one constrained pin's data edge against the clock's storing edge, under one side
// state of the other inputs. It states the outcome that the cell's function expects, so that
// a trial can be judged, the stored value before the race, and the levels of the inputs at the
// clock edge that stores that value before every trial (storing).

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
    std::string when, sdf_cond;       // the pin's whole condition as Liberty writes it; empty when none
    std::string state;                // this race's side state of that condition ("D1_SCD0"), else ""
    bool select = false;     // the pin picks the input that is stored (SCE, DE); see selects_input
    std::string output;      // observed output pin
    std::vector<std::string> outputs;  // every output pin, each gets the load
    Outcome outcome = Outcome::flop_switches;
    int stored_old = 0;      // IQ before the race
    int stored_new = 1;      // IQ the function expects after it
    int output_old = 0;      // observed output before and after
    int output_new = 1;
    // The function's inputs, the pin among them, at the storing edge before the race: the race's
    // own levels (the pin at its old level) where they store stored_old whatever is stored, else
    // those levels with the fewest names changed. A name whose level here differs from its level
    // in the race switches to it by a real edge after the storing edge.
    std::map<std::string, int> storing;
    std::set<std::string> selects;  // the function's names that pick the input that is stored

    // CELL/PIN/EDGE, with the side state when there is one: CELL/SCE/rise/D1_SCD0
    std::string label() const;

    // the table that the race fills, which the races of one pin, edge and condition share:
    // CELL/PIN/EDGE
    std::string table_label() const;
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

// The states of the other names of a function in which a pin decides its value: those where
// the function with the pin low differs from the function with the pin high. `support` holds
// the names that decide whether the pin matters, in the function's order, and `states` every
// assignment of them in which it does, with the first name high before low. For
// "(D&!SCE) | (SCD&SCE)" and SCE the support is D and SCD, the states D1_SCD0 and D0_SCD1.
struct Sensitization {
    std::vector<std::string> support;
    std::vector<std::map<std::string, bool>> states;
};
Sensitization sensitize(const std::string& function, const std::string& pin, const std::string& cell = "");

// Whether the pin picks which of two other names the function follows: with the pin low the
// function does not depend on one of them and does on the other, and with it high the other
// way round. SCE of "(D&!SCE) | (SCD&SCE)" and DE of "(D&DE) | (IQ&!DE)" do; D of either does
// not. A select pin's edge leaves charge on the branch that it cuts off, so its races take an
// ample setup as a real edge select_lead before the clock (Criteria::select_lead), where other pins
// take input_lead.
bool selects_input(const std::string& function, const std::string& pin);

// "D1_SCD0" for one state of the support
std::string state_label(const std::vector<std::string>& support, const std::map<std::string, bool>& state);

// The condition under which the pin matters, as Liberty's `when` writes it: the states joined
// by |, each the support's names joined by &, a low name with !, and the storage variable
// written as the output that follows it ("D&!Q|!D&Q"). "" when the pin matters in every state.
std::string condition_text(const Sensitization& sensitization, const std::string& iq, const std::string& iq_output);

// Races of a cell from its next state (ff) or data input (latch), for each constrained pin, data
// edge and side state in which the pin decides the stored value. The pins that the function
// names outside the side state are held at the constrained pin's old level. The stored value
// before the race is the side state's where the storage variable is part of it ("DE when D
// and Q differ"), else the value that the function gives with the pin at its old level, as the
// clock edge before the race would have stored it. The levels at that storing edge (storing)
// are the race's own where they store that value whatever is stored, else the race's own with
// the fewest names changed, earlier names of the function first: for DE falling with D high and
// Q low, D low and DE high. The race's outcome follows: the output
// switches when the function with the pin at its new level gives a new stored value, and holds
// when it gives the old one. Throws naming the cell for a function that the pin never decides,
// a storage variable with no steady value, or a side state that names the storage variable in
// a cell with no output that follows it.
std::vector<Race> races_of(const CellConfig& cell);

// The races grouped by the table that they fill (one pin and data edge), in order of first
// appearance: one race, or one a side state. Throws when a table's races differ in when or in
// the quantity that binds either end, since their values could not be merged.
std::vector<std::vector<Race>> races_by_table(const std::vector<Race>& races);

// A flop's clock arc needs the inputs at levels that store iq_after whatever is stored: the
// state of the function's first name in which that name decides it, the name at iq_after and
// the function's other names at the opposite level. For next_state "D" it is D at iq_after.
std::map<std::string, bool> storing_state(const CellConfig& cell, bool iq_after);

}  // namespace otsh
