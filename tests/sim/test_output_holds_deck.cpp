#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "characterize/subckt.h"
#include "common/config.h"
#include "spice/runner.h"
#include "sim_bench.h"

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::fill;
using otsh::sim::read_text;
using otsh::sim::seconds;
using otsh::sim::source;

namespace {

// edfxtp_1's race DE/fall/D1_IQ0 expects Q to hold: DE falls before the clock with D high and Q
// low, so the flop must keep Q low, and a lost race stores D and raises Q. The search deck
// finds setup_end and hold_end at (0.1, 0.1) ns. A second deck, written apart from the template
// with its own sources and timing, then simulates each end and the same end two resolution
// steps short of it.
struct HoldsBench {
    Config config;
    CellConfig cell;
    Corner corner;
    BenchOptions options;
    double setup_end = 0, hold_end = 0;
};

// the race and its search at (0.1, 0.1) ns, ends only; fails the test on any problem
void search_ends(HoldsBench& bench) {
    bench.config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    bench.cell = bench.config.cell("sky130_fd_sc_hd__edfxtp_1");
    bench.corner = bench.config.corner("tt_025C_1v80");
    bench.options = sim::bench_options(bench.config, bench.cell, bench.corner);
    const CellConfig& cell = bench.cell;
    const BenchOptions& options = bench.options;
    const std::string& netlist = options.netlist;
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";

    // the race as the search sees it
    const Race* found = nullptr;
    std::vector<Race> races = races_of(cell);
    for (const auto& race : races)
        if (race.label() == cell.name + "/DE/fall/D1_IQ0") found = &race;
    ASSERT_NE(found, nullptr) << "no race DE/fall/D1_IQ0";
    const Race& race = *found;
    ASSERT_EQ(race.outcome, Outcome::output_holds);
    ASSERT_EQ(race.output_old, 0);
    ASSERT_EQ(race.side, (std::map<std::string, int>{{"D", 1}}));

    // what the hand-written deck takes as fixed: port order, the levels at the storing edge, load,
    // thresholds
    ASSERT_EQ(subckt_ports(netlist, cell.name),
              (std::vector<std::string>{"CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    ASSERT_EQ(race.storing, (std::map<std::string, int>{{"D", 0}, {"DE", 1}}));
    ASSERT_DOUBLE_EQ(options.load, 5e-15);
    const Thresholds& t = options.thresholds;
    ASSERT_EQ(t.input_rise, 50);
    ASSERT_EQ(t.input_fall, 50);
    ASSERT_EQ(t.slew_lower_rise, t.slew_lower_fall);
    ASSERT_EQ(t.slew_upper_rise, t.slew_upper_fall);

    Grid grid;
    grid.clock_slews = {0.1};
    grid.data_slews = {0.1};
    SearchScope scope;
    scope.knee = false;
    scope.contours = false;
    auto search = sim::run_deck("holds", "search", search_deck(race, bench.corner, grid, options, {}, scope).text);
    ASSERT_TRUE(search.ok) << search.error;
    auto results = read_search(search, grid, {}, options.criteria.contour_points, scope);
    ASSERT_EQ(results.size(), 1u);
    ASSERT_TRUE(results[0].ok) << results[0].problem;
    bench.setup_end = results[0].setup_end;
    bench.hold_end = results[0].hold_end;
    std::cout << "search: t_ref " << results[0].t_ref * 1e12 << " ps, setup_end " << bench.setup_end * 1e12
              << " ps, hold_end " << bench.hold_end * 1e12 << " ps\n";
}

// One trial of the second deck: DE falls `setup` before the clock and returns `hold` after it.
// A hold of `never` means that it does not return within the trial, the search deck's meaning
// of an ample hold.
struct Trial {
    std::string name;
    double setup, hold;
    bool holds;  // expected
};
constexpr double never = 1.0;

// runs the trials and checks each verdict against its expectation
void check_trials(const HoldsBench& bench, const std::vector<Trial>& trials, double t_clock) {
    const Thresholds& t = bench.options.thresholds;
    double vdd = bench.corner.vdd;
    // Ramps of 0.1 ns between the slew thresholds (20 to 80 %), each skew timed between the
    // 50 % points, which sit mid-ramp. Every trial stops 1.5 ns after the clock's 50 % point.
    double ramp = 0.1e-9 * t.slew_derate * 100 / (t.slew_upper_rise - t.slew_lower_rise);
    double stop = t_clock + 1.5e-9;
    double glitch = bench.config.criteria.glitch;
    std::string fall_at, return_at;
    for (const auto& trial : trials) {
        double fall = t_clock - trial.setup;
        double back = trial.hold == never ? stop + 1e-9 : t_clock + trial.hold;
        ASSERT_GT(fall - ramp / 2, 4e-12) << trial.name << ": DE falls too early";
        ASSERT_GT(back - fall, ramp) << trial.name << ": DE's pulse is shorter than a ramp";
        if (trial.hold != never) ASSERT_LT(back + ramp / 2, stop) << trial.name << ": DE returns after the end";
        fall_at += " " + seconds(fall);
        return_at += " " + seconds(back);
    }
    // compose needs two values or more
    if (trials.size() == 1) {
        fall_at += fall_at;
        return_at += return_at;
    }
    const BenchOptions& options = bench.options;
    // The history, timed apart from the template as the method document's section "Races" gives
    // it: the storing edge's ramp starts at the start margin and the clock returns store_ns after
    // its 50 % point; D's ramp starts then.
    const Criteria& c = bench.config.criteria;
    double store_start = options.start_margin, back_start = store_start + ramp / 2 + c.store_time;
    for (const auto& trial : trials)
        ASSERT_GT(t_clock - trial.setup - ramp / 2, store_start + ramp) << trial.name << ": DE falls before the storing edge";
    std::string deck = fill(read_text(source + "/tests/cases/setuphold/output_holds_edfxtp.spice"),
                            {{"models", bench.config.models},
                             {"process", bench.corner.process},
                             {"netlist", options.netlist},
                             {"temp", seconds(bench.corner.temp)},
                             {"vdd", seconds(vdd)},
                             {"store_start", seconds(store_start)},
                             {"store_end", seconds(store_start + ramp)},
                             {"back_start", seconds(back_start)},
                             {"back_end", seconds(back_start + ramp)},
                             {"d_start", seconds(back_start)},
                             {"d_end", seconds(back_start + ramp)},
                             {"clock_start", seconds(t_clock - ramp / 2)},
                             {"clock_end", seconds(t_clock + ramp / 2)},
                             {"ramp", seconds(ramp)},
                             {"fall_at", fall_at},
                             {"return_at", return_at},
                             {"stop", seconds(stop)}});
    ASSERT_FALSE(::testing::Test::HasFailure()) << "the check deck's fields do not match its text";
    auto check = sim::run_deck("holds", "check", deck);
    ASSERT_TRUE(check.ok) << check.error;

    // Q holds when its excursion from 0 V is within the glitch share and it ends below 50 %.
    for (size_t k = 0; k < trials.size(); ++k) {
        std::string at = "@" + std::to_string(k);
        ASSERT_TRUE(check.has("excursion" + at) && check.has("q_end" + at) && check.has("t_end" + at))
            << trials[k].name << ": a value is missing";
        double excursion = check.get("excursion" + at), q_end = check.get("q_end" + at);
        EXPECT_GT(check.get("t_end" + at), stop - 0.1e-12) << trials[k].name << ": the trial stopped early";
        bool holds = excursion <= glitch && q_end < vdd / 2;
        EXPECT_EQ(holds, trials[k].holds) << trials[k].name << ": excursion " << excursion << ", Q at the end "
                                          << q_end << " V";
        std::cout << trials[k].name << ": excursion " << excursion << " of " << vdd << " V, Q at the end " << q_end
                  << " V\n";
    }
}

}  // namespace

// With each ample skew as the search deck takes it (DE falling by a real edge that starts
// input_lead after D's ramp ends and ends select_lead before the clock's ramp starts, or DE never
// returning), Q must hold at each end and fail the rule (flip, or pass the glitch share) two
// resolution steps short of it, which a swapped sense in the template's judge or timing would
// break.
TEST(OutputHoldsDeck, EndsHoldAndTwoStepsShortFail) {
    HoldsBench bench;
    search_ends(bench);
    ASSERT_FALSE(HasFailure());
    const Thresholds& t = bench.options.thresholds;
    const Criteria& c = bench.config.criteria;
    double ramp = 0.1e-9 * t.slew_derate * 100 / (t.slew_upper_rise - t.slew_lower_rise);
    // from DE's 50 % point to the clock's: half a ramp, select_lead, half a ramp
    double ample = c.select_lead + ramp;
    double step = 2 * bench.options.criteria.resolution;
    // D's ramp ends one ramp after the clock's return starts (check_trials), and DE's ramp starts
    // input_lead after that, as the search deck's race does: at setup_end, and with setup ample
    double d_end = bench.options.start_margin + ramp / 2 + c.store_time + ramp;
    double race_start = d_end + c.input_lead;
    check_trials(bench,
                 {
                     {"setup_end, hold ample", bench.setup_end, never, true},
                     {"setup_end - 2 steps, hold ample", bench.setup_end - step, never, false},
                 },
                 race_start + ramp / 2 + bench.setup_end);
    check_trials(bench,
                 {
                     {"hold_end, setup ample", ample, bench.hold_end, true},
                     {"hold_end - 2 steps, setup ample", ample, bench.hold_end - step, false},
                 },
                 race_start + ramp / 2 + ample);
}

// The written hold_end must also hold when DE fell by an edge 8 ns before the clock. It was a
// listed miss while the search took an ample setup as DE low from the operating point: DE's fall
// leaves charge on the mux's branch that DE low cuts off (a_381_369 above the supply), which the
// operating point does not have and which leaks away over microseconds. In runs of this
// deck the least hold that holds was -116.0 ps with DE falling 1 ns before the clock, -118.25 ps
// at 2 ns, and -118.5 ps at 3, 5 and 8 ns, against -119.25 ps with DE low from the start, where
// the search then wrote -119.385 ps.
TEST(OutputHoldsDeck, HoldEndHoldsWhenDEFellLongBefore) {
    HoldsBench bench;
    search_ends(bench);
    ASSERT_FALSE(HasFailure());
    check_trials(bench, {{"hold_end, DE falling 8 ns before the clock", 8e-9, bench.hold_end, true}}, 8.5e-9);
}
