#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "common/config.h"

namespace {
std::string cases(const std::string& name) { return std::string(OTSH_SOURCE_DIR) + "/tests/cases/config/" + name; }

void expect_failure(const std::string& name, const std::string& words) {
    try {
        otsh::load_config(cases(name));
        FAIL() << name << " was read";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find(words), std::string::npos) << e.what();
    }
}
}  // namespace

TEST(Config, ReadsTheCorners) {
    otsh::Config config = otsh::load_config(cases("good.toml"));
    ASSERT_EQ(config.corners.size(), 3u);
    EXPECT_EQ(config.corner("ss_100C_1v60").process, "ss");
    EXPECT_DOUBLE_EQ(config.corner("ff_n40C_1v95").vdd, 1.95);
    EXPECT_DOUBLE_EQ(config.criteria.pushout, 0.10);
    EXPECT_DOUBLE_EQ(config.criteria.resolution, 0.25e-12);
    EXPECT_EQ(config.grid("tt_025C_1v80").clock_slews.size(), 8u);
    EXPECT_EQ(config.cell("dfxtp_4").state_nodes.at("a_891_413"), "IQ");
    EXPECT_THROW(config.cell("nokit_cell"), std::runtime_error);
}

TEST(Config, WrongKitProcessFails) { expect_failure("nokit.toml", "nokit"); }
TEST(Config, NonNumericCriterionFails) { expect_failure("bad_pushout.toml", "criteria.pushout"); }
TEST(Config, GarbledFileFails) { expect_failure("garbled.toml", "garbled.toml:"); }
TEST(Config, MissingFileFails) { expect_failure("absent.toml", "not found"); }
TEST(Config, AxisOutOfOrderFails) { expect_failure("bad_grid.toml", "must increase"); }
TEST(Config, PendingListIsTakenRelativeToTheFile) {
    EXPECT_EQ(otsh::load_config(cases("good.toml")).pending, "");
    std::string pending = otsh::load_config(cases("with_pending.toml")).pending;
    EXPECT_EQ(std::filesystem::canonical(pending), std::filesystem::canonical(std::string(OTSH_SOURCE_DIR) + "/tests/cases/pending/unbuilt"));
}

TEST(Config, StudySettingsAreRead) {
    otsh::Config config = otsh::load_config(cases("good.toml"));
    EXPECT_EQ(config.study.start_slews, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(config.study.max_points, 12);
}
TEST(Config, StudyTableMissingFails) { expect_failure("study_absent.toml", "no [study] table"); }
TEST(Config, StudyKeyMissingFails) { expect_failure("study_missing_key.toml", "'study.max_points' is missing"); }
TEST(Config, StudyAxisGarbledFails) { expect_failure("study_garbled.toml", "'study.start_slews' holds a non-number"); }
TEST(Config, StudyUnknownKeyFails) { expect_failure("study_unknown_key.toml", "unknown key study.max_point"); }
TEST(Config, StudyCapBelowTheStartFails) { expect_failure("study_cap_below_start.toml", "'study.max_points' is less than"); }
TEST(Config, MissingPendingListFails) { expect_failure("missing_pending.toml", "'files.pending' names"); }
TEST(Config, UnknownKitCornerFails) { expect_failure("unknown_kit_corner.toml", "verify.kit_corners names 'ss_100C_1v65'"); }

TEST(Config, UnsetVariableFails) {
    ::unsetenv("OTSH_NOT_SET");
    EXPECT_THROW(otsh::expand("$OTSH_NOT_SET/x"), std::runtime_error);
    ::setenv("OTSH_SET", "/a", 1);
    EXPECT_EQ(otsh::expand("${OTSH_SET}/x"), "/a/x");
}

TEST(Config, CellAxesReplaceTheCornersOnlyForThatCell) {
    otsh::Config config = otsh::load_config(cases("cell_grid.toml"));
    const otsh::Grid& own = config.grid("tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_4");
    EXPECT_EQ(own.clock_slews, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(own.data_slews, (std::vector<double>{0.01, 0.25, 0.5, 1.5}));
    EXPECT_EQ(own.delay_loads, config.grid("tt_025C_1v80").delay_loads);
    EXPECT_EQ(own.run, "a test case");
    EXPECT_EQ(config.grid("ss_100C_1v60", "sky130_fd_sc_hd__dfxtp_4").clock_slews.size(), 8u);
    EXPECT_EQ(config.grid("tt_025C_1v80").clock_slews.size(), 8u);
}

TEST(Config, CellAxesOfAnUnknownCellFail) { expect_failure("unknown_cell_grid.toml", "[tt_025C_1v80.nokit_cell] names no configured cell"); }
TEST(Config, UnknownKeyInCellAxesFails) { expect_failure("unknown_grid_key.toml", "unknown key tt_025C_1v80.sky130_fd_sc_hd__dfxtp_4.clock_slew"); }
