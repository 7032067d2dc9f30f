#include <gtest/gtest.h>

#include "characterize/library.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"

using namespace otsh;

namespace {

LutTable constraint(double base) {
    LutTable t;
    t.variable_1 = "related_pin_transition";
    t.variable_2 = "constrained_pin_transition";
    t.index_1 = {0.01, 0.5};
    t.index_2 = {0.01, 0.5, 1.5};
    t.values = {{base, base + 0.01, base + 0.02}, {base + 0.1, base + 0.11, base + 0.12}};
    return t;
}

CellModel flop() {
    CellModel cell;
    cell.name = "sky130_fd_sc_hd__dfxtp_4";
    cell.area = 23.7728;
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = "D";
    PinModel clk{"CLK", "input", true, 0.002037, 0.002037, 0.002036, 1.5, "", {}};
    PinModel d{"D", "input", false, 0.001694, 0.001695, 0.001693, 1.5, "", {}};
    ArcModel setup;
    setup.related_pin = "CLK";
    setup.timing_type = "setup_rising";
    setup.tables["rise_constraint"] = constraint(0.0718);
    setup.tables["fall_constraint"] = constraint(0.1038);
    d.timing.push_back(setup);
    PinModel q{"Q", "output", false, 0, 0, 0, 0, "IQ", {}};
    ArcModel clock_arc;
    clock_arc.related_pin = "CLK";
    clock_arc.timing_type = "rising_edge";
    clock_arc.timing_sense = "non_unate";
    LutTable delay;
    delay.variable_1 = "input_net_transition";
    delay.variable_2 = "total_output_net_capacitance";
    delay.index_1 = {0.01, 1.5};
    delay.index_2 = {0.0005, 0.5};
    delay.values = {{0.30, 1.3}, {0.40, 1.5}};
    clock_arc.tables["cell_rise"] = delay;
    q.timing.push_back(clock_arc);
    cell.pins = {clk, d, q};
    return cell;
}

liberty::Group kit() { return liberty::parse_file(std::string(OTSH_SOURCE_DIR) + "/tests/cases/library/kit_header.lib"); }

}  // namespace

TEST(Library, WritesTheKitHeaderAndOurCellOnly) {
    liberty::Group library = build_library(kit(), "ot_setuphold__tt", {flop()});
    EXPECT_EQ(library.name(), "ot_setuphold__tt");
    EXPECT_EQ(library.find_group("cell", "kit_cell"), nullptr);
    EXPECT_EQ(library.find_group("wire_load", "Small"), nullptr);
    ASSERT_NE(library.simple_value("comment"), nullptr);
    EXPECT_NE(library.simple_value("comment")->text.find("ot-setuphold"), std::string::npos);
    const liberty::Node* cell = library.find_group("cell", "sky130_fd_sc_hd__dfxtp_4");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->simple_value("area")->text, "23.7728");
    const liberty::Node* ff = cell->find_group("ff", "IQ");
    ASSERT_NE(ff, nullptr);
    EXPECT_EQ(ff->simple_value("next_state")->text, "D");
    EXPECT_EQ(cell->find_group("pin", "CLK")->simple_value("clock")->text, "true");
    EXPECT_EQ(cell->find_group("pin", "D")->simple_value("max_transition")->text, "1.5");
    EXPECT_EQ(cell->find_group("pin", "Q")->simple_value("function")->text, "IQ");
    EXPECT_EQ(cell->groups("pg_pin").size(), 4u);
}

TEST(Library, TablesReadBackExactlyUnderTheirNames) {
    liberty::Group library = build_library(kit(), "ot_setuphold__tt", {flop()});
    liberty::Group again = liberty::parse_string(liberty::write(library), "written");
    EXPECT_EQ(liberty::first_difference(library, again), "");
    auto rise = liberty::lookup_table(again, "sky130_fd_sc_hd__dfxtp_4", "D", "CLK", "setup_rising", "rise_constraint");
    auto fall = liberty::lookup_table(again, "sky130_fd_sc_hd__dfxtp_4", "D", "CLK", "setup_rising", "fall_constraint");
    EXPECT_NEAR(rise.values[1][2], 0.1918, 1e-12);
    EXPECT_DOUBLE_EQ(fall.values[0][0], 0.1038);
    EXPECT_EQ(rise.index_2, (std::vector<double>{0.01, 0.5, 1.5}));
    auto delay = liberty::lookup_table(again, "sky130_fd_sc_hd__dfxtp_4", "Q", "CLK", "rising_edge", "cell_rise");
    EXPECT_DOUBLE_EQ(delay.values[1][0], 0.40);
    // six significant digits, as ngspice prints them
    CellModel cell = flop();
    cell.pins[2].timing[0].tables["cell_rise"].values[0][0] = 1.90982e-10 * 1e9;
    auto rounded = liberty::lookup_table(build_library(kit(), "x", {cell}), "sky130_fd_sc_hd__dfxtp_4", "Q", "CLK",
                                         "rising_edge", "cell_rise");
    EXPECT_EQ(liberty::format_number(rounded.values[0][0]), "0.190982");
    // each table names a template of its own shape and variables
    EXPECT_NE(again.find_group("lu_table_template", "constraint_2_3"), nullptr);
    EXPECT_NE(again.find_group("lu_table_template", "delay_2_2"), nullptr);
}

