#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "characterize/delay.h"
#include "standin.h"
#include "liberty/header.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;
const std::string cases = source + "/tests/cases/delay";

CellConfig standin_cell() { return standin::flop("standin_ff"); }

CellBench standin_bench() { return standin::bench(); }

DelayArc arc_for(Edge output_edge) {
    for (const auto& arc : clock_arcs(standin_cell()))
        if (arc.output_edge == output_edge) return arc;
    throw std::runtime_error("no arc");
}

spice::RunOutcome run(const spice::Deck& deck) { return standin::run(deck, "delay"); }

spice::RunOutcome outcome_of(const std::string& text) { return standin::outcome_of(text); }

std::string two_by_two(const std::string& replace_from = "", const std::string& replace_to = "") {
    std::string text =
        "status@0_0 = 0\ndelay@0_0 = 3e-10\ntransition@0_0 = 2e-11\n"
        "status@0_1 = 0\ndelay@0_1 = 4e-10\ntransition@0_1 = 1e-10\n"
        "status@1_0 = 0\ndelay@1_0 = 5e-10\ntransition@1_0 = 3e-11\n"
        "status@1_1 = 0\ndelay@1_1 = 6e-10\ntransition@1_1 = 2e-10\n";
    if (!replace_from.empty()) {
        size_t at = text.find(replace_from);
        if (at == std::string::npos) throw std::runtime_error("no " + replace_from);
        text.replace(at, replace_from.size(), replace_to);
    }
    return text;
}

const std::vector<double> slews = {0.01, 0.05};
const std::vector<double> loads = {0.001, 0.01};

}  // namespace

// parsing

TEST(DelayParse, ReadsEveryPointInNanoseconds) {
    Thresholds t;
    DelayTables tables = parse_delay(outcome_of(two_by_two()), "deck", slews, loads, t);
    EXPECT_EQ(tables.delay.index_1, slews);
    EXPECT_EQ(tables.delay.index_2, loads);
    EXPECT_DOUBLE_EQ(tables.delay.values[1][0], 0.5);
    EXPECT_DOUBLE_EQ(tables.transition.values[0][1], 0.1);
    t.slew_derate = 0.5;
    tables = parse_delay(outcome_of(two_by_two()), "deck", slews, loads, t);
    EXPECT_DOUBLE_EQ(tables.transition.values[0][1], 0.2);
}

TEST(DelayParse, MissingLineFails) {
    EXPECT_THROW(parse_delay(outcome_of(two_by_two("delay@1_0 = 5e-10\n", "")), "deck", slews, loads, {}),
                 std::runtime_error);
    EXPECT_THROW(parse_delay(outcome_of(two_by_two("status@1_1 = 0\n", "")), "deck", slews, loads, {}),
                 std::runtime_error);
    EXPECT_THROW(parse_delay(outcome_of(two_by_two("transition@0_0 = 2e-11\n", "")), "deck", slews, loads, {}),
                 std::runtime_error);
}

TEST(DelayParse, NonNumericValueFails) {
    EXPECT_THROW(parse_delay(outcome_of(two_by_two("delay@0_1 = 4e-10", "delay@0_1 = 4e-10x")), "deck", slews,
                             loads, {}),
                 std::runtime_error);
}

TEST(DelayParse, NonZeroStatusFails) {
    EXPECT_THROW(parse_delay(outcome_of(two_by_two("status@0_1 = 0", "status@0_1 = 1")), "deck", slews, loads, {}),
                 std::runtime_error);
    EXPECT_THROW(parse_delay(outcome_of(two_by_two("status@1_1 = 0", "status@1_1 = 2")), "deck", slews, loads, {}),
                 std::runtime_error);
}

TEST(DelayParse, FailedRunAndNonPositiveTransitionFail) {
    spice::RunOutcome failed = outcome_of(two_by_two());
    failed.ok = false;
    failed.error = "ngspice exited with status 1";
    EXPECT_THROW(parse_delay(failed, "deck", slews, loads, {}), std::runtime_error);
    EXPECT_THROW(parse_delay(outcome_of(two_by_two("transition@1_0 = 3e-11", "transition@1_0 = -3e-11")), "deck",
                             slews, loads, {}),
                 std::runtime_error);
}

