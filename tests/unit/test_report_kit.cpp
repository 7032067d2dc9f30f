#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>

#include "liberty/reader.h"
#include "report/histogram.h"
#include "report/kit_errors.h"

namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(OTSH_SOURCE_DIR) + "/tests/cases/report/";

// the message of the throw, or "" when nothing is thrown
template <class Call>
std::string thrown(Call call) {
    try {
        call();
    } catch (const std::exception& e) {
        return e.what();
    }
    return "";
}

std::string read_failure(const std::string& name, const std::vector<std::string>& classes = {}) {
    return thrown([&] { otsh::read_error_list(cases + name, classes); });
}

otsh::TableKey key(const std::string& cell, const std::string& pin, const std::string& related,
                   const std::string& type, const std::string& table) {
    return {cell, pin, related, type, table};
}

}  // namespace

TEST(ReportKitHistogram, BinsAndMedianOfKnownList) {
    // 1, 3, 4, 6 and 11% in 2.5% bins
    otsh::Histogram h = otsh::histogram_of({0.01, 0.03, 0.04, 0.06, 0.11}, 2.5, 100);
    EXPECT_EQ(h.counts, (std::vector<size_t>{1, 2, 1, 0, 1}));
    EXPECT_DOUBLE_EQ(h.median, 4.0);
    EXPECT_DOUBLE_EQ(h.largest, 11.0);
    EXPECT_EQ(h.entries, 5u);
    EXPECT_EQ(h.width, 2.5);

    // an even count takes the mean of the middle two, as verify kit does
    otsh::Histogram even = otsh::histogram_of({0.01, 0.03, 0.04, 0.06}, 2.5, 100);
    EXPECT_DOUBLE_EQ(even.median, 3.5);
    EXPECT_DOUBLE_EQ(even.median, 100 * otsh::median({0.01, 0.03, 0.04, 0.06}));
}

TEST(ReportKitHistogram, BothOrdersGiveEqualBinsAndMedian) {
    std::vector<double> ascending = {0.002, 0.013, 0.027, 0.049, 0.051, 0.12, 0.3};
    std::vector<double> descending(ascending.rbegin(), ascending.rend());
    otsh::Histogram up = otsh::histogram_of(ascending, 2.5, 100);
    otsh::Histogram down = otsh::histogram_of(descending, 2.5, 100);
    EXPECT_EQ(up.counts, down.counts);
    EXPECT_EQ(up.median, down.median);
    EXPECT_EQ(up.largest, down.largest);
    EXPECT_DOUBLE_EQ(up.median, 4.9);
    EXPECT_DOUBLE_EQ(up.largest, 30.0);
    ASSERT_EQ(up.counts.size(), 13u);
    EXPECT_EQ(up.counts, (std::vector<size_t>{2, 2, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1}));
}

TEST(ReportKitHistogram, ValueOnEdgeCountedOnceInUpperBin) {
    // 2.5% and 5% sit exactly on edges, and 7.5% minus a step just below one
    ASSERT_EQ(100 * 0.025, 2.5);
    ASSERT_EQ(100 * 0.05, 5.0);
    double below = std::nextafter(0.075, 0.0);
    ASSERT_LT(100 * below, 7.5);
    for (const auto& errors : {std::vector<double>{0.025, 0.05, below}, std::vector<double>{below, 0.05, 0.025}}) {
        otsh::Histogram h = otsh::histogram_of(errors, 2.5, 100);
        EXPECT_EQ(h.counts, (std::vector<size_t>{0, 1, 2}));
        size_t total = 0;
        for (size_t count : h.counts) total += count;
        EXPECT_EQ(total, errors.size());
    }
    // 0 lands in the first bin
    EXPECT_EQ(otsh::histogram_of({0.0}, 2.5, 100).counts, (std::vector<size_t>{1}));
}

TEST(ReportKitHistogram, ErrorsAtOrAboveCapCountedOnceAbove) {
    // 100% sits on the cap, 99.9...% a step below it, and 350% far past it
    ASSERT_EQ(100 * 1.0, 100.0);
    double below = std::nextafter(1.0, 0.0);
    ASSERT_LT(100 * below, 100.0);
    for (const auto& errors :
         {std::vector<double>{0.01, below, 1.0, 3.5}, std::vector<double>{3.5, 1.0, below, 0.01}}) {
        otsh::Histogram h = otsh::histogram_of(errors, 2.5, 100);
        ASSERT_EQ(h.counts.size(), 40u);
        EXPECT_EQ(h.counts.front(), 1u);
        EXPECT_EQ(h.counts.back(), 1u);
        EXPECT_EQ(h.above, 2u);
        EXPECT_DOUBLE_EQ(h.largest, 350.0);
        EXPECT_EQ(h.cap, 100.0);
        // the median is of every error, those above the cap too
        EXPECT_DOUBLE_EQ(h.median, 50 * (below + 1.0));
    }
    otsh::Histogram all_above = otsh::histogram_of({1.2, 2.0}, 2.5, 100);
    EXPECT_TRUE(all_above.counts.empty());
    EXPECT_EQ(all_above.above, 2u);

    // a cap must be a whole number of bins
    EXPECT_NE(thrown([] { otsh::histogram_of({0.01}, 2.5, 101); }), "");
    EXPECT_NE(thrown([] { otsh::histogram_of({0.01}, 2.5, 0); }), "");
}

