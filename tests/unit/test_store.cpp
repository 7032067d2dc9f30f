#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>

#include "characterize/parts.h"
#include "characterize/store.h"

namespace fs = std::filesystem;

namespace {
otsh::Grid small_grid() {
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.1};
    grid.data_slews = {0.01, 0.1};
    return grid;
}
std::string scratch() {
    fs::path dir = fs::temp_directory_path() / ("otsh-store-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    return dir.string();
}
}  // namespace

TEST(Store, SearchRoundTrip) {
    std::string path = otsh::result_path(scratch(), "cell", "tt", "setuphold.D.rise");
    otsh::PointResult r;
    r.point = {1, 0};
    r.ok = true;
    r.status = 0;
    r.trials = 42;
    r.t_ref = 3.15e-10;
    r.setup_end = 7.18e-11;
    r.hold_end = -3.96e-11;
    r.knee_setup = 1.07e-10;
    r.knee_hold = -3.8e-12;
    r.contour = {{1.5e-10, 2.5e-11}, {1.1e-10, 8.3e-11}};
    otsh::save_search(path, small_grid(), {r});
    auto back = otsh::load_search(path, small_grid());
    ASSERT_EQ(back.size(), 1u);
    EXPECT_EQ(back[0].point.row, 1);
    EXPECT_EQ(back[0].trials, 42);
    EXPECT_DOUBLE_EQ(back[0].hold_end, -3.96e-11);
    EXPECT_DOUBLE_EQ(back[0].contour[1].hold, 8.3e-11);
}

TEST(Store, OtherAxesAreRefused) {
    std::string path = otsh::result_path(scratch(), "cell", "tt", "setuphold.D.fall");
    otsh::save_search(path, small_grid(), {});
    otsh::Grid other = small_grid();
    other.data_slews[1] = 0.2;
    EXPECT_THROW(otsh::load_search(path, other), std::runtime_error);
}

TEST(Store, MissingOrGarbledResultFails) {
    EXPECT_THROW(otsh::load_search(scratch() + "/absent.json", small_grid()), std::runtime_error);
    std::string garbled = std::string(OTSH_SOURCE_DIR) + "/tests/cases/store/garbled.json";
    EXPECT_THROW(otsh::load_search(garbled, small_grid()), std::runtime_error);
    EXPECT_THROW(otsh::load_table(garbled), std::runtime_error);
    EXPECT_THROW(otsh::load_value(garbled, "capacitance"), std::runtime_error);
}

TEST(Store, TableWithWrongRowLengthFails) {
    std::string path = scratch() + "/table.json";
    otsh::LutTable t;
    t.index_1 = {0.01, 0.1};
    t.index_2 = {0.001, 0.01};
    t.values = {{1, 2}, {3}};
    otsh::save_table(path, t);
    EXPECT_THROW(otsh::load_table(path), std::runtime_error);
}

TEST(Only, ParsesEachForm) {
    auto only = otsh::parse_only("sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D/rise/4,3");
    EXPECT_TRUE(only.active);
    EXPECT_EQ(only.pin, "D");
    EXPECT_EQ(only.edge, "rise");
    EXPECT_TRUE(only.has_point);
    EXPECT_EQ(only.point.row, 4);
    EXPECT_EQ(only.point.col, 3);
    auto pin = otsh::parse_only("dfxtp_4/tt_025C_1v80/Q");
    EXPECT_TRUE(pin.edge.empty());
    EXPECT_FALSE(pin.has_point);
    EXPECT_FALSE(pin.capacitance);
    auto capacitance = otsh::parse_only("dlxtn_1/tt_025C_1v80/GATE_N/capacitance");
    EXPECT_TRUE(capacitance.capacitance);
    EXPECT_EQ(capacitance.pin, "GATE_N");
    EXPECT_TRUE(capacitance.edge.empty());
    EXPECT_FALSE(otsh::parse_only("").active);
}

TEST(Only, MalformedSelectionFails) {
    EXPECT_THROW(otsh::parse_only("dfxtp_4/tt_025C_1v80"), std::runtime_error);
    EXPECT_THROW(otsh::parse_only("dfxtp_4/tt_025C_1v80/D/up"), std::runtime_error);
    EXPECT_THROW(otsh::parse_only("dfxtp_4/tt_025C_1v80/D/rise/4"), std::runtime_error);
    EXPECT_THROW(otsh::parse_only("dfxtp_4//D"), std::runtime_error);
    EXPECT_THROW(otsh::parse_only("dfxtp_4/tt_025C_1v80/D/capacitance/4,3"), std::runtime_error);
}
