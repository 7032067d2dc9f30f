#include <gtest/gtest.h>

#include <limits>
#include <stdexcept>

#include "liberty/reader.h"
#include "liberty/tree.h"

using liberty::Kind;
using liberty::Value;

namespace {

const char* two_cells = R"(library (lib) {
    time_unit : "1ns";
    cell ("a") {
        area : 1.5;
        pin ("X") { direction : "input"; }
        pin ("Y", "Z") { direction : "output"; }
    }
    cell ("b") { area : 2; }
    index_1("0.01, 0.02");
})";

}  // namespace

TEST(LibertyTree, EqualityIgnoresLinesButNotOrder) {
    liberty::Group one = liberty::parse_string(two_cells, "one.lib");
    liberty::Group spread = liberty::parse_string(
        std::string("\n\n/* moved down */\n") + two_cells, "spread.lib");
    EXPECT_NE(one.line, spread.line);
    EXPECT_TRUE(one == spread);
    EXPECT_EQ(liberty::first_difference(one, spread), "");

    liberty::Group swapped = one;
    std::swap(swapped.children[1], swapped.children[2]);
    EXPECT_FALSE(one == swapped);
    EXPECT_NE(liberty::first_difference(one, swapped), "");

    // quoting is part of a value
    liberty::Group unquoted = one;
    unquoted.children[0].values[0].quoted = false;
    EXPECT_FALSE(one == unquoted);
}

TEST(LibertyTree, FindsGroupsAndAttributes) {
    liberty::Group library = liberty::parse_string(two_cells, "two.lib");
    ASSERT_EQ(library.groups("cell").size(), 2u);

    const liberty::Group* cell = library.find_group("cell", "a");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 3);
    ASSERT_NE(cell->simple_value("area"), nullptr);
    EXPECT_EQ(cell->simple_value("area")->text, "1.5");
    EXPECT_FALSE(cell->simple_value("area")->quoted);
    EXPECT_EQ(cell->simple_value("missing"), nullptr);

    // a pin group with two names is found by either
    EXPECT_NE(cell->find_group("pin", "Z"), nullptr);
    EXPECT_EQ(cell->find_group("pin", "W"), nullptr);
    EXPECT_EQ(library.find_group("cell", "c"), nullptr);

    const std::vector<Value>* index = library.complex_values("index_1");
    ASSERT_NE(index, nullptr);
    ASSERT_EQ(index->size(), 1u);
    EXPECT_TRUE((*index)[0].quoted);
    EXPECT_EQ(liberty::split_numbers((*index)[0].text), (std::vector<double>{0.01, 0.02}));
}

TEST(LibertyTree, SplitNumbersRejectsNonNumbers) {
    EXPECT_EQ(liberty::split_numbers(" 1.0e-3, -0.5,+2, .25 "),
              (std::vector<double>{1.0e-3, -0.5, 2, 0.25}));
    EXPECT_EQ(liberty::split_numbers("7"), std::vector<double>{7});

    for (const char* bad : {"0.1, 0.2x", "0.1,, 0.2", "", "0.1 0.2", "nan", "inf", "1e", "0x10"})
        EXPECT_THROW(liberty::split_numbers(bad), std::invalid_argument) << bad;
    try {
        liberty::split_numbers("0.1, 0.4l");
        FAIL();
    } catch (const std::invalid_argument& error) {
        EXPECT_STREQ(error.what(), "'0.4l' is not a number");
    }
}

TEST(LibertyTree, FormatNumberReadsBackExactly) {
    for (double number : {0.1 + 0.2, 1.0 / 3.0, -0.5, 1e-17, 0.0569316, 123456789.125, -0.0,
                          std::numeric_limits<double>::min(), std::numeric_limits<double>::max()}) {
        std::string text = liberty::format_number(number);
        EXPECT_EQ(liberty::to_number(text), number) << text;
    }
    EXPECT_EQ(liberty::format_number(0.5), "0.5");
    EXPECT_THROW(liberty::format_number(std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
}
