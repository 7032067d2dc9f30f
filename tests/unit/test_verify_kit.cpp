#include <gtest/gtest.h>

#include "liberty/reader.h"
#include "verify/kit.h"

namespace {
liberty::Group read(const std::string& name) {
    return liberty::parse_file(std::string(OTSH_SOURCE_DIR) + "/tests/cases/kit/" + name);
}
}  // namespace

TEST(VerifyKit, ErrorsAgainstInterpolatedKit) {
    auto comparison = otsh::compare_with_kit(read("ours.lib"), read("kit.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    // the kit table interpolated: (0.1,0.01)=1.0, (0.1,0.02)=1.5, (0.2,0.01)=2.0, (0.2,0.02)=2.75
    const auto& delay = comparison.errors["delay"];
    ASSERT_EQ(delay.size(), 4u);
    EXPECT_NEAR(delay[0], 0.10, 1e-12);
    EXPECT_NEAR(delay[1], 0.0, 1e-12);
    EXPECT_NEAR(delay[2], 0.0, 1e-12);
    EXPECT_NEAR(delay[3], 0.25 / 2.75, 1e-12);
    const auto& constraint = comparison.errors["constraint"];
    ASSERT_EQ(constraint.size(), 2u);
    EXPECT_NEAR(constraint[0], 0.30, 1e-12);
    EXPECT_NEAR(constraint[1], 0.0, 1e-12);
}

TEST(VerifyKit, MedianInBothOrders) {
    EXPECT_DOUBLE_EQ(otsh::median({0.3, 0.1, 0.2}), 0.2);
    EXPECT_DOUBLE_EQ(otsh::median({0.1, 0.3, 0.2}), 0.2);
    EXPECT_DOUBLE_EQ(otsh::median({0.4, 0.1}), 0.25);
    EXPECT_DOUBLE_EQ(otsh::median({0.1, 0.4}), 0.25);
    EXPECT_THROW(otsh::median({}), std::runtime_error);
}

TEST(VerifyKit, TableMissingFromKitIsAProblem) {
    auto comparison = otsh::compare_with_kit(read("ours_unmatched.lib"), read("kit.lib"));
    ASSERT_EQ(comparison.problems.size(), 1u);
    EXPECT_NE(comparison.problems[0].find("DX"), std::string::npos);
}

TEST(VerifyKit, ClassOfTables) {
    EXPECT_EQ(otsh::table_class("cell_fall"), "delay");
    EXPECT_EQ(otsh::table_class("fall_transition"), "slew");
    EXPECT_EQ(otsh::table_class("fall_constraint"), "constraint");
    EXPECT_EQ(otsh::table_class("rise_power"), "");
}
