#include <gtest/gtest.h>

#include <cstdio>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "verify/pending.h"

namespace {
std::string cases(const std::string& name) { return std::string(OTSH_SOURCE_DIR) + "/tests/cases/pending/" + name; }

// the cells that the tests take as configured
const std::set<std::string> configured = {"sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtn_1",
                                          "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfsbp_1"};
}

TEST(Pending, UnbuiltPartsPass) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("unbuilt"), configured, out), 0) << out.str();
    auto rows = otsh::read_pending(cases("unbuilt"));
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].check, "cell");
    EXPECT_EQ(rows[2].name, "setuphold");
    EXPECT_EQ(rows[2].item, "sky130_fd_sc_hd__dfxtp_4/ss_100C_1v60/present");
}

TEST(Pending, CellsArcsUsesCornersAndFaultsPass) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("not_accuracy"), configured, out), 0) << out.str();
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
    EXPECT_EQ(otsh::pending_check(cases(name), configured, out), 1) << out.str();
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
    EXPECT_EQ(otsh::pending_check(cases("mixed"), configured, out), 1) << out.str();
    EXPECT_NE(out.str().find("4 rows, 1 accuracy checks and 0 cell rows without a corner among them"), std::string::npos) << out.str();
}

TEST(Pending, GarbledOrMissingFails) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("no_reason"), configured, out), 1);
    EXPECT_EQ(otsh::pending_check(cases("no_check"), configured, out), 1);
    EXPECT_EQ(otsh::pending_check(cases("absent"), configured, out), 1);
    EXPECT_THROW(otsh::read_pending(cases("no_reason")), std::runtime_error);
}

// A configured cell stands on the list only corner by corner; a cell that is not configured yet
// may stand as a whole.
TEST(Pending, BareRowOfAConfiguredCellFails) {
    for (const char* name : {"bare_configured_cell", "bare_configured_short"}) {
        std::ostringstream out;
        EXPECT_EQ(otsh::pending_check(cases(name), configured, out), 1) << out.str();
        EXPECT_NE(out.str().find("names the configured cell sky130_fd_sc_hd__dfrtp_1 without a corner"), std::string::npos)
            << out.str();
        EXPECT_NE(out.str().find("1 rows, 0 accuracy checks and 1 cell rows without a corner"), std::string::npos) << out.str();
    }
}

TEST(Pending, CellRowWithItsCornerPasses) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("cell_with_corner"), configured, out), 0) << out.str();
    auto rows = otsh::read_pending(cases("cell_with_corner"));
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(otsh::bare_cell(rows[0], configured), "");
}

TEST(Pending, BareRowOfACellNotConfiguredPasses) {
    auto rows = otsh::read_pending(cases("unbuilt"));
    ASSERT_EQ(rows[0].key, "ot-setuphold:cell:sky130_fd_sc_hd__sdfxtp_2");
    EXPECT_EQ(otsh::bare_cell(rows[0], configured), "");
    std::set<std::string> with_scan = configured;
    with_scan.insert("sky130_fd_sc_hd__sdfxtp_2");
    EXPECT_EQ(otsh::bare_cell(rows[0], with_scan), "sky130_fd_sc_hd__sdfxtp_2");
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("unbuilt"), with_scan, out), 1) << out.str();
}

// Listed misses pair with the tests under the label miss, one to one.
TEST(ListedMisses, RowsAndTestsPair) {
    std::set<std::string> miss_label = {"miss.MissA.Fails", "miss.Holds.Window"};
    std::set<std::string> others = {"Pending.UnbuiltPartsPass", "MissingInput.AbsentFileFails"};
    EXPECT_TRUE(otsh::pair_misses({"MissA.Fails", "Holds.Window"}, miss_label, others).empty());
    EXPECT_TRUE(otsh::pair_misses({"Holds.Window", "MissA.Fails"}, miss_label, others).empty());
}

TEST(ListedMisses, RowWithoutItsTestFails) {
    for (auto listed : {std::vector<std::string>{"MissA.Fails", "Holds.Gone"},
                        std::vector<std::string>{"Holds.Gone", "MissA.Fails"}}) {
        auto problems = otsh::pair_misses(listed, {"miss.MissA.Fails"}, {});
        ASSERT_EQ(problems.size(), 1u);
        EXPECT_EQ(problems[0], "ot-setuphold:miss:Holds.Gone has no test miss.Holds.Gone under the label miss");
    }
}

TEST(ListedMisses, TestWithoutItsRowFails) {
    for (auto miss_label : {std::set<std::string>{"miss.MissA.Fails", "miss.MissingInput.AbsentFileFails"},
                            std::set<std::string>{"miss.MissingInput.AbsentFileFails", "miss.MissA.Fails"}}) {
        auto problems = otsh::pair_misses({"MissA.Fails"}, miss_label, {});
        ASSERT_EQ(problems.size(), 1u);
        EXPECT_EQ(problems[0], "miss.MissingInput.AbsentFileFails runs under the label miss, and no row "
                               "ot-setuphold:miss: names it");
    }
}

TEST(ListedMisses, ListedTestThatAlsoGatesFails) {
    auto problems = otsh::pair_misses({"MissA.Fails"}, {"miss.MissA.Fails"}, {"MissA.Fails"});
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_EQ(problems[0], "ot-setuphold:miss:MissA.Fails also runs as MissA.Fails under a gating label");
}

TEST(ListedMisses, GarbledNameFails) {
    for (const char* name : {"output_holds_window", ".Fails", "MissA.", "A.B.C", ""}) {
        auto problems = otsh::pair_misses({name}, {}, {});
        ASSERT_EQ(problems.size(), 1u) << name;
        EXPECT_NE(problems[0].find("does not name one test case as SUITE.NAME"), std::string::npos) << problems[0];
    }
}

namespace {

// ctest's names of the tests that a label selection lists in this build
std::set<std::string> ctest_names(const std::string& selection) {
    std::string command = std::string("ctest --test-dir '") + OTSH_BINARY_DIR + "' -N " + selection + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run " + command);
    std::string text;
    char buffer[4096];
    while (size_t n = fread(buffer, 1, sizeof buffer, pipe)) text.append(buffer, n);
    int status = pclose(pipe);
    if (status != 0) throw std::runtime_error(command + " exited with " + std::to_string(status) + ":\n" + text);
    if (text.find("Total Tests:") == std::string::npos) throw std::runtime_error(command + " gave no total:\n" + text);
    std::set<std::string> names;
    std::regex line(R"(Test\s+#\d+: (\S+))");
    for (std::sregex_iterator it(text.begin(), text.end(), line), end; it != end; ++it) names.insert((*it)[1]);
    return names;
}

}  // namespace

// the real list against this build's tests
TEST(ListedMisses, PendingListPairsWithTheMissLabel) {
    auto rows = otsh::read_pending(std::string(OTSH_SOURCE_DIR) + "/signoff/pending");
    std::vector<std::string> listed = otsh::listed_misses(rows);
    std::set<std::string> miss_label = ctest_names("-L miss");
    std::set<std::string> others = ctest_names("-LE miss");
    ASSERT_GT(others.size(), 100u) << "ctest lists too few tests outside the label miss";
    std::string text;
    for (const auto& problem : otsh::pair_misses(listed, miss_label, others)) text += problem + "\n";
    EXPECT_EQ(text, "");
    EXPECT_EQ(miss_label.size(), listed.size());
}
