#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "verify/kit.h"

namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(OTSH_SOURCE_DIR) + "/tests/cases/kit/";

liberty::Group read(const std::string& name) { return liberty::parse_file(cases + name); }

otsh::KitComparison compare(const liberty::Group& ours, const liberty::Group& kit) {
    return otsh::compare_with_kit(ours, kit, {"c"});
}

bool mentions(const std::vector<std::string>& lines, const std::string& text) {
    return std::any_of(lines.begin(), lines.end(), [&](const std::string& line) { return line.find(text) != std::string::npos; });
}

// "TABLE KEY" of each not-compared table
std::vector<std::string> texts(const std::vector<otsh::NotCompared>& tables) {
    std::vector<std::string> lines;
    for (const auto& table : tables) lines.push_back(table.table + " " + table.pending_key);
    return lines;
}

// a pin of cell c, and its timing groups
liberty::Group& pin_of(liberty::Group& library, const std::string& pin) {
    return *library.find_group("cell", "c")->find_group("pin", pin);
}

std::vector<liberty::Group*> timings_of(liberty::Group& library, const std::string& pin) {
    std::vector<liberty::Group*> timings;
    for (auto& node : pin_of(library, pin).children)
        if (node.is_group("timing")) timings.push_back(&node);
    return timings;
}

template <class Match>
void erase_children(liberty::Group& group, Match match) {
    group.children.erase(std::remove_if(group.children.begin(), group.children.end(), match), group.children.end());
}

void drop_timing(liberty::Group& library, const std::string& pin, const std::string& timing_type) {
    erase_children(pin_of(library, pin), [&](const liberty::Node& node) {
        const liberty::Value* type = node.simple_value("timing_type");
        return node.is_group("timing") && type && type->text == timing_type;
    });
}

void set_timing_type(liberty::Group& library, const std::string& pin, const std::string& from, const std::string& to) {
    for (auto* timing : timings_of(library, pin))
        for (auto& attribute : timing->children)
            if (attribute.kind == liberty::Kind::simple && attribute.keyword == "timing_type" &&
                attribute.values.front().text == from)
                attribute.values.front().text = to;
}

// an lu_table_template of the library, and its variable_1 or variable_2 set or dropped
liberty::Group& template_of(liberty::Group& library, const std::string& name) {
    return *library.find_group("lu_table_template", name);
}

void set_variable(liberty::Group& library, const std::string& name, const std::string& keyword,
                  const std::string& variable) {
    liberty::Group& lut = template_of(library, name);
    for (auto& attribute : lut.children)
        if (attribute.kind == liberty::Kind::simple && attribute.keyword == keyword) {
            attribute.values.front().text = variable;
            return;
        }
    lut.children.insert(lut.children.begin(), liberty::make_simple(keyword, liberty::Value(variable, false)));
}

void drop_variable(liberty::Group& library, const std::string& name, const std::string& keyword) {
    erase_children(template_of(library, name), [&](const liberty::Node& node) {
        return node.kind == liberty::Kind::simple && node.keyword == keyword;
    });
}

otsh::VerifyLimits limits() {
    otsh::VerifyLimits l;
    l.kit_delay_slew_pct = 20;
    l.kit_constraint_pct = 25;
    return l;
}

// every class at 1%, then one class at the given error
otsh::KitComparison classes_with(const std::string& name, double error) {
    otsh::KitComparison comparison;
    for (const char* c : {"delay", "slew", "setup_rising", "hold_rising"}) comparison.errors[c] = {0.01};
    comparison.errors[name] = {error};
    return comparison;
}

const std::set<std::string> next_release = {"ot-setuphold:arc:min_pulse_width", "ot-setuphold:arc:recovery",
                                             "ot-setuphold:arc:removal"};

int failures_of(const otsh::KitComparison& comparison, bool gated, std::string* printed = nullptr,
                const std::set<std::string>& pending_keys = next_release) {
    std::ostringstream out;
    int failures = otsh::report_kit("nokit_ff", gated, comparison, limits(), pending_keys, out);
    if (printed) *printed = out.str();
    return failures;
}

}  // namespace

