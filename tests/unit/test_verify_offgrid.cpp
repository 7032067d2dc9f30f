#include <gtest/gtest.h>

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
    ASSERT_EQ(points.size(), 4u);
    EXPECT_NEAR(points[0].clock_slew, 0.40, 1e-12);  // 0.35 + 0.15/3
    EXPECT_DOUBLE_EQ(points[0].data_slew, 0.35);
    EXPECT_DOUBLE_EQ(points[1].clock_slew, 0.35);
    EXPECT_NEAR(points[1].data_slew, 0.40, 1e-12);
    EXPECT_NEAR(points[2].clock_slew, 0.40, 1e-12);
    EXPECT_NEAR(points[2].data_slew, 0.40, 1e-12);
    EXPECT_NEAR(points[3].clock_slew, 1.0 + 0.5 / 3, 1e-12);
    EXPECT_NEAR(points[3].data_slew, 1.2, 1e-12);
}

TEST(Offgrid, ShortAxisFails) {
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.1};
    grid.data_slews = {0.01, 0.1, 0.2};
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

TEST(Replay, PushoutWithinOnePercentOfTref) {
    EXPECT_TRUE(otsh::replay_within(0.1099, 0.10, 0.01));
    EXPECT_FALSE(otsh::replay_within(0.1101, 0.10, 0.01));
    EXPECT_TRUE(otsh::replay_within(0.0901, 0.10, 0.01));
    EXPECT_FALSE(otsh::replay_within(0.0899, 0.10, 0.01));
    EXPECT_FALSE(otsh::replay_within(100.0, 0.10, 0.01));
}
