#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <utility>

#include "characterize/study.h"
#include "verify/offgrid.h"

using namespace otsh;

namespace {

// the configured off-grid bound: min(5 ps, max(5 %, 2 ps)); at 1000 ps it is 5 ps, half is 2.5
VerifyLimits limits() {
    VerifyLimits limits;
    limits.offgrid_ps = 5;
    limits.offgrid_pct = 5;
    limits.offgrid_floor_ps = 2;
    return limits;
}

using Surface = std::function<double(double clock, double data)>;

// A stand-in for the simulator: one race whose setup_end and hold_end are plain functions of
// the two slews (ns to ps). It records every point it is asked for.
struct StandIn {
    Surface setup, hold;
    std::vector<SlewPair> asked;
    int calls = 0;

    StandIn(Surface setup_surface, Surface hold_surface)
        : setup(std::move(setup_surface)), hold(std::move(hold_surface)) {}

    StudySimulator simulator() {
        return [this](const std::vector<double>& clock, const std::vector<double>& data, const std::vector<Point>& fresh,
                      const KnownValues& known) {
            ++calls;
            StudyBatch batch;
            for (const auto& p : fresh) {
                SlewPair slews{clock.at(p.row), data.at(p.col)};
                EXPECT_FALSE(known.count(slews)) << "a known point asked again";
                asked.push_back(slews);
                batch.values[slews]["X/D/rise setup_end"] = setup(slews.first, slews.second);
                batch.values[slews]["X/D/rise hold_end"] = hold(slews.first, slews.second);
                batch.trials += 10;
            }
            return batch;
        };
    }
};

StudyOptions options(const std::vector<double>& start, int max_points = 12) {
    StudyOptions o;
    o.start = start;
    o.max_points = max_points;
    o.limits = limits();
    o.quantities = {"X/D/rise setup_end", "X/D/rise hold_end"};
    return o;
}

Surface flat = [](double, double) { return 1000.0; };

// Quadratic in the clock slew: the middle of an interval of width h misses the chord by
// a h^2 / 4 exactly. On (1, 2) that is a / 4 against the half bound of 2.5 ps.
Surface clock_parabola(double a) {
    return [a](double clock, double) { return 1000.0 + a * clock * clock; };
}

}  // namespace

TEST(GridStudy, MiddleJustPastHalfTheBoundInserts) {
    StandIn standin{clock_parabola(4 * 2.5 * 1.001), flat};
    StudyResult result = run_grid_study(options({1, 2}), standin.simulator());
    EXPECT_EQ(result.clock_slews, (std::vector<double>{1, 1.5, 2}));
    EXPECT_EQ(result.data_slews, (std::vector<double>{1, 2}));
    ASSERT_EQ(result.rounds.size(), 2u);
    EXPECT_TRUE(result.still_missing.empty());
    EXPECT_FALSE(result.capped);
    // the first round's clock middle misses by 2.5025 ps
    bool found = false;
    for (const auto& c : result.rounds[0].checks)
        if (c.quantity == "setup_end" && c.i == 1 && c.j == 0) {
            found = true;
            EXPECT_NEAR(c.error(), 2.5025, 1e-9);
            EXPECT_NEAR(c.bound, 2.5, 1e-12);
            EXPECT_TRUE(c.misses());
        }
    EXPECT_TRUE(found);
    // the second round simulates only the new rows: 5 by 3 less the 3 by 3 known
    EXPECT_EQ(result.rounds[1].points, 5 * 3 - 3 * 3);
    EXPECT_EQ(standin.asked.size(), 9u + 6u);
}

TEST(GridStudy, MiddleJustUnderHalfTheBoundDoesNot) {
    StandIn standin{clock_parabola(4 * 2.5 * 0.999), flat};
    StudyResult result = run_grid_study(options({1, 2}), standin.simulator());
    EXPECT_EQ(result.clock_slews, (std::vector<double>{1, 2}));
    EXPECT_EQ(result.data_slews, (std::vector<double>{1, 2}));
    ASSERT_EQ(result.rounds.size(), 1u);
    EXPECT_TRUE(result.still_missing.empty());
    EXPECT_EQ(standin.calls, 1);
}

