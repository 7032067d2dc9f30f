#include <gtest/gtest.h>

#include "liberty/reader.h"
#include "verify/offgrid.h"
#include "verify/replay.h"

namespace {
otsh::VerifyLimits limits() {
    otsh::VerifyLimits l;
    l.offgrid_ps = 5;
    l.offgrid_pct = 5;
    l.offgrid_floor_ps = 2;
    return l;
}
}  // namespace

TEST(Offgrid, PointsSitOneThirdIntoTheirIntervals) {
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5};
    grid.data_slews = {0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.6};
    auto points = otsh::offgrid_points(grid);
    ASSERT_EQ(points.size(), 7u);
    // the first interval of each axis alone and of both
    EXPECT_NEAR(points[0].clock_slew, 0.04, 1e-12);  // 0.01 + 0.09/3
    EXPECT_DOUBLE_EQ(points[0].data_slew, 0.01);
    EXPECT_DOUBLE_EQ(points[1].clock_slew, 0.01);
    EXPECT_NEAR(points[1].data_slew, 0.04, 1e-12);
    EXPECT_NEAR(points[2].clock_slew, 0.04, 1e-12);
    EXPECT_NEAR(points[2].data_slew, 0.04, 1e-12);
    // the interior interval that starts at the middle index
    EXPECT_NEAR(points[3].clock_slew, 0.40, 1e-12);  // 0.35 + 0.15/3
    EXPECT_DOUBLE_EQ(points[3].data_slew, 0.35);
    EXPECT_DOUBLE_EQ(points[4].clock_slew, 0.35);
    EXPECT_NEAR(points[4].data_slew, 0.40, 1e-12);
    EXPECT_NEAR(points[5].clock_slew, 0.40, 1e-12);
    EXPECT_NEAR(points[5].data_slew, 0.40, 1e-12);
    // the last interval of both, whose data axis ends apart from the clock axis
    EXPECT_NEAR(points[6].clock_slew, 1.0 + 0.5 / 3, 1e-12);
    EXPECT_NEAR(points[6].data_slew, 1.2, 1e-12);
}

// On the study's unequal axes the first interval is short, and the points still fall inside it.
TEST(Offgrid, FirstIntervalOfUnequalAxes) {
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.0409375, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1.0, 1.25, 1.5};
    grid.data_slews = {0.01, 0.07125, 0.1325, 0.255, 0.5, 1.0, 1.5};
    auto points = otsh::offgrid_points(grid);
    ASSERT_EQ(points.size(), 7u);
    for (size_t k = 0; k < 3; ++k) {
        EXPECT_LT(points[k].clock_slew, 0.0409375) << points[k].what;
        EXPECT_LT(points[k].data_slew, 0.07125) << points[k].what;
    }
    EXPECT_NEAR(points[0].clock_slew, 0.01 + 0.0309375 / 3, 1e-12);
    EXPECT_NEAR(points[1].data_slew, 0.01 + 0.06125 / 3, 1e-12);
    EXPECT_NEAR(points[3].clock_slew, 0.255 + 0.245 / 3, 1e-12);  // interval from index 10 / 2 - 1 = 4
    EXPECT_NEAR(points[4].data_slew, 0.1325 + 0.1225 / 3, 1e-12);  // interval from index 7 / 2 - 1 = 2
}

// four points an axis: the interior interval is the second, never the first again
TEST(Offgrid, InteriorIntervalIsNeverTheFirst) {
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.5, 1.0, 1.5};
    grid.data_slews = {0.01, 0.5, 1.0, 1.5};
    auto points = otsh::offgrid_points(grid);
    EXPECT_NEAR(points[3].clock_slew, 0.5 + 0.5 / 3, 1e-12);
    EXPECT_NEAR(points[6].clock_slew, 1.0 + 0.5 / 3, 1e-12);
}

TEST(Offgrid, ShortAxisFails) {
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.1, 0.2};
    grid.data_slews = {0.01, 0.1, 0.2, 0.3};
    EXPECT_THROW(otsh::offgrid_points(grid), std::runtime_error);
    std::swap(grid.clock_slews, grid.data_slews);
    EXPECT_THROW(otsh::offgrid_points(grid), std::runtime_error);
}

