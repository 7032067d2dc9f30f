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

TEST(Pending, AccuracyRowFails) {
    for (const char* name : {"reference", "goal", "arcs", "offgrid", "timed"}) {
        std::ostringstream out;
        EXPECT_EQ(otsh::pending_check(cases(std::string("accuracy_") + name), out), 1) << name << ": " << out.str();
    }
}

TEST(Pending, GarbledOrMissingFails) {
    std::ostringstream out;
    EXPECT_EQ(otsh::pending_check(cases("no_reason"), out), 1);
    EXPECT_EQ(otsh::pending_check(cases("no_check"), out), 1);
    EXPECT_EQ(otsh::pending_check(cases("absent"), out), 1);
    EXPECT_THROW(otsh::read_pending(cases("no_reason")), std::runtime_error);
}