// Every interval of the clock axis misses until it is 1/16 wide, which would take 17 points;
// the axis stops at 12, the intervals with the larger misses first, and the race is reported.
TEST(GridStudy, CapStopsGrowthAndNamesTheRaceThatStillMisses) {
    StandIn standin{flat, [](double clock, double) { return 1000.0 + 1000.0 * clock * clock; }};
    StudyResult result = run_grid_study(options({1, 2}), standin.simulator());
    EXPECT_EQ(result.clock_slews.size(), 12u);
    EXPECT_EQ(result.data_slews.size(), 2u);
    EXPECT_TRUE(result.capped);
    ASSERT_EQ(result.still_missing.size(), 1u);
    EXPECT_EQ(result.still_missing[0].race, "X/D/rise");
    EXPECT_EQ(result.still_missing[0].quantity, "hold_end");
    // intervals 1/8 wide still miss by 1000 / 256 = 3.9 ps
    EXPECT_NEAR(result.still_missing[0].error(), 1000.0 / 256, 1e-6);
    for (const auto& round : result.rounds) EXPECT_LE(round.clock_slews.size(), 12u);

    std::string report = study_report(result, "nokit_cell", "tt_test", "ot-setuphold study grid");
    EXPECT_NE(report.find("X/D/rise hold_end: 3.91 ps"), std::string::npos) << report;
    EXPECT_NE(report.find("An axis reached the cap"), std::string::npos) << report;
    EXPECT_NE(report.find("The knee is not studied"), std::string::npos) << report;
    EXPECT_NE(report.find("  inserted: clock [1.5], data []\n"), std::string::npos) << report;
    EXPECT_NE(report.find("left out by the cap: the clock interval"), std::string::npos) << report;
    std::string toml = study_toml(result, "nokit_cell", "tt_test", "ot-setuphold study grid");
    EXPECT_EQ(toml.rfind("[tt_test.nokit_cell]\nrun = \"ot-setuphold study grid\"\nclock_slews = [1, 1.", 0), 0u)
        << toml;

    // a smaller cap stops sooner, and never past itself
    StandIn small{flat, [](double clock, double) { return 1000.0 + 1000.0 * clock * clock; }};
    result = run_grid_study(options({1, 2}, 4), small.simulator());
    EXPECT_EQ(result.clock_slews.size(), 4u);
    EXPECT_TRUE(result.capped);
}

// A middle between both axes misses where neither one-axis middle does: clock curvature gives
// 2.0 ps, data curvature 1.5 ps, together 3.5 ps. The axis with the larger one-axis error
// gets the middle, in both orders.
TEST(GridStudy, MiddleBetweenBothAxesGoesToTheAxisOfTheLargerError) {
    auto surface = [](double clock_error, double data_error) {
        return [=](double clock, double data) {
            return 1000.0 + 4 * clock_error * clock * clock + 4 * data_error * data * data;
        };
    };
    StandIn clock_larger{surface(2.0, 1.5), flat};
    StudyResult result = run_grid_study(options({1, 2}), clock_larger.simulator());
    EXPECT_EQ(result.clock_slews, (std::vector<double>{1, 1.5, 2}));
    EXPECT_EQ(result.data_slews, (std::vector<double>{1, 2}));

    StandIn data_larger{surface(1.5, 2.0), flat};
    result = run_grid_study(options({1, 2}), data_larger.simulator());
    EXPECT_EQ(result.clock_slews, (std::vector<double>{1, 2}));
    EXPECT_EQ(result.data_slews, (std::vector<double>{1, 1.5, 2}));
}

