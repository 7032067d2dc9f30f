#include <gtest/gtest.h>

#include <functional>
#include <string>

#include "liberty_cases.h"
#include "liberty/reader.h"

using liberty::Kind;

namespace {

using liberty_cases::cases;

using liberty_cases::error_of;

std::string parse_error(const std::string& text) {
    return error_of([&] { liberty::parse_string(text, "text.lib"); });
}

}  // namespace

TEST(LibertyReader, ReadsTheSmallCase) {
    liberty::Group library = liberty::parse_file(cases + "small.lib");
    EXPECT_EQ(library.keyword, "library");
    EXPECT_EQ(library.name(), "small_tt");
    EXPECT_EQ(library.line, 4);
    ASSERT_NE(library.file, nullptr);
    EXPECT_EQ(*library.file, cases + "small.lib");

    // defines, complex and simple attributes keep their kind and order
    EXPECT_EQ(library.children[0].kind, Kind::define);
    EXPECT_EQ(library.children[0].values.size(), 3u);
    EXPECT_EQ(library.children[0].values[2].text, "string");
    EXPECT_EQ(library.children[2].kind, Kind::complex);
    EXPECT_EQ(library.children[2].keyword, "technology");
    EXPECT_EQ(library.children[3].kind, Kind::simple);
    EXPECT_EQ(library.children[3].line, 8);

    // bare words and numbers as written
    EXPECT_EQ(library.simple_value("default_wire_load_mode")->text, "top");
    EXPECT_FALSE(library.simple_value("default_wire_load_mode")->quoted);
    EXPECT_EQ(library.simple_value("default_max_transition")->text, "1.5e+00");
    const auto* load = library.complex_values("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_EQ((*load)[0].text, "1.0000000000");
    EXPECT_EQ((*load)[1].text, "pf");
    EXPECT_TRUE((*load)[1].quoted);

    const liberty::Group* dff = library.find_group("cell", "small_dff");
    ASSERT_NE(dff, nullptr);
    const liberty::Group* d = dff->find_group("pin", "D");
    ASSERT_NE(d, nullptr);
    EXPECT_EQ(d->simple_value("capacitance")->text, "1.0e-3");
    const liberty::Group& timing = *d->groups("timing").front();
    EXPECT_TRUE(timing.values.empty());
    const auto* rise_rows = timing.groups("rise_constraint").front()->complex_values("values");
    ASSERT_EQ(rise_rows->size(), 2u);
    EXPECT_EQ((*rise_rows)[1].text, "-0.0144714, -0.5");
    EXPECT_EQ((*rise_rows)[1].line, 59);

    // a missing ';' right before '}' is taken
    const auto* fall_rows = timing.groups("fall_constraint").front()->complex_values("values");
    ASSERT_NE(fall_rows, nullptr);
    EXPECT_EQ(fall_rows->size(), 2u);

    // strings keep escapes; a continuation inside one is dropped
    const liberty::Group* q = dff->find_group("pin", "Q");
    EXPECT_EQ(q->simple_value("power_down_function")->text, "(!VPWR + VGND)");
    EXPECT_EQ(q->simple_value("sdf_note")->text, "a \\\"quoted\\\" word and a long line");
    EXPECT_EQ(q->groups("timing").front()->line, 76);

    const liberty::Group* fill = library.find_group("cell", "small_fill");
    ASSERT_NE(fill, nullptr);
    EXPECT_FALSE(fill->values[0].quoted);
    EXPECT_EQ(fill->line, 85);
}

TEST(LibertyReader, ToleratesWhatCommonReadersTake) {
    liberty::Group strict = liberty::parse_string("library (x) { a : 1; b(2); cell (c) { d : 3; } }", "s.lib");
    // no ';' before '}', and a ';' after a group's '}'
    liberty::Group loose = liberty::parse_string("library (x) { a : 1; b(2); cell (c) { d : 3 }; }", "l.lib");
    EXPECT_TRUE(strict == loose);
    liberty::Group last = liberty::parse_string("library (x) { a : 1; b(2) }", "t.lib");
    EXPECT_EQ(last.children[1].kind, Kind::complex);
    EXPECT_NO_THROW(liberty::parse_string("library (x) { a : 1; } ;", "u.lib"));
    EXPECT_NO_THROW(liberty::parse_string("library (x) { a : 1; }\r\n", "crlf.lib"));
}

TEST(LibertyReader, MissingFileFails) {
    std::string path = cases + "no_such_file.lib";
    EXPECT_EQ(error_of([&] { liberty::parse_file(path); }),
              path + ":0: cannot open file: No such file or directory");
}

TEST(LibertyReader, DirectoryFails) {
    std::string path = cases;
    EXPECT_EQ(error_of([&] { liberty::parse_file(path); }),
              path + ":1: cannot read input: Is a directory");
}

TEST(LibertyReader, EmptyFileFails) {
    EXPECT_EQ(error_of([] { liberty::parse_file(cases + "empty.lib"); }),
              cases + "empty.lib:1: empty file, no library group");
    EXPECT_EQ(parse_error("\n/* only a comment */\n\n"), "text.lib:4: empty file, no library group");
}

TEST(LibertyReader, UnclosedGroupFails) {
    // cell b's group is the one left open at the end of the file
    EXPECT_EQ(error_of([] { liberty::parse_file(cases + "unclosed_group.lib"); }),
              cases + "unclosed_group.lib:6: group cell (\"b\") is not closed: end of file before its '}'");
}

TEST(LibertyReader, GarbledTokenFails) {
    EXPECT_EQ(error_of([] { liberty::parse_file(cases + "garbled_token.lib"); }),
              cases + "garbled_token.lib:4: garbled token '-0.00.17'");
    EXPECT_EQ(parse_error("library (x) {\n a : 1e+;\n}"), "text.lib:2: garbled token '1e+'");
    EXPECT_EQ(parse_error("library (x) {\n a : @;\n}"), "text.lib:2: unexpected character '@'");
    EXPECT_EQ(parse_error("library (x) {\n a : !B + C;\n}"),
              "text.lib:2: unexpected character '!', an expression must be quoted");
    EXPECT_EQ(parse_error("library (x) {\n a : \"open\n}"),
              "text.lib:2: string is not closed: end of line before its '\"'");
    EXPECT_EQ(parse_error("library (x) {\n /* open\n a : 1; }"),
              "text.lib:2: comment is not closed: end of file before its '*/'");
}

TEST(LibertyReader, OtherSyntaxErrorsFail) {
    EXPECT_EQ(parse_error("library (x) {\n : 1;\n}"), "text.lib:2: unexpected ':', expected '}' or identifier");
    EXPECT_EQ(parse_error("library (x) {\n a(\"1\" \"2\");\n}"),
              "text.lib:2: unexpected string '2', expected ')' or ','");
    EXPECT_EQ(parse_error("library (x) {\n}\ncell (y) { }"), "text.lib:3: text after the end of the top group");
    EXPECT_EQ(parse_error("library (x)"), "text.lib:1: unexpected end of file");
    EXPECT_EQ(parse_error("library (x) {\n a : 1;;\n}"), "text.lib:2: unexpected ';', expected '}' or identifier");
}