TEST(VerifyKit, ErrorsAgainstInterpolatedKit) {
    auto comparison = compare(read("ours.lib"), read("kit.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    // the kit table interpolated: (0.1,0.01)=1.0, (0.1,0.02)=1.5, (0.2,0.01)=2.0, (0.2,0.02)=2.75
    const auto& delay = comparison.errors["delay"];
    ASSERT_EQ(delay.size(), 4u);
    EXPECT_NEAR(delay[0], 0.10, 1e-12);
    EXPECT_NEAR(delay[1], 0.0, 1e-12);
    EXPECT_NEAR(delay[2], 0.0, 1e-12);
    EXPECT_NEAR(delay[3], 0.25 / 2.75, 1e-12);
    const auto& constraint = comparison.errors["setup_rising"];
    ASSERT_EQ(constraint.size(), 2u);
    EXPECT_NEAR(constraint[0], 0.30, 1e-12);
    EXPECT_NEAR(constraint[1], 0.0, 1e-12);
}

TEST(VerifyKit, InterpolatesTheKitOffGridInItsLastIntervals) {
    auto comparison = compare(read("ours_full.lib"), read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    // The kit's 3 by 3 cell_rise has unequal corners in every cell. At (0.75, 0.05) ns, in the last
    // interval of both axes, f1 = (0.75 - 0.3) / 0.6 = 0.75 and f2 = (0.05 - 0.03) / 0.06 = 1/3:
    // 0.25 * 2/3 * 5 + 0.75 * 2/3 * 9 + 0.25 * 1/3 * 8 + 0.75 * 1/3 * 15 = 9.75, and ours is 10.725.
    // The other points: (0.2, 0.02) gives 2.75 against 2.2, (0.2, 0.05) 13/3 against 4.0 (last
    // interval of axis 2 only) and (0.75, 0.02) 6.625 against 5.3 (last interval of axis 1 only).
    const auto& delay = comparison.by_table.at("c/Q/CLK/rising_edge/cell_rise");
    ASSERT_EQ(delay.size(), 4u);
    EXPECT_NEAR(delay[0], 0.2, 1e-12);
    EXPECT_NEAR(delay[1], 1.0 / 13, 1e-12);
    EXPECT_NEAR(delay[2], 0.2, 1e-12);
    EXPECT_NEAR(delay[3], (10.725 - 9.75) / 9.75, 1e-12);
    EXPECT_NEAR(otsh::median(comparison.errors["delay"]), 0.15, 1e-12);
}

TEST(VerifyKit, ClassesOfTheFullCase) {
    auto comparison = compare(read("ours_full.lib"), read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    std::vector<std::string> classes;
    for (const auto& [name, errors] : comparison.errors) classes.push_back(name);
    EXPECT_EQ(classes, (std::vector<std::string>{"delay", "hold_rising", "setup_rising", "slew"}));
    EXPECT_NEAR(otsh::median(comparison.errors["setup_rising"]), 0.10, 1e-12);
    EXPECT_NEAR(otsh::median(comparison.errors["hold_rising"]), 0.20, 1e-12);
    EXPECT_NEAR(otsh::median(comparison.errors["slew"]), 0.0, 1e-12);
    EXPECT_EQ(comparison.errors["setup_rising"].size(), 8u);
}

TEST(VerifyKit, OneDimensionalTableAgainstItself) {
    auto comparison = compare(read("one_d.lib"), read("one_d.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    const auto& errors = comparison.errors["setup_rising"];
    ASSERT_EQ(errors.size(), 3u);
    for (double error : errors) EXPECT_EQ(error, 0.0);
}

TEST(VerifyKit, OneDimensionalTableAgainstAnother) {
    auto comparison = compare(read("one_d.lib"), read("one_d_other.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    // kit (0.2, 0.4, 0.8) -> (0.3, 0.5, 0.6): at 0.1 it extrapolates to 0.2, at 0.3 it is 0.4 and at
    // 0.6 (middle of the last interval) 0.55, against ours 0.10, 0.20 and 0.50
    const auto& errors = comparison.errors["setup_rising"];
    ASSERT_EQ(errors.size(), 3u);
    EXPECT_NEAR(errors[0], 0.5, 1e-12);
    EXPECT_NEAR(errors[1], 0.5, 1e-12);
    EXPECT_NEAR(errors[2], 0.05 / 0.55, 1e-12);
}

TEST(VerifyKit, OneDimensionalAgainstTwoDimensionalIsAProblem) {
    auto comparison = compare(read("one_d.lib"), read("kit.lib"));
    ASSERT_TRUE(mentions(comparison.problems, "c/D/CLK/setup_rising/rise_constraint: ours is 1-D and the kit's 2-D"));
}

TEST(VerifyKit, TransposedTemplateWithTransposedValuesMatchesTheKit) {
    // Every table of ours declares its two variables in the other order from the kit's and holds
    // the kit's data transposed. Our cell_rise sits at the off-grid midpoints, loads (0.02, 0.06) by
    // slews (0.2, 0.6).
    auto comparison = compare(read("ours_swapped.lib"), read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    ASSERT_EQ(comparison.by_table.size(), 6u);
    for (const auto& [table, errors] : comparison.by_table) {
        ASSERT_EQ(errors.size(), 4u) << table;
        for (double error : errors) EXPECT_NEAR(error, 0.0, 1e-12) << table;
    }
}

TEST(VerifyKit, TransposedTemplateWithValuesInTheKitsOrderMisses) {
    // Our cell_rise declares total_output_net_capacitance first, over loads (0.02, 0.06) and
    // slews (0.2, 0.6), but holds its values in the kit's order. The kit at the midpoints: (0.2, 0.02)
    // 2.75, (0.2, 0.06) 4.75, (0.6, 0.02) 5.75 and (0.6, 0.06) 9.25, each from four unequal corners.
    // Our entry at capacitance 0.02 and slew 0.6 holds 4.75 where the kit has 5.75, and at 0.06 and
    // 0.2 it holds 5.75 where the kit has 4.75.
    auto comparison = compare(read("ours_misordered.lib"), read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    const auto& delay = comparison.by_table.at("c/Q/CLK/rising_edge/cell_rise");
    ASSERT_EQ(delay.size(), 4u);
    EXPECT_NEAR(delay[0], 0.0, 1e-12);
    EXPECT_NEAR(delay[1], 1.0 / 5.75, 1e-12);
    EXPECT_NEAR(delay[2], 1.0 / 4.75, 1e-12);
    EXPECT_NEAR(delay[3], 0.0, 1e-12);
}

TEST(VerifyKit, TemplateIndexesServeATableWithoutItsOwn) {
    liberty::Group ours = read("ours_full.lib");
    erase_children(*timings_of(ours, "Q").front(), [](const liberty::Node& node) { return node.is_group("rise_transition"); });
    liberty::Group transition = liberty::make_group("rise_transition", {liberty::Value("del_2_2", true)});
    transition.children.push_back(liberty::make_complex("values", {liberty::Value("0.55, 1.0", true), liberty::Value("1.5, 2.5", true)}));
    timings_of(ours, "Q").front()->children.push_back(transition);
    auto comparison = compare(ours, read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    // the template's indexes, the kit's own grid, where only 0.55 against 0.5 differs
    const auto& slew = comparison.by_table.at("c/Q/CLK/rising_edge/rise_transition");
    ASSERT_EQ(slew.size(), 4u);
    EXPECT_NEAR(slew[0], 0.1, 1e-12);
    for (size_t i = 1; i < 4; ++i) EXPECT_NEAR(slew[i], 0.0, 1e-12);
}

TEST(VerifyKit, MissingTemplateFails) {
    liberty::Group ours = read("ours_full.lib");
    erase_children(ours, [](const liberty::Node& node) { return node.is_group("lu_table_template") && node.name() == "vio_2_2"; });
    auto comparison = compare(ours, read("kit_full.lib"));
    ASSERT_EQ(comparison.problems.size(), 4u);
    EXPECT_TRUE(mentions(comparison.problems, "c/D/CLK/hold_rising/fall_constraint: our template vio_2_2 is not in our library"));
    EXPECT_EQ(failures_of(comparison, true), 4 + 3);  // and three constraint classes with no entries

    liberty::Group kit = read("kit_full.lib");
    erase_children(kit, [](const liberty::Node& node) { return node.is_group("lu_table_template") && node.name() == "del_3_3"; });
    comparison = compare(read("ours_full.lib"), kit);
    ASSERT_EQ(comparison.problems.size(), 1u);
    EXPECT_TRUE(mentions(comparison.problems, "c/Q/CLK/rising_edge/cell_rise: the kit's template del_3_3 is not in the kit's library"));
    EXPECT_EQ(failures_of(comparison, true), 1 + 1);  // and a delay class with no entries
}

TEST(VerifyKit, TemplateWithoutVariablesFails) {
    liberty::Group ours = read("ours_full.lib");
    drop_variable(ours, "del_2_2", "variable_1");
    drop_variable(ours, "del_2_2", "variable_2");
    auto comparison = compare(ours, read("kit_full.lib"));
    ASSERT_EQ(comparison.problems.size(), 2u);
    EXPECT_TRUE(mentions(comparison.problems, "c/Q/CLK/rising_edge/cell_rise: our template del_2_2 names no variable_1 for its 2-D table"));

    liberty::Group kit = read("kit_full.lib");
    drop_variable(kit, "vio_2_2", "variable_2");
    comparison = compare(read("ours_full.lib"), kit);
    ASSERT_EQ(comparison.problems.size(), 4u);
    EXPECT_TRUE(mentions(comparison.problems, "c/D/CLK/setup_rising/rise_constraint: the kit's template vio_2_2 names no variable_2 for its 2-D table"));

    // a 1-D table without variable_1, with a variable_2, and a 2-D table with one variable twice
    liberty::Group one_d = read("one_d.lib");
    drop_variable(one_d, "constraint_3", "variable_1");
    EXPECT_TRUE(mentions(compare(one_d, read("one_d_other.lib")).problems, "our template constraint_3 names no variable_1 for its 1-D table"));
    one_d = read("one_d.lib");
    set_variable(one_d, "constraint_3", "variable_2", "constrained_pin_transition");
    EXPECT_TRUE(mentions(compare(one_d, read("one_d_other.lib")).problems, "our template constraint_3 names variable_2, but its table is 1-D"));
    ours = read("ours_full.lib");
    set_variable(ours, "vio_2_2", "variable_2", "related_pin_transition");
    EXPECT_TRUE(mentions(compare(ours, read("kit_full.lib")).problems, "our template vio_2_2 names related_pin_transition twice"));
}

TEST(VerifyKit, VariablesOtherThanTheKitsFail) {
    liberty::Group ours = read("ours_full.lib");
    set_variable(ours, "del_2_2", "variable_1", "related_pin_transition");
    auto comparison = compare(ours, read("kit_full.lib"));
    ASSERT_EQ(comparison.problems.size(), 2u);
    EXPECT_TRUE(mentions(comparison.problems, "c/Q/CLK/rising_edge/cell_rise: our variables (related_pin_transition, "
                                              "total_output_net_capacitance) are not the kit's (input_net_transition, "
                                              "total_output_net_capacitance)"));
    EXPECT_EQ(failures_of(comparison, true), 2 + 3);  // and three delay and slew classes with no entries

    // the same in the kit's, and in a 1-D table
    liberty::Group kit = read("kit_full.lib");
    set_variable(kit, "vio_2_2", "variable_2", "total_output_net_capacitance");
    EXPECT_EQ(compare(read("ours_full.lib"), kit).problems.size(), 4u);
    liberty::Group one_d = read("one_d.lib");
    set_variable(one_d, "constraint_3", "variable_1", "constrained_pin_transition");
    EXPECT_TRUE(mentions(compare(one_d, read("one_d_other.lib")).problems,
                         "our variables (constrained_pin_transition) are not the kit's (related_pin_transition)"));
}

TEST(VerifyKit, KitAgainstItselfReadsEveryTemplate) {
    // every compared table of the kit's own cells has a template with a variable for each axis
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set";
    const std::vector<std::string> cells = {"sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtn_1",
                                            "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfsbp_1"};
    for (const char* corner : {"tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v60"}) {
        liberty::Group kit = liberty::parse_file(std::string(pdk_root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" +
                                                 corner + ".lib");
        auto comparison = otsh::compare_with_kit(kit, kit, cells);
        EXPECT_TRUE(comparison.problems.empty()) << corner << ": " << comparison.problems.front();
        EXPECT_EQ(comparison.by_table.size(), 59u) << corner;
        for (const auto& [table, errors] : comparison.by_table)
            for (double error : errors) EXPECT_NEAR(error, 0.0, 1e-12) << corner << " " << table;
    }
}

TEST(VerifyKit, MedianInBothOrders) {
    EXPECT_DOUBLE_EQ(otsh::median({0.3, 0.1, 0.2}), 0.2);
    EXPECT_DOUBLE_EQ(otsh::median({0.1, 0.3, 0.2}), 0.2);
    EXPECT_DOUBLE_EQ(otsh::median({0.4, 0.1}), 0.25);
    EXPECT_DOUBLE_EQ(otsh::median({0.1, 0.4}), 0.25);
    EXPECT_THROW(otsh::median({}), std::runtime_error);
}

TEST(VerifyKit, TableMissingFromKitIsAProblem) {
    auto comparison = compare(read("ours_unmatched.lib"), read("kit.lib"));
    ASSERT_EQ(comparison.problems.size(), 2u);
    EXPECT_TRUE(mentions(comparison.problems, "c/DX/CLK/setup_rising/rise_constraint: no such table in the kit's library"));
    EXPECT_TRUE(mentions(comparison.problems, "c/D/CLK/setup_rising/rise_constraint: kit table with no counterpart"));
}

TEST(VerifyKit, MissingKitTableOfAWrittenTypeFails) {
    liberty::Group ours = read("ours_full.lib");
    drop_timing(ours, "D", "hold_rising");
    auto comparison = compare(ours, read("kit_full.lib"));
    ASSERT_EQ(comparison.problems.size(), 2u);
    EXPECT_TRUE(mentions(comparison.problems, "c/D/CLK/hold_rising/fall_constraint: kit table with no counterpart in our library"));
    EXPECT_TRUE(mentions(comparison.problems, "c/D/CLK/hold_rising/rise_constraint: kit table with no counterpart in our library"));
    std::string printed;
    EXPECT_EQ(failures_of(comparison, true, &printed), 3);
    EXPECT_NE(printed.find("nokit_ff: FAIL, no hold_rising entries to compare"), std::string::npos) << printed;
    EXPECT_EQ(failures_of(comparison, false), 3);
}

TEST(VerifyKit, MissingDelayTableFails) {
    liberty::Group ours = read("ours_full.lib");
    erase_children(*timings_of(ours, "Q").front(), [](const liberty::Node& node) { return node.is_group("rise_transition"); });
    auto comparison = compare(ours, read("kit_full.lib"));
    ASSERT_EQ(comparison.problems.size(), 1u);
    EXPECT_TRUE(mentions(comparison.problems, "c/Q/CLK/rising_edge/rise_transition: kit table with no counterpart"));
}

TEST(VerifyKit, MissingKitTableOfTheNextReleaseIsNamedAndPasses) {
    auto comparison = compare(read("ours_full.lib"), read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    ASSERT_EQ(comparison.not_compared.size(), 2u);
    EXPECT_TRUE(mentions(texts(comparison.not_compared), "c/CLK/CLK/min_pulse_width/fall_constraint ot-setuphold:arc:min_pulse_width"));
    EXPECT_TRUE(mentions(texts(comparison.not_compared), "c/CLK/CLK/min_pulse_width/rise_constraint ot-setuphold:arc:min_pulse_width"));
    std::string printed;
    EXPECT_EQ(failures_of(comparison, true, &printed), 0);
    EXPECT_NE(printed.find("nokit_ff: not compared: c/CLK/CLK/min_pulse_width/rise_constraint (the next release's, pending as ot-setuphold:arc:min_pulse_width)\n"), std::string::npos) << printed;

    // a next-release table whose row has left the pending list fails
    EXPECT_EQ(failures_of(comparison, true, &printed, {"ot-setuphold:arc:recovery", "ot-setuphold:arc:removal"}), 2);
    EXPECT_NE(printed.find("nokit_ff: FAIL, not compared: c/CLK/CLK/min_pulse_width/rise_constraint, and ot-setuphold:arc:min_pulse_width is not on the pending list\n"), std::string::npos) << printed;

    liberty::Group kit = read("kit_full.lib");
    set_timing_type(kit, "CLK", "min_pulse_width", "recovery_rising");
    EXPECT_TRUE(mentions(texts(compare(read("ours_full.lib"), kit).not_compared), "rise_constraint ot-setuphold:arc:recovery"));
    set_timing_type(kit, "CLK", "recovery_rising", "removal_falling");
    EXPECT_TRUE(mentions(texts(compare(read("ours_full.lib"), kit).not_compared), "rise_constraint ot-setuphold:arc:removal"));
}

TEST(VerifyKit, KitTableOfAnUnlistedTypeFails) {
    liberty::Group kit = read("kit_full.lib");
    set_timing_type(kit, "CLK", "min_pulse_width", "non_seq_setup_rising");
    auto comparison = compare(read("ours_full.lib"), kit);
    EXPECT_TRUE(comparison.not_compared.empty());
    ASSERT_EQ(comparison.problems.size(), 2u);
    EXPECT_TRUE(mentions(comparison.problems, "timing type non_seq_setup_rising, which this release neither writes"));
}

TEST(VerifyKit, ScalarTableOfOursFails) {
    liberty::Group ours = read("ours_full.lib");
    for (auto& node : timings_of(ours, "Q").front()->children)
        if (node.is_group("cell_rise")) {
            node = liberty::make_group("cell_rise", {liberty::Value("scalar", true)});
            node.children.push_back(liberty::make_complex("values", {liberty::Value("7.0", true)}));
        }
    auto comparison = compare(ours, read("kit_full.lib"));
    ASSERT_EQ(comparison.problems.size(), 1u);
    EXPECT_TRUE(mentions(comparison.problems, "c/Q/CLK/rising_edge/cell_rise: a scalar table yields no entries"));
    EXPECT_TRUE(comparison.errors["delay"].empty());
    EXPECT_EQ(failures_of(comparison, true), 2);  // the table, and a delay class with no entries
}

TEST(VerifyKit, CellMissingFromEitherLibraryFails) {
    auto comparison = otsh::compare_with_kit(read("ours_full.lib"), read("kit_full.lib"), {"c", "nokit_cell"});
    EXPECT_TRUE(mentions(comparison.problems, "nokit_cell: not in our library"));
    EXPECT_TRUE(mentions(comparison.problems, "nokit_cell: not in the kit's library"));
}

TEST(VerifyKit, ConditionedTableOfOursMeetsTheKitsTableOfItsArc) {
    liberty::Group ours = read("ours_full.lib");
    for (auto* timing : timings_of(ours, "D"))
        timing->children.push_back(liberty::make_simple("when", liberty::Value("SCE", true)));
    auto comparison = compare(ours, read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    EXPECT_EQ(comparison.errors["setup_rising"].size(), 8u);
    EXPECT_EQ(comparison.by_table.count("c/D/CLK/setup_rising/rise_constraint when SCE"), 1u);
}

TEST(VerifyKit, KitWithSeveralConditionsIsMatchedByWhen) {
    // the kit's setup_rising twice, under SCE with its own values and under !SCE with ours
    liberty::Group kit = read("kit_full.lib");
    liberty::Group ours = read("ours_full.lib");
    liberty::Group& pin = pin_of(kit, "D");
    liberty::Node conditioned = *timings_of(kit, "D").front();
    liberty::Node other = *timings_of(ours, "D").front();
    conditioned.children.push_back(liberty::make_simple("when", liberty::Value("SCE", true)));
    other.children.push_back(liberty::make_simple("when", liberty::Value("!SCE", true)));
    drop_timing(kit, "D", "setup_rising");
    pin.children.push_back(other);
    pin.children.push_back(conditioned);

    auto unconditioned = compare(ours, kit);
    EXPECT_TRUE(mentions(unconditioned.problems, "c/D/CLK/setup_rising/rise_constraint: the kit has 2 such tables and not exactly one with this when"));

    for (auto* timing : timings_of(ours, "D"))
        timing->children.push_back(liberty::make_simple("when", liberty::Value("SCE", true)));
    // ours under SCE meets the kit's SCE tables, and the kit's !SCE tables have no counterpart
    auto matched = compare(ours, kit);
    ASSERT_EQ(matched.problems.size(), 2u);
    EXPECT_TRUE(mentions(matched.problems, "c/D/CLK/setup_rising/rise_constraint when !SCE: kit table with no counterpart"));
    EXPECT_NEAR(otsh::median(matched.errors["setup_rising"]), 0.10, 1e-12);
    EXPECT_EQ(matched.not_compared.size(), 2u);
}

TEST(VerifyKit, MedianAtEachBound) {
    // delays and slews against 20%, constraints against 25%
    for (const char* name : {"delay", "slew"}) {
        EXPECT_EQ(failures_of(classes_with(name, 0.2001), true), 1) << name;
        EXPECT_EQ(failures_of(classes_with(name, 0.1999), true), 0) << name;
    }
    for (const char* name : {"setup_rising", "hold_rising"}) {
        EXPECT_EQ(failures_of(classes_with(name, 0.2501), true), 1) << name;
        EXPECT_EQ(failures_of(classes_with(name, 0.2499), true), 0) << name;
    }
    std::string printed;
    failures_of(classes_with("hold_rising", 0.2501), true, &printed);
    EXPECT_NE(printed.find("nokit_ff: hold_rising median error 25.01% of 1 entries, bound 25%: FAIL"), std::string::npos) << printed;
    EXPECT_NE(printed.find("nokit_ff: setup_rising median error 1.00% of 1 entries, bound 25%: PASS"), std::string::npos) << printed;
}

TEST(VerifyKit, ClearAndPresetTakeTheDelayAndSlewBound) {
    for (const char* name : {"clear and preset delay", "clear and preset slew"}) {
        EXPECT_EQ(failures_of(classes_with(name, 0.2001), true), 1) << name;
        EXPECT_EQ(failures_of(classes_with(name, 0.1999), true), 0) << name;
    }
    // counted in the delays and slews total, not in the constraints
    std::string printed;
    failures_of(classes_with("clear and preset delay", 0.5), true, &printed);
    EXPECT_NE(printed.find("nokit_ff: clear and preset delay median error 50.00% of 1 entries, bound 20%: FAIL"),
              std::string::npos) << printed;
    EXPECT_NE(printed.find("delays and slews median error 1.00% of 3 entries"), std::string::npos) << printed;
    EXPECT_NE(printed.find("constraints median error 1.00% of 2 entries"), std::string::npos) << printed;
}

TEST(VerifyKit, FailingClassFailsInEitherOrder) {
    // one class past its bound beside one under it, in both orders; the totals pass
    otsh::KitComparison first = classes_with("delay", 0.3);
    otsh::KitComparison second = classes_with("slew", 0.3);
    EXPECT_EQ(failures_of(first, true), 1);
    EXPECT_EQ(failures_of(second, true), 1);
    otsh::KitComparison early = classes_with("hold_rising", 0.3);
    otsh::KitComparison late = classes_with("setup_rising", 0.3);
    EXPECT_EQ(failures_of(early, true), 1);
    EXPECT_EQ(failures_of(late, true), 1);
    std::string printed;
    failures_of(first, true, &printed);
    EXPECT_NE(printed.find("delays and slews median error 15.50% of 2 entries, bound 20%: PASS"), std::string::npos) << printed;
}

TEST(VerifyKit, OtherCornersArePrintedNotGated) {
    std::string printed;
    EXPECT_EQ(failures_of(classes_with("delay", 0.5), false, &printed), 0);
    EXPECT_NE(printed.find("nokit_ff: delay median error 50.00% of 1 entries, bound 20%: not gated here"), std::string::npos) << printed;
}

TEST(VerifyKit, ClassWithNoEntriesFails) {
    otsh::KitComparison comparison = classes_with("delay", 0.01);
    comparison.errors["setup_rising"].clear();
    std::string printed;
    EXPECT_EQ(failures_of(comparison, true, &printed), 1);
    EXPECT_NE(printed.find("nokit_ff: FAIL, no setup_rising entries to compare"), std::string::npos) << printed;
    comparison.errors.erase("slew");
    EXPECT_EQ(failures_of(comparison, true), 2);
}

TEST(VerifyKit, ClassOfTables) {
    EXPECT_EQ(otsh::table_class("cell_fall"), "delay");
    EXPECT_EQ(otsh::table_class("fall_transition"), "slew");
    EXPECT_EQ(otsh::table_class("fall_constraint"), "constraint");
    EXPECT_EQ(otsh::table_class("rise_power"), "");
    EXPECT_EQ(otsh::arc_class("hold_falling", "rise_constraint"), "hold_falling");
    EXPECT_EQ(otsh::arc_class("falling_edge", "cell_rise"), "delay");
    EXPECT_EQ(otsh::arc_class("clear", "fall_transition"), "clear and preset slew");
    EXPECT_EQ(otsh::arc_class("preset", "cell_rise"), "clear and preset delay");
    EXPECT_TRUE(otsh::timing_class("clear and preset delay"));
    EXPECT_FALSE(otsh::timing_class("hold_rising"));
    for (const char* type : {"setup_rising", "setup_falling", "hold_rising", "hold_falling", "rising_edge",
                             "falling_edge", "combinational", "clear", "preset"})
        EXPECT_TRUE(otsh::written_timing_type(type)) << type;
    for (const char* type : {"min_pulse_width", "recovery_rising", "removal_rising", "non_seq_setup_rising"})
        EXPECT_FALSE(otsh::written_timing_type(type)) << type;
}

// verify kit over a build folder holding `ours` as lib/nokit_ff.lib, with kit_full.lib as the kit
namespace {

struct Scratch {
    fs::path dir;
    otsh::Config config;
    std::string pending = cases + "pending";

    Scratch(const std::string& name, const std::string& ours, const std::string& kit = cases + "kit_full.lib") {
        dir = fs::temp_directory_path() / ("otsh-kit-" + name + "-" + std::to_string(::getpid()));
        fs::remove_all(dir);
        fs::create_directories(dir / "lib");
        if (!ours.empty()) fs::copy_file(ours, dir / "lib" / "nokit_ff.lib");
        config.build = dir.string();
        otsh::Corner corner;
        corner.name = "nokit_ff";
        corner.kit_lib = kit;
        config.corners.push_back(corner);
        otsh::CellConfig cell;
        cell.name = "c";
        config.cells.push_back(cell);
        config.sample = {"c"};
        config.verify = limits();
        config.verify.kit_corners = {"nokit_ff"};
    }
    ~Scratch() { fs::remove_all(dir); }

    int run(std::string& printed) {
        std::ostringstream out;
        int status = otsh::verify_kit(config, otsh::Selection(), pending, out);
        printed = out.str();
        return status;
    }
};

}  // namespace

TEST(VerifyKit, CommandPassesOnTheFullCase) {
    Scratch scratch("pass", cases + "ours_full.lib");
    std::string printed;
    EXPECT_EQ(scratch.run(printed), 0) << printed;
    for (const char* line : {
             "nokit_ff: not compared: c/CLK/CLK/min_pulse_width/fall_constraint (the next release's, pending as ot-setuphold:arc:min_pulse_width)\n",
             "nokit_ff: c/Q/CLK/rising_edge/cell_rise                                median  15.00% of 4 entries\n",
             "nokit_ff: delay median error 15.00% of 4 entries, bound 20%: PASS\n",
             "nokit_ff: slew median error 0.00% of 4 entries, bound 20%: PASS\n",
             "nokit_ff: hold_rising median error 20.00% of 8 entries, bound 25%: PASS\n",
             "nokit_ff: setup_rising median error 10.00% of 8 entries, bound 25%: PASS\n",
             "nokit_ff: constraints median error 15.00% of 16 entries, bound 25%: PASS\n",
             "verify kit: PASS\n"})
        EXPECT_NE(printed.find(line), std::string::npos) << line << printed;
}

TEST(VerifyKit, CommandFailsOnAMissingOrGarbledLibrary) {
    std::string printed;
    Scratch missing("missing", "");
    EXPECT_EQ(missing.run(printed), 1);
    EXPECT_NE(printed.find("nokit_ff.lib is missing"), std::string::npos) << printed;

    Scratch garbled("garbled", std::string(OTSH_SOURCE_DIR) + "/tests/cases/liberty/garbled_token.lib");
    EXPECT_EQ(garbled.run(printed), 1);
    EXPECT_NE(printed.find("nokit_ff: FAIL, "), std::string::npos) << printed;
    EXPECT_NE(printed.find("verify kit: FAIL"), std::string::npos) << printed;

    Scratch garbled_kit("garbled_kit", cases + "ours_full.lib", std::string(OTSH_SOURCE_DIR) + "/tests/cases/liberty/garbled_token.lib");
    EXPECT_EQ(garbled_kit.run(printed), 1);
    Scratch no_kit("no_kit", cases + "ours_full.lib", cases + "nokit_absent.lib");
    EXPECT_EQ(no_kit.run(printed), 1);
}

TEST(VerifyKit, CommandFailsOnANamedCellMissingFromOurs) {
    Scratch scratch("cell", cases + "ours_full.lib");
    otsh::Selection selection;
    selection.cells = {"sky130_fd_sc_hd__nokit"};
    std::ostringstream out;
    EXPECT_EQ(otsh::verify_kit(scratch.config, selection, scratch.pending, out), 1);
    EXPECT_NE(out.str().find("nokit_ff: FAIL, sky130_fd_sc_hd__nokit: not in our library"), std::string::npos) << out.str();
}

TEST(VerifyKit, CommandFailsWithoutItsPendingList) {
    Scratch scratch("pending", cases + "ours_full.lib");
    scratch.pending = cases + "nokit_absent_pending";
    std::string printed;
    EXPECT_EQ(scratch.run(printed), 1);
    EXPECT_NE(printed.find("verify kit: FAIL, " + scratch.pending + ": cannot read the pending list"), std::string::npos) << printed;
    EXPECT_NE(printed.find("min_pulse_width is not on the pending list"), std::string::npos) << printed;
}

// The kit's dlxtn_1 as ours would write it (no min_pulse_width): the open latch's D to Q
// arc and the opening edge meet the kit's tables of their own timing_type, and the kit's
// min_pulse_width on GATE_N is named as not compared.
TEST(VerifyKit, LatchArcsMeetTheKitsOwnAndPulseWidthIsPending) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set";
    const std::string latch = "sky130_fd_sc_hd__dlxtn_1";
    liberty::Group kit = liberty::parse_file(std::string(pdk_root) +
                                             "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    auto timings = [&](liberty::Group& library, const std::string& pin) {
        std::vector<liberty::Group*> found;
        for (auto& node : library.find_group("cell", latch)->find_group("pin", pin)->children)
            if (node.is_group("timing")) found.push_back(&node);
        return found;
    };
    auto type_of = [](const liberty::Group* timing) { return timing->simple_value("timing_type")->text; };
    auto drop = [&](liberty::Group& library, const std::string& pin, const std::string& type) {
        erase_children(*library.find_group("cell", latch)->find_group("pin", pin), [&](const liberty::Node& node) {
            const liberty::Value* value = node.simple_value("timing_type");
            return node.is_group("timing") && value && value->text == type;
        });
    };
    liberty::Group ours = kit;
    drop(ours, "GATE_N", "min_pulse_width");

    auto comparison = otsh::compare_with_kit(ours, kit, {latch});
    EXPECT_TRUE(comparison.problems.empty()) << comparison.problems.front();
    std::vector<std::string> classes;
    for (const auto& [name, errors] : comparison.errors) classes.push_back(name);
    EXPECT_EQ(classes, (std::vector<std::string>{"delay", "hold_rising", "setup_rising", "slew"}));
    EXPECT_EQ(comparison.errors["delay"].size(), 4u * 49);
    EXPECT_EQ(comparison.errors["slew"].size(), 4u * 49);
    for (const char* table : {"Q/D/combinational/cell_rise", "Q/D/combinational/fall_transition",
                              "Q/GATE_N/falling_edge/cell_fall", "Q/GATE_N/falling_edge/rise_transition"})
        EXPECT_EQ(comparison.by_table.count(latch + "/" + table), 1u) << table;
    EXPECT_EQ(texts(comparison.not_compared),
              (std::vector<std::string>{latch + "/GATE_N/GATE_N/min_pulse_width/fall_constraint ot-setuphold:arc:min_pulse_width"}));
    EXPECT_EQ(failures_of(comparison, true), 0);

    // the D to Q arc left out
    liberty::Group without = ours;
    drop(without, "Q", "combinational");
    EXPECT_TRUE(mentions(otsh::compare_with_kit(without, kit, {latch}).problems,
                         latch + "/Q/D/combinational/cell_rise: kit table with no counterpart"));

    // the opening edge written as the rising one
    liberty::Group rising = ours;
    for (auto* timing : timings(rising, "Q"))
        if (type_of(timing) == "falling_edge")
            for (auto& attribute : timing->children)
                if (attribute.kind == liberty::Kind::simple && attribute.keyword == "timing_type")
                    attribute.values.front().text = "rising_edge";
    auto swapped = otsh::compare_with_kit(rising, kit, {latch});
    EXPECT_TRUE(mentions(swapped.problems, latch + "/Q/GATE_N/rising_edge/cell_rise: no such table in the kit's library"));
    EXPECT_TRUE(mentions(swapped.problems, latch + "/Q/GATE_N/falling_edge/cell_rise: kit table with no counterpart"));
}

// a configured cell left out of the corner is named and not compared, where a cell missing
// from ours without that fails
TEST(VerifyKit, CellLeftOutOfTheCornerIsNotCompared) {
    Scratch scratch("left-out", cases + "ours_full.lib");
    otsh::CellConfig absent;
    absent.name = "sky130_fd_sc_hd__nokit";
    absent.left_out["nokit_ff"] = "its kit median missed";
    scratch.config.cells.push_back(absent);
    scratch.config.sample = {"c", "sky130_fd_sc_hd__nokit"};
    std::string printed;
    EXPECT_EQ(scratch.run(printed), 0) << printed;
    EXPECT_NE(printed.find("nokit_ff: sky130_fd_sc_hd__nokit is left out of this corner by the configuration: its kit "
                           "median missed"),
              std::string::npos)
        << printed;
    scratch.config.cells.back().left_out.clear();
    EXPECT_EQ(scratch.run(printed), 1);
    EXPECT_NE(printed.find("sky130_fd_sc_hd__nokit: not in our library"), std::string::npos) << printed;
}

namespace {

// A corner whose slew class pools 64 entries at 53.27% from one cell with 192 at 10% from
// another: the pooled class passes at 10%, and the first cell's own median is named.
otsh::KitComparison two_cells(const std::string& far_cell, const std::string& near_cell) {
    otsh::KitComparison comparison = classes_with("slew", 0.10);
    comparison.errors["slew"].clear();
    for (int k = 0; k < 64; ++k) {
        comparison.errors["slew"].push_back(0.5327);
        comparison.by_cell[far_cell]["slew"].push_back(0.5327);
    }
    for (int k = 0; k < 192; ++k) {
        comparison.errors["slew"].push_back(0.10);
        comparison.by_cell[near_cell]["slew"].push_back(0.10);
    }
    return comparison;
}

}  // namespace

TEST(VerifyKit, EachCellsOwnMedianIsShownAndAFarCellNamedInBothOrders) {
    // the far cell sorts first in one case and last in the other
    for (auto [far_cell, near_cell] : {std::pair<std::string, std::string>{"a_far", "b_near"},
                                       std::pair<std::string, std::string>{"b_far", "a_near"}}) {
        std::string printed;
        EXPECT_EQ(failures_of(two_cells(far_cell, near_cell), true, &printed), 0) << printed;
        EXPECT_NE(printed.find("nokit_ff: slew median error 10.00% of 256 entries, bound 20%: PASS"), std::string::npos)
            << printed;
        EXPECT_NE(printed.find("nokit_ff:   " + far_cell + " alone: slew median error 53.27% of 64 entries, over the "
                                                           "class bound (shown, not gated)"),
                  std::string::npos)
            << printed;
        EXPECT_NE(printed.find("nokit_ff:   " + near_cell + " alone: slew median error 10.00% of 192 entries\n"),
                  std::string::npos)
            << printed;
        EXPECT_NE(printed.find("nokit_ff: cells whose own class median is over its bound (the gate is the pooled "
                               "class):\nnokit_ff:   " + far_cell + " slew 53.27% against 20%\n"),
                  std::string::npos)
            << printed;
        EXPECT_EQ(printed.find(near_cell + " slew 10.00% against"), std::string::npos) << printed;
    }
}

TEST(VerifyKit, CellJustOverAndJustUnderItsClassBound) {
    for (auto [error, over] : {std::pair<double, bool>{0.2001, true}, std::pair<double, bool>{0.1999, false}}) {
        otsh::KitComparison comparison = classes_with("delay", error);
        comparison.by_cell["c"]["delay"] = {error};
        std::string printed;
        failures_of(comparison, true, &printed);
        EXPECT_EQ(printed.find("c alone: delay median error") != std::string::npos, true) << printed;
        EXPECT_EQ(printed.find("over the class bound") != std::string::npos, over) << printed;
        EXPECT_EQ(printed.find("no cell's own class median is over its bound") != std::string::npos, !over) << printed;
    }
}

// a class that one table fills: the cell's own median is that table's
TEST(VerifyKit, ClassOfOneTableGivesTheCellItsTablesMedian) {
    otsh::KitComparison comparison = classes_with("setup_rising", 0.01);
    comparison.errors["setup_rising"] = {0.05, 0.30, 0.07};
    comparison.by_cell["c"]["setup_rising"] = {0.05, 0.30, 0.07};
    comparison.by_table["c/D/CLK/setup_rising/rise_constraint"] = {0.05, 0.30, 0.07};
    std::string printed;
    EXPECT_EQ(failures_of(comparison, true, &printed), 0) << printed;
    EXPECT_NE(printed.find("setup_rising median error 7.00% of 3 entries, bound 25%: PASS"), std::string::npos) << printed;
    EXPECT_NE(printed.find("c alone: setup_rising median error 7.00% of 3 entries\n"), std::string::npos) << printed;
}

// compare_with_kit files each entry under its cell as well as its class
TEST(VerifyKit, ComparisonKeepsEachCellsEntries) {
    liberty::Group ours = read("ours_full.lib");
    liberty::Group kit = read("kit_full.lib");
    otsh::KitComparison comparison = otsh::compare_with_kit(ours, kit, {"c"});
    ASSERT_EQ(comparison.by_cell.size(), 1u);
    size_t pooled = 0, own = 0;
    for (const auto& [name, errors] : comparison.errors) pooled += errors.size();
    for (const auto& [name, errors] : comparison.by_cell["c"]) own += errors.size();
    EXPECT_GT(own, 0u);
    EXPECT_EQ(own, pooled);
}

namespace {

// every timing group of a pin of cell c under one when
void condition(liberty::Group& library, const std::string& pin, const std::string& when) {
    for (auto* timing : timings_of(library, pin))
        timing->children.push_back(liberty::make_simple("when", liberty::Value(when, true)));
}

// a library written to a scratch file for the command, removed with it
struct ScratchFile {
    fs::path path;
    ScratchFile(const liberty::Group& library, const std::string& name) {
        path = fs::temp_directory_path() / ("otsh-kit-" + name + "-" + std::to_string(::getpid()) + ".lib");
        liberty::write_file(library, path.string());
    }
    ~ScratchFile() { fs::remove(path); }
};

const std::string scan_condition = "D&!SCD|!D&SCD";

}  // namespace

// The kit writes the scan flop's constraints without a when, so each conditioned table of ours
// meets the kit's only table of its key. Each such comparison is named, and the summary counts them.
TEST(VerifyKit, ConditionedTableAgainstTheKitsUnconditionedIsNamed) {
    liberty::Group ours = read("ours_full.lib");
    condition(ours, "D", scan_condition);
    auto comparison = compare(ours, read("kit_full.lib"));
    EXPECT_TRUE(comparison.problems.empty());
    ASSERT_EQ(comparison.other_condition.size(), 4u);
    for (const auto& table : comparison.other_condition) {
        EXPECT_EQ(table.when, scan_condition);
        EXPECT_EQ(table.kit_when, "");
    }

    ScratchFile file(ours, "conditioned");
    Scratch scratch("conditioned", file.path.string());
    std::string printed;
    EXPECT_EQ(scratch.run(printed), 0) << printed;
    for (const char* table : {"setup_rising/rise_constraint", "setup_rising/fall_constraint",
                              "hold_rising/rise_constraint", "hold_rising/fall_constraint"})
        EXPECT_NE(printed.find("nokit_ff: c/D/CLK/" + std::string(table) + " when " + scan_condition +
                               ": compared with the kit's table without a condition\n"),
                  std::string::npos)
            << table << "\n" << printed;
    EXPECT_NE(printed.find("nokit_ff: setup_rising median error 10.00% of 8 entries, bound 25%: PASS\n"), std::string::npos)
        << printed;
    EXPECT_NE(printed.find("verify kit: PASS, 4 conditioned tables compared with the kit's table without a condition\n"),
              std::string::npos)
        << printed;
}

// Two kit tables of the key without a when give a conditioned table of ours no counterpart: ours
// fails as unmatched, and each kit table as having no counterpart.
TEST(VerifyKit, KitWithTwoUnconditionedTablesOfTheKeyMatchesNone) {
    liberty::Group kit = read("kit_full.lib");
    liberty::Node twin = *timings_of(kit, "D").front();
    ASSERT_EQ(twin.simple_value("timing_type")->text, "setup_rising");
    pin_of(kit, "D").children.push_back(twin);
    liberty::Group ours = read("ours_full.lib");
    condition(ours, "D", "SCE");

    auto comparison = compare(ours, kit);
    ASSERT_EQ(comparison.problems.size(), 6u);
    for (const char* table : {"rise_constraint", "fall_constraint"}) {
        std::string key = std::string("c/D/CLK/setup_rising/") + table;
        EXPECT_TRUE(mentions(comparison.problems, key + " when SCE: the kit has 2 such tables and not exactly one with this when"));
        EXPECT_EQ(std::count(comparison.problems.begin(), comparison.problems.end(),
                             key + ": kit table with no counterpart in our library"),
                  2);
    }
    // the hold tables, one of a key in the kit, still meet theirs
    ASSERT_EQ(comparison.other_condition.size(), 2u);
    for (const auto& table : comparison.other_condition)
        EXPECT_NE(table.table.find("/hold_rising/"), std::string::npos) << table.table;
    std::string printed;
    EXPECT_EQ(failures_of(comparison, true, &printed), 6 + 1);  // and a setup_rising class with no entries
    EXPECT_NE(printed.find("nokit_ff: FAIL, no setup_rising entries to compare"), std::string::npos) << printed;

    ScratchFile ours_file(ours, "twin-ours");
    ScratchFile kit_file(kit, "twin-kit");
    Scratch scratch("twin", ours_file.path.string(), kit_file.path.string());
    EXPECT_EQ(scratch.run(printed), 1) << printed;
    EXPECT_NE(printed.find("verify kit: FAIL, 2 conditioned tables compared with the kit's table without a condition\n"),
              std::string::npos)
        << printed;

    // ours without a when meets neither either
    auto unconditioned = compare(read("ours_full.lib"), kit);
    EXPECT_TRUE(mentions(unconditioned.problems,
                         "c/D/CLK/setup_rising/rise_constraint: the kit has 2 such tables and not exactly one with this when"));
    EXPECT_EQ(unconditioned.problems.size(), 6u);
}

TEST(VerifyKit, SameWhenOnBothSidesIsNotNamed) {
    liberty::Group ours = read("ours_full.lib");
    liberty::Group kit = read("kit_full.lib");
    condition(ours, "D", scan_condition);
    condition(kit, "D", scan_condition);
    auto comparison = compare(ours, kit);
    EXPECT_TRUE(comparison.problems.empty());
    EXPECT_TRUE(comparison.other_condition.empty());
    EXPECT_EQ(comparison.by_table.count("c/D/CLK/hold_rising/fall_constraint when " + scan_condition), 1u);

    ScratchFile ours_file(ours, "same-ours");
    ScratchFile kit_file(kit, "same-kit");
    Scratch scratch("same", ours_file.path.string(), kit_file.path.string());
    std::string printed;
    EXPECT_EQ(scratch.run(printed), 0) << printed;
    EXPECT_EQ(printed.find("compared with the kit's table"), std::string::npos) << printed;
    EXPECT_NE(printed.find("verify kit: PASS\n"), std::string::npos) << printed;
}

// the kit's only table of a key under another when is compared, and named with the kit's when
TEST(VerifyKit, KitTableOfAnotherWhenIsNamedWithIt) {
    liberty::Group ours = read("ours_full.lib");
    liberty::Group kit = read("kit_full.lib");
    condition(ours, "D", "SCE");
    condition(kit, "D", "!SCE");
    ScratchFile ours_file(ours, "other-ours");
    ScratchFile kit_file(kit, "other-kit");
    Scratch scratch("other", ours_file.path.string(), kit_file.path.string());
    std::string printed;
    EXPECT_EQ(scratch.run(printed), 0) << printed;
    EXPECT_NE(printed.find("nokit_ff: c/D/CLK/setup_rising/rise_constraint when SCE: compared with the kit's table when "
                           "!SCE\n"),
              std::string::npos)
        << printed;
    EXPECT_NE(printed.find("verify kit: PASS, 4 tables compared with the kit's table of another condition\n"),
              std::string::npos)
        << printed;
}