TEST(GridStudy, InsertionPicksTheLargerOneAxisErrorInBothOrders) {
    auto check = [](size_t i, size_t j, double error) {
        MiddleCheck c;
        c.race = "X/D/rise";
        c.quantity = "setup_end";
        c.i = i;
        c.j = j;
        c.simulated = 1000;
        c.interpolated = 1000 + error;
        c.bound = 2.5;
        return c;
    };
    // both-axes middle (1,1) misses; one-axis neighbours: clock (1,0) and (1,2), data (0,1) and (2,1)
    std::vector<MiddleCheck> checks = {check(1, 1, 3), check(1, 0, 2.0), check(1, 2, 0.1), check(0, 1, 1.9),
                                       check(2, 1, 0.1)};
    Insertion insertion = insert_middles(checks, {1, 2}, {1, 2}, 12);
    EXPECT_EQ(insertion.clock_added, 1);
    EXPECT_EQ(insertion.data_added, 0);
    checks = {check(1, 1, 3), check(1, 0, 0.1), check(1, 2, 1.9), check(0, 1, 0.1), check(2, 1, 2.0)};
    insertion = insert_middles(checks, {1, 2}, {1, 2}, 12);
    EXPECT_EQ(insertion.clock_added, 0);
    EXPECT_EQ(insertion.data_added, 1);
    EXPECT_EQ(insertion.data_slews, (std::vector<double>{1, 1.5, 2}));

    // two clock intervals miss with room for one: the larger miss goes in, in both orders
    checks = {check(1, 0, 2.6), check(3, 0, 2.9)};
    insertion = insert_middles(checks, {1, 2, 3}, {1, 2}, 4);
    EXPECT_EQ(insertion.clock_slews, (std::vector<double>{1, 2, 2.5, 3}));
    EXPECT_TRUE(insertion.capped);
    ASSERT_EQ(insertion.clock_left_out.size(), 1u);
    EXPECT_EQ(insertion.clock_left_out[0], (std::pair<double, double>{1, 2}));
    EXPECT_TRUE(insertion.data_left_out.empty());
    checks = {check(1, 0, 2.9), check(3, 0, 2.6)};
    insertion = insert_middles(checks, {1, 2, 3}, {1, 2}, 4);
    EXPECT_EQ(insertion.clock_slews, (std::vector<double>{1, 1.5, 2, 3}));
}

TEST(GridStudy, MissingValueOrShortStartFails) {
    StandIn standin{flat, flat};
    StudySimulator partial = [](const std::vector<double>& clock, const std::vector<double>& data,
                                const std::vector<Point>& fresh, const KnownValues&) {
        StudyBatch batch;
        for (const auto& p : fresh) batch.values[{clock.at(p.row), data.at(p.col)}]["X/D/rise setup_end"] = 1000;
        return batch;
    };
    EXPECT_THROW(run_grid_study(options({1, 2}), partial), std::runtime_error);
    EXPECT_THROW(run_grid_study(options({1}), standin.simulator()), std::runtime_error);
    EXPECT_THROW(run_grid_study(options({1, 2, 3}, 2), standin.simulator()), std::runtime_error);
}

// The held-out points of verify offgrid sit one third into an interval; the study simulates
// grid points and middles only, so none of them is a point the study simulated.
TEST(GridStudy, HeldOutPointsAreNeverSimulated) {
    StandIn standin{[](double clock, double data) { return 1000.0 + 300 * clock * clock + 80 * data * data; },
                    [](double clock, double data) { return -40.0 + 20 * std::sqrt(clock * data); }};
    StudyResult result = run_grid_study(options({0.01, 0.5, 1.5}), standin.simulator());
    ASSERT_GT(result.rounds.size(), 1u);
    ASSERT_GE(result.clock_slews.size(), 3u);
    Grid grid;
    grid.clock_slews = result.clock_slews;
    grid.data_slews = result.data_slews;
    std::set<SlewPair> simulated(result.simulated.begin(), result.simulated.end());
    EXPECT_EQ(simulated.size(), result.simulated.size()) << "a point was simulated twice";
    for (const auto& held : offgrid_points(grid)) {
        EXPECT_FALSE(simulated.count({held.clock_slew, held.data_slew})) << held.what;
        for (const auto& s : simulated)
            EXPECT_FALSE(std::fabs(s.first - held.clock_slew) < 1e-9 && std::fabs(s.second - held.data_slew) < 1e-9)
                << held.what;
    }
}

// The half bound follows the simulated value: 5 % of it between 40 and 100 ps, 1 ps below
// 40 ps and 2.5 ps above 100 ps; every middle is compared, none of the grid points.
TEST(GridStudy, HalfBoundFollowsTheSimulatedValue) {
    std::vector<double> axis = {1, 1.5, 2};
    for (const auto& [value, half] : std::vector<std::pair<double, double>>{{10, 1}, {-10, 1}, {60, 1.5}, {-60, 1.5}, {300, 2.5}}) {
        StudyValues values;
        values["X/D/rise hold_end"] = std::vector<std::vector<double>>(3, std::vector<double>(3, value));
        auto checks = check_middles(values, axis, axis, limits());
        ASSERT_EQ(checks.size(), 5u);
        for (const auto& c : checks) {
            EXPECT_NEAR(c.bound, half, 1e-12) << value;
            EXPECT_FALSE(c.misses());
        }
    }
    StudyValues uneven;
    uneven["X/D/rise hold_end"] = std::vector<std::vector<double>>(3, std::vector<double>(2, 0));
    EXPECT_THROW(check_middles(uneven, axis, axis, limits()), std::runtime_error);
}

