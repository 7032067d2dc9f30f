#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>

#include "liberty_cases.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"

namespace {

using liberty_cases::cases;

using liberty_cases::error_of;

// corners 1, 4, 6 and 20 all differ, and no plane fits the grid
liberty::Table2 uneven() {
    liberty::Table2 table;
    table.template_name = "uneven_3_3";
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 40};
    table.values = {{1, 2, 4}, {3, 5, 9}, {6, 11, 20}};
    return table;
}

const liberty::Group& only_table(const liberty::Group& library) {
    const liberty::Group* cell = library.groups("cell").front();
    const liberty::Group* pin = cell->groups("pin").front();
    const liberty::Group* timing = pin->groups("timing").front();
    return *timing->groups("cell_rise").front();
}

}  // namespace

TEST(LibertyTable, BilinearOnTheGrid) {
    liberty::Table2 table = uneven();
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 1, 10), 1);
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 2, 20), 5);
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 4, 40), 20);
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 4, 10), 6);
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 1, 40), 4);
}

TEST(LibertyTable, BilinearOffTheGrid) {
    liberty::Table2 table = uneven();
    // first interval of both axes, at their middles: (1 + 3 + 2 + 5) / 4
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 1.5, 15), 2.75);
    // last interval of both axes: (5 + 11 + 9 + 20) / 4
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 3, 30), 11.25);
    // a third into the last interval of both: rows 5 + (9-5)/3, 11 + (20-11)/3
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 2 + 2.0 / 3, 20 + 20.0 / 3),
                     (6.0 + 1.0 / 3) + (14.0 - (6.0 + 1.0 / 3)) / 3);
    // axis 1 beyond its end: at x2 = 15 rows give 4 and 8.5, so 4 + 4.5 * 1.5
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 5, 15), 10.75);
    // axis 2 below its start: at x1 = 1.5 columns give 2 and 3.5, so 2 - 1.5 * 0.5
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 1.5, 5), 1.25);
    // both outside: x1 = 0.5 gives 0.5 and 1.5 at x2 = 20 and 40, so 0.5 + 1.0 * 1.5
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 0.5, 50), 2.0);
}

TEST(LibertyTable, BilinearOneDimension) {
    liberty::Table2 table;
    table.index_1 = {1, 2, 4};
    table.values = {{1, 3, 7}};
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 3, 0), 5);
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 5, 0), 9);
    EXPECT_DOUBLE_EQ(liberty::bilinear(table, 0, 0), -1);

    liberty::Group small = liberty::parse_file(cases + "small.lib");
    const liberty::Group* q = small.find_group("cell", "small_dff")->find_group("pin", "Q");
    liberty::Table2 scalar = liberty::read_table(*q->groups("timing").front()->groups("cell_rise").front());
    EXPECT_EQ(scalar.template_name, "scalar");
    EXPECT_TRUE(scalar.index_1.empty());
    EXPECT_EQ(scalar.values, std::vector<std::vector<double>>{{0.3}});
    EXPECT_DOUBLE_EQ(liberty::bilinear(scalar, 7, 7), 0.3);

    table.values = {{1, 3}};
    EXPECT_THROW(liberty::bilinear(table, 3, 0), std::invalid_argument);
    liberty::Table2 short_row = uneven();
    short_row.values[2].pop_back();
    EXPECT_THROW(liberty::bilinear(short_row, 3, 30), std::invalid_argument);
}

TEST(LibertyTable, ReadsAndWritesATable) {
    liberty::Table2 table = uneven();
    table.index_1 = {0.01, 0.1 + 0.2, 1.0 / 3.0};
    table.values[1][2] = -0.0144714;
    table.values[2][0] = 1e-17;

    liberty::Group group = liberty::to_group(table, "rise_constraint");
    EXPECT_EQ(group.keyword, "rise_constraint");
    EXPECT_EQ(group.name(), "uneven_3_3");
    EXPECT_EQ(group.complex_values("index_1")->front().text,
              "0.01, 0.30000000000000004, 0.3333333333333333");
    EXPECT_EQ(group.complex_values("values")->size(), 3u);

    // exact after the writer and the reader
    liberty::Group library = liberty::make_group("library", {liberty::Value("t", true)});
    library.children.push_back(group);
    liberty::Group again = liberty::parse_string(liberty::write(library), "table.lib");
    EXPECT_TRUE(liberty::read_table(again.children.front()) == table);

    liberty::Table2 one_row;
    one_row.template_name = "constraint_3_0_1";
    one_row.index_1 = {0.01, 0.5, 1.5};
    one_row.values = {{0.2016414, 0.8333333, 2.5}};
    EXPECT_TRUE(liberty::read_table(liberty::to_group(one_row, "fall_constraint")) == one_row);
}

TEST(LibertyTable, GarbledNumberFails) {
    liberty::Group library = liberty::parse_file(cases + "garbled_table_number.lib");
    EXPECT_EQ(error_of([&] { liberty::read_table(only_table(library)); }),
              cases + "garbled_table_number.lib:11: cell_rise values: '0.4l' is not a number");
}