TEST(DelayParse, ThresholdsFromHeader) {
    liberty::Header h;
    h.input_threshold_pct_rise = 41;
    h.input_threshold_pct_fall = 42;
    h.output_threshold_pct_rise = 43;
    h.output_threshold_pct_fall = 44;
    h.slew_lower_threshold_pct_rise = 11;
    h.slew_upper_threshold_pct_rise = 91;
    h.slew_lower_threshold_pct_fall = 12;
    h.slew_upper_threshold_pct_fall = 92;
    h.slew_derate_from_library = 0.7;
    Thresholds t = thresholds_of(h);
    EXPECT_EQ(t.input_rise, 41);
    EXPECT_EQ(t.input_fall, 42);
    EXPECT_EQ(t.output_rise, 43);
    EXPECT_EQ(t.output_fall, 44);
    EXPECT_EQ(t.slew_lower_rise, 11);
    EXPECT_EQ(t.slew_upper_rise, 91);
    EXPECT_EQ(t.slew_lower_fall, 12);
    EXPECT_EQ(t.slew_upper_fall, 92);
    EXPECT_EQ(t.slew_derate, 0.7);
}

// decks on the stand-in, whose Q rises through 20, 50, 80% at 210, 240, 300 ps and
// falls through 80, 50, 20% at 215, 260, 330 ps; the clock ramp begins at 50 ps

TEST(DelayDeck, StandInRise) {
    std::string text = read_text_file(source + "/templates/delay.sp");
    spice::Deck deck = delay_deck(text, standin_cell(), standin_bench(), arc_for(Edge::rise), slews, loads, {});
    DelayTables tables = parse_delay(run(deck), deck.label, slews, loads, {});
    for (size_t j = 0; j < 2; ++j) {
        // clock midpoint at 50 ps plus half of slew / 0.6
        EXPECT_NEAR(tables.delay.values[0][j], 0.240 - 0.050 - 0.5 * 0.01 / 0.6, 2e-6);
        EXPECT_NEAR(tables.delay.values[1][j], 0.240 - 0.050 - 0.5 * 0.05 / 0.6, 2e-6);
        EXPECT_NEAR(tables.transition.values[0][j], 0.090, 2e-6);
        EXPECT_NEAR(tables.transition.values[1][j], 0.090, 2e-6);
    }
}

TEST(DelayDeck, StandInFall) {
    std::string text = read_text_file(source + "/templates/delay.sp");
    spice::Deck deck = delay_deck(text, standin_cell(), standin_bench(), arc_for(Edge::fall), slews, loads, {});
    DelayTables tables = parse_delay(run(deck), deck.label, slews, loads, {});
    for (size_t j = 0; j < 2; ++j) {
        EXPECT_NEAR(tables.delay.values[0][j], 0.260 - 0.050 - 0.5 * 0.01 / 0.6, 2e-6);
        EXPECT_NEAR(tables.delay.values[1][j], 0.260 - 0.050 - 0.5 * 0.05 / 0.6, 2e-6);
        EXPECT_NEAR(tables.transition.values[0][j], 0.115, 2e-6);
        EXPECT_NEAR(tables.transition.values[1][j], 0.115, 2e-6);
    }
}

TEST(DelayDeck, StandInOtherThresholds) {
    // clock at 40% with its slew between 10 and 90%; Q rising at 60% between 10 and 90%;
    // Q falling at 40% between 70 and 30%; derate 0.5
    Thresholds t;
    t.input_rise = 40;
    t.output_rise = 60;
    t.slew_lower_rise = 10;
    t.slew_upper_rise = 90;
    t.output_fall = 40;
    t.slew_lower_fall = 30;
    t.slew_upper_fall = 70;
    t.slew_derate = 0.5;
    std::string text = read_text_file(source + "/templates/delay.sp");
    spice::Deck rise = delay_deck(text, standin_cell(), standin_bench(), arc_for(Edge::rise), slews, loads, t);
    DelayTables rising = parse_delay(run(rise), rise.label, slews, loads, t);
    spice::Deck fall = delay_deck(text, standin_cell(), standin_bench(), arc_for(Edge::fall), slews, loads, t);
    DelayTables falling = parse_delay(run(fall), fall.label, slews, loads, t);
    for (size_t i = 0; i < 2; ++i) {
        double ramp = slews[i] * 0.5 / 0.8;
        // rising: 60% at 260 ps, 10% at 205 ps, 90% at 350 ps
        EXPECT_NEAR(rising.delay.values[i][0], 0.260 - 0.050 - 0.4 * ramp, 2e-6);
        EXPECT_NEAR(rising.transition.values[i][1], 0.145 / 0.5, 4e-6);
        // falling: 40% at 283.333 ps, 70% at 230 ps, 30% at 306.667 ps
        EXPECT_NEAR(falling.delay.values[i][1], 0.260 + 0.070 / 3 - 0.050 - 0.4 * ramp, 2e-6);
        EXPECT_NEAR(falling.transition.values[i][0], (0.070 * 2 / 3 + 0.030) / 0.5, 4e-6);
    }
}