TEST(ReportKitHistogram, EmptyNanNegativeOrInfiniteFails) {
    EXPECT_NE(thrown([] { otsh::histogram_of({}, 2.5, 100); }), "");
    double nan = std::numeric_limits<double>::quiet_NaN();
    double infinity = std::numeric_limits<double>::infinity();
    for (const auto& errors : {std::vector<double>{nan, 0.01}, std::vector<double>{0.01, nan}})
        EXPECT_NE(thrown([&] { otsh::histogram_of(errors, 2.5, 100); }).find("NaN"), std::string::npos);
    for (const auto& errors : {std::vector<double>{-0.001, 0.01}, std::vector<double>{0.01, -0.001}})
        EXPECT_NE(thrown([&] { otsh::histogram_of(errors, 2.5, 100); }).find("negative"), std::string::npos);
    EXPECT_NE(thrown([&] { otsh::histogram_of({0.01, infinity}, 2.5, 100); }).find("infinite"), std::string::npos);
    EXPECT_NE(thrown([] { otsh::histogram_of({0.01}, 0.0, 100); }), "");
    EXPECT_NE(thrown([] { otsh::histogram_of({0.01}, -2.5, 100); }), "");
}

TEST(ReportKitErrorList, ReadsGoodList) {
    std::vector<otsh::ErrorEntry> entries = otsh::read_error_list(cases + "good.csv", {"setup", "hold"});
    ASSERT_EQ(entries.size(), 4u);
    EXPECT_EQ(entries[0].arc_class, "setup");
    EXPECT_EQ(entries[0].cell, "sky130_fd_sc_hd__dfxtp_4");
    EXPECT_EQ(entries[0].table, "sky130_fd_sc_hd__dfxtp_4/D/CLK/setup_rising/rise_constraint");
    EXPECT_EQ(entries[0].error, 0.031);
    EXPECT_EQ(entries[2].error, 0.0);
    EXPECT_EQ(entries[3].cell, "sky130_fd_sc_hd__dlxtn_1");
}

TEST(ReportKitErrorList, MissingFileFails) {
    std::string message = read_failure("absent.csv");
    EXPECT_NE(message.find("absent.csv"), std::string::npos) << message;
    EXPECT_NE(message.find("missing"), std::string::npos) << message;
}

TEST(ReportKitErrorList, GarbledLinesFailWithFileAndLine) {
    struct Case {
        std::string file, line, reason;
    };
    for (const Case& c : {Case{"garbled.csv", ":3:", "garbled"}, Case{"not_a_number.csv", ":3:", "not a number"},
                          Case{"nan.csv", ":2:", "NaN"}, Case{"negative.csv", ":3:", "negative"},
                          Case{"unknown_class.csv", ":2:", "unknown class"}, Case{"bad_header.csv", ":1:", "header"},
                          Case{"empty_field.csv", ":2:", "empty field"}}) {
        std::string message = read_failure(c.file);
        EXPECT_NE(message.find(c.file + c.line), std::string::npos) << c.file << ": " << message;
        EXPECT_NE(message.find(c.reason), std::string::npos) << c.file << ": " << message;
    }
}

TEST(ReportKitErrorList, ClassWithoutEntriesFails) {
    std::string message = read_failure("good.csv", {"setup", "hold", "latch D to Q"});
    EXPECT_NE(message.find("good.csv"), std::string::npos) << message;
    EXPECT_NE(message.find("no entries of class latch D to Q"), std::string::npos) << message;
}

TEST(ReportKitErrorList, WrittenListReadsBackExactly) {
    fs::path folder = fs::temp_directory_path() / ("report_kit_" + std::to_string(getpid()));
    fs::create_directories(folder);
    std::string path = (folder / "kit.nokit.csv").string();
    std::vector<otsh::ErrorEntry> written = {
        {"clock to output", "c", "c/Q/CLK/rising_edge/cell_rise", 0.1 + 0.2},
        {"transition", "c", "c/Q/CLK/rising_edge/rise_transition when !D", 1.0 / 3.0},
        {"hold", "c", "c/D/CLK/hold_rising/fall_constraint", 0.0}};
    otsh::write_error_list(path, written);
    std::vector<otsh::ErrorEntry> read = otsh::read_error_list(path, {"clock to output", "transition", "hold"});
    ASSERT_EQ(read.size(), written.size());
    for (size_t k = 0; k < read.size(); ++k) {
        EXPECT_EQ(read[k].arc_class, written[k].arc_class);
        EXPECT_EQ(read[k].table, written[k].table);
        EXPECT_EQ(read[k].error, written[k].error);
    }

    // a field with a comma would garble the list, so it is not written
    EXPECT_NE(thrown([&] { otsh::write_error_list(path, {{"hold", "c", "c/D/CLK/a,b", 0.1}}); }), "");
    fs::remove_all(folder);
}

