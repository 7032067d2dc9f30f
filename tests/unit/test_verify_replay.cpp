#include <gtest/gtest.h>

#include <cstdio>

#include "common/config.h"
#include "verify/replay.h"

namespace {
otsh::Grid grid_of(std::vector<double> clock_slews, std::vector<double> data_slews) {
    otsh::Grid grid;
    grid.clock_slews = std::move(clock_slews);
    grid.data_slews = std::move(data_slews);
    return grid;
}

void expect_point(const otsh::Grid& grid, int row, int col) {
    otsh::Point at = otsh::replay_point(grid);
    EXPECT_EQ(at.row, row);
    EXPECT_EQ(at.col, col);
}

void expect_no_point(const otsh::Grid& grid) {
    try {
        otsh::replay_point(grid);
        FAIL() << "a point was chosen";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find("no point off its diagonal whose clock and data slews differ"), std::string::npos)
            << e.what();
    }
}
}  // namespace

TEST(Replay, ConfiguredGridsGiveAPointWhoseSlewsDiffer) {
    otsh::Config config = otsh::load_config(std::string(OTSH_SOURCE_DIR) + "/config/sky130_fd_sc_hd.toml");
    ASSERT_EQ(config.corners.size(), 3u);
    for (const auto& corner : config.corners)
      for (const auto& cell : config.cells) {
        const otsh::Grid& grid = config.grid(corner.name, cell.name);
        otsh::Point at = otsh::replay_point(grid);
        ASSERT_LT(at.row, (int)grid.clock_slews.size());
        ASSERT_LT(at.col, (int)grid.data_slews.size());
        std::printf("%s %s: table point %d,%d at clock slew %g ns and data slew %g ns\n", corner.name.c_str(),
                    cell.name.c_str(), at.row, at.col, grid.clock_slews[at.row], grid.data_slews[at.col]);
        EXPECT_NE(at.row, at.col) << corner.name;
        EXPECT_NE(grid.clock_slews[at.row], grid.data_slews[at.col]) << corner.name;

        // a table and its transpose differ there when the value depends on the slews unequally
        auto value = [&](int i, int j) { return 2 * grid.clock_slews[i] + grid.data_slews[j]; };
        if (at.col < (int)grid.clock_slews.size() && at.row < (int)grid.data_slews.size()) {
            EXPECT_NE(value(at.row, at.col), value(at.col, at.row)) << corner.name;
        }
      }
}

TEST(Replay, EqualEightPointAxesLeaveTheDiagonal) {
    std::vector<double> axis = {0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5};
    expect_point(grid_of(axis, axis), 4, 5);  // 0.5 and 0.75 ns, not the middle 0.5 and 0.5 ns
}

TEST(Replay, UnequalAxesStillLeaveTheDiagonal) {
    // the middle 4,4 has two different slews but reads the same in a transposed table
    std::vector<double> clock = {0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5};
    std::vector<double> data = {0.02, 0.1, 0.2, 0.35, 0.6, 0.75, 1.0, 1.5};
    expect_point(grid_of(clock, data), 4, 5);
}

TEST(Replay, OffDiagonalPointsOfEqualSlewsAreSkipped) {
    // 1,2 and 0,1 lie off the diagonal at 0.2 and 0.2 ns, 0.1 and 0.1 ns
    expect_point(grid_of({0.1, 0.2, 0.3}, {0.05, 0.1, 0.2}), 1, 0);
}

TEST(Replay, TiesTakeTheMiddleClockSlewThenTheLargerDataSlew) {
    expect_point(grid_of({0.1, 0.2, 0.3}, {0.1, 0.2, 0.3}), 1, 2);
    expect_point(grid_of({0.1, 0.2, 0.3, 0.4}, {0.1, 0.2, 0.3, 0.4}), 2, 3);
}

TEST(Replay, TwoByTwoGridTakesAnOffDiagonalPoint) {
    expect_point(grid_of({0.1, 0.5}, {0.1, 0.5}), 1, 0);
    expect_point(grid_of({0.1, 0.5}, {0.2, 0.6}), 1, 0);
}

TEST(Replay, OneByTwoGrid) { expect_point(grid_of({0.5}, {0.5, 1.0}), 0, 1); }