TEST(Offgrid, BoundIsTheLeastOfFivePicoSecondsAndTheGreaterOfFivePercentAndTwo) {
    auto l = limits();
    EXPECT_DOUBLE_EQ(otsh::offgrid_bound_ps(l, 10), 2.0);     // 5% is 0.5 ps, the floor wins
    EXPECT_DOUBLE_EQ(otsh::offgrid_bound_ps(l, -60), 3.0);    // 5% of |value|
    EXPECT_DOUBLE_EQ(otsh::offgrid_bound_ps(l, 400), 5.0);    // capped
    EXPECT_DOUBLE_EQ(otsh::offgrid_bound_ps(l, 40), 2.0);
    EXPECT_DOUBLE_EQ(otsh::offgrid_bound_ps(l, 40.02), 2.001);
    EXPECT_DOUBLE_EQ(otsh::offgrid_bound_ps(l, 99.98), 4.999);
    EXPECT_DOUBLE_EQ(otsh::offgrid_bound_ps(l, 100.02), 5.0);
}

TEST(Offgrid, HoldIsNamedByItsReturnEdge) {
    otsh::Race rising, falling;
    rising.data_edge = otsh::Edge::rise;
    falling.data_edge = otsh::Edge::fall;
    auto r = otsh::constraint_names(rising);
    auto f = otsh::constraint_names(falling);
    EXPECT_EQ(r.setup_type, "setup_rising");
    EXPECT_EQ(r.setup_table, "rise_constraint");
    EXPECT_EQ(r.hold_table, "fall_constraint");
    EXPECT_EQ(f.setup_table, "fall_constraint");
    EXPECT_EQ(f.hold_table, "rise_constraint");
    falling.clock_edge = otsh::Edge::fall;
    EXPECT_EQ(otsh::constraint_names(falling).hold_type, "hold_falling");
}

namespace {

// a push-out replay that was read: Q switched with this push-out, or (pushout < 0) did not switch
otsh::ReplayResult pushout_trial(double pushout) {
    otsh::ReplayResult r;
    r.ok = true;
    r.pass = pushout >= 0;
    r.pushout = pushout >= 0 ? pushout : 0;
    return r;
}

}  // namespace

// A push-out-bound end passes where its trial meets the criterion and the trial one step past it
// does not: each just inside and just past the criterion, a lost trial past it, and results that
// were not read.
TEST(Replay, PushoutEndMeetsTheCriterionAndOneStepPastDoesNot) {
    using otsh::replay_resolved;
    EXPECT_TRUE(otsh::meets_pushout(pushout_trial(0.10), 0.10));
    EXPECT_FALSE(otsh::meets_pushout(pushout_trial(0.1001), 0.10));
    EXPECT_FALSE(otsh::meets_pushout(pushout_trial(-1), 0.10));
    // the two ends that a band of 0.01 about the criterion rejected at ff
    EXPECT_TRUE(replay_resolved(pushout_trial(0.0887), pushout_trial(0.1040), 0.10));
    EXPECT_TRUE(replay_resolved(pushout_trial(0.0839), pushout_trial(-1), 0.10));
    // the written value just inside and just past the criterion
    EXPECT_TRUE(replay_resolved(pushout_trial(0.0999), pushout_trial(0.1001), 0.10));
    EXPECT_FALSE(replay_resolved(pushout_trial(0.1001), pushout_trial(0.1200), 0.10));
    // one step past still meets it: the value is looser than the search resolves
    EXPECT_FALSE(replay_resolved(pushout_trial(0.0500), pushout_trial(0.1000), 0.10));
    EXPECT_FALSE(replay_resolved(pushout_trial(0.0500), pushout_trial(0.0600), 0.10));
    // the written value lost, or far past (the criterion scaled by 1000 in the search)
    EXPECT_FALSE(replay_resolved(pushout_trial(-1), pushout_trial(-1), 0.10));
    EXPECT_FALSE(replay_resolved(pushout_trial(12.5), pushout_trial(13.0), 0.10));
    // a result that could not be read never counts, whatever it holds
    otsh::ReplayResult unread_at = pushout_trial(0.09), unread_past = pushout_trial(0.2);
    unread_at.ok = unread_past.ok = false;
    EXPECT_FALSE(replay_resolved(unread_at, pushout_trial(0.2), 0.10));
    EXPECT_FALSE(replay_resolved(pushout_trial(0.09), unread_past, 0.10));
}