TEST(GridStudy, WorstMissIsTheLargerShareInBothOrders) {
    auto check = [](const std::string& race, size_t i, double error, double bound) {
        MiddleCheck c;
        c.race = race;
        c.quantity = "hold_end";
        c.i = i;
        c.j = 0;
        c.simulated = 10;
        c.interpolated = 10 + error;
        c.bound = bound;
        return c;
    };
    // 1.2 of a 1 ps bound against 2 ps of a 2.5 ps bound (0.8, no miss) and 3 ps of a 2 ps bound (1.5)
    for (bool reversed : {false, true}) {
        std::vector<MiddleCheck> checks = {check("A", 1, 1.2, 1), check("A", 3, 3, 2), check("A", 5, 2, 2.5),
                                           check("B", 1, 1.0, 1)};
        if (reversed) std::reverse(checks.begin(), checks.end());
        auto worst = worst_misses(checks);
        ASSERT_EQ(worst.size(), 1u) << "B sits exactly on its bound and does not miss";
        EXPECT_EQ(worst[0].race, "A");
        EXPECT_EQ(worst[0].i, 3u);
    }
}

// a table of two side states: the greater setup_end and hold_end of its states, in both orders
TEST(GridStudy, TableOfTwoStatesTakesTheGreaterInBothOrders) {
    std::vector<StateTable> tables{{"X/SCE/rise", {"X/SCE/rise/D1_SCD0", "X/SCE/rise/D0_SCD1"}},
                                   {"X/D/rise", {"X/D/rise"}}};
    for (bool swap : {false, true}) {
        StudyBatch batch;
        auto& at = batch.values[{0.01, 0.5}];
        at["X/SCE/rise/D1_SCD0 setup_end"] = swap ? 41.0 : 37.5;
        at["X/SCE/rise/D0_SCD1 setup_end"] = swap ? 37.5 : 41.0;
        at["X/SCE/rise/D1_SCD0 hold_end"] = swap ? -12.0 : -20.25;
        at["X/SCE/rise/D0_SCD1 hold_end"] = swap ? -20.25 : -12.0;
        at["X/D/rise setup_end"] = 5;
        at["X/D/rise hold_end"] = 6;
        add_worse_of_states(batch, tables);
        EXPECT_DOUBLE_EQ(at.at("X/SCE/rise setup_end"), 41.0);
        EXPECT_DOUBLE_EQ(at.at("X/SCE/rise hold_end"), -12.0);
        EXPECT_EQ(at.count("X/D/rise setup_end"), 1u);  // a one-state table keeps its own value
        EXPECT_DOUBLE_EQ(at.at("X/D/rise setup_end"), 5.0);
        EXPECT_EQ(at.size(), 8u);
    }
}

TEST(GridStudy, TableOfTwoStatesWithAMissingOrGarbledValueFails) {
    std::vector<StateTable> tables{{"X/DE/rise", {"X/DE/rise/D1_Q0", "X/DE/rise/D0_Q1"}}};
    StudyBatch missing;
    missing.values[{0.01, 0.5}]["X/DE/rise/D1_Q0 setup_end"] = 3;
    missing.values[{0.01, 0.5}]["X/DE/rise/D0_Q1 setup_end"] = 4;
    missing.values[{0.01, 0.5}]["X/DE/rise/D1_Q0 hold_end"] = 3;
    try {
        add_worse_of_states(missing, tables);
        FAIL() << "a missing state passed";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find("no hold_end of X/DE/rise/D0_Q1 at (0.01, 0.5) ns"), std::string::npos)
            << e.what();
    }
    StudyBatch garbled = missing;
    garbled.values[{0.01, 0.5}]["X/DE/rise/D0_Q1 hold_end"] = std::nan("");
    EXPECT_THROW(add_worse_of_states(garbled, tables), std::runtime_error);
}
