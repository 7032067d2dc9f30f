#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterize/race.h"
#include "characterize/table.h"
#include "characterize/thresholds.h"
#include "common/config.h"
#include "spice/runner.h"

namespace otsh {

// One input edge to one output edge. Every other input is held at a level and the
// storage starts at iq_before.
struct DelayArc {
    std::string input;  // related_pin
    Edge input_edge = Edge::rise;
    std::string output;
    Edge output_edge = Edge::rise;
    std::map<std::string, bool> holds;  // other inputs, true for high
    bool iq_before = false;
    std::string timing_type;   // rising_edge, falling_edge, combinational
    std::string timing_sense;  // non_unate, positive_unate, negative_unate
    std::string state;  // side state of one of several decks of the arc (CLK1_D0), else ""
    std::string label() const;  // CLK/Q/rise, or CLK/Q/rise/CLK1_D0
};

// The storing (flop) or opening (latch) edge to every output, rising and falling. The pins of
// the next state are held at levels that store the new value whatever is stored
// (storing_state: for "D" D at the new value, for "(D&!SCE) | (SCD&SCE)" D at it, SCE low and
// SCD at the old value). side_levels gives the level of every other input but the clock.
std::vector<DelayArc> clock_arcs(const CellConfig& cell, const std::map<std::string, bool>& side_levels = {});

// A latch's data pin to every output, rising and falling, with the enable held at its
// open level and the storage starting at the data pin's old level. Throws for a cell
// that is not a latch or whose data_in is not one pin.
std::vector<DelayArc> data_arcs(const CellConfig& cell, const std::map<std::string, bool>& side_levels = {});

// The clear and preset arcs: from the asynchronous pin's active edge to every output, with
// the clock at its idle level, the data pin at the stored value and the opposite of the
// forced value stored. An output that falls is a clear arc, one that rises a preset arc,
// as the kit files SET_B to Q_N of dfsbp_1 under clear. Empty for a cell with neither.
std::vector<DelayArc> async_arcs(const CellConfig& cell);

// A clear or preset arc has no `when`, so its table must hold for every state of the clock and
// data pins. This gives the arc under each: the clock idle and active, the data pin low and high,
// the idle state with the data pin at the stored value first. With the clock active the master
// latch holds the stored value, so the deck sets the cell's master_nodes too.
std::vector<DelayArc> async_side_states(const CellConfig& cell, const DelayArc& arc);

// every delay arc of a cell: its clock arcs, its clear and preset arcs, then a latch's data
// arcs, each with the clear and preset pins at their inactive levels
std::vector<DelayArc> delay_arcs(const CellConfig& cell);

// subcircuit ports in order, split into inputs and outputs (outputs are the function keys)
struct CellPorts {
    std::vector<std::string> order, inputs, outputs;
};

// Reads the .subckt line of the netlist when cell.ports is empty. Throws when the cell is
// missing, or when its clock, next state, clear, preset or a constrained pin names an input
// that the subcircuit lacks.
CellPorts cell_ports(const CellConfig& cell, const std::string& netlist);

// the files and the corner a deck simulates
struct CellBench {
    std::string models;   // combined/sky130.lib.spice
    std::string netlist;  // the cell's extracted subcircuit
    Corner corner;
};

struct DelaySettings {
    double start = 50e-12;          // s, where the input ramp begins
    int steps_per_transition = 25;  // tmax is the predicted output transition over this
    double internal_ratio = 4;      // tmax at most this many first-point transitions over the steps
    double first_window = 2e-9;     // s after the input's midpoint, first point only
    int retries = 8;                // runs a point may take
    double settle_band = 0.05;      // share of vdd the output must be within at the window's end
};

// One deck over the whole slew (ns) by load (pF) grid of one arc. It echoes
// status@I_J, delay@I_J and transition@I_J in seconds (I over slews, J over loads).
spice::Deck delay_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                       const DelayArc& arc, const std::vector<double>& slews,
                       const std::vector<double>& loads, const Thresholds& thresholds,
                       const DelaySettings& settings = {});

struct DelayTables {
    Table delay;       // cell_rise or cell_fall, ns
    Table transition;  // rise_transition or fall_transition, ns
};

// Throws naming the deck and the point when the run failed, a status is not 0 or a line is missing.
DelayTables parse_delay(const spice::RunOutcome& outcome, const std::string& label,
                        const std::vector<double>& slews, const std::vector<double>& loads,
                        const Thresholds& thresholds);

// The tables of one arc under several side states: at each point the greatest delay and the
// transition of the state that gave it. Throws for no state or states on different axes.
DelayTables slowest_state(const std::vector<DelayTables>& states);

// What the choice of side states did: how many points each state was slowest at, and how much
// faster the first state (the idle one) was at its worst, in percent and ps. Throws when the
// names and tables disagree in count.
std::string side_state_summary(const std::vector<std::string>& names, const std::vector<DelayTables>& states);

// OpenSTA's lookup: linear in each axis inside the grid, and from the end interval outside it
double interpolate(const Table& table, double x1, double x2);

// refinement study

enum class Midpoint { geometric, arithmetic };
std::string midpoint_name(Midpoint kind);

// the axis with the midpoint of every interval inserted
std::vector<double> with_midpoints(const std::vector<double>& axis, Midpoint kind);

struct StudyPoint {
    size_t i = 0, j = 0;  // on the axes with midpoints
    double slew = 0, load = 0, simulated = 0, interpolated = 0;
    double error_ps() const { return (interpolated - simulated) * 1e3; }
    double error_percent() const { return (interpolated - simulated) / simulated * 100; }
};

struct StudyTable {
    std::string name;  // output pin and table: Q cell_rise, Q rise_transition, ...
    Midpoint kind = Midpoint::geometric;
    std::vector<StudyPoint> points;  // every point off the grid
    const StudyPoint& worst_percent() const;
    const StudyPoint& worst_ps() const;
};

// A table on the axes with midpoints compared with bilinear interpolation of its own
// grid points (the even indexes).
StudyTable compare_midpoints(const std::string& name, Midpoint kind, const Table& with_mid);

// A point misses when its error exceeds both limits. A miss between grid slews only
// adds that slew interval's midpoint, between loads only the load interval's, and one
// between both adds the axis whose neighbouring one-axis errors are larger.
struct AxisProposal {
    std::vector<double> slews, loads;
    std::vector<std::string> reasons;
};
AxisProposal propose_axes(const std::vector<StudyTable>& tables, const std::vector<double>& slews,
                          const std::vector<double>& loads, double percent_limit, double ps_limit);

// one deck per arc and midpoint kind, run through the worker pool
std::vector<StudyTable> run_delay_study(const std::string& template_text, const CellConfig& cell,
                                        const CellBench& bench, const std::vector<DelayArc>& arcs,
                                        const std::vector<double>& slews, const std::vector<double>& loads,
                                        const Thresholds& thresholds, const DelaySettings& settings,
                                        const spice::RunOptions& options);

// shared with the pin capacitance bench

// the pin of clocked_on (or a latch's enable) and whether it is active high: "!GATE_N" is GATE_N, low
std::pair<std::string, bool> clock_pin(const std::string& expression);
std::string spice_number(double value);
std::string instance_connections(const CellPorts& ports);
std::string hold_sources(const CellPorts& ports, const std::map<std::string, bool>& holds,
                         const std::vector<std::string>& driven, double vdd);
std::string state_values(const CellConfig& cell, bool iq, double vdd);  // v(xdut.NODE)=V ...
std::string read_text_file(const std::string& path);

}  // namespace otsh
