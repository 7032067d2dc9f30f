#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterize/model.h"
#include "characterize/race.h"
#include "characterize/thresholds.h"
#include "common/config.h"
#include "spice/runner.h"

namespace otsh {

// A setup and hold deck runs the whole search of one race at one corner inside ngspice's
// .control block: t_ref and both ends of the contour at every table point, and the knee and the
// whole contour at the table's contour points. This file renders that deck from templates/setuphold.sp, reads its echoed
// results, and turns the results into the Liberty constraint tables.

struct Bracket {
    double low = 0, high = 0;  // s
};

struct BenchOptions {
    std::string templates = "templates";  // folder of the deck templates
    std::string models;                   // .lib file; empty for a stand-in that needs none
    std::string netlist;                  // file holding the cell's subcircuit
    std::vector<std::string> ports;       // subcircuit port order; empty: read from the netlist
    Thresholds thresholds;
    Criteria criteria;
    double load = 5e-15;              // F, on every output
    double tran_step = 5e-12;         // s
    double tran_max = 5e-12;          // s
    double start_margin = 10e-12;     // s, before the first ramp
    double reference_window = 2e-9;   // s, after the later ramp in the t_ref trial
    double seed_half = 0.5e-12;       // s, half width of a bracket seeded from a neighbour
    // a trial whose last time point is this far short of its end stopped early
    double abort_slack = 0.1e-12;     // s
    // brackets of a point with no finished neighbour, and of a retry where a seeded bracket was
    // out of reach; knee and contour are offsets from the ends
    Bracket setup_default{-1e-9, 1e-9};
    Bracket hold_default{-1e-9, 1e-9};
    Bracket knee_default{0, 0.2e-9};
    Bracket contour_default{0, 0.2e-9};
};

struct Point {
    int row = 0;  // clock slew index
    int col = 0;  // data slew index
};

// "i,j" as written after the last slash of --only
Point parse_point(const std::string& text);

// The contour points of a table: its four corner points and the point at index n/2 of each
// axis, once each, in row order. A 1 by 1 grid has one, a 3 by 3 grid five.
std::vector<Point> table_contour_points(const Grid& grid);
bool is_contour_point(const Grid& grid, const Point& point);

// The searches a deck runs beside t_ref and the two ends. The knee and whole contours run only
// at the table's contour points among the deck's points, and contours need the knee, which seeds
// them. The jointly safe library writes the knee, so its run asks for the knee at every point.
struct SearchScope {
    bool knee = true;
    bool knee_at_every_point = false;
    bool contours = true;
    // CI's run traces the contour at the middle point (n1/2, n2/2) alone, and the main job at
    // all five contour points
    bool contours_at_middle_only = false;
};

// whether the scope traces the whole contour at a point of the grid
bool traces_contour(const Grid& grid, const Point& point, const SearchScope& scope);

// whether the scope's knee runs at a point of the grid: at every point where the scope asks
// for that, else where a contour is traced, which the knee seeds
bool runs_knee(const Grid& grid, const Point& point, const SearchScope& scope);

// Ends found before the deck at a point of its grid. The deck does not simulate the point, and
// its neighbours are seeded from it.
struct KnownEnds {
    Point point;
    double setup_end = 0, hold_end = 0;  // s
};

// Seeds given for the deck's own points, one pair a point in the order of the points, each
// searched in a bracket of plus and minus half about it instead of a neighbour's seed.
struct GivenSeeds {
    std::vector<double> setup, hold;  // s
    double half = 0;                  // s
};

struct ContourPoint {
    double setup = 0, hold = 0;  // s
};

struct PointResult {
    Point point;
    bool ok = false;
    std::string problem;  // why the point failed
    int status = -1;
    int trials = 0;
    double t_ref = 0, setup_end = 0, hold_end = 0, knee_setup = 0, knee_hold = 0;  // s
    bool has_knee = false;              // the knee was searched and read
    std::vector<ContourPoint> contour;  // hold-fixed branch k = 1..n, then setup-fixed branch
    std::map<int, int> search_trials;   // trials of each search that ran (1 t_ref ... 7 replay)
};

// What a status code of a deck means. 0 is all found; otherwise it is ten times the search that
// failed (1 t_ref, 2 setup_end, 3 hold_end, 4 knee, 5 contour with hold fixed, 6 contour with
// setup fixed, 7 replay) plus the reason (1 no bracket within the doublings, or for t_ref and
// replay an output that did not switch and settle; 2 a low end that passes with a high end that
// fails; 3 a trial that ngspice stopped before its end; 4 a trial whose history did not store
// the old value).
std::string status_text(int status);

// Control-language code run after each trial's tran. It sets aborted to 1 when ngspice stopped
// the analysis (its sim_status) or when the last time point trial_end falls more than
// abort_slack short of t_stop, which covers the 6-digit rounding of the end time given to tran
// (at most 0.05 ps below 100 ns); otherwise to 0.
std::string abort_check(const std::string& indent = "");

// Control-language code that judges the trial just simulated. It reads the vectors t_clock
// (storing edge at its input threshold), t_lead (data leading edge at its threshold) and
// delay_limit, and the saved node voltage v(output). It sets pass to 1 or 0 and delay to the
// clock-to-Q (flop) or D-to-Q (latch) of the output's first crossing, 0 when it did not cross.
std::string judge_flop_switches(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                                const std::string& indent = "");
std::string judge_latch_switches(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                                 const std::string& indent = "");
// The latch's trial. With check_delay 1 it applies the D-to-Q rule above; with check_excursion 1
// Q, once within glitch of its new level and from clock_start (the closing ramp's start) on,
// must stay within glitch of it and end on its new side of the threshold. It leaves Q's largest
// excursion there, as a share of the swing, in excursion (0 when not checked).
std::string judge_latch(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                        const std::string& indent = "");
std::string judge_output_holds(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                               const std::string& indent = "");
// Control-language code that times a trial with setup ample, whose leading edge is a real ramp
// after the storing edge: a flop's ends input_lead (select_lead for a select pin) before the clock's
// ramp starts, and a latch's starts at race_start, with the closing three t_ref after it ends. It
// sets t_clock and setup. An output-holds race's reference trial keeps the pin at its old level.
std::string ample_lead(const Race& race, const Criteria& criteria, const std::string& indent = "");

// An input's edge after the storing edge and before the race: from its storing level to its
// level in the race, where the two differ. It ends lead before the race may start (select_lead
// for a pin that picks the stored input, else input_lead), and before an ample leading edge
// starts. The constrained pin's own edge comes first, and a side pin's edge starts once it has
// ended.
struct HistoryEdge {
    std::string pin;
    int from = 0, to = 0;
    double lead = 0;  // s
};
// The race's history edges: the constrained pin's own, then the side pins' in the order of their
// names. Throws for a storing level of a pin
// that the race does not hold at a level, or a lead that is not positive.
std::vector<HistoryEdge> history_edges(const Race& race, const Criteria& criteria);

// Control-language code run after each trial that did not stop early. It sets history_stored to
// 1 when the output stayed within glitch of the swing of its old level from the clock's return
// after the storing edge (back_end) to race_start, else 0; a trial whose history did not store
// the old value fails its point.
std::string history_check(double vdd, int old_level, double glitch, const std::string& indent = "");
std::string judge_of(const Race& race, double vdd, const Thresholds& thresholds, double glitch,
                     const std::string& indent = "");

// The search deck of one race at one corner over the grid, or over some of its points.
spice::Deck search_deck(const Race& race, const Corner& corner, const Grid& grid, const BenchOptions& options,
                        const std::vector<Point>& points = {}, const SearchScope& scope = {},
                        const std::vector<KnownEnds>& known = {}, const GivenSeeds& given = {});

// Read a search deck's results. A failed run throws; a point whose status is not 0, or whose
// line is missing, comes back with ok false and the reason. A point stopped by an aborted trial
// gives the time reached and ngspice's own reason, taken in order from outcome.aborts.
std::vector<PointResult> read_search(const spice::RunOutcome& outcome, const Grid& grid,
                                     const std::vector<Point>& points, int contour_points,
                                     const SearchScope& scope = {});

// Trials a point of each search, over the points that ran it, with the contour branches also
// given a bisection: "t_ref 1.0 (64 points), setup_end 7.2 (64 points), ...".
std::string search_trials_text(const std::vector<PointResult>& results, int contour_points);

// The results of one table whose pin has several side states (SCE of the scan flop with D and
// SCD differing, both orders): at each point the greater setup_end and the greater hold_end,
// each from the state that gave it, since a written value must hold in every state. A point
// that failed in any state fails, naming the state. One state comes back unchanged. The knee
// and the contour are not merged: a merged point has none. Throws when the states differ in
// count, in their points or in the number of labels.
std::vector<PointResult> worse_of_states(const std::vector<std::string>& labels,
                                         const std::vector<std::vector<PointResult>>& states);

// How often each state gave the written value, and how far the other states' ends lay below
// it at most: "setup from D1_SCD0 at 40 points and D0_SCD1 at 24 (the other up to 3.10 ps
// less); hold from ...". Throws like worse_of_states.
std::string worse_state_summary(const std::vector<std::string>& labels,
                                const std::vector<std::vector<PointResult>>& states);

// Throws naming every point that failed.
void require_all(const std::vector<PointResult>& results, const std::string& label);

// One (setup, hold) pair at one pair of slews, simulated after its own t_ref trial. A push-out
// replay whose trial fails has no push-out and fails its run (status 71), while an excursion
// replay reads the trial's fail as its answer and gives no delay.
struct Replay {
    double clock_slew = 0, data_slew = 0;  // ns
    double setup = 0, hold = 0;            // s
    bool setup_ample = false, hold_ample = false;
    Bound bound = Bound::pushout;
};

// pass is the trial's verdict by the race's own rule. excursion is the output's largest
// distance from its expected final level after the storing edge, as a share of the supply.
// tcq and pushout come with a push-out replay only.
struct ReplayResult {
    bool ok = false;
    std::string problem;
    int trials = 0;
    bool pass = false;
    double t_ref = 0, tcq = 0, pushout = 0;  // s, s, share of t_ref
    double excursion = 0;
};

spice::Deck replay_deck(const Race& race, const Corner& corner, const Replay& replay, const BenchOptions& options);
// bound is the one the deck was rendered for. A push-out replay whose trial Q did not pass ends
// with status 71; with lost_is_answer that is read as a failed trial (ok, pass false, no delay),
// else as a problem.
ReplayResult read_replay(const spice::RunOutcome& outcome, Bound bound = Bound::pushout, bool lost_is_answer = false);

// The conventional library writes the contour's ends, the jointly safe one the knee.
enum class Library { conventional, knee };

// Constraint values of one race over the grid, in ns: [row][col] with rows over clock slews.
struct RaceTables {
    std::vector<std::vector<double>> setup, hold;
};

RaceTables race_tables(const std::vector<PointResult>& results, const Grid& grid, Library library);

// setup and hold arcs of one constrained pin from its two races. The data-rising race fills
// setup rise_constraint and hold fall_constraint, the data-falling race setup fall_constraint
// and hold rise_constraint, because hold is written under the edge of the pulse's return.
std::vector<ArcModel> constraint_arcs(const Race& rising, const RaceTables& rising_tables, const Race& falling,
                                      const RaceTables& falling_tables, const Grid& grid);

}  // namespace otsh