// Two side states replay the written value, the greater of their ends: both meet the criterion
// there, and the state that set it does not one step past it, while the other, whose own end lies
// lower, still may. Both orders.
TEST(Replay, PushoutSideStatesEachMeetAndOneFailsPast) {
    auto pair = [](double at, double past) { return std::make_pair(pushout_trial(at), pushout_trial(past)); };
    for (bool swapped : {false, true}) {
        auto both = [&](std::pair<otsh::ReplayResult, otsh::ReplayResult> a,
                        std::pair<otsh::ReplayResult, otsh::ReplayResult> b) {
            return swapped ? std::vector<std::pair<otsh::ReplayResult, otsh::ReplayResult>>{b, a}
                           : std::vector<std::pair<otsh::ReplayResult, otsh::ReplayResult>>{a, b};
        };
        EXPECT_TRUE(otsh::replay_states_resolved(both(pair(0.095, 0.105), pair(0.02, 0.03)), 0.10)) << swapped;
        EXPECT_TRUE(otsh::replay_states_resolved(both(pair(0.095, -1), pair(0.02, 0.03)), 0.10)) << swapped;
        // neither fails past: the value is looser than either state needs
        EXPECT_FALSE(otsh::replay_states_resolved(both(pair(0.095, 0.099), pair(0.02, 0.03)), 0.10)) << swapped;
        // one just past the criterion at the value: unsafe in that state
        EXPECT_FALSE(otsh::replay_states_resolved(both(pair(0.095, 0.105), pair(0.1001, 0.2)), 0.10)) << swapped;
        // a state that was not read
        auto unread = pair(0.02, 0.03);
        unread.second.ok = false;
        EXPECT_FALSE(otsh::replay_states_resolved(both(pair(0.095, 0.105), unread), 0.10)) << swapped;
    }
    EXPECT_TRUE(otsh::replay_states_resolved({pair(0.1, 0.11)}, 0.10));
    EXPECT_FALSE(otsh::replay_states_resolved({pair(0.09, 0.095)}, 0.10));
    EXPECT_THROW(otsh::replay_states_resolved({}, 0.10), std::runtime_error);
}

TEST(Replay, SideStatesEachPassAtTheValueAndOneFailsPast) {
    auto trial = [](bool ok, bool pass) {
        otsh::ReplayResult r;
        r.ok = ok;
        r.pass = pass;
        return r;
    };
    using Pair = std::pair<otsh::ReplayResult, otsh::ReplayResult>;
    Pair sets = {trial(true, true), trial(true, false)};     // the state that set the value
    Pair looser = {trial(true, true), trial(true, true)};    // still passes past it
    Pair unsafe = {trial(true, false), trial(true, false)};  // fails at the written value
    Pair unread = {trial(false, true), trial(true, false)};
    for (bool swapped : {false, true}) {
        auto both = [&](const Pair& a, const Pair& b) { return swapped ? std::vector<Pair>{b, a} : std::vector<Pair>{a, b}; };
        EXPECT_TRUE(otsh::replay_states_two_sided(both(sets, looser))) << swapped;
        EXPECT_FALSE(otsh::replay_states_two_sided(both(looser, looser))) << swapped;
        EXPECT_FALSE(otsh::replay_states_two_sided(both(sets, unsafe))) << swapped;
        EXPECT_FALSE(otsh::replay_states_two_sided(both(sets, unread))) << swapped;
    }
    EXPECT_TRUE(otsh::replay_states_two_sided({sets}));
    EXPECT_FALSE(otsh::replay_states_two_sided({looser}));
    EXPECT_THROW(otsh::replay_states_two_sided({}), std::runtime_error);
}

// The verdict of verify offgrid on written tables whose corners all differ: setup 70 ps and hold
// -30 ps at (0.01, 0.01) ns, and at (0.255, 0.255) ns the mean of the first interval's corners,
// setup 82.5 ps and hold -28.75 ps.
namespace {

liberty::Group offgrid_case(const std::string& name) {
    return liberty::parse_file(std::string(OTSH_SOURCE_DIR) + "/tests/cases/offgrid/" + name + ".lib");
}

otsh::Race d_rising() {
    otsh::Race race;
    race.cell = "sky130_fd_sc_hd__dfxtp_4";
    race.clock = "CLK";
    race.pin = "D";
    return race;
}

otsh::Grid configured() {
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.5, 1.5};
    grid.data_slews = {0.01, 0.5, 1.5};
    return grid;
}