TEST(LibertyTable, WrongRowLengthFails) {
    liberty::Group library = liberty::parse_file(cases + "wrong_row_length.lib");
    EXPECT_EQ(error_of([&] { liberty::read_table(only_table(library)); }),
              cases + "wrong_row_length.lib:11: cell_rise values row 2 has 2 entries, expected 3 (index_2 size)");
}

TEST(LibertyTable, WrongShapesFail) {
    auto table_error = [](const std::string& body) {
        std::string text = "library (t) {\ncell_rise (x) {\n" + body + "\n}\n}";
        liberty::Group library = liberty::parse_string(text, "shape.lib");
        return error_of([&] { liberty::read_table(library.children.front()); });
    };
    EXPECT_EQ(table_error("index_1(\"1, 2\");\nindex_2(\"1, 2\");\nvalues(\"1, 2\");"),
              "shape.lib:5: cell_rise values has 1 rows, expected 2 (index_1 size)");
    EXPECT_EQ(table_error("index_1(\"1, 2\");\nvalues(\"1, 2, 3\");"),
              "shape.lib:4: cell_rise values row 1 has 3 entries, expected 2 (index_1 size)");
    EXPECT_EQ(table_error("index_1(\"1, 2\");\nvalues(\"1, 2\", \"3, 4\");"),
              "shape.lib:4: cell_rise values has 2 rows, expected 1");
    EXPECT_EQ(table_error("index_1(\"2, 1\");\nvalues(\"1, 2\");"),
              "shape.lib:3: cell_rise index_1 does not increase at entry 2");
    EXPECT_EQ(table_error("index_1(\"1, 2\");"), "shape.lib:2: cell_rise has no values");
    EXPECT_EQ(table_error("index_1(\"1\");\nindex_2(\"1\");\nindex_3(\"1\");\nvalues(\"1\");"),
              "shape.lib:2: cell_rise has index_3; only 1-D and 2-D tables are read");
}

TEST(LibertyTable, LooksUpAKitTable) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set";
    std::string path = std::string(pdk_root) +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    liberty::Group kit = liberty::parse_file(path);

    liberty::Table2 setup = liberty::lookup_table(kit, "sky130_fd_sc_hd__dfxtp_4", "D", "CLK",
                                                  "setup_rising", "rise_constraint");
    EXPECT_EQ(setup.template_name, "vio_3_3_1");
    EXPECT_EQ(setup.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(setup.values[0][0], 0.0569316);
    EXPECT_EQ(setup.values[2][1], 0.0553040);

    liberty::Table2 hold = liberty::lookup_table(kit, "sky130_fd_sc_hd__dfxtp_4", "D", "CLK",
                                                 "hold_rising", "fall_constraint");
    EXPECT_EQ(hold.values[0][0], -0.0382832);

    liberty::Table2 delay = liberty::lookup_table(kit, "sky130_fd_sc_hd__dfxtp_4", "Q", "CLK",
                                                  "rising_edge", "cell_rise");
    EXPECT_EQ(delay.values.size(), 7u);
    EXPECT_EQ(delay.values[0].size(), 7u);
    EXPECT_EQ(delay.values[0][0], 0.3036754);

    liberty::Table2 latch = liberty::lookup_table(kit, "sky130_fd_sc_hd__dlxtn_1", "Q", "GATE_N",
                                                  "falling_edge", "cell_fall");
    EXPECT_EQ(latch.values.size(), 7u);

    EXPECT_NE(error_of([&] {
                  liberty::lookup_table(kit, "sky130_fd_sc_hd__dfxtp_4", "D", "CLK", "recovery_rising",
                                        "rise_constraint");
              }).find("sky130_fd_sc_hd__dfxtp_4 pin D has no timing group CLK recovery_rising"),
              std::string::npos);
    EXPECT_NE(error_of([&] {
                  liberty::lookup_table(kit, "sky130_fd_sc_hd__nokit_1", "D", "CLK", "setup_rising",
                                        "rise_constraint");
              }).find(path + ":1: no cell sky130_fd_sc_hd__nokit_1"),
              std::string::npos);
}

TEST(LibertyTable, LookupNeedsWhenForTwoMatches) {
    liberty::Group library = liberty::parse_string(R"(library (t) {
    cell (c) {
        pin (D) {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SCE";
                rise_constraint (scalar) { values("0.1"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!SCE";
                rise_constraint (scalar) { values("0.2"); }
            }
        }
    }
})", "when.lib");
    EXPECT_EQ(error_of([&] { liberty::lookup_table(library, "c", "D", "CLK", "setup_rising", "rise_constraint"); }),
              "when.lib:10: c pin D has more than one timing group CLK setup_rising");
    EXPECT_EQ(liberty::lookup_table(library, "c", "D", "CLK", "setup_rising", "rise_constraint",
                                    std::string("!SCE"))
                  .values[0][0],
              0.2);
}
