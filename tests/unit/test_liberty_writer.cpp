#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

#include "liberty/reader.h"
#include "liberty/writer.h"

using liberty::Value;

namespace {

const std::string cases = std::string(OTSH_SOURCE_DIR) + "/tests/cases/liberty/";

}  // namespace

TEST(LibertyWriter, FixedLayout) {
    liberty::Group library = liberty::parse_string(
        "library(x){define(a,b,string);time_unit:\"1ns\";mode:top;"
        "cell(c){pin(\"A\",\"B\"){t(){values(\"1, 2\",\"3, 4\");index_1(\"1\");}}}}",
        "layout.lib");
    EXPECT_EQ(liberty::write(library),
              "library (x) {\n"
              "    define(a, b, string);\n"
              "    time_unit : \"1ns\";\n"
              "    mode : top;\n"
              "\n"
              "    cell (c) {\n"
              "        pin (\"A\", \"B\") {\n"
              "            t () {\n"
              "                values(\"1, 2\", \\\n"
              "                    \"3, 4\");\n"
              "                index_1(\"1\");\n"
              "            }\n"
              "        }\n"
              "    }\n"
              "}\n");
}

TEST(LibertyWriter, SmallCaseRoundTrip) {
    liberty::Group first = liberty::parse_file(cases + "small.lib");
    std::string written = liberty::write(first);
    liberty::Group second = liberty::parse_string(written, "written.lib");
    EXPECT_EQ(liberty::first_difference(first, second), "");
    EXPECT_TRUE(first == second);
    // our own output reads back to the same text
    EXPECT_EQ(liberty::write(second), written);
}

TEST(LibertyWriter, RefusesValuesThatWouldNotReadBack) {
    liberty::Group library = liberty::make_group("library", {Value("x", true)});
    library.children.push_back(liberty::make_simple("a", Value("1", false)));
    EXPECT_NO_THROW(liberty::write(library));

    for (const Value& good : {Value("1.0.2", false), Value("0_1k", false), Value("max_-40", false),
                              Value("din0[31:0]", false), Value("X<0>", false), Value("u1/A", false), Value("1e400", false),
                              Value("-2.5E+309", false), Value(".5", false)}) {
        library.children.back().values = {good};
        EXPECT_NO_THROW(liberty::write(library)) << good.text;
    }
    for (const Value& bad : {Value("!A + B", false), Value("", false), Value("-1.0.2", false),
                             Value("din0[31:0", false), Value("din0[]", false), Value("X[0>", false),
                             Value("a b", false), Value("1e+", false), Value("u1/", false), Value("u1//A", false), Value("a\"b", true),
                             Value("a\nb", true), Value("ends\\", true)}) {
        library.children.back().values = {bad};
        EXPECT_THROW(liberty::write(library), std::invalid_argument) << bad.text;
    }
    library.children.back().values = {Value("a\\\"b", true)};
    EXPECT_NO_THROW(liberty::write(library));
}

TEST(LibertyWriter, WriteFileFailsOnABadPath) {
    liberty::Group library = liberty::make_group("library", {Value("x", true)});
    EXPECT_THROW(liberty::write_file(library, cases + "no_such_folder/out.lib"), std::runtime_error);
}