const std::vector<otsh::OffgridPoint> held = {{0.01, 0.01, "on the first point"}, {0.255, 0.255, "both off the grid"}};

otsh::PointResult ends(double setup_ps, double hold_ps) {
    otsh::PointResult result;
    result.ok = true;
    result.setup_end = setup_ps * 1e-12;
    result.hold_end = hold_ps * 1e-12;
    return result;
}

otsh::OffgridVerdict judge(const std::vector<otsh::PointResult>& results, const std::string& library = "tables",
                           const otsh::Grid& grid = configured()) {
    return otsh::judge_offgrid(offgrid_case(library), "sky130_fd_sc_hd__dfxtp_4", d_rising(), grid, held, results,
                               limits());
}

}  // namespace

TEST(OffgridVerdict, TablesAreInterpolatedAtTheHeldOutPoints) {
    otsh::OffgridVerdict verdict = judge({ends(70, -30), ends(82.5, -28.75)});
    ASSERT_TRUE(verdict.problems.empty()) << verdict.problems[0];
    ASSERT_EQ(verdict.values.size(), 4u);
    EXPECT_NEAR(verdict.values[0].table_ps, 70, 1e-9);
    EXPECT_NEAR(verdict.values[1].table_ps, -30, 1e-9);
    EXPECT_NEAR(verdict.values[2].table_ps, 82.5, 1e-9);
    EXPECT_NEAR(verdict.values[3].table_ps, -28.75, 1e-9);
    EXPECT_EQ(verdict.values[2].side, "setup");
    EXPECT_EQ(verdict.values[3].side, "hold");
    EXPECT_EQ(verdict.failures(), 0);
    EXPECT_NEAR(verdict.worst_ratio, 0, 1e-9);
}

// Setup 70 ps: the bound is 5% of the simulated value, so 73.6 and 66.7 ps pass and 73.8 and
// 66.6 ps fail.
TEST(OffgridVerdict, SetupJustUnderAndJustOverTheBound) {
    for (double simulated : {73.6, 66.7}) {
        otsh::OffgridVerdict verdict = judge({ends(simulated, -30), ends(82.5, -28.75)});
        EXPECT_EQ(verdict.failures(), 0) << simulated;
        EXPECT_TRUE(verdict.values[0].pass) << simulated;
    }
    for (double simulated : {73.8, 66.6}) {
        otsh::OffgridVerdict verdict = judge({ends(simulated, -30), ends(82.5, -28.75)});
        EXPECT_EQ(verdict.failures(), 1) << simulated;
        EXPECT_FALSE(verdict.values[0].pass) << simulated;
        EXPECT_GT(verdict.worst_ratio, 1.0) << simulated;
    }
}

// Hold -30 ps: 5% is 1.5 ps, so the 2 ps floor binds.
TEST(OffgridVerdict, HoldJustUnderAndJustOverTheBound) {
    for (double simulated : {-28.1, -31.9}) {
        otsh::OffgridVerdict verdict = judge({ends(70, simulated), ends(82.5, -28.75)});
        EXPECT_EQ(verdict.failures(), 0) << simulated;
        EXPECT_NEAR(verdict.values[1].bound_ps, 2.0, 1e-9);
    }
    for (double simulated : {-27.9, -32.1}) {
        otsh::OffgridVerdict verdict = judge({ends(70, simulated), ends(82.5, -28.75)});
        EXPECT_EQ(verdict.failures(), 1) << simulated;
        EXPECT_FALSE(verdict.values[1].pass) << simulated;
    }
}

