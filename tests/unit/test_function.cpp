#include <gtest/gtest.h>

#include <stdexcept>

#include "characterize/function.h"

using namespace otsh;

namespace {

bool value(const std::string& text, std::map<std::string, bool> values) { return Function(text)(values); }

}  // namespace

TEST(Function, ScanAndEnableNextStatesOverEveryInput) {
    for (int bits = 0; bits < 8; ++bits) {
        bool d = bits & 1, sce = bits & 2, scd = bits & 4;
        EXPECT_EQ(value("(D&!SCE) | (SCD&SCE)", {{"D", d}, {"SCE", sce}, {"SCD", scd}}), sce ? scd : d) << bits;
        bool de = sce, iq = scd;
        EXPECT_EQ(value("(D&DE) | (IQ&!DE)", {{"D", d}, {"DE", de}, {"IQ", iq}}), de ? d : iq) << bits;
    }
}

TEST(Function, NamesInOrderOfFirstUse) {
    EXPECT_EQ(Function("(D&!SCE) | (SCD&SCE)").names(), std::vector<std::string>({"D", "SCE", "SCD"}));
    EXPECT_EQ(Function("IQ_N' + A_1").names(), std::vector<std::string>({"IQ_N", "A_1"}));
}

// not binds tighter than and, and than exclusive or, and that than or
TEST(Function, PrecedenceAndLibertysOperators) {
    std::map<std::string, bool> v = {{"A", true}, {"B", false}, {"C", true}};
    EXPECT_TRUE(value("A | B & !C", v));     // A | (B & !C)
    EXPECT_FALSE(value("(A | B) & !C", v));
    EXPECT_TRUE(value("A ^ B & C", v));      // A ^ (B & C): 1 ^ 0
    EXPECT_TRUE(value("A ^ B | C ^ C", v));  // (A ^ B) | (C ^ C): 1 | 0
    EXPECT_TRUE(value("A C", v));            // a space is and
    EXPECT_FALSE(value("A B", v));
    EXPECT_TRUE(value("A * C + B", v));
    EXPECT_TRUE(value("B'", v));             // a quote after a term is not
    EXPECT_FALSE(value("!!B", v));
    EXPECT_TRUE(value("1", {}));
    EXPECT_FALSE(value("0 | B", v));
}

TEST(Function, GarbledTextFailsWithItsPosition) {
    for (const char* text : {"", "(D&SCE", "D&", "D | | SCE", "D)", "D & $X", "&D"}) {
        try {
            Function f(text);
            ADD_FAILURE() << "accepted \"" << text << "\"";
        } catch (const std::runtime_error& e) {
            EXPECT_NE(std::string(e.what()).find("at character"), std::string::npos) << e.what();
        }
    }
}

TEST(Function, ANameWithoutAValueFails) {
    EXPECT_THROW(value("D & SCE", {{"D", true}}), std::runtime_error);
}
