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

// The times of the history before each race: defaults where absent, each above 0 and at most
// 100 ns where given (100 itself is read), and a number
TEST(Config, HistoryTimesAreReadWithinTheirLimits) {
    otsh::Config plain = otsh::load_config(cases("good.toml"));
    EXPECT_DOUBLE_EQ(plain.criteria.store_time, 1e-9);
    EXPECT_DOUBLE_EQ(plain.criteria.open_time, 1e-9);
    EXPECT_DOUBLE_EQ(plain.criteria.input_lead, 2e-9);
    EXPECT_DOUBLE_EQ(plain.criteria.select_lead, 3e-9);
    otsh::Config given = otsh::load_config(cases("history_times.toml"));
    EXPECT_DOUBLE_EQ(given.criteria.store_time, 0.5e-9);
    EXPECT_DOUBLE_EQ(given.criteria.open_time, 0.3e-9);
    EXPECT_DOUBLE_EQ(given.criteria.input_lead, 1.5e-9);
    EXPECT_DOUBLE_EQ(given.criteria.select_lead, 100e-9);
    expect_failure("history_zero.toml", "criteria.input_lead_ns must lie above 0 and at most 100 ns");
    expect_failure("history_over.toml", "criteria.store_ns must lie above 0 and at most 100 ns");
    expect_failure("history_garbled.toml", "criteria.open_ns must be a number");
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

// clear and preset

TEST(Config, ClearPresetAndTheirVariablesAreRead) {
    otsh::Config config = otsh::load_config(cases("async.toml"));
    const otsh::CellConfig& clear = config.cell("dfrtp_1");
    EXPECT_EQ(clear.clear, "!RESET_B");
    EXPECT_EQ(clear.preset, "");
    EXPECT_EQ(clear.clear_preset_var1, "");
    const otsh::CellConfig& preset = config.cell("dfsbp_1");
    EXPECT_EQ(preset.clear, "");
    EXPECT_EQ(preset.preset, "!SET_B");
    const otsh::CellConfig& both = config.cell("dfbbp_1");
    EXPECT_EQ(both.clear, "!RESET_B");
    EXPECT_EQ(both.preset, "!SET_B");
    EXPECT_EQ(both.clear_preset_var1, "H");
    EXPECT_EQ(both.clear_preset_var2, "L");
    EXPECT_EQ(config.cell("dfxtp_4").clear, "");
    EXPECT_EQ(clear.left_out_at("ss_100C_1v60"), "the ss kit median missed");
    EXPECT_EQ(clear.left_out_at("tt_025C_1v80"), "");
}
TEST(Config, LeftOutOfAnUnknownCornerFails) {
    expect_failure("async_left_out_corner.toml",
                   "cells_async_left_out_corner.toml: sky130_fd_sc_hd__dfrtp_1: left_out names 'nokit_corner'");
}
TEST(Config, LeftOutWithoutReasonFails) {
    expect_failure("async_left_out_reason.toml",
                   "cells_async_left_out_reason.toml: sky130_fd_sc_hd__dfrtp_1: left_out.ss_100C_1v60 must give its reason");
}
TEST(Config, ClearPresetVariableOutsideItsLettersFails) {
    expect_failure("async_bad_var.toml", "cells_async_bad_var.toml: sky130_fd_sc_hd__dfrtp_1: clear_preset_var 'Q'");
}
TEST(Config, ClearPresetVariableThatOpenStaDoesNotTakeFails) {
    expect_failure("async_var_n.toml", "cells_async_var_n.toml: sky130_fd_sc_hd__dfrtp_1: clear_preset_var 'N'");
}
TEST(Config, OneClearPresetVariableAloneFails) {
    expect_failure("async_one_var.toml", "cells_async_one_var.toml: sky130_fd_sc_hd__dfrtp_1: clear_preset_var1 and clear_preset_var2 come together");
}
TEST(Config, ClearPresetVariablesWithoutClearOrPresetFail) {
    expect_failure("async_var_alone.toml", "cells_async_var_alone.toml: sky130_fd_sc_hd__dfrtp_1: clear_preset_var1 and clear_preset_var2 need a clear or a preset");
}
TEST(Config, ClearOnALatchFails) {
    expect_failure("async_latch_clear.toml", "cells_async_latch_clear.toml: sky130_fd_sc_hd__dlxtn_1: only an ff has clear or preset");
}

// an output's own load axis

TEST(Config, OutputLoadsReplaceTheLoadAxisOfThatOutputOnly) {
    otsh::Config config = otsh::load_config(cases("async.toml"));
    const otsh::Grid& own = config.grid("tt_025C_1v80", "sky130_fd_sc_hd__dfsbp_1");
    std::vector<double> q = {0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636};
    std::vector<double> q_n = {0.0005, 0.00133177, 0.00354724, 0.00944822, 0.0251658, 0.0670301, 0.178538};
    EXPECT_EQ(own.delay_loads, q);
    EXPECT_EQ(own.loads("Q"), q);
    EXPECT_EQ(own.loads("Q_N"), q_n);
    EXPECT_EQ(own.output_loads.size(), 1u);
    // other corners and cells keep the corner's axis for every output
    EXPECT_EQ(config.grid("ss_100C_1v60", "sky130_fd_sc_hd__dfsbp_1").loads("Q_N"),
              config.grid("ss_100C_1v60").delay_loads);
    EXPECT_EQ(config.grid("tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_1").loads("Q"),
              config.grid("tt_025C_1v80").delay_loads);
}
TEST(Config, OutputLoadsOfANonOutputFail) {
    expect_failure("async_unknown_output_loads.toml",
                   "grids_async_unknown_output_loads.toml: tt_025C_1v80.sky130_fd_sc_hd__dfsbp_1.output_loads.QN names no output");
}