TEST(DelayDeck, InputWithoutSideStateFails) {
    std::string text = read_text_file(source + "/templates/delay.sp");
    DelayArc arc = arc_for(Edge::rise);
    arc.holds.clear();
    EXPECT_THROW(delay_deck(text, standin_cell(), standin_bench(), arc, slews, loads, {}), std::runtime_error);
    arc = arc_for(Edge::rise);
    arc.holds["SCE"] = false;
    EXPECT_THROW(delay_deck(text, standin_cell(), standin_bench(), arc, slews, loads, {}), std::runtime_error);
}

// arcs and ports

TEST(ClockArcs, FlopLatchAndInvertedOutput) {
    auto arcs = clock_arcs(standin_cell());
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].input, "CLK");
    EXPECT_EQ(arcs[0].input_edge, Edge::rise);
    EXPECT_EQ(arcs[0].output_edge, Edge::rise);
    EXPECT_TRUE(arcs[0].holds.at("D"));
    EXPECT_FALSE(arcs[0].iq_before);
    EXPECT_EQ(arcs[1].output_edge, Edge::fall);
    EXPECT_FALSE(arcs[1].holds.at("D"));
    EXPECT_TRUE(arcs[1].iq_before);

    CellConfig latch = standin_cell();
    latch.storage = "latch";
    latch.clocked_on = "!GATE_N";
    latch.functions = {{"Q_N", "IQ_N"}};
    arcs = clock_arcs(latch, {{"RESET_B", true}});
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].input, "GATE_N");
    EXPECT_EQ(arcs[0].input_edge, Edge::fall);
    // Q_N rises when the stored value falls
    EXPECT_EQ(arcs[0].output_edge, Edge::rise);
    EXPECT_FALSE(arcs[0].holds.at("D"));
    EXPECT_TRUE(arcs[0].iq_before);
    EXPECT_TRUE(arcs[0].holds.at("RESET_B"));

    // a scan flop stores D with SCE low, and SCD stays at the old value
    CellConfig scan = standin_cell();
    scan.next_state = "(D&!SCE) | (SCD&SCE)";
    arcs = clock_arcs(scan);
    ASSERT_EQ(arcs.size(), 2u);
    for (const auto& arc : arcs) {
        bool rises = arc.output_edge == Edge::rise;
        EXPECT_EQ(arc.holds.at("D"), rises) << arc.label();
        EXPECT_FALSE(arc.holds.at("SCE")) << arc.label();
        EXPECT_EQ(arc.holds.at("SCD"), !rises) << arc.label();
        EXPECT_EQ(arc.iq_before, !rises) << arc.label();
    }
    // an enable flop stores D with DE high
    CellConfig enable = standin_cell();
    enable.next_state = "(D&DE) | (IQ&!DE)";
    arcs = clock_arcs(enable);
    ASSERT_EQ(arcs.size(), 2u);
    for (const auto& arc : arcs) {
        bool rises = arc.output_edge == Edge::rise;
        EXPECT_EQ(arc.holds.at("D"), rises) << arc.label();
        EXPECT_TRUE(arc.holds.at("DE")) << arc.label();
        EXPECT_EQ(arc.holds.count("IQ"), 0u) << arc.label();
    }
    // a next state that no level of its first pin's side state can store throws
    CellConfig toggle = standin_cell();
    toggle.next_state = "D ^ IQ";
    EXPECT_THROW(clock_arcs(toggle), std::runtime_error);
}