TEST(ReportKitClasses, ClassesFromTheLiberty) {
    liberty::Group library = liberty::parse_file(cases + "classes.lib");
    const liberty::Group& flop = *library.find_group("cell", "flop");
    const liberty::Group& latch = *library.find_group("cell", "latch");

    EXPECT_EQ(otsh::error_class(flop, key("flop", "Q", "CLK", "rising_edge", "cell_rise")), "clock to output");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "Q", "CLK", "rising_edge", "fall_transition")), "transition");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "Q", "RESET_B", "clear", "cell_fall")), "clear and preset");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "Q", "RESET_B", "clear", "fall_transition")), "clear and preset");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "Q", "SET_B", "preset", "cell_rise")), "clear and preset");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "D", "CLK", "setup_rising", "rise_constraint")), "setup");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "D", "CLK", "setup_falling", "fall_constraint")), "setup");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "D", "CLK", "hold_rising", "rise_constraint")), "hold");
    EXPECT_EQ(otsh::error_class(flop, key("flop", "D", "CLK", "hold_falling", "fall_constraint")), "hold");

    EXPECT_EQ(otsh::error_class(latch, key("latch", "Q", "GATE_N", "falling_edge", "cell_fall")), "clock to output");
    EXPECT_EQ(otsh::error_class(latch, key("latch", "Q", "D", "combinational", "cell_rise")), "latch D to Q");
    EXPECT_EQ(otsh::error_class(latch, key("latch", "Q", "D", "combinational", "rise_transition")), "transition");
    EXPECT_EQ(otsh::error_class(latch, key("latch", "D", "GATE_N", "setup_rising", "fall_constraint")), "setup");
}

TEST(ReportKitClasses, TableOfNoClassFails) {
    liberty::Group library = liberty::parse_file(cases + "classes.lib");
    const liberty::Group& flop = *library.find_group("cell", "flop");
    const liberty::Group& latch = *library.find_group("cell", "latch");
    for (const auto& [cell, table] :
         {std::pair{&flop, key("flop", "D", "CLK", "recovery_rising", "rise_constraint")},
          std::pair{&flop, key("flop", "Q", "D", "combinational", "cell_rise")},
          std::pair{&flop, key("flop", "Q", "CLK", "combinational", "cell_rise")},
          std::pair{&flop, key("flop", "Q", "SCD", "rising_edge", "cell_rise")},
          std::pair{&flop, key("flop", "Q", "CLK", "rising_edge", "rise_power")},
          std::pair{&latch, key("latch", "Q", "D", "rising_edge", "cell_rise")},
          std::pair{&latch, key("latch", "Q", "GATE_N", "combinational", "cell_rise")}}) {
        std::string message = thrown([&, cell = cell, table = table] { otsh::error_class(*cell, table); });
        EXPECT_NE(message.find("fits no arc class"), std::string::npos) << table.text() << ": " << message;
    }
}

TEST(ReportKitClasses, EntriesOfComparisonNeverDropATable) {
    liberty::Group library = liberty::parse_file(cases + "classes.lib");
    otsh::KitComparison comparison;
    otsh::TableKey setup = key("flop", "D", "CLK", "setup_rising", "rise_constraint");
    comparison.by_table[setup.text()] = {0.02, 0.04};
    comparison.keys[setup.text()] = setup;
    std::vector<otsh::ErrorEntry> entries = otsh::error_entries(comparison, library);
    ASSERT_EQ(entries.size(), 2u);
    EXPECT_EQ(entries[1].arc_class, "setup");
    EXPECT_EQ(entries[1].cell, "flop");
    EXPECT_EQ(entries[1].error, 0.04);

    otsh::TableKey other = key("flop", "Q", "D", "combinational", "cell_rise");
    comparison.by_table[other.text()] = {0.01};
    comparison.keys[other.text()] = other;
    EXPECT_NE(thrown([&] { otsh::error_entries(comparison, library); }).find("fits no arc class"), std::string::npos);

    comparison.keys.erase(other.text());
    EXPECT_NE(thrown([&] { otsh::error_entries(comparison, library); }).find("without its key"), std::string::npos);
}

TEST(ReportKitClasses, ComparisonKeepsTheKeyOfEachTable) {
    const std::string kit_cases = std::string(OTSH_SOURCE_DIR) + "/tests/cases/kit/";
    otsh::KitComparison comparison = otsh::compare_with_kit(liberty::parse_file(kit_cases + "ours_full.lib"),
                                                            liberty::parse_file(kit_cases + "kit_full.lib"), {"c"});
    ASSERT_FALSE(comparison.by_table.empty());
    EXPECT_EQ(comparison.keys.size(), comparison.by_table.size());
    for (const auto& [name, errors] : comparison.by_table) {
        auto found = comparison.keys.find(name);
        ASSERT_NE(found, comparison.keys.end()) << name;
        EXPECT_EQ(name.rfind(found->second.text(), 0), 0u) << name;
    }
}
