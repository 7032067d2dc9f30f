#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <string>

#include "liberty_cases.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

using liberty::Kind;

namespace {

using liberty_cases::cases;

std::string kit_file(const std::string& corner) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root) throw std::runtime_error("PDK_ROOT is not set");
    return std::string(pdk_root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
}

using liberty_cases::error_of;

void expect_kit_constants(const liberty::Header& header) {
    EXPECT_EQ(header.time_unit.value, 1);
    EXPECT_EQ(header.time_unit.unit, "ns");
    EXPECT_DOUBLE_EQ(header.time_unit.si(), 1e-9);
    EXPECT_EQ(header.voltage_unit.unit, "V");
    EXPECT_EQ(header.capacitive_load_unit.value, 1);
    EXPECT_EQ(header.capacitive_load_unit.unit, "pf");
    EXPECT_DOUBLE_EQ(header.capacitive_load_unit.si(), 1e-12);
    EXPECT_EQ(header.current_unit.unit, "mA");
    EXPECT_EQ(header.leakage_power_unit.unit, "nW");
    EXPECT_EQ(header.pulling_resistance_unit.unit, "kohm");
    EXPECT_DOUBLE_EQ(header.pulling_resistance_unit.si(), 1e3);
    EXPECT_EQ(header.input_threshold_pct_rise, 50);
    EXPECT_EQ(header.input_threshold_pct_fall, 50);
    EXPECT_EQ(header.output_threshold_pct_rise, 50);
    EXPECT_EQ(header.output_threshold_pct_fall, 50);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
    EXPECT_EQ(header.slew_derate_from_library, 1);
    EXPECT_EQ(header.nom_process, 1);
}

double supply(const liberty::Header& header, const std::string& name) {
    for (const auto& [net, voltage] : header.voltage_map)
        if (net == name) return voltage;
    ADD_FAILURE() << "no voltage_map for " << name;
    return -1;
}

void expect_corner(const std::string& corner, double voltage, double temperature) {
    liberty::Header header = liberty::read_header(liberty::parse_file(kit_file(corner)));
    expect_kit_constants(header);
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__" + corner);
    EXPECT_EQ(header.nom_voltage, voltage);
    EXPECT_EQ(header.nom_temperature, temperature);
    EXPECT_EQ(header.default_operating_conditions, corner);
    EXPECT_EQ(header.operating_conditions.name, corner);
    EXPECT_EQ(header.operating_conditions.voltage, voltage);
    EXPECT_EQ(header.operating_conditions.temperature, temperature);
    EXPECT_EQ(header.operating_conditions.process, 1);
    EXPECT_EQ(supply(header, "VPWR"), voltage);
    EXPECT_EQ(supply(header, "VPB"), voltage);
    EXPECT_EQ(supply(header, "VGND"), 0);
}

}  // namespace

TEST(LibertyHeader, KitCornerFf) { expect_corner("ff_n40C_1v95", 1.95, -40); }
TEST(LibertyHeader, KitCornerTt) { expect_corner("tt_025C_1v80", 1.8, 25); }
TEST(LibertyHeader, KitCornerSs) { expect_corner("ss_100C_1v60", 1.6, 100); }

TEST(LibertyHeader, HeaderOnlyKeepsTheHeaderAndNoCells) {
    liberty::Group kit = liberty::parse_file(kit_file("tt_025C_1v80"));
    liberty::Group header = liberty::header_only(kit, "ot_setuphold_tt");

    EXPECT_EQ(header.name(), "ot_setuphold_tt");
    EXPECT_TRUE(header.groups("cell").empty());
    EXPECT_TRUE(header.groups("wire_load").empty());
    EXPECT_TRUE(header.groups("power_lut_template").empty());
    EXPECT_EQ(header.simple_value("default_wire_load"), nullptr);
    EXPECT_EQ(header.simple_value("default_wire_load_mode"), nullptr);
    EXPECT_EQ(header.groups("lu_table_template").size(), kit.groups("lu_table_template").size());
    EXPECT_EQ(header.groups("normalized_driver_waveform").size(), 1u);
    EXPECT_NE(header.find_group("operating_conditions", "tt_025C_1v80"), nullptr);

    size_t defines = 0;
    for (const liberty::Node& child : header.children) defines += child.kind == Kind::define;
    EXPECT_EQ(defines, 10u);

    // the same header values, through the writer and the reader
    liberty::Group again = liberty::parse_string(liberty::write(header), "header.lib");
    EXPECT_TRUE(again == header);
    liberty::Header from_kit = liberty::read_header(kit);
    liberty::Header from_header = liberty::read_header(again);
    EXPECT_EQ(from_header.nom_voltage, from_kit.nom_voltage);
    EXPECT_EQ(from_header.voltage_map, from_kit.voltage_map);
    EXPECT_EQ(from_header.default_operating_conditions, "tt_025C_1v80");
}

TEST(LibertyHeader, HeaderOnlyRenamesOperatingConditionsWhenAsked) {
    liberty::Group kit = liberty::parse_file(cases + "small.lib");
    liberty::Group header = liberty::header_only(kit, "renamed", std::string("tt_030C_1v75"));
    liberty::Header read = liberty::read_header(header);
    EXPECT_EQ(read.library_name, "renamed");
    EXPECT_EQ(read.default_operating_conditions, "tt_030C_1v75");
    EXPECT_EQ(read.operating_conditions.name, "tt_030C_1v75");
    EXPECT_EQ(header.find_group("operating_conditions", "typical"), nullptr);
    EXPECT_TRUE(header.groups("cell").empty());
}

TEST(LibertyHeader, MissingAttributeFails) {
    std::string path = cases + "small.lib";
    liberty::Group library = liberty::parse_file(path);
    for (auto& child : library.children)
        if (child.keyword == "nom_voltage") child.keyword = "nom_voltage_typo";
    EXPECT_EQ(error_of([&] { liberty::read_header(library); }),
              path + ":4: library small_tt has no attribute nom_voltage");

    library = liberty::parse_file(path);
    library.find_group("operating_conditions", "typical")->values[0].text = "other";
    EXPECT_EQ(error_of([&] { liberty::read_header(library); }),
              path + ":29: no operating_conditions group named typical");
}

TEST(LibertyHeader, GarbledValueFails) {
    liberty::Group library = liberty::parse_string(
        "library (x) {\n time_unit : \"ns\";\n}", "units.lib");
    EXPECT_EQ(error_of([&] { liberty::read_header(library); }),
              "units.lib:2: attribute time_unit: 'ns' is not a unit");

    std::string path = cases + "small.lib";
    library = liberty::parse_file(path);
    for (auto& child : library.children)
        if (child.keyword == "nom_temperature") child.values[0].text = "warm";
    EXPECT_EQ(error_of([&] { liberty::read_header(library); }),
              path + ":18: attribute nom_temperature: 'warm' is not a number");
}