TEST(CellPorts, ReadsContinuedSubcktLine) {
    fs::path file = fs::temp_directory_path() / ("otsh-ports-" + std::to_string(::getpid()) + ".spice");
    {
        std::ofstream out(file);
        out << "* two cells\n.subckt other A Y\n.ends\n.SUBCKT standin_ff CLK D\n+ VGND VNB VPB VPWR\n+ Q\nr1 Q VGND 1k\n.ends\n";
    }
    CellPorts ports = cell_ports(standin_cell(), file.string());
    EXPECT_EQ(ports.order, (std::vector<std::string>{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    EXPECT_EQ(ports.inputs, (std::vector<std::string>{"CLK", "D"}));
    EXPECT_EQ(ports.outputs, (std::vector<std::string>{"Q"}));
    EXPECT_EQ(instance_connections(ports), "clk d vgnd vgnd vpwr vpwr q");
    CellConfig missing = standin_cell();
    missing.name = "nokit_ff";
    EXPECT_THROW(cell_ports(missing, file.string()), std::runtime_error);
    fs::remove(file);
}

// interpolation and the refinement study

namespace {

// corners all differ; index_1 has three points so the last interval differs from the first
Table uneven_table() {
    Table t;
    t.index_1 = {0.1, 0.3, 1.0};
    t.index_2 = {0.01, 0.05};
    t.values = {{1.0, 2.0}, {3.0, 7.0}, {4.0, 11.0}};
    return t;
}

}  // namespace

TEST(Interpolate, OffGridInBothAxesAndLastInterval) {
    Table t = uneven_table();
    EXPECT_DOUBLE_EQ(interpolate(t, 0.3, 0.05), 7.0);
    // a quarter into the first slew interval, half into the load interval
    EXPECT_NEAR(interpolate(t, 0.15, 0.03), 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 7.0,
                1e-12);
    // last interval: 0.65 is half way from 0.3 to 1.0, load at a quarter
    EXPECT_NEAR(interpolate(t, 0.65, 0.02), 0.5 * 0.75 * 3.0 + 0.5 * 0.75 * 4.0 + 0.5 * 0.25 * 7.0 + 0.5 * 0.25 * 11.0,
                1e-12);
    // beyond the last points: the last intervals, extended
    EXPECT_NEAR(interpolate(t, 1.35, 0.05), 11.0 + 0.5 * (11.0 - 7.0), 1e-12);
    EXPECT_NEAR(interpolate(t, 0.3, 0.07), 7.0 + 0.5 * (7.0 - 3.0), 1e-12);
}

TEST(Interpolate, MalformedTableFails) {
    Table t = uneven_table();
    t.values[1].pop_back();
    EXPECT_THROW(interpolate(t, 0.2, 0.02), std::runtime_error);
    t = uneven_table();
    t.values.pop_back();
    EXPECT_THROW(interpolate(t, 0.2, 0.02), std::runtime_error);
}

TEST(Study, Midpoints) {
    auto g = with_midpoints({0.01, 0.04, 0.16}, Midpoint::geometric);
    ASSERT_EQ(g.size(), 5u);
    EXPECT_NEAR(g[1], 0.02, 1e-15);
    EXPECT_NEAR(g[3], 0.08, 1e-15);
    auto a = with_midpoints({0.01, 0.04, 0.16}, Midpoint::arithmetic);
    EXPECT_NEAR(a[1], 0.025, 1e-15);
    EXPECT_NEAR(a[3], 0.10, 1e-15);
    EXPECT_DOUBLE_EQ(a[4], 0.16);
}

namespace {

// a bilinear surface on axes with midpoints, so that every midpoint is interpolated exactly
Table planar_with_midpoints() {
    Table t;
    t.index_1 = {0.1, 0.2, 0.3, 0.4, 0.5};
    t.index_2 = {1.0, 1.5, 2.0};
    for (double x : t.index_1) {
        t.values.emplace_back();
        for (double y : t.index_2) t.values.back().push_back(1.0 + x + 2 * y + x * y);
    }
    return t;
}

}  // namespace

TEST(Study, ComparesOnlyOffGridPointsAndPicksWorst) {
    Table t = planar_with_midpoints();
    StudyTable exact = compare_midpoints("cell_rise", Midpoint::arithmetic, t);
    EXPECT_EQ(exact.points.size(), 15u - 6u);
    EXPECT_NEAR(exact.worst_percent().error_percent(), 0.0, 1e-12);

    // two misses of unequal size, tried in both orders
    for (int order = 0; order < 2; ++order) {
        Table bent = planar_with_midpoints();
        double small = 0.01, large = 0.05;
        bent.values[1][0] += order == 0 ? small : large;
        bent.values[2][1] += order == 0 ? large : small;
        StudyTable study = compare_midpoints("cell_rise", Midpoint::arithmetic, bent);
        const StudyPoint& worst = study.worst_ps();
        EXPECT_EQ(worst.i, order == 0 ? 2u : 1u);
        EXPECT_EQ(worst.j, order == 0 ? 1u : 0u);
        EXPECT_NEAR(worst.error_ps(), -large * 1e3, 1e-9);
        EXPECT_EQ(&study.worst_percent(), &worst);
    }
}

TEST(Study, ProposesPointsOnlyPastBothLimits) {
    std::vector<double> axis_1 = {0.1, 0.3, 0.5}, axis_2 = {1.0, 2.0};
    auto table_with = [](size_t i, size_t j, double simulated, double interpolated) {
        StudyTable t;
        t.name = "cell_rise";
        StudyPoint p;
        p.i = i;
        p.j = j;
        p.simulated = simulated;
        p.interpolated = interpolated;
        t.points.push_back(p);
        return t;
    };
    // 3.01% and 3.01 ps misses; 3.01% at 1.99 ps and 2.99% at 29.9 ps do not
    auto proposal = propose_axes({table_with(1, 0, 0.1, 0.1 * 1.0301)}, axis_1, axis_2, 3.0, 2.0);
    EXPECT_EQ(proposal.slews.size(), 4u);
    EXPECT_NEAR(proposal.slews[1], std::sqrt(0.1 * 0.3), 1e-15);
    EXPECT_EQ(proposal.loads, axis_2);
    proposal = propose_axes({table_with(1, 0, 0.0661, 0.0661 * 1.0301)}, axis_1, axis_2, 3.0, 2.0);
    EXPECT_EQ(proposal.slews, axis_1);
    proposal = propose_axes({table_with(3, 0, 1.0, 1.0299)}, axis_1, axis_2, 3.0, 2.0);
    EXPECT_EQ(proposal.slews, axis_1);
    // a load-interval miss adds to the load axis only
    proposal = propose_axes({table_with(2, 1, 1.0, 1.05)}, axis_1, axis_2, 3.0, 2.0);
    EXPECT_EQ(proposal.slews, axis_1);
    ASSERT_EQ(proposal.loads.size(), 3u);
    EXPECT_NEAR(proposal.loads[1], std::sqrt(2.0), 1e-15);
    EXPECT_EQ(proposal.reasons.size(), 1u);
}

// side states of a clear or preset arc

namespace {

DelayTables one_point(double delay, double transition) {
    DelayTables t;
    for (Table* table : {&t.delay, &t.transition}) {
        table->index_1 = {0.01, 0.1};
        table->index_2 = {0.001};
    }
    t.delay.values = {{delay}, {delay / 2}};
    t.transition.values = {{transition}, {transition / 2}};
    return t;
}

CellConfig clear_cell() {
    CellConfig cell = standin::flop("standin_clear");
    cell.clear = "!RESET_B";
    cell.master_nodes = {{"master", "IQ"}, {"master_n", "!IQ"}};
    cell.ports = {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"};
    return cell;
}

}  // namespace

TEST(SlowestState, GreatestDelayWithItsOwnTransitionInEitherOrder) {
    // the slower state has the shorter transition, which must come with it
    DelayTables idle = one_point(0.300, 0.050), active = one_point(0.360, 0.030);
    for (const auto& states : {std::vector<DelayTables>{idle, active}, std::vector<DelayTables>{active, idle}}) {
        DelayTables slowest = slowest_state(states);
        EXPECT_DOUBLE_EQ(slowest.delay.values[0][0], 0.360);
        EXPECT_DOUBLE_EQ(slowest.transition.values[0][0], 0.030);
        EXPECT_DOUBLE_EQ(slowest.delay.values[1][0], 0.180);
    }
    // a state that is slower at one point only gives that point alone
    DelayTables mixed = idle;
    mixed.delay.values[1][0] = 0.400;
    mixed.transition.values[1][0] = 0.011;
    DelayTables slowest = slowest_state({active, mixed});
    EXPECT_DOUBLE_EQ(slowest.delay.values[0][0], 0.360);
    EXPECT_DOUBLE_EQ(slowest.delay.values[1][0], 0.400);
    EXPECT_DOUBLE_EQ(slowest.transition.values[1][0], 0.011);
}

TEST(SlowestState, NoStateOrOtherAxesFail) {
    EXPECT_THROW(slowest_state({}), std::runtime_error);
    DelayTables other = one_point(0.3, 0.05);
    other.delay.index_1 = {0.01, 0.2};
    EXPECT_THROW(slowest_state({one_point(0.3, 0.05), other}), std::runtime_error);
}

TEST(AsyncSideStates, ClockIdleAndActiveDataLowAndHigh) {
    CellConfig cell = clear_cell();
    std::vector<DelayArc> arcs = async_arcs(cell);
    ASSERT_EQ(arcs.size(), 1u);
    std::vector<DelayArc> states = async_side_states(cell, arcs[0]);
    ASSERT_EQ(states.size(), 4u);
    std::vector<std::string> names;
    for (const auto& s : states) {
        names.push_back(s.state);
        EXPECT_TRUE(s.holds.at("CLK") == (s.state[3] == '1')) << s.state;
        EXPECT_TRUE(s.holds.at("D") == (s.state[6] == '1')) << s.state;
        EXPECT_TRUE(s.iq_before);
        EXPECT_EQ(s.label(), "RESET_B/Q/fall/" + s.state);
    }
    // the idle state with D at the stored value first
    EXPECT_EQ(names, (std::vector<std::string>{"CLK0_D1", "CLK0_D0", "CLK1_D1", "CLK1_D0"}));
}

TEST(AsyncSideStates, ArcWithoutClockOrDataLevelFails) {
    CellConfig cell = clear_cell();
    DelayArc arc = async_arcs(cell).at(0);
    for (const char* pin : {"CLK", "D"}) {
        DelayArc broken = arc;
        broken.holds.erase(pin);
        EXPECT_THROW(async_side_states(cell, broken), std::runtime_error) << pin;
    }
}

TEST(AsyncSideStates, ActiveClockSetsTheMasterAndNeedsIt) {
    CellConfig cell = clear_cell();
    std::string text = read_text_file(source + "/templates/delay.sp");
    std::vector<DelayArc> states = async_side_states(cell, async_arcs(cell).at(0));
    std::string idle = delay_deck(text, cell, standin_bench(), states[0], slews, loads, {}).text;
    std::string active = delay_deck(text, cell, standin_bench(), states[2], slews, loads, {}).text;
    EXPECT_EQ(idle.find("xdut.master"), std::string::npos);
    EXPECT_NE(active.find("v(xdut.master)=1.8"), std::string::npos);
    EXPECT_NE(active.find("v(xdut.master_n)=0"), std::string::npos);
    cell.master_nodes.clear();
    EXPECT_THROW(delay_deck(text, cell, standin_bench(), states[2], slews, loads, {}), std::runtime_error);
    EXPECT_NO_THROW(delay_deck(text, cell, standin_bench(), states[0], slews, loads, {}));
}

TEST(SideStateSummary, CountsEachStateAndTheIdleStatesWorstGap) {
    // idle slower at the first point, the other state at the second, by 60 ps of 360
    DelayTables idle = one_point(0.300, 0.05), active = one_point(0.360, 0.03);
    idle.delay.values[1][0] = 0.5;
    std::string text = side_state_summary({"CLK0_D1", "CLK1_D1"}, {idle, active});
    EXPECT_EQ(text, "slowest side state CLK0_D1 at 1 of 2, CLK1_D1 at 1 of 2; CLK0_D1 is up to 16.67% (60.00 ps) faster");
    // the other order: the first state is 0.18 against 0.5 at the second point
    std::string none = side_state_summary({"CLK1_D1", "CLK0_D1"}, {active, idle});
    EXPECT_NE(none.find("CLK1_D1 at 1 of 2, CLK0_D1 at 1 of 2"), std::string::npos) << none;
    EXPECT_NE(none.find("CLK1_D1 is up to 64.00% (320.00 ps) faster"), std::string::npos) << none;
    EXPECT_THROW(side_state_summary({"CLK0_D1"}, {idle, active}), std::runtime_error);
    EXPECT_THROW(side_state_summary({}, {}), std::runtime_error);
}