// one passing and one failing point, in both orders: the failing one is the worst
TEST(OffgridVerdict, WorstOfTwoPointsInBothOrders) {
    otsh::OffgridVerdict first = judge({ends(75, -30), ends(82.5, -28.75)});
    otsh::OffgridVerdict second = judge({ends(70, -30), ends(87.5, -28.75)});
    EXPECT_EQ(first.failures(), 1);
    EXPECT_EQ(second.failures(), 1);
    EXPECT_FALSE(first.values[0].pass);
    EXPECT_TRUE(first.values[2].pass);
    EXPECT_TRUE(second.values[0].pass);
    EXPECT_FALSE(second.values[2].pass);
    EXPECT_NEAR(first.worst_ratio, 5 / 3.75, 1e-9);
    EXPECT_NEAR(second.worst_ratio, 5 / (0.05 * 87.5), 1e-9);
}

// a point whose search failed is a failure and is never counted as compared
TEST(OffgridVerdict, FailedPointFailsAndIsNotCompared) {
    otsh::PointResult failed;
    failed.problem = "setup_end: no bracket within the allowed doublings";
    otsh::OffgridVerdict verdict = judge({ends(70, -30), failed});
    ASSERT_EQ(verdict.problems.size(), 1u);
    EXPECT_NE(verdict.problems[0].find("both off the grid: setup_end: no bracket"), std::string::npos) << verdict.problems[0];
    EXPECT_EQ(verdict.values.size(), 2u);
    EXPECT_EQ(verdict.failures(), 1);
}

TEST(OffgridVerdict, MissingHoldTableFails) {
    otsh::OffgridVerdict verdict = judge({ends(70, -30), ends(82.5, -28.75)}, "missing_hold");
    ASSERT_EQ(verdict.problems.size(), 1u);
    EXPECT_NE(verdict.problems[0].find("hold_rising fall_constraint"), std::string::npos) << verdict.problems[0];
    EXPECT_TRUE(verdict.values.empty());
    EXPECT_EQ(verdict.failures(), 1);
}

// a table on other axes than the configuration's fails, rather than being read by index
TEST(OffgridVerdict, AxesThatDifferFromTheConfigurationFail) {
    otsh::OffgridVerdict other = judge({ends(70, -30), ends(82.5, -28.75)}, "other_index_1");
    ASSERT_EQ(other.problems.size(), 1u);
    EXPECT_NE(other.problems[0].find("index_1 (0.01, 0.6, 1.5) is not the configured (0.01, 0.5, 1.5)"), std::string::npos)
        << other.problems[0];
    otsh::OffgridVerdict longer = judge({ends(70, -30), ends(82.5, -28.75)}, "longer_index_2");
    ASSERT_EQ(longer.problems.size(), 1u);
    EXPECT_NE(longer.problems[0].find("index_2 (0.01, 0.5, 1, 1.5) is not the configured"), std::string::npos)
        << longer.problems[0];
    otsh::Grid moved = configured();
    moved.clock_slews[1] = 0.4;
    EXPECT_EQ(judge({ends(70, -30), ends(82.5, -28.75)}, "tables", moved).failures(), 1);
}

TEST(OffgridVerdict, ResultCountThatDiffersFails) {
    otsh::OffgridVerdict verdict = judge({ends(70, -30)});
    ASSERT_EQ(verdict.problems.size(), 1u);
    EXPECT_NE(verdict.problems[0].find("1 simulated points for 2 held-out points"), std::string::npos);
}

// verify replay reads its written values through written_tables, by the configured point
TEST(WrittenTables, ReadOnTheConfiguredAxesAndRefusedOnOthers) {
    otsh::WrittenTables tables = otsh::written_tables(offgrid_case("tables"), "sky130_fd_sc_hd__dfxtp_4", d_rising(),
                                                      configured());
    EXPECT_DOUBLE_EQ(tables.setup.values[2][1], 0.060);
    EXPECT_DOUBLE_EQ(tables.hold.values[1][2], 0.000);
    for (const char* library : {"other_index_1", "longer_index_2", "missing_hold"})
        EXPECT_THROW(otsh::written_tables(offgrid_case(library), "sky130_fd_sc_hd__dfxtp_4", d_rising(), configured()),
                     std::runtime_error)
            << library;
    otsh::Race falling = d_rising();
    falling.data_edge = otsh::Edge::fall;  // its setup is fall_constraint, which the case lacks
    EXPECT_THROW(otsh::written_tables(offgrid_case("tables"), "sky130_fd_sc_hd__dfxtp_4", falling, configured()),
                 std::runtime_error);
}