TEST(Replay, OneByOneGridFails) {
    expect_no_point(grid_of({0.5}, {0.5}));
    expect_no_point(grid_of({0.5}, {0.7}));
}

TEST(Replay, PushoutEndIsTriedAtItsValueAndOneResolutionStepPast) {
    // setup: less setup is past
    auto trials = otsh::replay_trials(otsh::Bound::pushout, otsh::Side::setup, 0.5, 0.75, 121e-12, 0.25e-12);
    ASSERT_EQ(trials.size(), 2u);
    EXPECT_DOUBLE_EQ(trials[0].setup, 121e-12);
    EXPECT_NEAR(trials[1].setup, 120.75e-12, 1e-18);
    for (const auto& trial : trials) {
        EXPECT_TRUE(trial.hold_ample);
        EXPECT_FALSE(trial.setup_ample);
        EXPECT_EQ(trial.bound, otsh::Bound::pushout);
        EXPECT_EQ(trial.clock_slew, 0.5);
        EXPECT_EQ(trial.data_slew, 0.75);
    }
    // hold: less hold is past, and the step follows the configured resolution
    trials = otsh::replay_trials(otsh::Bound::pushout, otsh::Side::hold, 0.5, 0.75, -131.309e-12, 0.1e-12);
    ASSERT_EQ(trials.size(), 2u);
    EXPECT_DOUBLE_EQ(trials[0].hold, -131.309e-12);
    EXPECT_NEAR(trials[1].hold, -131.409e-12, 1e-18);
    EXPECT_TRUE(trials[1].setup_ample);
    EXPECT_FALSE(trials[1].hold_ample);
    EXPECT_THROW(otsh::pushout_past_value(121e-12, 0), std::runtime_error);
    EXPECT_THROW(otsh::pushout_past_value(121e-12, -0.25e-12), std::runtime_error);
}

TEST(Replay, ExcursionEndIsTriedTwoResolutionStepsPastOnItsOwnSide) {
    // hold: less hold is past
    auto trials = otsh::replay_trials(otsh::Bound::excursion, otsh::Side::hold, 0.1, 0.2, -127.75e-12, 0.25e-12);
    ASSERT_EQ(trials.size(), 2u);
    EXPECT_DOUBLE_EQ(trials[0].hold, -127.75e-12);
    EXPECT_NEAR(trials[1].hold, -128.25e-12, 1e-18);
    for (const auto& trial : trials) {
        EXPECT_TRUE(trial.setup_ample);
        EXPECT_FALSE(trial.hold_ample);
        EXPECT_EQ(trial.bound, otsh::Bound::excursion);
    }

    // setup: less setup is past, and the step follows the configured resolution
    trials = otsh::replay_trials(otsh::Bound::excursion, otsh::Side::setup, 0.1, 0.2, 80e-12, 0.1e-12);
    ASSERT_EQ(trials.size(), 2u);
    EXPECT_DOUBLE_EQ(trials[0].setup, 80e-12);
    EXPECT_NEAR(trials[1].setup, 79.8e-12, 1e-18);
    EXPECT_TRUE(trials[1].hold_ample);
    EXPECT_FALSE(trials[1].setup_ample);

    EXPECT_THROW(otsh::past_value(80e-12, 0), std::runtime_error);
}

TEST(Replay, TwoSidedPassesOnlyWhenTheValuePassesAndPastFails) {
    otsh::ReplayResult passes, fails;
    passes.ok = fails.ok = true;
    passes.pass = true;
    fails.pass = false;
    EXPECT_TRUE(otsh::replay_two_sided(passes, fails));
    EXPECT_FALSE(otsh::replay_two_sided(passes, passes));
    EXPECT_FALSE(otsh::replay_two_sided(fails, fails));
    EXPECT_FALSE(otsh::replay_two_sided(fails, passes));

    // a result that could not be read never counts, whatever its verdict says
    otsh::ReplayResult unread_pass = passes, unread_fail = fails;
    unread_pass.ok = unread_fail.ok = false;
    EXPECT_FALSE(otsh::replay_two_sided(unread_pass, fails));
    EXPECT_FALSE(otsh::replay_two_sided(passes, unread_fail));
}
