#pragma once
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterize/setuphold.h"
#include "common/config.h"

namespace otsh {

// The refinement study of the constraint axes. Both axes start from the configuration's slews,
// the method runs at every grid point and at each interval's arithmetic middle, and a middle
// whose simulated value misses the bilinear interpolation of the grid by more than half the
// off-grid bound is inserted. Rounds repeat on the new intervals' middles until no middle
// misses or an axis holds the configured number of points.

// One value of one race at one middle point. Values are in ps, slews in ns.
struct MiddleCheck {
    std::string race;      // D/rise
    std::string quantity;  // setup_end or hold_end
    size_t i = 0, j = 0;   // on the axes with middles
    double clock_slew = 0, data_slew = 0;
    double simulated = 0, interpolated = 0;
    double bound = 0;  // half the off-grid bound of the simulated value
    double error() const;
    double share() const;  // error over bound
    bool misses() const { return error() > bound; }
};

// values of each "RACE QUANTITY" on the axes with middles, [i][j] in ps
using StudyValues = std::map<std::string, std::vector<std::vector<double>>>;

// every point off the grid (an odd index on either axis) against the grid's even points
std::vector<MiddleCheck> check_middles(const StudyValues& values, const std::vector<double>& clock_middles,
                                       const std::vector<double>& data_middles, const VerifyLimits& limits);

// A missed middle between grid clock slews adds that clock interval's middle, one between data
// slews the data interval's, and one between both the axis whose neighbouring one-axis shares
// of the bound are larger (the clock axis when they are equal). An axis takes no more than
// max_points; when more intervals miss than it has room for, those with the larger worst share
// go in.
struct Insertion {
    std::vector<double> clock_slews, data_slews;
    int clock_added = 0, data_added = 0;
    bool capped = false;  // a missed interval was left out for the cap
    std::vector<std::pair<double, double>> clock_left_out, data_left_out;  // those intervals
};
Insertion insert_middles(const std::vector<MiddleCheck>& checks, const std::vector<double>& clock_slews,
                         const std::vector<double>& data_slews, int max_points);

// the largest miss of each race and quantity, by share of the bound
std::vector<MiddleCheck> worst_misses(const std::vector<MiddleCheck>& checks);

// The results the study hands a simulator: the axes with middles, the points to simulate on
// them, and every value known from earlier rounds by (clock, data) slews.
using SlewPair = std::pair<double, double>;
using KnownValues = std::map<SlewPair, std::map<std::string, double>>;

struct StudyBatch {
    std::map<SlewPair, std::map<std::string, double>> values;  // every quantity at every point asked for
    int trials = 0;
    int decks = 0, cached = 0;  // decks run, and of them taken from the cache
};

using StudySimulator = std::function<StudyBatch(const std::vector<double>& clock_middles,
                                                const std::vector<double>& data_middles,
                                                const std::vector<Point>& fresh, const KnownValues& known)>;

struct StudyRound {
    std::vector<double> clock_slews, data_slews;  // the grid of the round
    int points = 0;                               // points simulated in the round
    int trials = 0;
    double seconds = 0;
    int decks = 0, cached = 0;
    std::vector<MiddleCheck> checks;  // every middle of the round
    Insertion insertion;              // what the round's misses added, when the study went on
};

struct StudyResult {
    std::vector<StudyRound> rounds;
    std::vector<double> clock_slews, data_slews;  // final axes
    std::vector<SlewPair> simulated;              // every point simulated, in order
    bool capped = false;                          // an axis reached the cap while a middle missed
    std::vector<MiddleCheck> still_missing;       // the worst miss of each race and quantity left
};

struct StudyOptions {
    std::vector<double> start;  // ns, both axes
    int max_points = 12;
    VerifyLimits limits;
    std::vector<std::string> quantities;  // "RACE QUANTITY" names the simulator returns
    std::function<void(const std::string&)> progress;
};

// Rounds of the study; throws when the simulator leaves a value out or the start is too short.
StudyResult run_grid_study(const StudyOptions& options, const StudySimulator& simulate);

// the study's report and the grids.toml lines of its final axes
std::string study_report(const StudyResult& result, const std::string& cell, const std::string& corner,
                         const std::string& command);
std::string study_toml(const StudyResult& result, const std::string& cell, const std::string& corner,
                       const std::string& command);

// A table filled by two or more side states holds the greater setup_end and the greater hold_end
// of its states at each point (worse_of_states), so the study compares that table as well as
// each state. Adds "TABLE setup_end" and "TABLE hold_end" for each table of two or more states to
// every point of the batch; throws naming the point and state when a state's value is missing.
struct StateTable {
    std::string table;                // CELL/PIN/EDGE
    std::vector<std::string> states;  // the race labels that fill it
};
void add_worse_of_states(StudyBatch& batch, const std::vector<StateTable>& tables);

struct Selection;
int study_grid(const Config& config, const Selection& selection, const std::string& command);

}  // namespace otsh
