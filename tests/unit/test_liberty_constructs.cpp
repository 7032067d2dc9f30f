// Constructs found in other writers' Liberty. Each is read and written back
// equal, and a garbled variant fails with file, line and reason.
#include <gtest/gtest.h>

#include <unistd.h>
#include <zlib.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"
#include "liberty_cases.h"

namespace fs = std::filesystem;
using liberty::Kind;
using liberty_cases::cases;
using liberty_cases::error_of;

namespace {

// parse(write(tree)) must equal tree, and the written text must contain
// every one of the texts as written
void expect_round_trip(const liberty::Group& tree, const std::vector<std::string>& texts = {}) {
    std::string written = liberty::write(tree);
    liberty::Group again = liberty::parse_string(written, "written.lib");
    EXPECT_EQ(liberty::first_difference(tree, again), "");
    EXPECT_TRUE(tree == again);
    EXPECT_EQ(liberty::write(again), written);
    for (const std::string& text : texts) EXPECT_NE(written.find(text), std::string::npos) << text;
}

const liberty::Value& simple(const liberty::Node& group, const std::string& keyword) {
    const liberty::Value* value = group.simple_value(keyword);
    if (!value) throw std::runtime_error(group.keyword + " has no " + keyword);
    return *value;
}

std::string read_text(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

fs::path temporary(const std::string& name) {
    return fs::temp_directory_path() / ("otsh_" + std::to_string(::getpid()) + "_" + name);
}

void write_gzip(const fs::path& path, const std::string& text) {
    gzFile file = gzopen(path.c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(file), Z_OK);
}

}  // namespace

TEST(LibertyConstructs, BusAndBundlePins) {
    liberty::Group library = liberty::parse_file(cases + "bus_pins.lib");
    const liberty::Node* cell = library.find_group("cell", "sram");
    ASSERT_NE(cell, nullptr);

    const liberty::Node* din0 = cell->find_group("bus", "din0");
    ASSERT_NE(din0, nullptr);
    const liberty::Node* bits = din0->find_group("pin", "din0[31:0]");
    ASSERT_NE(bits, nullptr);
    EXPECT_FALSE(bits->values[0].quoted);
    EXPECT_EQ(simple(*bits, "capacitance").text, "0.0069");

    const liberty::Node* x = cell->find_group("bus", "X");
    ASSERT_NE(x, nullptr);
    EXPECT_NE(x->find_group("pin", "X[0]"), nullptr);
    EXPECT_NE(x->find_group("pin", "X[1]"), nullptr);
    const liberty::Node* bundle = cell->find_group("bundle", "Q");
    ASSERT_NE(bundle, nullptr);
    ASSERT_NE(bundle->complex_values("members"), nullptr);
    EXPECT_EQ(bundle->complex_values("members")->size(), 2u);
    EXPECT_EQ(simple(*bundle->find_group("pin", "Q0"), "related_ground_pin"), liberty::Value("u1/VGND", false));
    expect_round_trip(library, {"pin (din0[31:0]) {", "pin (X[0]) {", "related_ground_pin : u1/VGND;"});

    // OpenSTA also takes angle brackets and a subscript after a subscript
    liberty::Group angles = liberty::parse_string("library (x) {\n pin (Y<2>) { }\n pin (Z[1][3:0]) { }\n}", "a.lib");
    EXPECT_EQ(angles.children[0].name(), "Y<2>");
    EXPECT_EQ(angles.children[1].name(), "Z[1][3:0]");
    expect_round_trip(angles, {"pin (Y<2>) {", "pin (Z[1][3:0]) {"});
}

TEST(LibertyConstructs, GarbledBusPinFails) {
    EXPECT_EQ(error_of([] { liberty::parse_file(cases + "bus_pin_garbled.lib"); }),
              cases + "bus_pin_garbled.lib:5: unexpected character '['");
}

TEST(LibertyConstructs, UnquotedWords) {
    liberty::Group library = liberty::parse_file(cases + "unquoted_words.lib");
    EXPECT_EQ(simple(library, "revision"), liberty::Value("1.0.0", false));
    EXPECT_EQ(simple(library, "date"), liberty::Value("2020-10-01", false));
    EXPECT_NE(library.find_group("operating_conditions", "deep_sleep_lfclk_max_-40"), nullptr);
    EXPECT_EQ(simple(library, "default_operating_conditions"),
              liberty::Value("deep_sleep_lfclk_max_-40", false));
    const liberty::Node* selection = library.find_group("wire_load_selection", "area_sel");
    ASSERT_NE(selection, nullptr);
    const std::vector<liberty::Value>* from_area = selection->complex_values("wire_load_from_area");
    ASSERT_NE(from_area, nullptr);
    ASSERT_EQ(from_area->size(), 3u);
    EXPECT_EQ((*from_area)[2], liberty::Value("0_1k", false));

    expect_round_trip(library, {"revision : 1.0.0;", "wire_load_from_area(0, 1000, 0_1k);",
                                "operating_conditions (deep_sleep_lfclk_max_-40) {"});
}

TEST(LibertyConstructs, GarbledUnquotedWordFails) {
    // a word may not begin with a sign unless it is a number
    EXPECT_EQ(error_of([] { liberty::parse_file(cases + "unquoted_word_garbled.lib"); }),
              cases + "unquoted_word_garbled.lib:6: garbled token '-deep_sleep_lfclk_max_-40'");
}

TEST(LibertyConstructs, MissingSemicolonAtTheEndOfALine) {
    liberty::Group library = liberty::parse_file(cases + "missing_semicolon.lib");
    const liberty::Node* cell = library.find_group("cell", "a");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(simple(*cell, "area").text, "1.5");
    EXPECT_NE(cell->find_group("pin", "X"), nullptr);

    // the same file with its ';' gives the same tree
    std::string text = read_text(cases + "missing_semicolon.lib");
    size_t at = text.find("area : 1.5");
    ASSERT_NE(at, std::string::npos);
    text.insert(at + std::string("area : 1.5").size(), ";");
    EXPECT_TRUE(library == liberty::parse_string(text, "ended.lib"));

    liberty::Group complex = liberty::parse_string("library (x) {\n  index_1(\"1, 2\")\n  index_2(\"1\");\n}", "c.lib");
    EXPECT_EQ(complex.children.size(), 2u);
    EXPECT_EQ(complex.children[0].kind, Kind::complex);

    expect_round_trip(library, {"area : 1.5;"});
    expect_round_trip(complex, {"index_1(\"1, 2\");"});
}

TEST(LibertyConstructs, MissingSemicolonWithinALineFails) {
    EXPECT_EQ(error_of([] { liberty::parse_file(cases + "missing_semicolon_joined.lib"); }),
              cases + "missing_semicolon_joined.lib:4: missing ';' after attribute area");
    EXPECT_EQ(error_of([] { liberty::parse_string("library (x) {\n  index_1(\"1, 2\") index_2(\"1\");\n}", "c.lib"); }),
              "c.lib:2: missing ';' or '{' after index_1(...)");
    // the next statement begins on the line where a continued string ends
    EXPECT_EQ(error_of([] { liberty::parse_string("library (x) {\n  a : \"1, \\\n 2\" b : 1;\n}", "s.lib"); }),
              "s.lib:2: missing ';' after attribute a");
}

TEST(LibertyConstructs, NumbersOutsideTheRangeOfADouble) {
    liberty::Group library = liberty::parse_file(cases + "huge_numbers.lib");
    EXPECT_EQ(simple(library, "default_max_capacitance"), liberty::Value("1e400", false));
    EXPECT_EQ(simple(library, "default_leakage_power_density"), liberty::Value("-2.5E+309", false));
    EXPECT_EQ(simple(library, "nom_temperature"), liberty::Value("1.0e-400", false));
    EXPECT_THROW(liberty::to_number("1e400"), std::invalid_argument);

    expect_round_trip(library, {"default_max_capacitance : 1e400;", "default_leakage_power_density : -2.5E+309;",
                                "nom_temperature : 1.0e-400;",
                                "max_transition : 123456789012345678901234567890e300;"});
}

TEST(LibertyConstructs, GarbledHugeNumberFails) {
    EXPECT_EQ(error_of([] { liberty::parse_file(cases + "huge_number_garbled.lib"); }),
              cases + "huge_number_garbled.lib:2: garbled token '1e+400x'");

    // read as text, but a table that needs its value fails
    liberty::Group library = liberty::parse_file(cases + "huge_number_in_table.lib");
    const liberty::Node& timing = *library.find_group("cell", "a")->find_group("pin", "Q")->groups("timing").front();
    EXPECT_EQ(error_of([&] { liberty::read_table(*timing.groups("cell_rise").front()); }),
              cases + "huge_number_in_table.lib:11: cell_rise values: '1e400' is outside the range of a double");
}

TEST(LibertyConstructs, GzipFileReadsAsItsPlainText) {
    std::string text = read_text(cases + "bus_pins.lib");
    fs::path packed = temporary("bus_pins.lib.gz");
    write_gzip(packed, text);
    liberty::Group plain = liberty::parse_file(cases + "bus_pins.lib");
    liberty::Group unpacked = liberty::parse_file(packed.string());
    EXPECT_TRUE(plain == unpacked);
    EXPECT_EQ(*unpacked.file, packed.string());
    fs::remove(packed);
}

TEST(LibertyConstructs, TruncatedGzipFileFails) {
    std::string text = read_text(cases + "small.lib");
    fs::path packed = temporary("small.lib.gz");
    write_gzip(packed, text);
    std::string whole = read_text(packed.string());
    {
        std::ofstream cut(packed, std::ios::binary | std::ios::trunc);
        cut << whole.substr(0, whole.size() / 2);
    }
    std::string error = error_of([&] { liberty::parse_file(packed.string()); });
    fs::remove(packed);
    EXPECT_EQ(error.rfind(packed.string() + ":", 0), 0u) << error;
    EXPECT_NE(error.find(": cannot read input: unexpected end of file"), std::string::npos) << error;
}