TEST(Library, RowOfTheWrongLengthFails) {
    CellModel cell = flop();
    cell.pins[1].timing[0].tables["rise_constraint"].values[1].pop_back();
    EXPECT_THROW(build_library(kit(), "x", {cell}), std::runtime_error);
}

TEST(Library, TemplateNameTakenByTheKitFails) {
    liberty::Group header = kit();
    header.children.push_back(liberty::make_group("lu_table_template", {liberty::Value("constraint_2_3", true)}));
    EXPECT_THROW(build_library(header, "x", {flop()}), std::runtime_error);
}

TEST(Library, AreaFromTheLef) {
    std::string lef = std::string(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "") +
                      "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    EXPECT_NEAR(lef_area(lef, "sky130_fd_sc_hd__dfxtp_4"), 8.74 * 2.72, 1e-9);
    EXPECT_THROW(lef_area(lef, "sky130_fd_sc_hd__nokit_1"), std::runtime_error);
    EXPECT_THROW(lef_area("/nonexistent.lef", "sky130_fd_sc_hd__dfxtp_4"), std::runtime_error);
}

// unequal rise and fall capacitances, each under its own attribute
TEST(Library, RiseAndFallCapacitanceUnderTheirOwnNames) {
    CellModel cell = flop();
    cell.pins[0].rise_capacitance = 0.0019;
    cell.pins[0].fall_capacitance = 0.0015;
    cell.pins[0].capacitance = 0.0017;
    liberty::Group library = build_library(kit(), "ot_setuphold__tt", {cell});
    const liberty::Node* clk = library.find_group("cell", "sky130_fd_sc_hd__dfxtp_4")->find_group("pin", "CLK");
    ASSERT_NE(clk, nullptr);
    EXPECT_DOUBLE_EQ(liberty::to_number(clk->simple_value("rise_capacitance")->text), 0.0019);
    EXPECT_DOUBLE_EQ(liberty::to_number(clk->simple_value("fall_capacitance")->text), 0.0015);
    EXPECT_DOUBLE_EQ(liberty::to_number(clk->simple_value("capacitance")->text), 0.0017);
}

// A table whose axes come in the other order gets a template of its own, never the kit order's.
TEST(Library, TablesOfOneShapeWithOtherAxesGetTheirOwnTemplates) {
    CellModel cell = flop();
    LutTable swapped = constraint(0.2);
    std::swap(swapped.variable_1, swapped.variable_2);
    std::swap(swapped.index_1, swapped.index_2);
    swapped.values = {{0.2, 0.3}, {0.21, 0.31}, {0.22, 0.32}};
    LutTable other = constraint(0.1);
    other.index_1 = {0.01, 0.5, 1.5};
    other.index_2 = {0.01, 0.5};
    other.values = {{0.1, 0.2}, {0.11, 0.21}, {0.12, 0.22}};
    cell.pins[1].timing[0].tables["rise_constraint"] = other;
    cell.pins[1].timing[0].tables["fall_constraint"] = swapped;
    liberty::Group library = build_library(kit(), "ot_setuphold__tt", {cell});

    const liberty::Node* kit_order = library.find_group("lu_table_template", "constraint_3_2");
    const liberty::Node* other_order = library.find_group("lu_table_template", "constrained_related_3_2");
    ASSERT_NE(kit_order, nullptr);
    ASSERT_NE(other_order, nullptr);
    EXPECT_EQ(kit_order->simple_value("variable_1")->text, "related_pin_transition");
    EXPECT_EQ(other_order->simple_value("variable_1")->text, "constrained_pin_transition");
    EXPECT_EQ(other_order->simple_value("variable_2")->text, "related_pin_transition");
    EXPECT_NE(library.find_group("lu_table_template", "delay_2_2"), nullptr);
}

TEST(Library, TableVariableThatWeDoNotWriteFails) {
    CellModel cell = flop();
    cell.pins[1].timing[0].tables["rise_constraint"].variable_2 = "output_pin_transition";
    EXPECT_THROW(build_library(kit(), "ot_setuphold__tt", {cell}), std::runtime_error);
}
