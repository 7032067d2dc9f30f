#pragma once
#include <map>
#include <string>
#include <vector>

namespace otsh {

struct Corner {
    std::string name;       // tt_025C_1v80
    std::string process;    // models section: tt, ff, ss
    double vdd = 0.0;       // V
    double temp = 0.0;      // C
    std::string kit_lib;    // kit Liberty of the corner, for the header and the reference
    bool extrapolated = false;  // outside the models' -40 to 125 C
};

struct Criteria {
    double pushout = 0.10;      // share of t_ref
    double glitch = 0.10;       // share of the swing
    int contour_points = 2;     // a branch
    double resolution = 0.25e-12;  // s, bisection stops here
    int max_doublings = 8;
    double settle = 0.0;        // s, extra time after the later event; 0 means t_ref
    double select_lead = 3e-9;  // s, a select pin's ample setup and history edge: its ramp ends this long before the clock's starts
    double input_lead = 2e-9;   // s, the same for any other input
    double store_time = 1e-9;   // s, the storing edge's threshold to the clock's return before the race
    double open_time = 1e-9;    // s, the clock at its old level at least this long before the race starts
};

struct Grid {
    std::vector<double> clock_slews;  // ns, related_pin_transition
    std::vector<double> data_slews;   // ns, constrained_pin_transition
    std::vector<double> delay_slews;  // ns, input_net_transition of delay tables
    std::vector<double> delay_loads;  // pF, total_output_net_capacitance
    std::map<std::string, std::vector<double>> output_loads;  // pF, an output's own load axis
    std::string run;                  // run that chose the axes

    // the output's own load axis where the cell gives one, else delay_loads
    const std::vector<double>& loads(const std::string& output) const;
};

struct CellConfig {
    std::string name;          // full kit name
    std::string clock;         // clocked_on or enable pin
    std::string storage;       // "ff" or "latch"
    std::string next_state;    // ff next_state or latch data_in
    std::string clocked_on;    // ff clocked_on or latch enable
    std::string iq = "IQ", iqn = "IQ_N";
    std::string clear, preset;                         // ff clear and preset, "" when none
    std::string clear_preset_var1, clear_preset_var2;  // IQ and IQ_N with both asserted: L, H, N, T or X
    std::map<std::string, std::string> functions;      // output pin -> function
    std::vector<std::string> constrained;              // constrained pins
    std::map<std::string, std::string> state_nodes;    // netlist node -> "IQ" or "!IQ"
    std::map<std::string, std::string> master_nodes;   // an ff's master latch, set when the clock is held active
    std::vector<std::string> ports;                    // subcircuit port order, read from the netlist
    std::map<std::string, std::string> left_out;       // corner -> why its library leaves the cell out

    // the reason when the configuration leaves the cell out of the corner's library, else ""
    std::string left_out_at(const std::string& corner) const;
};

struct VerifyLimits {
    std::vector<std::string> kit_corners;  // corners whose kit comparison is ours (unlike_kit in the lock)
    double kit_delay_slew_pct = 0;         // median bound of delays and slews there
    double kit_constraint_pct = 0;         // median bound of constraints there
    double offgrid_ps = 0;                 // min(offgrid_ps, max(offgrid_pct, offgrid_floor_ps))
    double offgrid_pct = 0;
    double offgrid_floor_ps = 0;
};

// min(offgrid_ps, max(offgrid_pct of |reference|, offgrid_floor_ps)), in ps
double offgrid_bound_ps(const VerifyLimits& limits, double reference_ps);

// the refinement study of the constraint axes
struct StudySettings {
    std::vector<double> start_slews;  // ns, where both axes start
    int max_points = 0;               // an axis grows to this many points at most
};

struct Config {
    std::string path;             // file that was read
    std::string root;             // folder paths are taken from
    std::string kit_lib_dir;
    std::string lef;
    std::string models;           // combined/sky130.lib.spice
    std::string netlists;         // folder of CELL.spice
    std::string build = "build";
    std::string pending;          // the pending list, which may excuse a selected part left out of a library
    int workers = 2;
    std::vector<std::string> sample;  // cells of the default run
    std::vector<Corner> corners;
    std::map<std::string, Grid> grids;  // by corner, and by CORNER/CELL where a cell has its own axes
    std::vector<CellConfig> cells;
    Criteria criteria;
    VerifyLimits verify;
    StudySettings study;

    const Corner& corner(const std::string& name) const;
    const CellConfig& cell(const std::string& name) const;
    // the cell's own axes at the corner when grids.toml gives them, else the corner's
    const Grid& grid(const std::string& corner, const std::string& cell = "") const;
};

// read the main file and the cells, grids and criteria files it names; throws with file and key
Config load_config(const std::string& path);

// $PDK_ROOT and ${NAME} expansion; throws when the variable is unset
std::string expand(const std::string& text);

}  // namespace otsh
