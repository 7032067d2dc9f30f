#include <gtest/gtest.h>

#include <sstream>

#include "verify/pending.h"

namespace {
std::string cases(const std::string& name) { return std::string(OTSH_SOURCE_DIR) + "/tests/cases/pending/" + name; }
}

TEST(Pending, UnbuiltPartsPass) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("unbuilt"), out), 0) << out.str();
    auto rows = otsh::read_pending(cases("unbuilt"));
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].check, "cell");
    EXPECT_EQ(rows[2].name, "setuphold");
    EXPECT_EQ(rows[2].item, "sky130_fd_sc_hd__dfxtp_4/ss_100C_1v60/present");
}

TEST(Pending, CellsArcsUsesCornersAndFaultsPass) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("not_accuracy"), out), 0) << out.str();
    auto rows = otsh::read_pending(cases("not_accuracy"));
    ASSERT_EQ(rows.size(), 14u);
    for (const auto& row : rows) EXPECT_FALSE(otsh::is_accuracy(row)) << row.key;
}

// one case file a name: the file's only row is an accuracy check
class PendingAccuracy : public ::testing::TestWithParam<const char*> {};

std::string case_name(const ::testing::TestParamInfo<const char*>& info) { return info.param; }

TEST_P(PendingAccuracy, RowFails) {
    std::string name = std::string("accuracy_") + GetParam();
    auto rows = otsh::read_pending(cases(name));
    ASSERT_EQ(rows.size(), 1u) << name;
    EXPECT_TRUE(otsh::is_accuracy(rows[0])) << rows[0].key;
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases(name), out), 1) << out.str();
    EXPECT_NE(out.str().find("accuracy check stands on the pending list: " + rows[0].key), std::string::npos) << out.str();
}

INSTANTIATE_TEST_SUITE_P(
    Signoff, PendingAccuracy,
    ::testing::Values("reference", "goal", "arcs", "spec", "logic", "rebuilt", "record"),
    case_name);

INSTANTIATE_TEST_SUITE_P(
    OwnCheckPart, PendingAccuracy,
    ::testing::Values("offgrid", "check_replay", "check_kit", "check_written_capacitance", "check_timed_path",
                      "check_new", "verify", "accuracy", "upper_case"),
    case_name);

INSTANTIATE_TEST_SUITE_P(
    OwnWord, PendingAccuracy,
    ::testing::Values("word_offgrid", "word_off_grid", "word_replay", "word_kit", "word_median", "word_unseen",
                      "timed", "word_timedpath", "word_capacitance", "word_pincap", "word_kits"),
    case_name);

TEST(Pending, OneAccuracyRowAmongOthersFails) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("mixed"), out), 1) << out.str();
    EXPECT_NE(out.str().find("4 rows, 1 accuracy checks among them"), std::string::npos) << out.str();
}

TEST(Pending, GarbledOrMissingFails) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("no_reason"), out), 1);
    EXPECT_EQ(otsh::pending_check(cases("no_check"), out), 1);
    EXPECT_EQ(otsh::pending_check(cases("absent"), out), 1);
    EXPECT_THROW(otsh::read_pending(cases("no_reason")), std::runtime_error);
}
