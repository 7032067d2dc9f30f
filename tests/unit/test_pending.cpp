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

otsh::PlanParts plan() {
    otsh::PlanParts parts;
    parts.configured_cells = configured;
    parts.corners = {"ff_n40C_1v95", "tt_025C_1v80", "ss_100C_1v60"};
    return parts;
}

int check(const std::string& name, std::string* printed = nullptr) {
    std::ostringstream out;
    int result = otsh::pending_check(cases(name), plan(), out);
    if (printed) *printed = out.str();
    return result;
}
}  // namespace

TEST(Pending, UnbuiltPartsPass) {
    std::string printed;
    EXPECT_EQ(check("unbuilt", &printed), 0) << printed;
    auto rows = otsh::read_pending(cases("unbuilt"));
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[0].check, "cell");
    EXPECT_EQ(rows[2].name, "setuphold");
    EXPECT_EQ(rows[2].item, "sky130_fd_sc_hd__dfxtp_4/ss_100C_1v60/present");
}

// one row of each part of the plan that may stand
TEST(Pending, EachPartPasses) {
    std::string printed;
    EXPECT_EQ(check("parts", &printed), 0) << printed;
    auto rows = otsh::read_pending(cases("parts"));
    ASSERT_EQ(rows.size(), 12u);
    for (const auto& row : rows) EXPECT_NE(otsh::part_of(row, rows, plan()), "") << row.key;
    EXPECT_EQ(otsh::part_of(rows[0], rows, plan()), "cell sky130_fd_sc_hd__dfrtp_1 at ss_100C_1v60");
    EXPECT_EQ(otsh::part_of(rows[1], rows, plan()), "cell sky130_fd_sc_hd__sdfxtp_2, not configured yet");
    EXPECT_EQ(otsh::part_of(rows[10], rows, plan()),
              "cell sky130_fd_sc_hd__dfrtp_1 missing at ss_100C_1v60, beside "
              "ot-setuphold:cell:sky130_fd_sc_hd__dfrtp_1/ss_100C_1v60");
}

// A key that names no part of the plan is an accuracy check, whatever its words.
class PendingNoPart : public ::testing::TestWithParam<const char*> {};

std::string case_name(const ::testing::TestParamInfo<const char*>& info) { return info.param; }

TEST_P(PendingNoPart, RowFails) {
    std::string name = GetParam();
    auto rows = otsh::read_pending(cases(name));
    ASSERT_GE(rows.size(), 1u) << name;
    EXPECT_EQ(otsh::part_of(rows[0], rows, plan()), "") << rows[0].key;
    std::string printed;
    EXPECT_EQ(check(name, &printed), 1) << printed;
    EXPECT_NE(printed.find("accuracy check stands on the pending list: " + rows[0].key + " (its key names no part"),
              std::string::npos)
        << printed;
}

INSTANTIATE_TEST_SUITE_P(
    Signoff, PendingNoPart,
    ::testing::Values("accuracy_reference", "accuracy_goal", "accuracy_arcs", "accuracy_spec", "accuracy_logic",
                      "accuracy_rebuilt", "accuracy_record", "signoff_unpaired", "signoff_paired_other_corner"),
    case_name);

INSTANTIATE_TEST_SUITE_P(
    OwnCheck, PendingNoPart,
    ::testing::Values("accuracy_offgrid", "accuracy_check_replay", "accuracy_check_kit",
                      "accuracy_check_written_capacitance", "accuracy_check_timed_path", "accuracy_check_new",
                      "accuracy_verify", "accuracy_accuracy", "accuracy_upper_case"),
    case_name);

INSTANTIATE_TEST_SUITE_P(
    NamedLikeAPart, PendingNoPart,
    ::testing::Values("accuracy_word_offgrid", "accuracy_word_off_grid", "accuracy_word_replay", "accuracy_word_kit",
                      "accuracy_word_median", "accuracy_word_unseen", "accuracy_timed", "accuracy_word_timedpath",
                      "accuracy_word_capacitance", "accuracy_word_pincap", "accuracy_word_kits", "unknown_part",
                      "unknown_corner", "unknown_cell", "unknown_arc", "unknown_fault", "unknown_miss"),
    case_name);

TEST(Pending, SignoffRowBesideItsCellRowPasses) {
    std::string printed;
    EXPECT_EQ(check("signoff_paired", &printed), 0) << printed;
    EXPECT_EQ(check("signoff_unpaired", &printed), 1) << printed;
}

// each study row that the list held before the study's axes were committed
TEST(Pending, EveryStudyRowIsAnAccuracyCheck) {
    auto rows = otsh::read_pending(cases("study_rows"));
    ASSERT_EQ(rows.size(), 10u);
    for (const auto& row : rows) {
        EXPECT_EQ(row.check, "study");
        EXPECT_EQ(otsh::part_of(row, rows, plan()), "") << row.key;
    }
    std::string printed;
    EXPECT_EQ(check("study_rows", &printed), 1);
    EXPECT_NE(printed.find("10 rows, 10 accuracy checks"), std::string::npos) << printed;
}

TEST(Pending, OneAccuracyRowAmongOthersFails) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("mixed"), plan(), out), 1) << out.str();
    EXPECT_NE(out.str().find("4 rows, 1 accuracy checks and 0 cell rows without a corner among them"), std::string::npos) << out.str();
}

TEST(Pending, GarbledOrMissingFails) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("no_reason"), plan(), out), 1);
    EXPECT_EQ(otsh::pending_check(cases("no_check"), plan(), out), 1);
    EXPECT_EQ(otsh::pending_check(cases("absent"), plan(), out), 1);
    EXPECT_THROW(otsh::read_pending(cases("no_reason")), std::runtime_error);
}

// A configured cell stands on the list only corner by corner; a cell that is not configured yet
// may stand as a whole.
TEST(Pending, BareRowOfAConfiguredCellFails) {
    for (const char* name : {"bare_configured_cell", "bare_configured_short"}) {
        std::ostringstream out;
        EXPECT_EQ(otsh::pending_check(cases(name), plan(), out), 1) << out.str();
        EXPECT_NE(out.str().find("names the configured cell sky130_fd_sc_hd__dfrtp_1 without a corner"), std::string::npos)
            << out.str();
        EXPECT_NE(out.str().find("1 rows, 0 accuracy checks and 1 cell rows without a corner"), std::string::npos) << out.str();
    }
}

TEST(Pending, CellRowWithItsCornerPasses) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("cell_with_corner"), plan(), out), 0) << out.str();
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
    otsh::PlanParts parts = plan();
    parts.configured_cells = with_scan;
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("unbuilt"), parts, out), 1) << out.str();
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
