#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <sstream>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "spice/runner.h"
#include "verify/replay.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;

fs::path scratch(const std::string& name) {
    fs::path dir = fs::temp_directory_path() / ("otsh-setuphold-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// the run folder is kept when the run fails, for its log
spice::RunOutcome run(const std::string& name, const std::string& text) {
    spice::RunOptions options;
    fs::path dir = scratch(name);
    options.build_dir = dir.string();
    options.workers = 1;
    options.use_cache = false;
    auto outcome = spice::run_decks({{name, text}}, options).at(0);
    if (outcome.ok) fs::remove_all(dir);
    return outcome;
}

Thresholds kit_like() {
    Thresholds t;
    t.input_rise = t.input_fall = t.output_rise = t.output_fall = 50;
    t.slew_lower_rise = t.slew_lower_fall = 20;
    t.slew_upper_rise = t.slew_upper_fall = 80;
    return t;
}

CellConfig dfxtp() {
    CellConfig cell;
    cell.name = "sky130_fd_sc_hd__dfxtp_4";
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = "D";
    cell.constrained = {"D"};
    cell.functions = {{"Q", "IQ"}};
    cell.state_nodes = {{"a_891_413", "IQ"}, {"a_1062_300", "!IQ"}};
    return cell;
}

// the behavioural flop of tests/cases/setuphold: setup 100 ps, hold -100 ps
Race standin_race() {
    CellConfig cell;
    cell.name = "standin_dff";
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = "D";
    cell.constrained = {"D"};
    cell.functions = {{"Q", "IQ"}};
    return races_of(cell).at(0);
}

Corner standin_corner() {
    Corner corner;
    corner.name = "standin";
    corner.process = "tt";
    corner.vdd = 1.8;
    corner.temp = 25;
    return corner;
}

BenchOptions standin_options() {
    BenchOptions options;
    options.templates = source + "/templates";
    options.netlist = source + "/tests/cases/setuphold/standin_dff.spice";
    options.thresholds = kit_like();
    options.criteria.contour_points = 1;
    options.tran_step = 5e-12;
    options.tran_max = 5e-12;
    options.reference_window = 0.2e-9;
    options.setup_default = {-0.3e-9, 0.3e-9};
    options.hold_default = {-0.3e-9, 0.3e-9};
    options.knee_default = {0, 50e-12};
    options.contour_default = {0, 50e-12};
    return options;
}

// The threshold bridge acts at the first time point past a crossing. Ramps of hundredths of a
// picosecond end at a breakpoint right after their crossing, so the known answer holds to that.
Grid standin_grid() {
    Grid grid;
    grid.clock_slews = {1e-5, 2e-5};
    grid.data_slews = {1e-5, 3e-5};
    return grid;
}

std::vector<PointResult> standin_search(const std::string& name, const BenchOptions& options) {
    Grid grid = standin_grid();
    auto deck = search_deck(standin_race(), standin_corner(), grid, options);
    auto outcome = run(name, deck.text);
    EXPECT_TRUE(outcome.ok) << outcome.error;
    return read_search(outcome, grid, {}, options.criteria.contour_points);
}

// setup_end within one resolution step (0.25 ps) above 100 ps, hold_end above -100 ps
void expect_known_ends(const std::vector<PointResult>& results) {
    ASSERT_EQ(results.size(), 4u);
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12) << r.point.row << "," << r.point.col;
        EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12) << r.point.row << "," << r.point.col;
        EXPECT_GT(r.trials, 3);
    }
}

}  // namespace

// races

TEST(Races, NextStateDGivesARisingAndAFallingRace) {
    auto races = races_of(dfxtp());
    ASSERT_EQ(races.size(), 2u);
    const Race& rising = races[0];
    const Race& falling = races[1];
    EXPECT_EQ(rising.clock, "CLK");
    EXPECT_EQ(rising.clock_edge, Edge::rise);
    EXPECT_EQ(rising.pin, "D");
    EXPECT_EQ(rising.output, "Q");
    EXPECT_EQ(rising.outcome, Outcome::flop_switches);
    EXPECT_EQ(rising.data_edge, Edge::rise);
    EXPECT_EQ(rising.stored_old, 0);
    EXPECT_EQ(rising.stored_new, 1);
    EXPECT_EQ(rising.output_old, 0);
    // the storing edge before the race sees D at its old level, and no input changes after it
    EXPECT_EQ(rising.storing, (std::map<std::string, int>{{"D", 0}}));
    EXPECT_TRUE(history_edges(rising, Criteria{}).empty());
    EXPECT_EQ(falling.data_edge, Edge::fall);
    EXPECT_EQ(falling.stored_old, 1);
    EXPECT_EQ(falling.stored_new, 0);
    EXPECT_EQ(falling.output_new, 0);
    EXPECT_EQ(falling.storing, (std::map<std::string, int>{{"D", 1}}));
}

TEST(Races, InvertedClockAndLatchEnableStoreOnTheirEdges) {
    CellConfig cell = dfxtp();
    cell.clocked_on = "!CLK";
    EXPECT_EQ(races_of(cell).at(0).clock_edge, Edge::fall);
    cell.storage = "latch";
    cell.clocked_on = "!GATE_N";
    auto races = races_of(cell);
    EXPECT_EQ(races.at(0).clock, "GATE_N");
    EXPECT_EQ(races.at(0).clock_edge, Edge::rise);
    EXPECT_EQ(races.at(0).outcome, Outcome::latch_switches);
}

TEST(Races, EachEndIsBoundByItsOutcomesQuantity) {
    EXPECT_EQ(bound_of(Outcome::flop_switches, Side::setup), Bound::pushout);
    EXPECT_EQ(bound_of(Outcome::flop_switches, Side::hold), Bound::pushout);
    EXPECT_EQ(bound_of(Outcome::latch_switches, Side::setup), Bound::pushout);
    EXPECT_EQ(bound_of(Outcome::latch_switches, Side::hold), Bound::excursion);
    EXPECT_EQ(bound_of(Outcome::output_holds, Side::setup), Bound::excursion);
    EXPECT_EQ(bound_of(Outcome::output_holds, Side::hold), Bound::excursion);

    // the races a flop and a latch give
    for (const auto& race : races_of(dfxtp())) {
        EXPECT_EQ(bound_of(race.outcome, Side::setup), Bound::pushout) << race.label();
        EXPECT_EQ(bound_of(race.outcome, Side::hold), Bound::pushout) << race.label();
    }
    CellConfig latch = dfxtp();
    latch.storage = "latch";
    latch.clocked_on = "!GATE_N";
    for (const auto& race : races_of(latch)) {
        EXPECT_EQ(bound_of(race.outcome, Side::setup), Bound::pushout) << race.label();
        EXPECT_EQ(bound_of(race.outcome, Side::hold), Bound::excursion) << race.label();
    }
    EXPECT_EQ(side_name(Side::hold), "hold");
    EXPECT_EQ(bound_name(Bound::excursion), "excursion");
}

namespace {

CellConfig scan_flop() {
    CellConfig cell = dfxtp();
    cell.name = "sky130_fd_sc_hd__sdfxtp_2";
    cell.next_state = "(D&!SCE) | (SCD&SCE)";
    cell.constrained = {"D", "SCD", "SCE"};
    return cell;
}

CellConfig enable_flop() {
    CellConfig cell = dfxtp();
    cell.name = "sky130_fd_sc_hd__edfxtp_1";
    cell.next_state = "(D&DE) | (IQ&!DE)";
    cell.constrained = {"D", "DE"};
    return cell;
}

// one race as the list below writes it
struct Expected {
    std::string label, when, side;  // side: the held pins as PIN=LEVEL, in name order
    int stored_old, stored_new;
    Outcome outcome;
    std::string storing;  // the inputs at the storing edge before the race, as side is written
};

std::string levels_text(const std::map<std::string, int>& levels) {
    std::string text;
    for (const auto& [pin, level] : levels) text += (text.empty() ? "" : " ") + pin + "=" + std::to_string(level);
    return text;
}

std::string side_text(const Race& race) { return levels_text(race.side); }

void expect_races(const CellConfig& cell, const std::vector<Expected>& expected) {
    std::vector<Race> races = races_of(cell);
    ASSERT_EQ(races.size(), expected.size()) << cell.name;
    for (size_t k = 0; k < races.size(); ++k) {
        const Race& r = races[k];
        const Expected& e = expected[k];
        EXPECT_EQ(r.label(), cell.name + "/" + e.label);
        EXPECT_EQ(r.when, e.when) << e.label;
        EXPECT_EQ(r.sdf_cond, e.when) << e.label;
        EXPECT_EQ(side_text(r), e.side) << e.label;
        EXPECT_EQ(r.stored_old, e.stored_old) << e.label;
        EXPECT_EQ(r.stored_new, e.stored_new) << e.label;
        EXPECT_EQ(r.output_old, e.stored_old) << e.label;
        EXPECT_EQ(r.output_new, e.stored_new) << e.label;
        EXPECT_EQ((int)r.outcome, (int)e.outcome) << e.label;
        // the storing edge before the race stores the old value
        EXPECT_EQ(levels_text(r.storing), e.storing) << e.label;
        EXPECT_EQ(r.table_label(), cell.name + "/" + r.pin + "/" + edge_name(r.data_edge));
    }
}

}  // namespace

// The races of the two functions, written out from the architecture's cell table: D when !SCE,
// SCD when SCE, SCE when D and SCD differ (both orders); D when DE, DE when D and Q differ (both
// orders). Pins outside the side state sit at the constrained pin's old level, and DE falling
// with D and Q differing keeps Q.
TEST(Races, ScanAndEnableFlopsFromTheirFunctions) {
    const Outcome sw = Outcome::flop_switches, holds = Outcome::output_holds;
    expect_races(scan_flop(), {
                                  {"D/rise/SCE0", "!SCE", "SCD=0 SCE=0", 0, 1, sw, "D=0 SCD=0 SCE=0"},
                                  {"D/fall/SCE0", "!SCE", "SCD=1 SCE=0", 1, 0, sw, "D=1 SCD=1 SCE=0"},
                                  {"SCD/rise/SCE1", "SCE", "D=0 SCE=1", 0, 1, sw, "D=0 SCD=0 SCE=1"},
                                  {"SCD/fall/SCE1", "SCE", "D=1 SCE=1", 1, 0, sw, "D=1 SCD=1 SCE=1"},
                                  {"SCE/rise/D1_SCD0", "D&!SCD|!D&SCD", "D=1 SCD=0", 1, 0, sw, "D=1 SCD=0 SCE=0"},
                                  {"SCE/rise/D0_SCD1", "D&!SCD|!D&SCD", "D=0 SCD=1", 0, 1, sw, "D=0 SCD=1 SCE=0"},
                                  {"SCE/fall/D1_SCD0", "D&!SCD|!D&SCD", "D=1 SCD=0", 0, 1, sw, "D=1 SCD=0 SCE=1"},
                                  {"SCE/fall/D0_SCD1", "D&!SCD|!D&SCD", "D=0 SCD=1", 1, 0, sw, "D=0 SCD=1 SCE=1"},
                              });
    expect_races(enable_flop(), {
                                    {"D/rise/DE1", "DE", "DE=1", 0, 1, sw, "D=0 DE=1"},
                                    {"D/fall/DE1", "DE", "DE=1", 1, 0, sw, "D=1 DE=1"},
                                    {"DE/rise/D1_IQ0", "D&!Q|!D&Q", "D=1", 0, 1, sw, "D=0 DE=1"},
                                    {"DE/rise/D0_IQ1", "D&!Q|!D&Q", "D=0", 1, 0, sw, "D=1 DE=1"},
                                    {"DE/fall/D1_IQ0", "D&!Q|!D&Q", "D=1", 0, 0, holds, "D=0 DE=1"},
                                    {"DE/fall/D0_IQ1", "D&!Q|!D&Q", "D=0", 1, 1, holds, "D=1 DE=1"},
                                });
    // a clear's level stays beside the side state
    CellConfig cleared = enable_flop();
    cleared.clear = "!RESET_B";
    for (const auto& race : races_of(cleared)) EXPECT_EQ(race.side.at("RESET_B"), 1) << race.label();
    // the plain flop keeps its labels and has no condition
    for (const auto& race : races_of(dfxtp())) {
        EXPECT_EQ(race.state, "");
        EXPECT_EQ(race.when, "");
        EXPECT_EQ(race.label(), race.table_label());
    }
}

TEST(Races, SensitizationOfEachPin) {
    Sensitization d = sensitize("(D&!SCE) | (SCD&SCE)", "D");
    EXPECT_EQ(d.support, std::vector<std::string>({"SCE"}));
    ASSERT_EQ(d.states.size(), 1u);
    EXPECT_EQ(state_label(d.support, d.states[0]), "SCE0");
    Sensitization sce = sensitize("(D&!SCE) | (SCD&SCE)", "SCE");
    EXPECT_EQ(sce.support, std::vector<std::string>({"D", "SCD"}));
    ASSERT_EQ(sce.states.size(), 2u);
    EXPECT_EQ(state_label(sce.support, sce.states[0]), "D1_SCD0");
    EXPECT_EQ(state_label(sce.support, sce.states[1]), "D0_SCD1");
    EXPECT_EQ(condition_text(sce, "IQ", "Q"), "D&!SCD|!D&SCD");
    Sensitization de = sensitize("(D&DE) | (IQ&!DE)", "DE");
    EXPECT_EQ(condition_text(de, "IQ", "Q"), "D&!Q|!D&Q");
    // the storage variable with no output to name it
    EXPECT_THROW(condition_text(de, "IQ", ""), std::runtime_error);
    // a pin with no condition
    EXPECT_EQ(condition_text(sensitize("D", "D"), "IQ", "Q"), "");
    // a pin the function does not name, and one it never decides
    EXPECT_THROW(sensitize("D&DE", "SCE"), std::runtime_error);
    EXPECT_THROW(sensitize("D | !D", "D"), std::runtime_error);
}

TEST(Races, FunctionWithoutARuleThrows) {
    CellConfig cell = dfxtp();
    // D never decides the stored value
    cell.next_state = "D | !D";
    EXPECT_THROW(races_of(cell), std::runtime_error);
    // a toggle has no steady stored value before D's rising race
    cell.next_state = "D ^ IQ";
    EXPECT_THROW(races_of(cell), std::runtime_error);
    // a constrained pin that the next state does not name
    cell.next_state = "(D&!SCE) | (SCD&SCE)";
    cell.constrained = {"D", "SE"};
    EXPECT_THROW(races_of(cell), std::runtime_error);
    // a garbled next state
    cell.constrained = {"D"};
    cell.next_state = "(D&!SCE | (SCD&SCE)";
    EXPECT_THROW(races_of(cell), std::runtime_error);
    cell = dfxtp();
    cell.functions = {{"Q", "D"}};
    EXPECT_THROW(races_of(cell), std::runtime_error);
}

// rendering

TEST(SearchDeck, RendersTheChosenPointsAndTheHistory) {
    Race race = races_of(dfxtp()).at(1);
    BenchOptions options;
    options.templates = source + "/templates";
    options.models = "/nokit/models.lib";
    options.netlist = "/nokit/cell.spice";
    options.ports = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    options.thresholds = kit_like();
    Grid grid;
    grid.clock_slews = {0.01, 0.5};
    grid.data_slews = {0.01, 0.5, 1.5};
    Corner corner = standin_corner();
    auto deck = search_deck(race, corner, grid, options, {{1, 2}});
    EXPECT_EQ(deck.label, "sky130_fd_sc_hd__dfxtp_4/standin/D/fall");
    EXPECT_EQ(deck.text.rfind("* setup and hold search", 0), 0u);
    EXPECT_NE(deck.text.find(".lib \"/nokit/models.lib\" tt\n"), std::string::npos);
    EXPECT_NE(deck.text.find("xdut clock data vgnd vgnd vpwr vpwr output sky130_fd_sc_hd__dfxtp_4\n"),
              std::string::npos);
    // no node is set: the storing edge of the history stores the old value
    EXPECT_EQ(deck.text.find("\n.ic"), std::string::npos);
    EXPECT_NE(deck.text.find("let store_time = 1e-09\n"), std::string::npos);
    EXPECT_NE(deck.text.find("let open_time = 1e-09\n"), std::string::npos);
    EXPECT_NE(deck.text.find("  * no input changes level after the storing edge\n"), std::string::npos);
    EXPECT_NE(deck.text.find("vhistory data_base 0 pwl(0 0 1p 0 2p 0)\n"), std::string::npos);
    EXPECT_NE(deck.text.find("compose point_rows values 1 1\n"), std::string::npos);
    EXPECT_NE(deck.text.find("compose point_cols values 2 2\n"), std::string::npos);
    EXPECT_NE(deck.text.find("compose data_slews values 1e-11 5e-10 1.5e-09\n"), std::string::npos);
    EXPECT_NE(deck.text.find("set num_threads=1\n"), std::string::npos);
    // D falling: old level vdd, the full ramp of a 20 to 80 % slew is slew / 0.6
    EXPECT_NE(deck.text.find("let data_old = 1.8\n"), std::string::npos);
    EXPECT_NE(deck.text.find("let lead_scale = 1.66666667\n"), std::string::npos);
    EXPECT_NE(deck.text.find("compose default_low values 0 (-1e-09) (-1e-09) 0 0 0 0\n"), std::string::npos);

    EXPECT_THROW(search_deck(race, corner, grid, options, {{2, 0}}), std::runtime_error);
    options.ports = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "SCE"};
    EXPECT_THROW(search_deck(race, corner, grid, options), std::runtime_error);
    options.ports = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    options.thresholds.slew_upper_fall = 20;
    EXPECT_THROW(search_deck(race, corner, grid, options), std::runtime_error);
}

TEST(SearchDeck, ParsePointReadsIAndJ) {
    Point point = parse_point("3,7");
    EXPECT_EQ(point.row, 3);
    EXPECT_EQ(point.col, 7);
    EXPECT_THROW(parse_point("3"), std::runtime_error);
    EXPECT_THROW(parse_point("3,x"), std::runtime_error);
    EXPECT_THROW(parse_point("3,7,1"), std::runtime_error);
    EXPECT_THROW(parse_point("-1,2"), std::runtime_error);
}

// bisection on the behavioural flop

TEST(StandIn, BracketBelowTheAnswerIsWidenedUp) {
    BenchOptions options = standin_options();
    options.setup_default = {-300e-12, -290e-12};
    options.hold_default = {-300e-12, -290e-12};
    expect_known_ends(standin_search("below", options));
}

TEST(StandIn, BracketAboveTheAnswerIsWidenedDown) {
    BenchOptions options = standin_options();
    options.setup_default = {150e-12, 160e-12};
    options.hold_default = {-50e-12, -40e-12};
    auto results = standin_search("above", options);
    expect_known_ends(results);
    // no interaction between the two skews: knee and contour sit on the ends
    for (const auto& r : results) {
        EXPECT_NEAR(r.knee_setup, 100.125e-12, 0.2e-12);
        EXPECT_NEAR(r.knee_hold, -99.875e-12, 0.2e-12);
        ASSERT_EQ(r.contour.size(), 2u);
        EXPECT_NEAR(r.contour[0].setup, 100.125e-12, 0.2e-12);
        EXPECT_GT(r.contour[0].hold, r.hold_end + 1e-12);
        EXPECT_NEAR(r.contour[1].hold, -99.875e-12, 0.2e-12);
        EXPECT_GT(r.contour[1].setup, r.setup_end + 1e-12);
    }
}

TEST(StandIn, AnswerAtABracketEnd) {
    BenchOptions options = standin_options();
    options.setup_default = {100e-12, 120e-12};
    options.hold_default = {-120e-12, -100e-12};
    expect_known_ends(standin_search("at_end", options));
}

TEST(StandIn, BracketOutOfReachFailsThePoint) {
    // 1 ps wide and 8 doublings reach 511 ps down, which stops short of 100 ps
    BenchOptions options = standin_options();
    options.setup_default = {800e-12, 801e-12};
    Grid grid;
    grid.clock_slews = {0.01};
    grid.data_slews = {0.01};
    auto deck = search_deck(standin_race(), standin_corner(), grid, options);
    auto outcome = run("reach", deck.text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, {}, 1);
    ASSERT_EQ(results.size(), 1u);
    EXPECT_FALSE(results[0].ok);
    EXPECT_EQ(results[0].status, 21);
    EXPECT_NE(results[0].problem.find("setup_end"), std::string::npos) << results[0].problem;
    EXPECT_FALSE(outcome.has("setup_end@0_0"));
    EXPECT_EQ(outcome.get("trials@0_0"), 1 + 2 + 8);
    EXPECT_THROW(require_all(results, "reach"), std::runtime_error);
    EXPECT_THROW(race_tables(results, grid, Library::conventional), std::runtime_error);
}

// The trap of standin_abort.spice stops ngspice in the first trial of point 0,1 with a data
// ramp, which is its t_ref trial (D's edge before the clock is a real ramp after the storing
// edge), and in no trial of the other points: at clock slew 0.1 ns the history's two clock
// ramps alone spend more than 50 ps mid-rail.
TEST(StandIn, AbortedTrialFailsOnlyItsPoint) {
    BenchOptions options = standin_options();
    options.netlist = source + "/tests/cases/setuphold/standin_abort.spice";
    Race race = standin_race();
    race.cell = "standin_abort";
    Grid grid;
    grid.clock_slews = {0.01, 0.1};
    grid.data_slews = {0.01, 0.1};
    spice::Deck deck = search_deck(race, standin_corner(), grid, options);
    EXPECT_EQ(deck.abort_marker, "abort@");
    spice::RunOptions run_options;
    fs::path dir = scratch("abort");
    run_options.build_dir = dir.string();
    run_options.workers = 1;
    run_options.use_cache = false;
    auto outcome = spice::run_decks({deck}, run_options).at(0);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    ASSERT_EQ(outcome.aborts.size(), 1u);
    EXPECT_NE(outcome.aborts[0].find("Timestep too small"), std::string::npos) << outcome.aborts[0];

    auto results = read_search(outcome, grid, {}, options.criteria.contour_points);
    ASSERT_EQ(results.size(), 4u);
    for (const auto& r : results) {
        if (r.point.row == 0 && r.point.col == 1) {
            EXPECT_FALSE(r.ok);
            EXPECT_EQ(r.status, 13);
            EXPECT_NE(r.problem.find("t_ref: the simulation stopped before its end at "), std::string::npos)
                << r.problem;
            EXPECT_NE(r.problem.find("Timestep too small"), std::string::npos) << r.problem;
            EXPECT_FALSE(outcome.has("setup_end@0_1"));
            std::cout << r.problem << "\n";
        } else {
            EXPECT_TRUE(r.ok) << r.point.row << "," << r.point.col << ": " << r.problem;
            EXPECT_GT(r.setup_end, 90e-12);
            EXPECT_LT(r.setup_end, 200e-12);
        }
    }
    EXPECT_THROW(require_all(results, "abort"), std::runtime_error);
    EXPECT_THROW(race_tables(results, grid, Library::conventional), std::runtime_error);
    fs::remove_all(dir);

    // the stopped point last in its deck, where ngspice's exit status would follow the stop
    std::vector<Point> points = {{1, 0}, {0, 1}};
    deck = search_deck(race, standin_corner(), grid, options, points);
    dir = scratch("abort_last");
    run_options.build_dir = dir.string();
    outcome = spice::run_decks({deck}, run_options).at(0);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    results = read_search(outcome, grid, points, options.criteria.contour_points);
    ASSERT_EQ(results.size(), 2u);
    EXPECT_TRUE(results[0].ok) << results[0].problem;
    EXPECT_FALSE(results[1].ok);
    EXPECT_EQ(results[1].status, 13);
    fs::remove_all(dir);

    // without the marker the same deck fails as a whole
    deck.abort_marker.clear();
    dir = scratch("abort_unmarked");
    run_options.build_dir = dir.string();
    outcome = spice::run_decks({deck}, run_options).at(0);
    EXPECT_FALSE(outcome.ok);
    EXPECT_NE(outcome.error.find("Timestep too small"), std::string::npos) << outcome.error;
    fs::remove_all(dir);
}

TEST(StandIn, ReplayMeasuresClockToQAndPushout) {
    BenchOptions options = standin_options();
    Replay replay;
    replay.clock_slew = 0.01;
    replay.data_slew = 0.01;
    replay.setup = 150e-12;
    replay.hold_ample = true;
    auto result = read_replay(run("replay", replay_deck(standin_race(), standin_corner(), replay, options).text));
    ASSERT_TRUE(result.ok) << result.problem;
    EXPECT_GT(result.t_ref, 20e-12);
    EXPECT_NEAR(result.tcq, result.t_ref, 0.2e-12);
    EXPECT_NEAR(result.pushout, 0, 0.01);

    replay.setup = 90e-12;
    result = read_replay(run("replay_short", replay_deck(standin_race(), standin_corner(), replay, options).text));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("status 71"), std::string::npos) << result.problem;

    // the same trial replayed for its excursion is read as a fail; Q stays low, a full swing
    // from the level it should end at
    replay.bound = Bound::excursion;
    result = read_replay(run("replay_excursion", replay_deck(standin_race(), standin_corner(), replay, options).text),
                         Bound::excursion);
    ASSERT_TRUE(result.ok) << result.problem;
    EXPECT_FALSE(result.pass);
    EXPECT_NEAR(result.excursion, 1, 1e-6);
    EXPECT_GT(result.t_ref, 20e-12);
}

namespace {

struct ReplayCase {
    Side side;
    double written;  // ps
    bool pass;
};

// The replay trials of each case on the stand-in, at the written value and past it, two outcomes
// a case in order.
std::vector<spice::RunOutcome> run_replay_cases(const std::string& name, Bound bound,
                                                const std::vector<ReplayCase>& cases, const BenchOptions& options) {
    std::vector<spice::Deck> decks;
    for (const auto& c : cases)
        for (const Replay& replay :
             replay_trials(bound, c.side, 1e-5, 1e-5, c.written * 1e-12, options.criteria.resolution)) {
            decks.push_back(replay_deck(standin_race(), standin_corner(), replay, options));
            decks.back().label += "/" + side_name(c.side) + "/" + std::to_string(decks.size());
        }
    EXPECT_EQ(decks.size(), 2 * cases.size());
    spice::RunOptions run_options;
    fs::path dir = scratch(name);
    run_options.build_dir = dir.string();
    run_options.workers = 1;
    run_options.use_cache = false;
    auto outcomes = spice::run_decks(decks, run_options);
    fs::remove_all(dir);
    return outcomes;
}

}  // namespace

// The stand-in's output flips at a setup of 100 ps and a hold of -100 ps. Each written value
// is replayed as an excursion-bound end, with the flip 0.1 ps inside the written value, 0.1 and
// 0.4 ps past it (pass) and 0.6 ps past it (the trial 0.5 ps past still passes, so the value
// is not the contour's). A replay 0.25 or 1 ps past, on the wrong side, or of the ample skew
// misses a case.
TEST(StandIn, ExcursionReplayJustInsideAndJustPastEachLimit) {
    BenchOptions options = standin_options();
    ASSERT_DOUBLE_EQ(options.criteria.resolution, 0.25e-12);
    std::vector<ReplayCase> cases = {
        {Side::setup, 99.9, false}, {Side::setup, 100.1, true}, {Side::setup, 100.4, true},
        {Side::setup, 100.6, false}, {Side::hold, -100.1, false}, {Side::hold, -99.9, true},
        {Side::hold, -99.6, true},  {Side::hold, -99.4, false},
    };
    auto outcomes = run_replay_cases("excursion_replay", Bound::excursion, cases, options);
    ASSERT_EQ(outcomes.size(), 2 * cases.size());
    for (size_t k = 0; k < cases.size(); ++k) {
        const ReplayCase& c = cases[k];
        ReplayResult at_value = read_replay(outcomes[2 * k], Bound::excursion);
        ReplayResult past = read_replay(outcomes[2 * k + 1], Bound::excursion);
        std::string name = side_name(c.side) + " " + std::to_string(c.written) + " ps";
        ASSERT_TRUE(at_value.ok) << name << ": " << at_value.problem;
        ASSERT_TRUE(past.ok) << name << ": " << past.problem;
        EXPECT_EQ(replay_two_sided(at_value, past), c.pass)
            << name << ": the written value " << (at_value.pass ? "passes" : "fails") << ", the value past it "
            << (past.pass ? "passes" : "fails");
    }
}

// The same flip replayed as a push-out-bound end: the trial at the written value must meet the
// criterion and the one a resolution step past it must not. The stand-in's Q is on time or lost,
// so the step past passes only where the flip lies more than a step past the written value.
// A replay two steps past, on the wrong side, or a lost trial read as a problem misses a case.
TEST(StandIn, PushoutReplayJustInsideAndJustPastEachLimit) {
    BenchOptions options = standin_options();
    ASSERT_DOUBLE_EQ(options.criteria.resolution, 0.25e-12);
    std::vector<ReplayCase> cases = {
        {Side::setup, 99.9, false}, {Side::setup, 100.1, true}, {Side::setup, 100.2, true},
        {Side::setup, 100.3, false}, {Side::hold, -100.1, false}, {Side::hold, -99.9, true},
        {Side::hold, -99.8, true},  {Side::hold, -99.7, false},
    };
    auto outcomes = run_replay_cases("pushout_replay", Bound::pushout, cases, options);
    ASSERT_EQ(outcomes.size(), 2 * cases.size());
    for (size_t k = 0; k < cases.size(); ++k) {
        const ReplayCase& c = cases[k];
        ReplayResult at_value = read_replay(outcomes[2 * k], Bound::pushout);
        ReplayResult past = read_replay(outcomes[2 * k + 1], Bound::pushout, true);
        std::string name = side_name(c.side) + " " + std::to_string(c.written) + " ps";
        ASSERT_TRUE(past.ok) << name << ": " << past.problem;
        // the written value is read only where its trial passed; a lost one is a problem there
        EXPECT_EQ(at_value.ok, c.written > 0 ? c.written > 100 : c.written > -100) << name << ": " << at_value.problem;
        EXPECT_EQ(replay_resolved(at_value, past, options.criteria.pushout), c.pass)
            << name << ": at the written value " << (at_value.ok ? "read" : at_value.problem) << ", one step past "
            << (past.pass ? "passes" : "lost");
        // a lost trial is an answer only where it was asked for
        if (!past.pass) {
            ReplayResult strict = read_replay(outcomes[2 * k + 1], Bound::pushout);
            EXPECT_FALSE(strict.ok) << name;
            EXPECT_NE(strict.problem.find("status 71"), std::string::npos) << strict.problem;
        }
    }
}

// the behavioural latch

// A clock ramp whose second half outlasts store_time would put the end of the storing ramp and the
// start of the return at one time, which ngspice refuses as non-increasing PWL time points: the
// clock stays at its new level one tran_step at least. The clock's history is probed in each trial.
TEST(StandIn, SlowClockKeepsItsHistoryCornersApart) {
    BenchOptions options = standin_options();
    options.criteria.contour_points = 0;
    options.criteria.store_time = 0.01e-9;
    options.criteria.open_time = 0.05e-9;
    Grid grid;
    grid.clock_slews = {0.1};
    grid.data_slews = {0.01};
    SearchScope scope;
    scope.knee = false;
    scope.contours = false;
    std::string text = search_deck(standin_race(), standin_corner(), grid, options, {}, scope).text;
    const std::string probes =
        "        let probe_top = back_start - clock_corners[4]\n"
        "        echo probe_top = $&probe_top\n";
    size_t at = text.find("        if have_older = 1\n");
    ASSERT_NE(at, std::string::npos);
    text.insert(at, probes);
    auto outcome = run("slow_clock", text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_NEAR(outcome.get("probe_top"), options.tran_step, 1e-14);
    auto results = read_search(outcome, grid, {}, 0, scope);
    ASSERT_TRUE(results.at(0).ok) << results.at(0).problem;
}

// A flop's t_ref trial has the pin's leading edge as a real ramp of the point's data slew after
// the storing edge, so every point simulates its own, also in a subset of the grid.
TEST(StandIn, FlopReferenceAtEveryPoint) {
    BenchOptions options = standin_options();
    options.criteria.contour_points = 0;
    Grid grid;
    grid.clock_slews = {1e-5, 2e-2};
    grid.data_slews = {1e-5, 3e-5, 2e-2};
    auto outcome = run("tref_rows", search_deck(standin_race(), standin_corner(), grid, options).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, {}, 0);
    ASSERT_EQ(results.size(), 6u);
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_EQ(r.search_trials.at(1), 1) << r.point.row << "," << r.point.col;
        EXPECT_GT(r.t_ref, 0);
    }
    EXPECT_NE(results[0].t_ref, results[3].t_ref);
    EXPECT_EQ(search_trials_text(results, 0).rfind("t_ref 1.0 (6 points)", 0), 0u) << search_trials_text(results, 0);

    std::vector<Point> points = {{1, 2}, {0, 1}, {1, 0}};
    auto subset = run("tref_subset", search_deck(standin_race(), standin_corner(), grid, options, points).text);
    ASSERT_TRUE(subset.ok) << subset.error;
    auto some = read_search(subset, grid, points, 0);
    ASSERT_EQ(some.size(), 3u);
    for (const auto& r : some) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_EQ(r.search_trials.at(1), 1);
    }
    EXPECT_EQ(some[0].t_ref, results[5].t_ref);
    EXPECT_EQ(some[1].t_ref, results[1].t_ref);
    EXPECT_EQ(some[2].t_ref, results[3].t_ref);
}

namespace {

// Each trial's search, window end and clock edge, echoed as window_N, search_N and clock_N.
std::string with_window_probes(std::string text) {
    std::string probes =
        "        echo window_$&trials = $&t_stop\n"
        "        echo search_$&trials = $&search\n"
        "        echo clock_$&trials = $&t_clock\n";
    size_t at = text.find("        if have_older = 1\n");
    if (at == std::string::npos) throw std::runtime_error("no place for the window probes");
    text.insert(at, probes);
    return text;
}

// the same deck with every trial in the general window
std::string general_window(const std::string& text) {
    std::string from = "let switching_flop = 1\n";
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no switching_flop line");
    return text.substr(0, at) + "let switching_flop = 0\n" + text.substr(at + from.size());
}

int trial_count(const spice::RunOutcome& outcome) {
    int n = 0;
    while (outcome.has("window_" + std::to_string(n + 1))) ++n;
    return n;
}

}  // namespace

TEST(SearchDeck, OnlyASwitchingFlopCutsItsEndWindow) {
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {1e-5};
    BenchOptions options = standin_options();
    EXPECT_NE(search_deck(standin_race(), standin_corner(), grid, options).text.find("let switching_flop = 1\n"),
              std::string::npos);
    Race holds = standin_race();
    holds.outcome = Outcome::output_holds;
    EXPECT_NE(search_deck(holds, standin_corner(), grid, options).text.find("let switching_flop = 0\n"),
              std::string::npos);
    BenchOptions latch = options;
    latch.netlist = source + "/tests/cases/setuphold/standin_latch.spice";
    CellConfig cell;
    cell.name = "standin_latch";
    cell.storage = "latch";
    cell.clocked_on = "!GATE_N";
    cell.next_state = "D";
    cell.constrained = {"D"};
    cell.functions = {{"Q", "IQ"}};
    EXPECT_NE(search_deck(races_of(cell).at(0), standin_corner(), grid, latch).text.find("let switching_flop = 0\n"),
              std::string::npos);
}

// The end searches of a switching flop stop at the clock edge plus (1 + pushout + 0.5) t_ref, never
// later than the general window, and the other searches keep the general window. Every trial is
// compared with the same deck run in the general window throughout, which makes the same trials.
TEST(StandIn, EndWindowIsCutAndCappedByTheGeneralWindow) {
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {1e-5};
    for (double pushout : {0.1, 100.0}) {
        BenchOptions options = standin_options();
        options.criteria.pushout = pushout;
        options.criteria.contour_points = 1;
        std::string text = with_window_probes(search_deck(standin_race(), standin_corner(), grid, options).text);
        std::string name = pushout < 1 ? "window_cut" : "window_capped";
        auto cut = run(name, text);
        auto general = run(name + "_general", general_window(text));
        ASSERT_TRUE(cut.ok) << cut.error;
        ASSERT_TRUE(general.ok) << general.error;
        int trials = trial_count(cut);
        ASSERT_GT(trials, 10);
        ASSERT_EQ(trials, trial_count(general));
        auto r = read_search(cut, grid, {}, 1).at(0);
        auto g = read_search(general, grid, {}, 1).at(0);
        ASSERT_TRUE(r.ok) << r.problem;
        ASSERT_TRUE(g.ok) << g.problem;
        EXPECT_EQ(r.setup_end, g.setup_end);
        EXPECT_EQ(r.hold_end, g.hold_end);
        EXPECT_EQ(r.knee_setup, g.knee_setup);

        int shorter = 0;
        for (int n = 1; n <= trials; ++n) {
            std::string at = std::to_string(n);
            int search = (int)cut.get("search_" + at);
            ASSERT_EQ(search, (int)general.get("search_" + at));
            double window = cut.get("window_" + at), today = general.get("window_" + at);
            if ((search == 2 || search == 3) && pushout < 1) {
                EXPECT_LE(window, today) << "trial " << n;
                // the echoed times and t_ref carry 6 significant digits, 5e-15 s at about 1 ns
                EXPECT_GE(window, cut.get("clock_" + at) + (1.5 + pushout) * r.t_ref - 2e-14) << "trial " << n;
                shorter += window < today - 1e-12 ? 1 : 0;
            } else {
                EXPECT_EQ(window, today) << "pushout " << pushout << ", trial " << n << ", search " << search;
            }
        }
        if (pushout < 1) {
            EXPECT_GT(shorter, 4);
        }
    }
}

namespace {

CellConfig standin_latch_cell() {
    CellConfig cell;
    cell.name = "standin_latch";
    cell.storage = "latch";
    cell.clocked_on = "!GATE_N";
    cell.next_state = "D";
    cell.constrained = {"D"};
    cell.functions = {{"Q", "IQ"}};
    return cell;
}

BenchOptions standin_latch_options() {
    BenchOptions options = standin_options();
    options.netlist = source + "/tests/cases/setuphold/standin_latch.spice";
    options.reference_window = 0.5e-9;
    return options;
}

}  // namespace

// The reference trial keeps GATE_N low from its reopening after the history to its end, and its D-to-Q is the stand-in's 150 ps to
// within 0.2 ps (the bridges act at the first time point past a crossing). The ends are the
// stand-in's 100 and -100 ps within one resolution step above.
TEST(StandInLatch, ReferenceTrialIsTheOpenDelayAndTheEndsAreKnown) {
    Race race = races_of(standin_latch_cell()).at(0);
    ASSERT_EQ(race.outcome, Outcome::latch_switches);
    BenchOptions options = standin_latch_options();
    options.criteria.contour_points = 0;
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {1e-5};
    std::string text = search_deck(race, standin_corner(), grid, options).text;
    EXPECT_NE(text.find("let latch = 1\n"), std::string::npos);
    EXPECT_NE(search_deck(standin_race(), standin_corner(), grid, standin_options()).text.find("let latch = 0\n"),
              std::string::npos);
    std::string probes =
        "        if search = 1\n"
        "          let probe_clock_swing = vecmax(abs(v(clock) - clock_old) * (time ge back_end))\n"
        "          let probe_history_swing = vecmax(abs(v(clock) - clock_old) * (time lt back_end))\n"
        "          let probe_window = t_stop - lead_end\n"
        "          echo probe_clock_swing = $&probe_clock_swing\n"
        "          echo probe_history_swing = $&probe_history_swing\n"
        "          echo probe_window = $&probe_window\n"
        "        end\n";
    size_t at = text.find("        if have_older = 1\n");
    ASSERT_NE(at, std::string::npos);
    text.insert(at, probes);
    auto outcome = run("latch_reference", text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    // GATE_N closes once before the race and stays low after it reopens
    EXPECT_EQ(outcome.get("probe_clock_swing"), 0);
    EXPECT_EQ(outcome.get("probe_history_swing"), 1.8);
    EXPECT_NEAR(outcome.get("probe_window"), options.reference_window, 1e-14);

    auto results = read_search(outcome, grid, {}, 0);
    ASSERT_EQ(results.size(), 1u);
    const PointResult& r = results[0];
    ASSERT_TRUE(r.ok) << r.problem;
    EXPECT_NEAR(r.t_ref, 150e-12, 0.2e-12);
    EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12);
    EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12);
    EXPECT_NEAR(r.knee_setup, 100.125e-12, 0.2e-12);
    EXPECT_NEAR(r.knee_hold, -99.875e-12, 0.2e-12);
}

// The latch's t_ref is the open D-to-Q, which depends on the data slew, so every point of a row
// simulates its own.
TEST(StandInLatch, ReferenceAtEveryPoint) {
    Race race = races_of(standin_latch_cell()).at(0);
    BenchOptions options = standin_latch_options();
    options.criteria.contour_points = 0;
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {1e-5, 2e-2};
    auto outcome = run("latch_tref_row", search_deck(race, standin_corner(), grid, options).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, {}, 0);
    ASSERT_EQ(results.size(), 2u);
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_EQ(r.search_trials.at(1), 1);
    }
    EXPECT_NE(results[0].t_ref, results[1].t_ref);
}

// with hold ample the latch's replay gives D-to-Q and its push-out
TEST(StandInLatch, ReplayMeasuresDataToQ) {
    Race race = races_of(standin_latch_cell()).at(0);
    BenchOptions options = standin_latch_options();
    Replay replay;
    replay.clock_slew = 1e-5;
    replay.data_slew = 1e-5;
    replay.setup = 150e-12;
    replay.hold_ample = true;
    auto result = read_replay(run("latch_replay", replay_deck(race, standin_corner(), replay, options).text));
    ASSERT_TRUE(result.ok) << result.problem;
    EXPECT_NEAR(result.t_ref, 150e-12, 0.2e-12);
    EXPECT_NEAR(result.tcq, result.t_ref, 0.2e-12);
    EXPECT_NEAR(result.pushout, 0, 0.01);

    replay.setup = 90e-12;
    result = read_replay(run("latch_replay_short", replay_deck(race, standin_corner(), replay, options).text));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("status 71"), std::string::npos) << result.problem;
}

// With setup ample the closing and the return ramps start no sooner than 3 t_ref after D's
// leading ramp, whichever comes first. The stand-in's hold is -100 ps.
TEST(StandInLatch, SetupAmpleLetsQSettleBeforeTheClosingAndReturnRamps) {
    Race race = races_of(standin_latch_cell()).at(0);
    BenchOptions options = standin_latch_options();
    std::string probes =
        "        if search = 7\n"
        "          let probe_clock_wait = clock_start - lead_end - 3 * t_ref\n"
        "          let probe_return_wait = return_start - lead_end - 3 * t_ref\n"
        "          echo probe_clock_wait = $&probe_clock_wait\n"
        "          echo probe_return_wait = $&probe_return_wait\n"
        "          echo probe_pass = $&pass\n"
        "        end\n";
    auto replay_at = [&](const std::string& name, double hold) {
        Replay replay;
        replay.clock_slew = 1e-5;
        replay.data_slew = 1e-5;
        replay.hold = hold;
        replay.setup_ample = true;
        std::string text = replay_deck(race, standin_corner(), replay, options).text;
        size_t at = text.find("        if have_older = 1\n");
        EXPECT_NE(at, std::string::npos);
        text.insert(at, probes);
        return run(name, text);
    };

    // the return first, and the latch still open when D returns: Q follows it
    auto early = replay_at("latch_ample_early", -200e-12);
    ASSERT_TRUE(early.ok) << early.error;
    EXPECT_NEAR(early.get("probe_return_wait"), 0, 1e-15);
    EXPECT_NEAR(early.get("probe_clock_wait"), 200e-12, 1e-15);
    EXPECT_EQ(early.get("probe_pass"), 0);

    // the closing ramp first
    auto late = replay_at("latch_ample_late", 200e-12);
    ASSERT_TRUE(late.ok) << late.error;
    EXPECT_NEAR(late.get("probe_clock_wait"), 0, 1e-15);
    EXPECT_NEAR(late.get("probe_return_wait"), 200e-12, 1e-15);
    EXPECT_EQ(late.get("probe_pass"), 1);

    // just inside and just past the hold
    EXPECT_EQ(replay_at("latch_ample_inside", -99.5e-12).get("probe_pass"), 1);
    EXPECT_EQ(replay_at("latch_ample_past", -100.5e-12).get("probe_pass"), 0);
}

TEST(SearchDeck, EnableMissingFromTheNetlistNamesTheCellAndThePin) {
    CellConfig cell = standin_latch_cell();
    cell.clocked_on = "!ENABLE_N";
    Race race = races_of(cell).at(0);
    BenchOptions options = standin_latch_options();
    try {
        search_deck(race, standin_corner(), standin_grid(), options);
        FAIL() << "a deck was rendered";
    } catch (const std::runtime_error& e) {
        EXPECT_EQ(std::string(e.what()),
                  "standin_latch: the enable names pin ENABLE_N, which is not a port of the cell's netlist "
                  "(ports: D GATE_N VGND VNB VPB VPWR Q)");
    }

    // a flop's clock, from a given port list
    race = standin_race();
    options.ports = {"CK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
    try {
        search_deck(race, standin_corner(), standin_grid(), options);
        FAIL() << "a deck was rendered";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find("standin_dff: the clock names pin CLK, which is not a port"),
                  std::string::npos)
            << e.what();
    }
}

// data pulse shorter than one ramp

TEST(DataPulse, ShortPulseIsTheSumOfTwoRampsBelowTheRail) {
    BenchOptions options = standin_options();
    Replay replay;
    replay.clock_slew = 0.01;
    replay.data_slew = 0.5;
    replay.setup = 120e-12;
    replay.hold = 100e-12;
    std::string text = replay_deck(standin_race(), standin_corner(), replay, options).text;
    std::string probes =
        "        let probe_peak = vecmax(v(data))\n"
        "        echo probe_peak@$&search = $&probe_peak\n"
        "        echo probe_lead_start@$&search = $&lead_start\n"
        "        echo probe_lead_end@$&search = $&lead_end\n"
        "        echo probe_return_start@$&search = $&return_start\n"
        "        echo probe_return_end@$&search = $&return_end\n";
    size_t at = text.find("        if have_older = 1\n");
    ASSERT_NE(at, std::string::npos);
    text.insert(at, probes);
    auto outcome = run("pulse", text);
    // a PWL with its times out of order would have drawn a source warning and failed the run
    ASSERT_TRUE(outcome.ok) << outcome.error;
    double ramp = 0.5e-9 / 0.6;
    double lead_start = outcome.get("probe_lead_start@7"), lead_end = outcome.get("probe_lead_end@7");
    double return_start = outcome.get("probe_return_start@7"), return_end = outcome.get("probe_return_end@7");
    EXPECT_GT(lead_start, 0);
    EXPECT_LT(lead_start, return_start);
    EXPECT_LT(return_start, lead_end);
    EXPECT_LT(lead_end, return_end);
    // each echoed time carries 6 significant digits, 5e-15 s at the 1 to 10 ns that the history
    // puts before the race
    EXPECT_NEAR(lead_end - lead_start, ramp, 1e-14);
    EXPECT_NEAR(return_start - lead_start, 220e-12, 1e-14);
    double peak = outcome.get("probe_peak@7");
    EXPECT_NEAR(peak, 1.8 * 220e-12 / ramp, 1e-3);
    EXPECT_LT(peak, 0.5 * 1.8);
}

// trial judging

namespace {

// one trial a case: the output is a PWL source, so only the judging code runs
struct JudgeCase {
    std::string name;
    std::string output_pwl;
};

spice::RunOutcome judge_run(const std::string& name, const std::string& judge, const std::vector<JudgeCase>& cases) {
    std::ostringstream deck;
    deck << "* judging cases\n"
         << "vclock clock 0 pwl(0 0 100p 0 110p 1.8)\n"
         << "vdata data 0 pwl(0 0 40p 0 60p 1.8)\n"
         << "voutput output 0 pwl(0 0 1n 0)\n"
         << ".control\n"
         << "option noinit\n"
         << "save clock data output\n"
         << "let t_clock = 105e-12\n"
         << "let t_lead = 50e-12\n"
         << "let back_end = 10e-12\n"
         << "let race_start = 20e-12\n"
         << "let delay_limit = 330e-12\n"
         << "let pass = 0\n"
         << "let delay = 0\n";
    for (const auto& c : cases) {
        deck << "alter @voutput[pwl] = [ " << c.output_pwl << " ]\n"
             << "tran 1p 1n 0 1p\n"
             << judge << "echo " << c.name << " = $&pass\n";
    }
    deck << ".endc\n.end\n";
    return run(name, deck.str());
}

// a 10 ps output ramp from one level to another, crossing mid-swing at time t
std::string ramp_at(double t, double from, double to) {
    std::ostringstream text;
    text.precision(12);
    text << "0 " << from << " " << t - 5e-12 << " " << from << " " << t + 5e-12 << " " << to << " 1e-9 " << to;
    return text.str();
}

}  // namespace

TEST(Judge, FlopPushoutJustInsideAndJustPastTheLimit) {
    double limit = 330e-12;
    std::string judge = judge_flop_switches(1.8, 0, kit_like(), 0.1);
    auto outcome = judge_run("judge_flop", judge,
                             {
                                 {"inside", ramp_at(105e-12 + limit * 0.999, 0, 1.8)},
                                 {"past", ramp_at(105e-12 + limit * 1.001, 0, 1.8)},
                                 {"settled", "0 0 200e-12 0 210e-12 " + std::to_string(1.62 * 1.01) + " 1e-9 " +
                                                 std::to_string(1.62 * 1.01)},
                                 {"unsettled", "0 0 200e-12 0 210e-12 " + std::to_string(1.62 * 0.99) + " 1e-9 " +
                                                   std::to_string(1.62 * 0.99)},
                                 {"returns", "0 0 200e-12 0 210e-12 1.8 400e-12 1.8 410e-12 0 600e-12 0 610e-12 1.8 "
                                             "1e-9 1.8"},
                                 {"started_high", "0 1.8 1e-9 1.8"},
                                 {"never", "0 0 1e-9 0"},
                                 // the history ends at race_start (20 ps): a crossing before it is
                                 // not the race's, and an output high there has not switched
                                 {"switched_in_history", "0 1.8 5e-12 1.8 15e-12 0 200e-12 0 210e-12 1.8 1e-9 1.8"},
                                 {"crossed_only_in_history", "0 0 5e-12 0 15e-12 1.8 1e-9 1.8"},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_EQ(outcome.get("settled"), 1);
    EXPECT_EQ(outcome.get("unsettled"), 0);
    EXPECT_EQ(outcome.get("returns"), 0);
    EXPECT_EQ(outcome.get("started_high"), 0);
    EXPECT_EQ(outcome.get("never"), 0);
    EXPECT_EQ(outcome.get("switched_in_history"), 1);
    EXPECT_EQ(outcome.get("crossed_only_in_history"), 0);
}

// The history stored the old value when the output stays within glitch of it from back_end
// (10 ps) to race_start (20 ps); what it does before back_end or after race_start is not judged.
TEST(Judge, HistoryJustInsideAndJustPastTheGlitch) {
    auto flat = [](double level_from_10_to_20ps) {
        std::ostringstream text;
        text.precision(12);
        text << "0 1.8 8e-12 1.8 9e-12 " << level_from_10_to_20ps << " 21e-12 " << level_from_10_to_20ps
             << " 22e-12 1.8 1e-9 1.8";
        return text.str();
    };
    std::string judge = history_check(1.8, 0, 0.1) + "let pass = history_stored\n";
    auto outcome = judge_run("judge_history", judge,
                             {
                                 {"inside", flat(0.18 * 0.99)},
                                 {"past", flat(0.18 * 1.01)},
                                 {"high", flat(1.8)},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_EQ(outcome.get("high"), 0);
    // an output whose old level is high, near it and just past the glitch below it
    outcome = judge_run("judge_history_high", history_check(1.8, 1, 0.1) + "let pass = history_stored\n",
                        {
                            {"inside", flat(1.8 - 0.18 * 0.99)},
                            {"past", flat(1.8 - 0.18 * 1.01)},
                        });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_THROW(history_check(1.8, 0, 0.5), std::runtime_error);
}

TEST(Judge, FallingOutputJustInsideAndJustPastTheLimit) {
    double limit = 330e-12;
    std::string judge = judge_flop_switches(1.8, 1, kit_like(), 0.1);
    auto outcome = judge_run("judge_fall", judge,
                             {
                                 {"inside", ramp_at(105e-12 + limit * 0.999, 1.8, 0)},
                                 {"past", ramp_at(105e-12 + limit * 1.001, 1.8, 0)},
                                 {"stays", "0 1.8 1e-9 1.8"},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_EQ(outcome.get("stays"), 0);
}

TEST(Judge, LatchDelayIsTakenFromTheDataEdge) {
    double limit = 330e-12;
    std::string judge = judge_latch_switches(1.8, 0, kit_like(), 0.1);
    auto outcome = judge_run("judge_latch", judge,
                             {
                                 {"inside", ramp_at(50e-12 + limit * 0.999, 0, 1.8)},
                                 {"past", ramp_at(50e-12 + limit * 1.001, 0, 1.8)},
                                 {"returns", "0 0 200e-12 0 210e-12 1.8 500e-12 1.8 510e-12 0 1e-9 0"},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_EQ(outcome.get("returns"), 0);
}

TEST(Judge, GlitchJustInsideAndJustPastTheLimit) {
    // glitch 0.1 of 1.8 V: 0.18 V
    auto glitch = [](double peak, double end) {
        std::ostringstream text;
        text.precision(12);
        text << "0 0 300e-12 0 350e-12 " << peak << " 400e-12 " << end << " 1e-9 " << end;
        return text.str();
    };
    auto outcome = judge_run("judge_holds", judge_output_holds(1.8, 0, kit_like(), 0.1),
                             {
                                 {"inside", glitch(0.18 * 0.99, 0)},
                                 {"past", glitch(0.18 * 1.01, 0)},
                                 {"switched", glitch(1.8, 1.8)},
                                 // high before race_start (20 ps), in the history, and low after it
                                 {"high_in_history", "0 1.8 5e-12 1.8 15e-12 0 1e-9 0"},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_EQ(outcome.get("switched"), 0);
    EXPECT_EQ(outcome.get("high_in_history"), 1);

    // an output held high dips toward 0
    auto high = [](double dip) {
        std::ostringstream text;
        text.precision(12);
        text << "0 1.8 300e-12 1.8 350e-12 " << 1.8 - dip << " 400e-12 1.8 1e-9 1.8";
        return text.str();
    };
    outcome = judge_run("judge_holds_high", judge_output_holds(1.8, 1, kit_like(), 0.1),
                        {
                            {"inside", high(0.18 * 0.99)},
                            {"past", high(0.18 * 1.01)},
                        });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);

    // with a share above a half the excursion passes, and the final level must not
    outcome = judge_run("judge_holds_wide", judge_output_holds(1.8, 0, kit_like(), 0.6),
                        {
                            {"back_low", glitch(1.0, 0)},
                            {"ends_high", glitch(1.0, 1.0)},
                        });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("back_low"), 1);
    EXPECT_EQ(outcome.get("ends_high"), 0);
}

// the latch's two rules

namespace {

// the closing ramp starts at 300 ps; D's edge crosses at 50 ps and the D-to-Q limit is 330 ps
std::string latch_judge(int old_level, bool check_delay, bool check_excursion) {
    return std::string("let clock_start = 300e-12\n") + "let check_delay = " + (check_delay ? "1" : "0") +
           "\nlet check_excursion = " + (check_excursion ? "1" : "0") + "\n" +
           judge_latch(1.8, old_level, kit_like(), 0.1);
}

// Q rises at 100 ps, and from 500 ps dips by a share of the swing and comes back by 600 ps
std::string dip_after_close(double share) {
    std::ostringstream text;
    text.precision(12);
    text << "0 0 95e-12 0 105e-12 1.8 500e-12 1.8 550e-12 " << 1.8 * (1 - share) << " 600e-12 1.8 1e-9 1.8";
    return text.str();
}

}  // namespace

TEST(Judge, LatchDelayJustInsideAndJustPastThePushout) {
    double limit = 330e-12;
    auto outcome = judge_run("judge_latch_delay", latch_judge(0, true, false),
                             {
                                 {"inside", ramp_at(50e-12 + limit * 0.999, 0, 1.8)},
                                 {"past", ramp_at(50e-12 + limit * 1.001, 0, 1.8)},
                                 {"returns", "0 0 200e-12 0 210e-12 1.8 500e-12 1.8 510e-12 0 1e-9 0"},
                                 {"never", "0 0 1e-9 0"},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_EQ(outcome.get("returns"), 0);
    EXPECT_EQ(outcome.get("never"), 0);
}

TEST(Judge, LatchExcursionJustInsideAndJustPastTheGlitch) {
    auto outcome = judge_run("judge_latch_excursion", latch_judge(0, false, true),
                             {
                                 {"inside", dip_after_close(0.1 * 0.99)},
                                 {"past", dip_after_close(0.1 * 1.01)},
                                 // Q arrives after the closing ramp starts: the window opens at the arrival
                                 {"late", ramp_at(400e-12, 0, 1.8)},
                                 {"late_dip", "0 0 395e-12 0 405e-12 1.8 500e-12 1.8 550e-12 1.6 600e-12 1.8 1e-9 1.8"},
                                 // Q's own edge before the closing ramp is not an excursion
                                 {"early", ramp_at(100e-12, 0, 1.8)},
                                 {"flips_back", "0 0 95e-12 0 105e-12 1.8 295e-12 1.8 305e-12 0 1e-9 0"},
                                 {"never_arrives", "0 0 95e-12 0 105e-12 1.6 1e-9 1.6"},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
    EXPECT_EQ(outcome.get("late"), 1);
    EXPECT_EQ(outcome.get("late_dip"), 0);
    EXPECT_EQ(outcome.get("early"), 1);
    EXPECT_EQ(outcome.get("flips_back"), 0);
    EXPECT_EQ(outcome.get("never_arrives"), 0);

    // an output that falls to 0 and bounces up
    auto bounce = [](double share) {
        std::ostringstream text;
        text.precision(12);
        text << "0 1.8 95e-12 1.8 105e-12 0 500e-12 0 550e-12 " << 1.8 * share << " 600e-12 0 1e-9 0";
        return text.str();
    };
    outcome = judge_run("judge_latch_excursion_fall", latch_judge(1, false, true),
                        {
                            {"inside", bounce(0.1 * 0.99)},
                            {"past", bounce(0.1 * 1.01)},
                        });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 1);
    EXPECT_EQ(outcome.get("past"), 0);
}

TEST(Judge, LatchPassesOnlyWhenBothRulesPass) {
    double limit = 330e-12;
    auto slow_then_dip = [&](double delay_share, double dip_share) {
        double t = 50e-12 + limit * delay_share;
        std::ostringstream text;
        text.precision(12);
        text << "0 0 " << t - 5e-12 << " 0 " << t + 5e-12 << " 1.8 700e-12 1.8 750e-12 " << 1.8 * (1 - dip_share)
             << " 800e-12 1.8 1e-9 1.8";
        return text.str();
    };
    auto outcome = judge_run("judge_latch_both", latch_judge(0, true, true),
                             {
                                 {"both_inside", slow_then_dip(0.999, 0.099)},
                                 {"delay_past", slow_then_dip(1.001, 0.099)},
                                 {"excursion_past", slow_then_dip(0.999, 0.101)},
                             });
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("both_inside"), 1);
    EXPECT_EQ(outcome.get("delay_past"), 0);
    EXPECT_EQ(outcome.get("excursion_past"), 0);
}

// a trial stopped early

TEST(AbortCheck, JustInsideAndJustPastTheSlack) {
    // the tran ends at 1 ns; t_stop lies just inside and just past abort_slack beyond it
    double slack = BenchOptions().abort_slack;
    std::ostringstream deck;
    deck.precision(15);
    deck << "* abort check cases\n"
         << "v1 a 0 pwl(0 0 100p 1.8)\n"
         << "r1 a 0 1k\n"
         << ".control\n"
         << "option noinit\n"
         << "let abort_slack = " << slack << "\n"
         << "let t_stop = 0\n";
    for (const auto& [name, t_stop] : std::vector<std::pair<std::string, double>>{
             {"inside", 1e-9 + 0.99 * slack}, {"past", 1e-9 + 1.01 * slack}, {"at_end", 1e-9}}) {
        deck << "tran 1p 1n 0 1p\n"
             << "let t_stop = " << t_stop << "\n"
             << abort_check() << "echo " << name << " = $&aborted\n";
    }
    deck << ".endc\n.end\n";
    auto outcome = run("abort_check", deck.str());
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("inside"), 0);
    EXPECT_EQ(outcome.get("past"), 1);
    EXPECT_EQ(outcome.get("at_end"), 0);
}

// The trial of the review that ngspice stopped (dfxtp_4, tt, clock 0.0772 ns, data 0.6003 ns,
// the first contour trial), with the cell replaced by RC loads. With the corners as 6-digit
// text ngspice stops 5e-23 s short of the end time, which only its sim_status tells apart; with
// vectors of the values the deck computed it runs to the end.
TEST(SourceCorners, ReviewTrialStopsOnlyWithSixDigitCorners) {
    auto deck = [](const std::string& corners) {
        spice::Deck deck;
        deck.label = "review trial";
        deck.abort_marker = "abort@";
        deck.text = "* review trial on RC loads\n"
                    "vclock clock 0 pwl(0 0 1p 0 2p 0)\n"
                    "vlead data data_mid pwl(0 0 1p 0 2p 0)\n"
                    "vreturn data_mid 0 pwl(0 0 1p 0 2p 0)\n"
                    "rclock clock 0 1k\ncclock clock 0 1f\nrdata data 0 1k\ncdata data 0 1f\n"
                    ".control\noption noinit\nlet abort_slack = 1e-13\nlet t_stop = 2.02982e-09\n" +
                    corners + "tran 5e-12 2.02982e-09 0 5e-12\n" + abort_check() +
                    "if aborted = 1\n  echo abort@0_0 = $&trial_end\n  set sim_status = 0\nend\n"
                    "let short_of_end = t_stop - trial_end\n"
                    "echo aborted = $&aborted\necho short_of_end = $&short_of_end\n.endc\n.end\n";
        return deck;
    };
    auto vector = [](const std::string& name, const std::string& start, const std::string& end,
                     const std::string& level) {
        return "let " + name + "_corners = vector(6) * 0\nlet " + name + "_corners[2] = " + start + "\nlet " +
               name + "_corners[4] = " + end + "\nlet " + name + "_corners[5] = " + level + "\nalter @v" + name +
               "[pwl] = " + name + "_corners\n";
    };
    spice::RunOptions options;
    fs::path dir = scratch("corners");
    options.build_dir = dir.string();
    options.workers = 1;
    options.use_cache = false;

    auto text = deck("alter @vclock[pwl] = [ 0 0 6.63546e-10 0 7.92212e-10 1.8 ]\n"
                     "alter @vlead[pwl] = [ 0 0 1e-11 0 1.0105e-09 1.8 ]\n"
                     "alter @vreturn[pwl] = [ 0 0 1.27724e-10 0 1.12822e-09 -1.8 ]\n");
    auto outcome = spice::run_decks({text}, options).at(0);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("aborted"), 1);
    EXPECT_GT(outcome.get("short_of_end"), 0);
    EXPECT_LT(outcome.get("short_of_end"), 1e-21);
    ASSERT_EQ(outcome.aborts.size(), 1u);
    EXPECT_NE(outcome.aborts[0].find("Timestep too small"), std::string::npos) << outcome.aborts[0];

    // the reason comes back from the cache with the lines
    options.use_cache = true;
    spice::run_decks({text}, options);
    auto cached = spice::run_decks({text}, options).at(0);
    EXPECT_TRUE(cached.from_cache);
    EXPECT_EQ(cached.aborts, outcome.aborts);
    options.use_cache = false;

    auto vectors = deck(vector("clock", "6.63545573788500195e-10", "7.92212240712500238e-10", "1.8") +
                        vector("lead", "9.99999999999996547e-12", "1.01050000200099992e-09", "1.8") +
                        vector("return", "1.27723916297999737e-10", "1.12822391829899959e-09", "-1.8"));
    outcome = spice::run_decks({vectors}, options).at(0);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_EQ(outcome.get("aborted"), 0);
    EXPECT_TRUE(outcome.aborts.empty());
    fs::remove_all(dir);
}

// The source corners reach alter as vectors at full precision; a time written through $& would
// be rounded to 6 digits.
TEST(SearchDeck, SourceCornersAreVectors) {
    BenchOptions options = standin_options();
    std::string text = search_deck(standin_race(), standin_corner(), standin_grid(), options).text;
    std::istringstream in(text);
    std::string line;
    int alters = 0;
    while (std::getline(in, line)) {
        if (line.find("alter @v") == std::string::npos) continue;
        ++alters;
        for (const char* name : {"$&clock_start", "$&clock_end", "$&lead_start", "$&lead_end", "$&return_start",
                                 "$&return_end"})
            EXPECT_EQ(line.find(name), std::string::npos) << line;
    }
    // the clock, the leading ramp (in a trial, or held old in an output-holds race's reference
    // trial), and the return (in a trial, or held); the stand-in has no history edge
    EXPECT_EQ(alters, 5);
    for (const char* line : {"alter @vclock[pwl] = clock_corners", "alter @vlead[pwl] = lead_corners",
                             "alter @vreturn[pwl] = return_corners"})
        EXPECT_NE(text.find(line), std::string::npos) << line;
}

// reading results

namespace {

spice::RunOutcome outcome_of(const std::string& text) {
    spice::RunOutcome outcome;
    outcome.error = spice::parse_output(text, text, outcome.results);
    outcome.ok = outcome.error.empty();
    return outcome;
}

const char* complete_point =
    "trials@0_0 = 41\n"
    "tref@0_0 = 3.15E-10\n"
    "setup_end@0_0 = 7.1E-11\n"
    "hold_end@0_0 = -3.9E-11\n"
    "knee_setup@0_0 = 1.07E-10\n"
    "knee_hold@0_0 = -3.8E-12\n"
    "contour_setup@0_0_1 = 7.9E-11\n"
    "contour_hold@0_0_1 = 1.4E-11\n"
    "contour_setup@0_0_2 = 1.26E-10\n"
    "contour_hold@0_0_2 = -1.2E-11\n"
    "trials_search@0_0_1 = 1\n"
    "trials_search@0_0_2 = 9\n"
    "trials_search@0_0_3 = 8\n"
    "trials_search@0_0_4 = 9\n"
    "trials_search@0_0_5 = 7\n"
    "trials_search@0_0_6 = 7\n"
    "status@0_0 = 0\n";

Grid one_point() {
    Grid grid;
    grid.clock_slews = {0.01};
    grid.data_slews = {0.01};
    return grid;
}

std::string without(const std::string& text, const std::string& line_start) {
    std::istringstream in(text);
    std::string line, out;
    while (std::getline(in, line))
        if (line.rfind(line_start, 0) != 0) out += line + "\n";
    return out;
}

}  // namespace

TEST(ReadSearch, CompletePointIsRead) {
    auto results = read_search(outcome_of(complete_point), one_point(), {}, 1);
    ASSERT_EQ(results.size(), 1u);
    ASSERT_TRUE(results[0].ok) << results[0].problem;
    EXPECT_EQ(results[0].trials, 41);
    EXPECT_DOUBLE_EQ(results[0].t_ref, 3.15e-10);
    EXPECT_DOUBLE_EQ(results[0].setup_end, 7.1e-11);
    EXPECT_DOUBLE_EQ(results[0].hold_end, -3.9e-11);
    EXPECT_DOUBLE_EQ(results[0].knee_setup, 1.07e-10);
    EXPECT_DOUBLE_EQ(results[0].knee_hold, -3.8e-12);
    ASSERT_EQ(results[0].contour.size(), 2u);
    EXPECT_DOUBLE_EQ(results[0].contour[1].setup, 1.26e-10);
    EXPECT_NO_THROW(require_all(results, "one"));
}

TEST(ReadSearch, MissingLineFailsThePoint) {
    for (const char* name : {"hold_end@", "knee_hold@", "contour_setup@0_0_2", "tref@", "trials@", "status@"}) {
        auto results = read_search(outcome_of(without(complete_point, name)), one_point(), {}, 1);
        ASSERT_EQ(results.size(), 1u);
        EXPECT_FALSE(results[0].ok) << name;
        EXPECT_NE(results[0].problem.find("missing"), std::string::npos) << results[0].problem;
        EXPECT_THROW(require_all(results, "one"), std::runtime_error);
    }
}

TEST(ReadSearch, NonNumericValueFailsTheRun) {
    std::string text = without(complete_point, "setup_end@") + "setup_end@0_0 = 7.1E-11ps\n";
    EXPECT_THROW(read_search(outcome_of(text), one_point(), {}, 1), std::runtime_error);
    text = without(complete_point, "status@") + "status@0_0 = 0.5\n";
    auto results = read_search(outcome_of(text), one_point(), {}, 1);
    EXPECT_FALSE(results[0].ok);
}

TEST(ReadSearch, NonZeroStatusFailsThePoint) {
    auto results = read_search(outcome_of("trials@0_0 = 12\nstatus@0_0 = 32\n"), one_point(), {}, 1);
    ASSERT_EQ(results.size(), 1u);
    EXPECT_FALSE(results[0].ok);
    EXPECT_EQ(results[0].status, 32);
    EXPECT_NE(results[0].problem.find("hold_end"), std::string::npos) << results[0].problem;
    // values printed beside a failed status are not taken
    results = read_search(outcome_of(without(complete_point, "status@") + "status@0_0 = 41\n"), one_point(), {}, 1);
    EXPECT_FALSE(results[0].ok);
    EXPECT_NE(results[0].problem.find("knee"), std::string::npos) << results[0].problem;
}

TEST(ReadSearch, SubsetReadsOnlyItsPoints) {
    Grid grid;
    grid.clock_slews = {0.01, 0.5};
    grid.data_slews = {0.01, 0.5};
    std::string moved = complete_point;
    size_t at;
    while ((at = moved.find("@0_0")) != std::string::npos) moved.replace(at, 4, "@1_0");
    auto results = read_search(outcome_of(moved), grid, {{1, 0}}, 1);
    ASSERT_EQ(results.size(), 1u);
    EXPECT_TRUE(results[0].ok) << results[0].problem;
    results = read_search(outcome_of(moved), grid, {}, 1);
    EXPECT_EQ(results.size(), 4u);
    EXPECT_FALSE(results[0].ok);
    EXPECT_TRUE(results[2].ok);
}

namespace {

// point 0,0 complete, point 0,1 stopped by an aborted trial in its setup_end search
Grid two_points() {
    Grid grid;
    grid.clock_slews = {0.01};
    grid.data_slews = {0.01, 0.5};
    return grid;
}

const std::string aborted_point =
    " Reference value :  1.99982e-09doAnalyses: TRAN:  Timestep too small; time = 2.02982e-09, timestep = 0: "
    "trouble with node \"vclock#branch\"\n"
    "tran simulation(s) aborted\n"
    "abort@0_1 = 2.02982E-09\n"
    "trials@0_1 = 17\n"
    "status@0_1 = 23\n";

spice::RunOutcome marked_outcome(const std::string& text) {
    spice::RunOutcome outcome;
    outcome.error = spice::parse_output(text, text, outcome.results, "abort@", outcome.aborts);
    outcome.ok = outcome.error.empty();
    return outcome;
}

}  // namespace

TEST(ReadSearch, AbortedPointFailsWithItsTimeAndReasonAndTheOtherStands) {
    auto outcome = marked_outcome(std::string(complete_point) + aborted_point);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, two_points(), {}, 1);
    ASSERT_EQ(results.size(), 2u);
    EXPECT_TRUE(results[0].ok) << results[0].problem;
    EXPECT_DOUBLE_EQ(results[0].setup_end, 7.1e-11);
    EXPECT_FALSE(results[1].ok);
    EXPECT_EQ(results[1].status, 23);
    EXPECT_EQ(results[1].problem,
              "status 23: setup_end: the simulation stopped before its end at 2.02982e-09 s (Timestep too small; "
              "time = 2.02982e-09, timestep = 0: trouble with node \"vclock#branch\")");
    EXPECT_THROW(require_all(results, "two"), std::runtime_error);
    EXPECT_THROW(race_tables(results, two_points(), Library::conventional), std::runtime_error);
}

TEST(ReadSearch, AbortThatNoPointAccountsForFailsTheRun) {
    // the log's abort with the point's line taken away
    std::string text = std::string(complete_point) + without(aborted_point, "abort@");
    auto outcome = marked_outcome(text);
    EXPECT_FALSE(outcome.ok);
    EXPECT_THROW(read_search(outcome, two_points(), {}, 1), std::runtime_error);
}

TEST(ReadSearch, GarbledAbortLinesFailThePoint) {
    // a stop status without its line
    spice::RunOutcome outcome = outcome_of(std::string(complete_point) + "trials@0_1 = 17\nstatus@0_1 = 23\n");
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, two_points(), {}, 1);
    EXPECT_TRUE(results[0].ok);
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[1].problem.find("abort@0_1 missing"), std::string::npos) << results[1].problem;

    // an abort line beside a status that is not a stop, with all values printed
    std::string moved = complete_point;
    size_t at;
    while ((at = moved.find("@0_0")) != std::string::npos) moved.replace(at, 4, "@0_1");
    std::string text = std::string(complete_point) + " doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" +
                       "tran simulation(s) aborted\nabort@0_1 = 1E-09\n" + moved;
    outcome = marked_outcome(text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    results = read_search(outcome, two_points(), {}, 1);
    EXPECT_TRUE(results[0].ok);
    EXPECT_FALSE(results[1].ok);
    EXPECT_NE(results[1].problem.find("beside status 0"), std::string::npos) << results[1].problem;

    // a stop line with no abort in the log fails the run
    outcome = marked_outcome(std::string(complete_point) + "abort@0_1 = 1E-09\ntrials@0_1 = 17\nstatus@0_1 = 23\n");
    EXPECT_FALSE(outcome.ok);

    // an abort time that is not a number fails the run
    text = std::string(complete_point) + aborted_point;
    text.replace(text.find("2.02982E-09\n"), 12, "2.02982E-09s\n");
    outcome = marked_outcome(text);
    EXPECT_FALSE(outcome.ok);
}

TEST(ReadReplay, AbortedTrialFailsWithItsTimeAndReason) {
    std::string text = "trials@0_0 = 1\ntref@0_0 = 3.15E-10\n"
                       " doAnalyses: TRAN:  Timestep too small; time = 1.1e-09, timestep = 0\n"
                       "tran simulation(s) aborted\nabort@0_0 = 1.1E-09\ntrials@0_0 = 2\nstatus@0_0 = 73\n";
    auto result = read_replay(marked_outcome(text));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("status 73: replay: the simulation stopped before its end at 1.1e-09 s (Timestep"),
              std::string::npos)
        << result.problem;
    // an abort line beside status 0
    text = "tran simulation(s) aborted\nabort@0_0 = 1.1E-09\ntrials@0_0 = 2\ntref@0_0 = 3.15E-10\n"
           "tcq@0_0 = 3.2E-10\npushout@0_0 = 0.016\nstatus@0_0 = 0\n";
    result = read_replay(marked_outcome(text));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("beside status 0"), std::string::npos) << result.problem;
}

// An output-holds stand-in: standin_dff with D falling, Q at 0 before and after, flipping to 1
// when D is still high at the clock 100 ps later (setup under 100 ps, hold under -100 ps). The
// race's t_ref is the clock-to-Q of that flip (20 ps), so each trial runs long enough to see it.
// This was a listed miss while the output-holds judge gave a delay of 0: t_ref was 0, every
// trial stopped before the output moved, and 50 ps short of the flip passed as well.
TEST(OutputHolds, TrialSeesTheOutputAfterTheClock) {
    BenchOptions options = standin_options();
    Race race = standin_race();
    race.data_edge = Edge::fall;
    race.outcome = Outcome::output_holds;
    race.output_old = race.output_new = 0;
    struct Case {
        Side side;
        double value;  // s
        bool pass;
    };
    for (const Case& c : {Case{Side::setup, 150e-12, true}, Case{Side::setup, 50e-12, false},
                          Case{Side::hold, -50e-12, true}, Case{Side::hold, -150e-12, false}}) {
        Replay replay = replay_trials(Bound::excursion, c.side, 1e-5, 1e-5, c.value, options.criteria.resolution).at(0);
        auto result = read_replay(run("holds", replay_deck(race, standin_corner(), replay, options).text), Bound::excursion);
        std::string name = side_name(c.side) + " " + std::to_string(c.value * 1e12) + " ps";
        ASSERT_TRUE(result.ok) << name << ": " << result.problem;
        EXPECT_EQ(result.pass, c.pass) << name << ", t_ref " << result.t_ref << " s, excursion " << result.excursion;
        EXPECT_NEAR(result.excursion, c.pass ? 0 : 1, 0.01) << name;
    }
}

// The search of an output-holds race finds the flip on both ends within one resolution step,
// and its t_ref is the lost race's clock-to-Q.
TEST(OutputHolds, SearchFindsBothEndsJustShortOfTheFlip) {
    BenchOptions options = standin_options();
    Race race = standin_race();
    race.data_edge = Edge::fall;
    race.outcome = Outcome::output_holds;
    race.output_old = race.output_new = 0;
    Grid grid = standin_grid();
    SearchScope scope;
    scope.knee = false;
    scope.contours = false;
    auto outcome = run("holds-search", search_deck(race, standin_corner(), grid, options, {}, scope).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, {}, options.criteria.contour_points, scope);
    ASSERT_EQ(results.size(), 4u);
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12) << r.point.row << "," << r.point.col;
        EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12) << r.point.row << "," << r.point.col;
        // the flop's 20 ps, the two 1 ps bridges, and half the 10 ps output ramp
        EXPECT_NEAR(r.t_ref, 27e-12, 0.5e-12) << r.point.row << "," << r.point.col;
    }
}

namespace {

const char* pushout_replay =
    "trials@0_0 = 2\n"
    "replay_pass@0_0 = 1\n"
    "excursion@0_0 = 1\n"
    "tcq@0_0 = 3.2E-10\n"
    "pushout@0_0 = 0.016\n"
    "tref@0_0 = 3.15E-10\n"
    "status@0_0 = 0\n";

const char* excursion_replay =
    "trials@0_0 = 2\n"
    "replay_pass@0_0 = 0\n"
    "excursion@0_0 = 0.998\n"
    "tref@0_0 = 3.15E-10\n"
    "status@0_0 = 0\n";

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::string out = text;
    size_t at = out.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return at == std::string::npos ? out : out.replace(at, from.size(), to);
}

}  // namespace

TEST(ReadReplay, PushoutAndExcursionReplaysAreRead) {
    auto result = read_replay(outcome_of(pushout_replay));
    ASSERT_TRUE(result.ok) << result.problem;
    EXPECT_TRUE(result.pass);
    EXPECT_DOUBLE_EQ(result.tcq, 3.2e-10);
    EXPECT_DOUBLE_EQ(result.pushout, 0.016);
    EXPECT_DOUBLE_EQ(result.t_ref, 3.15e-10);

    result = read_replay(outcome_of(excursion_replay), Bound::excursion);
    ASSERT_TRUE(result.ok) << result.problem;
    EXPECT_FALSE(result.pass);
    EXPECT_DOUBLE_EQ(result.excursion, 0.998);
    result = read_replay(outcome_of(replaced(replaced(excursion_replay, "= 0.998", "= 0.057"), "replay_pass@0_0 = 0",
                                             "replay_pass@0_0 = 1")),
                         Bound::excursion);
    ASSERT_TRUE(result.ok) << result.problem;
    EXPECT_TRUE(result.pass);
    EXPECT_DOUBLE_EQ(result.excursion, 0.057);
}

TEST(ReadReplay, MissingLineFails) {
    for (const char* name : {"trials@", "replay_pass@", "excursion@", "tcq@", "pushout@", "tref@", "status@"}) {
        auto result = read_replay(outcome_of(without(pushout_replay, name)));
        EXPECT_FALSE(result.ok) << name;
        EXPECT_NE(result.problem.find("missing"), std::string::npos) << name << ": " << result.problem;
    }
    for (const char* name : {"trials@", "replay_pass@", "excursion@", "tref@", "status@"}) {
        auto result = read_replay(outcome_of(without(excursion_replay, name)), Bound::excursion);
        EXPECT_FALSE(result.ok) << name;
        EXPECT_NE(result.problem.find("missing"), std::string::npos) << name << ": " << result.problem;
    }
    // an empty output
    EXPECT_FALSE(read_replay(outcome_of(""), Bound::excursion).ok);
}

TEST(ReadReplay, GarbledLineFails) {
    // a verdict that is neither 0 nor 1
    for (const char* verdict : {"replay_pass@0_0 = 0.5", "replay_pass@0_0 = 2", "replay_pass@0_0 = -1"}) {
        auto result = read_replay(outcome_of(replaced(excursion_replay, "replay_pass@0_0 = 0", verdict)), Bound::excursion);
        EXPECT_FALSE(result.ok) << verdict;
        EXPECT_NE(result.problem.find("neither 0 nor 1"), std::string::npos) << result.problem;
    }
    // a value that is not a number fails the run
    auto result = read_replay(outcome_of(replaced(excursion_replay, "= 0.998", "= 0.998V")), Bound::excursion);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("replay run failed"), std::string::npos) << result.problem;
    result = read_replay(outcome_of(replaced(excursion_replay, "replay_pass@0_0 = 0", "replay_pass@0_0 = no")),
                         Bound::excursion);
    EXPECT_FALSE(result.ok);
    // a negative excursion
    result = read_replay(outcome_of(replaced(excursion_replay, "= 0.998", "= -0.01")), Bound::excursion);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("not a share"), std::string::npos) << result.problem;
    // delay lines in an excursion replay, as from a deck rendered for the push-out
    result = read_replay(outcome_of(pushout_replay), Bound::excursion);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("in an excursion replay"), std::string::npos) << result.problem;
    // a push-out replay with a failed trial, with status 0 and with status 71
    result = read_replay(outcome_of(excursion_replay));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("trial failed"), std::string::npos) << result.problem;
    result = read_replay(outcome_of(replaced(excursion_replay, "status@0_0 = 0", "status@0_0 = 71")));
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.problem.find("status 71"), std::string::npos) << result.problem;
}

// Liberty tables

TEST(ConstraintArcs, EachRaceLandsUnderItsEdges) {
    auto races = races_of(dfxtp());
    Grid grid;
    grid.clock_slews = {0.01, 0.5};
    grid.data_slews = {0.01, 0.5, 1.5};
    auto results_of = [&](double setup, double hold) {
        std::vector<PointResult> results;
        for (int row = 0; row < 2; ++row)
            for (int col = 0; col < 3; ++col) {
                PointResult r;
                r.point = {row, col};
                r.ok = true;
                r.status = 0;
                r.setup_end = (setup + row * 10 + col) * 1e-12;
                r.hold_end = (hold + row * 10 + col) * 1e-12;
                r.knee_setup = r.setup_end + 30e-12;
                r.knee_hold = r.hold_end + 30e-12;
                r.has_knee = true;
                results.push_back(r);
            }
        return results;
    };
    auto rising = race_tables(results_of(100, -200), grid, Library::conventional);
    auto falling = race_tables(results_of(300, -400), grid, Library::conventional);
    auto arcs = constraint_arcs(races[0], rising, races[1], falling, grid);
    ASSERT_EQ(arcs.size(), 2u);
    const ArcModel& setup = arcs[0];
    const ArcModel& hold = arcs[1];
    EXPECT_EQ(setup.timing_type, "setup_rising");
    EXPECT_EQ(hold.timing_type, "hold_rising");
    EXPECT_EQ(setup.related_pin, "CLK");
    const LutTable& setup_rise = setup.tables.at("rise_constraint");
    EXPECT_EQ(setup_rise.variable_1, "related_pin_transition");
    EXPECT_EQ(setup_rise.variable_2, "constrained_pin_transition");
    EXPECT_EQ(setup_rise.index_1, grid.clock_slews);
    EXPECT_EQ(setup_rise.index_2, grid.data_slews);
    // ns, rows over clock slew, columns over data slew
    EXPECT_DOUBLE_EQ(setup_rise.values[1][2], 0.112);
    EXPECT_DOUBLE_EQ(setup.tables.at("fall_constraint").values[1][2], 0.312);
    EXPECT_DOUBLE_EQ(hold.tables.at("fall_constraint").values[1][2], -0.188);
    EXPECT_DOUBLE_EQ(hold.tables.at("rise_constraint").values[1][2], -0.388);
    EXPECT_DOUBLE_EQ(hold.tables.at("rise_constraint").values[0][0], -0.4);

    auto knee = race_tables(results_of(100, -200), grid, Library::knee);
    EXPECT_DOUBLE_EQ(knee.setup[0][0], 0.13);
    EXPECT_DOUBLE_EQ(knee.hold[0][0], -0.17);
    // a point whose knee was not searched has none to write
    auto kneeless = results_of(100, -200);
    kneeless[4].has_knee = false;
    EXPECT_THROW(race_tables(kneeless, grid, Library::knee), std::runtime_error);
    EXPECT_NO_THROW(race_tables(kneeless, grid, Library::conventional));

    // the races must come in the order rising, falling
    EXPECT_THROW(constraint_arcs(races[1], falling, races[0], rising, grid), std::runtime_error);
    auto missing = results_of(100, -200);
    missing.pop_back();
    EXPECT_THROW(race_tables(missing, grid, Library::conventional), std::runtime_error);
}

// contour points of a table

namespace {

Grid grid_of(size_t rows, size_t cols) {
    Grid grid;
    for (size_t i = 0; i < rows; ++i) grid.clock_slews.push_back(0.01 + 0.1 * (double)i);
    for (size_t j = 0; j < cols; ++j) grid.data_slews.push_back(0.01 + 0.1 * (double)j);
    return grid;
}

std::string points_text(const std::vector<Point>& points) {
    std::string text;
    for (const auto& p : points) text += "(" + std::to_string(p.row) + "," + std::to_string(p.col) + ")";
    return text;
}

}  // namespace

TEST(ContourPoints, CornersAndTheMiddleIndexOnce) {
    EXPECT_EQ(points_text(table_contour_points(grid_of(3, 3))), "(0,0)(0,2)(1,1)(2,0)(2,2)");
    EXPECT_EQ(points_text(table_contour_points(grid_of(1, 1))), "(0,0)");
    EXPECT_EQ(points_text(table_contour_points(grid_of(8, 8))), "(0,0)(0,7)(4,4)(7,0)(7,7)");
    EXPECT_EQ(points_text(table_contour_points(grid_of(2, 5))), "(0,0)(0,4)(1,0)(1,2)(1,4)");
    EXPECT_EQ(points_text(table_contour_points(grid_of(5, 2))), "(0,0)(0,1)(2,1)(4,0)(4,1)");
    // the middle index of a 2 by 2 grid is a corner
    EXPECT_EQ(points_text(table_contour_points(grid_of(2, 2))), "(0,0)(0,1)(1,0)(1,1)");
    EXPECT_EQ(points_text(table_contour_points(grid_of(1, 3))), "(0,0)(0,1)(0,2)");
    EXPECT_TRUE(is_contour_point(grid_of(8, 8), {4, 4}));
    EXPECT_FALSE(is_contour_point(grid_of(8, 8), {4, 3}));
    EXPECT_FALSE(is_contour_point(grid_of(8, 8), {3, 4}));
    EXPECT_THROW(table_contour_points(grid_of(0, 3)), std::runtime_error);
}

TEST(SearchDeck, ContourFlagsFollowTheFullGrid) {
    BenchOptions options = standin_options();
    options.criteria.contour_points = 4;
    Grid grid = grid_of(3, 3);
    // a subset gets contours only where the full grid has a contour point
    std::string text = search_deck(standin_race(), standin_corner(), grid, options, {{0, 1}, {2, 2}, {1, 1}}).text;
    EXPECT_NE(text.find("compose point_contour values 0 1 1\n"), std::string::npos);
    EXPECT_NE(text.find("compose plan_search values 1 2 3 4 5 5 5 5 6 6 6 6\n"), std::string::npos);
    EXPECT_NE(text.find("let core_count = 4\n"), std::string::npos);
    text = search_deck(standin_race(), standin_corner(), grid, options).text;
    EXPECT_NE(text.find("compose point_contour values 1 0 1 0 1 0 1 0 1\n"), std::string::npos);

    // no contour at all, as verify offgrid asks
    SearchScope ends_and_knee;
    ends_and_knee.contours = false;
    text = search_deck(standin_race(), standin_corner(), grid, options, {{1, 1}}, ends_and_knee).text;
    EXPECT_NE(text.find("compose point_contour values 0 0\n"), std::string::npos);
    EXPECT_NE(text.find("compose plan_search values 1 2 3 4\n"), std::string::npos);

    // the ends alone, as the refinement study asks; contours without the knee cannot be seeded
    SearchScope ends;
    ends.knee = false;
    ends.contours = false;
    text = search_deck(standin_race(), standin_corner(), grid, options, {{1, 1}}, ends).text;
    EXPECT_NE(text.find("compose plan_search values 1 2 3\n"), std::string::npos);
    SearchScope unseeded;
    unseeded.knee = false;
    EXPECT_THROW(search_deck(standin_race(), standin_corner(), grid, options, {{1, 1}}, unseeded), std::runtime_error);
}

// On the behavioural flop, a non-contour point of a 3 by 3 table runs neither the knee nor a
// contour search and a contour point runs the knee and both branches, contour_points
// bisections each.
TEST(StandIn, ContourSearchesRunOnlyAtContourPoints) {
    BenchOptions options = standin_options();
    options.criteria.contour_points = 2;
    Grid grid = grid_of(3, 3);
    std::vector<Point> points = {{0, 1}, {1, 1}};
    auto outcome = run("contour_points", search_deck(standin_race(), standin_corner(), grid, options, points).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, points, options.criteria.contour_points);
    ASSERT_EQ(results.size(), 2u);
    for (const auto& r : results) ASSERT_TRUE(r.ok) << r.problem;

    // 0,1: the ends only
    EXPECT_TRUE(results[0].contour.empty());
    EXPECT_FALSE(outcome.has("contour_setup@0_1_1"));
    EXPECT_FALSE(outcome.has("knee_setup@0_1"));
    EXPECT_FALSE(outcome.has("trials_search@0_1_4"));
    EXPECT_FALSE(outcome.has("trials_search@0_1_5"));
    EXPECT_FALSE(outcome.has("trials_search@0_1_6"));
    EXPECT_EQ(results[0].search_trials.size(), 3u);
    EXPECT_FALSE(results[0].has_knee);
    int sum = 0;
    for (const auto& [search, trials] : results[0].search_trials) sum += trials;
    EXPECT_EQ(sum, results[0].trials);

    // 1,1: the knee and four contour values, two a branch, each its own bisection
    EXPECT_TRUE(results[1].has_knee);
    EXPECT_GT(results[1].knee_setup, results[1].setup_end);
    EXPECT_EQ(results[1].contour.size(), 4u);
    EXPECT_TRUE(outcome.has("contour_setup@1_1_4"));
    EXPECT_FALSE(outcome.has("contour_setup@1_1_5"));
    ASSERT_EQ(results[1].search_trials.size(), 6u);
    // every bisection simulates both bracket ends at least
    EXPECT_GE(results[1].search_trials.at(5), 2 * 2);
    EXPECT_GE(results[1].search_trials.at(6), 2 * 2);
    sum = 0;
    for (const auto& [search, trials] : results[1].search_trials) sum += trials;
    EXPECT_EQ(sum, results[1].trials);
}

// CI's run traces the contour, and searches the knee that seeds it, at the middle point alone;
// the main job at all five contour points.
TEST(ContourPoints, MiddleOnlyForCIAndAllFiveForTheMainJob) {
    Grid grid = grid_of(12, 11);
    SearchScope all, middle;
    middle.contours_at_middle_only = true;
    std::vector<Point> traced_all, traced_middle, knee_middle;
    for (int row = 0; row < 12; ++row)
        for (int col = 0; col < 11; ++col) {
            if (traces_contour(grid, {row, col}, all)) traced_all.push_back({row, col});
            if (traces_contour(grid, {row, col}, middle)) traced_middle.push_back({row, col});
            if (runs_knee(grid, {row, col}, middle)) knee_middle.push_back({row, col});
            EXPECT_EQ(runs_knee(grid, {row, col}, all), traces_contour(grid, {row, col}, all));
        }
    EXPECT_EQ(traced_all.size(), 5u);
    ASSERT_EQ(traced_middle.size(), 1u);
    EXPECT_EQ(traced_middle[0].row, 6);
    EXPECT_EQ(traced_middle[0].col, 5);
    ASSERT_EQ(knee_middle.size(), 1u);
    EXPECT_EQ(knee_middle[0].row, 6);
    // without contours the knee keeps to the five contour points, and only where asked
    SearchScope knee_only;
    knee_only.contours = false;
    knee_only.contours_at_middle_only = true;
    EXPECT_TRUE(runs_knee(grid, {0, 0}, knee_only));
    EXPECT_FALSE(traces_contour(grid, {6, 5}, knee_only));
}

TEST(StandIn, ContourAtTheMiddlePointAlone) {
    BenchOptions options = standin_options();
    options.criteria.contour_points = 1;
    Grid grid = grid_of(3, 3);
    std::vector<Point> points = {{0, 0}, {1, 1}};
    SearchScope middle;
    middle.contours_at_middle_only = true;
    auto outcome = run("contour_middle", search_deck(standin_race(), standin_corner(), grid, options, points, middle).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, points, options.criteria.contour_points, middle);
    ASSERT_EQ(results.size(), 2u);
    for (const auto& r : results) ASSERT_TRUE(r.ok) << r.problem;
    // 0,0 is a contour point of the table, but CI's run gives it the ends only
    EXPECT_FALSE(results[0].has_knee);
    EXPECT_TRUE(results[0].contour.empty());
    EXPECT_FALSE(outcome.has("knee_setup@0_0"));
    EXPECT_TRUE(results[1].has_knee);
    EXPECT_EQ(results[1].contour.size(), 2u);
}

// The jointly safe library writes the knee, so its run searches the knee at every point, and the
// contours still only at the contour points.
TEST(StandIn, KneeAtEveryPointWhenTheScopeAsks) {
    BenchOptions options = standin_options();
    options.criteria.contour_points = 1;
    Grid grid = grid_of(3, 3);
    std::vector<Point> points = {{0, 1}, {1, 1}};
    std::string text = search_deck(standin_race(), standin_corner(), grid, options, points).text;
    EXPECT_NE(text.find("compose point_knee values 0 1\n"), std::string::npos);
    SearchScope every;
    every.knee_at_every_point = true;
    text = search_deck(standin_race(), standin_corner(), grid, options, points, every).text;
    EXPECT_NE(text.find("compose point_knee values 1 1\n"), std::string::npos);
    EXPECT_NE(text.find("compose point_contour values 0 1\n"), std::string::npos);
    SearchScope ends;
    ends.knee = false;
    ends.knee_at_every_point = true;
    ends.contours = false;
    text = search_deck(standin_race(), standin_corner(), grid, options, points, ends).text;
    EXPECT_NE(text.find("compose point_knee values 0 0\n"), std::string::npos);

    auto outcome = run("knee_every", search_deck(standin_race(), standin_corner(), grid, options, points, every).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, points, options.criteria.contour_points, every);
    ASSERT_EQ(results.size(), 2u);
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_TRUE(r.has_knee);
        // on the 45 degree ray from the ends
        EXPECT_GT(r.knee_setup, r.setup_end);
        EXPECT_NEAR(r.knee_setup - r.setup_end, r.knee_hold - r.hold_end, 1e-15);
        EXPECT_EQ(r.search_trials.count(4), 1u);
    }
    EXPECT_TRUE(results[0].contour.empty());
    EXPECT_EQ(results[1].contour.size(), 2u);

    // read as the conventional library's run, the same output lacks nothing at 0,1
    auto narrow = read_search(outcome, grid, points, options.criteria.contour_points);
    ASSERT_TRUE(narrow[0].ok) << narrow[0].problem;
    EXPECT_FALSE(narrow[0].has_knee);
    // read as the knee's run, output without the knee at 0,1 fails that point
    auto conventional = run("knee_contour", search_deck(standin_race(), standin_corner(), grid, options, points).text);
    ASSERT_TRUE(conventional.ok) << conventional.error;
    auto wide = read_search(conventional, grid, points, options.criteria.contour_points, every);
    EXPECT_FALSE(wide[0].ok);
    EXPECT_NE(wide[0].problem.find("knee_setup@0_1"), std::string::npos) << wide[0].problem;
    EXPECT_TRUE(wide[1].ok) << wide[1].problem;
}

// Ends known before the deck are not simulated again and seed the points beside them.
TEST(StandIn, KnownEndsSeedTheirNeighboursAndAreNotSimulated) {
    BenchOptions options = standin_options();
    SearchScope ends;
    ends.knee = false;
    ends.contours = false;
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {1e-5, 2e-5, 3e-5};
    std::vector<Point> points = {{0, 1}, {0, 2}};
    std::vector<KnownEnds> known = {{{0, 0}, 100.125e-12, -99.875e-12}};
    auto outcome = run("known", search_deck(standin_race(), standin_corner(), grid, options, points, ends, known).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_FALSE(outcome.has("status@0_0"));
    EXPECT_FALSE(outcome.has("trials@0_0"));
    auto results = read_search(outcome, grid, points, options.criteria.contour_points, ends);
    ASSERT_EQ(results.size(), 2u);
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12);
        EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12);
        EXPECT_FALSE(outcome.has("knee_setup@" + std::to_string(r.point.row) + "_" + std::to_string(r.point.col)));
    }
    // a bracket of twice seed_half about the known value: both ends, then halvings to the resolution
    int halvings = (int)std::lround(std::log2(2 * options.seed_half / options.criteria.resolution));
    EXPECT_EQ(halvings, 2);
    EXPECT_EQ(results[0].search_trials.at(2), 2 + halvings);
    EXPECT_EQ(results[0].search_trials.at(3), 2 + halvings);

    // the same deck without the known point starts from the default bracket of 600 ps
    auto cold = run("known_cold", search_deck(standin_race(), standin_corner(), grid, options, points, ends).text);
    ASSERT_TRUE(cold.ok) << cold.error;
    auto cold_results = read_search(cold, grid, points, options.criteria.contour_points, ends);
    ASSERT_TRUE(cold_results[0].ok) << cold_results[0].problem;
    EXPECT_GT(cold_results[0].search_trials.at(2), results[0].search_trials.at(2));

    // a point both known and simulated, and a known point off the grid, are refused
    known.push_back({{0, 1}, 100e-12, -100e-12});
    EXPECT_THROW(search_deck(standin_race(), standin_corner(), grid, options, points, ends, known), std::runtime_error);
    known = {{{1, 0}, 100e-12, -100e-12}};
    EXPECT_THROW(search_deck(standin_race(), standin_corner(), grid, options, points, ends, known), std::runtime_error);
}

// An axis whose neighbouring intervals differ 41 to 1, as refined axes can: a straight line
// through the two known points before the third, 15 ps apart, would put its seed 615 ps off,
// beyond the 510 ps that eight doublings of a 1 ps bracket reach. The line goes no further than
// the interval it spans, so the seed lands 15 ps off and the bracket is made without a cold retry
// (which would take at least 24 trials). Both axes, and seeds off on both sides.
TEST(StandIn, SeedGoesNoFurtherThanTheIntervalItSpans) {
    BenchOptions options = standin_options();
    ASSERT_EQ(options.criteria.max_doublings, 8);
    SearchScope ends;
    ends.knee = false;
    ends.contours = false;
    std::vector<double> axis = {1e-6, 2e-6, 43e-6};
    for (bool along_row : {true, false})
        for (double off : {15e-12, -15e-12}) {
            Grid grid;
            grid.clock_slews = along_row ? std::vector<double>{1e-5} : axis;
            grid.data_slews = along_row ? axis : std::vector<double>{1e-5};
            Point far{0, 0}, near = along_row ? Point{0, 1} : Point{1, 0};
            Point point = along_row ? Point{0, 2} : Point{2, 0};
            std::vector<KnownEnds> known = {{far, 100.125e-12 + off, -99.875e-12 - off},
                                            {near, 100.125e-12, -99.875e-12}};
            auto outcome = run("lever", search_deck(standin_race(), standin_corner(), grid, options, {point}, ends, known).text);
            ASSERT_TRUE(outcome.ok) << outcome.error;
            auto r = read_search(outcome, grid, {point}, 0, ends).at(0);
            ASSERT_TRUE(r.ok) << r.problem << (along_row ? " along the row" : " along the column") << ", " << off;
            EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12);
            EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12);
            EXPECT_LE(r.search_trials.at(2), 14) << (along_row ? "row " : "column ") << off;
            EXPECT_LE(r.search_trials.at(3), 14) << (along_row ? "row " : "column ") << off;
        }
}

// A seed out of reach of the doublings is tried once more from the cold bracket, and a cold
// bracket out of reach too fails the point.
TEST(StandIn, SeededBracketOutOfReachRetriesFromTheColdBracket) {
    BenchOptions options = standin_options();
    SearchScope ends;
    ends.knee = false;
    ends.contours = false;
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {1e-5, 2e-5, 3e-5};
    std::vector<Point> points = {{0, 2}};
    // equal intervals, so the seed lies 600 ps below the answers
    std::vector<KnownEnds> known = {{{0, 0}, 700.125e-12, 500.125e-12}, {{0, 1}, 100.125e-12, -99.875e-12}};
    auto outcome = run("cold_retry", search_deck(standin_race(), standin_corner(), grid, options, points, ends, known).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto r = read_search(outcome, grid, points, 0, ends).at(0);
    ASSERT_TRUE(r.ok) << r.problem;
    EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12);
    EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12);
    // both seeded ends, eight doublings, then the cold bracket's ends at least
    EXPECT_GE(r.search_trials.at(2), 2 + 8 + 2);
    EXPECT_GE(r.search_trials.at(3), 2 + 8 + 2);

    // the cold bracket 1 ns to 900 ps below the answer, out of reach of two doublings
    options.criteria.max_doublings = 2;
    options.setup_default = {-1e-9, -0.9e-9};
    auto failed = run("cold_retry_fails", search_deck(standin_race(), standin_corner(), grid, options, points, ends, known).text);
    ASSERT_TRUE(failed.ok) << failed.error;
    auto f = read_search(failed, grid, points, 0, ends).at(0);
    EXPECT_FALSE(f.ok);
    EXPECT_EQ(f.status, 21);
    EXPECT_EQ(f.search_trials.at(2), 2 + 2 + 2 + 2);
    EXPECT_NE(f.problem.find("setup_end: no bracket within the allowed doublings"), std::string::npos) << f.problem;

    // within reach from the cold bracket, the same two doublings find it
    options.setup_default = {-0.3e-9, 0.3e-9};
    auto found = run("cold_retry_found", search_deck(standin_race(), standin_corner(), grid, options, points, ends, known).text);
    ASSERT_TRUE(found.ok) << found.error;
    auto g = read_search(found, grid, points, 0, ends).at(0);
    ASSERT_TRUE(g.ok) << g.problem;
    EXPECT_NEAR(g.setup_end, 100.125e-12, 0.2e-12);
}

// A study round of 12 by 12 axes has 23 by 23 points with middles, nearly all known, and its
// lists of rows, columns and known values run to thousands of characters a line.
TEST(StandIn, LongKnownListsAreRead) {
    BenchOptions options = standin_options();
    SearchScope ends;
    ends.knee = false;
    ends.contours = false;
    Grid grid;
    for (int k = 0; k < 23; ++k) {
        grid.clock_slews.push_back(1e-5 * (1 + k));
        grid.data_slews.push_back(1e-5 * (1 + k));
    }
    std::vector<Point> points = {{22, 21}, {22, 22}};
    std::vector<KnownEnds> known;
    for (int i = 0; i < 23; ++i)
        for (int j = 0; j < 23; ++j)
            if (i < 22 || j < 21) known.push_back({{i, j}, 100.125e-12 + 1e-15 * (i * 23 + j), -99.875e-12});
    spice::Deck deck = search_deck(standin_race(), standin_corner(), grid, options, points, ends, known);
    EXPECT_GT(deck.text.size(), 10000u);
    auto outcome = run("long_lists", deck.text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, points, options.criteria.contour_points, ends);
    ASSERT_EQ(results.size(), 2u);
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12);
        // seeded from the known neighbours (a cold start from 600 ps takes twice as many)
        EXPECT_LE(r.search_trials.at(2), 7);
    }
}

// Seeds given for the deck's own points, as verify offgrid gives the written table's values.
TEST(StandIn, GivenSeedsBracketTheirOwnPointAndAFarSeedStillFindsTheAnswer) {
    BenchOptions options = standin_options();
    SearchScope ends;
    ends.knee = false;
    ends.contours = false;
    Grid grid;
    grid.clock_slews = {1e-5, 2e-5};
    grid.data_slews = {1e-5, 3e-5};
    std::vector<Point> points = {{0, 1}, {1, 0}};
    GivenSeeds near_seeds;
    near_seeds.half = 4e-12;
    near_seeds.setup = {101e-12, 99e-12};
    near_seeds.hold = {-99e-12, -101e-12};
    auto outcome = run("given_near", search_deck(standin_race(), standin_corner(), grid, options, points, ends, {}, near_seeds).text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    auto results = read_search(outcome, grid, points, options.criteria.contour_points, ends);
    ASSERT_EQ(results.size(), 2u);
    int halvings = (int)std::lround(std::log2(2 * near_seeds.half / options.criteria.resolution));
    for (const auto& r : results) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12);
        EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12);
        // both ends of an 8 ps bracket, then halvings to the resolution; no neighbour seed is used
        EXPECT_EQ(r.search_trials.at(2), 2 + halvings);
        EXPECT_EQ(r.search_trials.at(3), 2 + halvings);
    }

    // a seed 30 ps off on either side: the bracket is widened and the same ends are found
    GivenSeeds far_seeds = near_seeds;
    far_seeds.setup = {130e-12, 70e-12};
    far_seeds.hold = {-70e-12, -130e-12};
    auto far = run("given_far", search_deck(standin_race(), standin_corner(), grid, options, points, ends, {}, far_seeds).text);
    ASSERT_TRUE(far.ok) << far.error;
    for (const auto& r : read_search(far, grid, points, options.criteria.contour_points, ends)) {
        ASSERT_TRUE(r.ok) << r.problem;
        EXPECT_NEAR(r.setup_end, 100.125e-12, 0.2e-12);
        EXPECT_NEAR(r.hold_end, -99.875e-12, 0.2e-12);
        EXPECT_GT(r.search_trials.at(2), 2 + halvings);
    }
}

TEST(SearchDeck, GivenSeedsMustMatchThePointsAndBeNumbers) {
    BenchOptions options = standin_options();
    Grid grid;
    grid.clock_slews = {1e-5, 2e-5};
    grid.data_slews = {1e-5, 3e-5};
    std::vector<Point> points = {{0, 1}, {1, 0}};
    GivenSeeds given;
    given.half = 4e-12;
    given.setup = {1e-10};
    given.hold = {-1e-10, -1e-10};
    EXPECT_THROW(search_deck(standin_race(), standin_corner(), grid, options, points, {}, {}, given), std::runtime_error);
    given.setup = {1e-10, std::nan("")};
    EXPECT_THROW(search_deck(standin_race(), standin_corner(), grid, options, points, {}, {}, given), std::runtime_error);
    given.setup = {1e-10, 1e-10};
    given.half = 0.1e-12;
    EXPECT_THROW(search_deck(standin_race(), standin_corner(), grid, options, points, {}, {}, given), std::runtime_error);
    given.half = 4e-12;
    EXPECT_NE(search_deck(standin_race(), standin_corner(), grid, options, points, {}, {}, given).text.find("let given_half = 4e-12"),
              std::string::npos);
}

// the worse of two side states

namespace {

PointResult found(int row, int col, double setup_ps, double hold_ps) {
    PointResult r;
    r.point = {row, col};
    r.ok = true;
    r.status = 0;
    r.trials = 10;
    r.t_ref = 300e-12;
    r.setup_end = setup_ps * 1e-12;
    r.hold_end = hold_ps * 1e-12;
    return r;
}

}  // namespace

// At each point the greater setup and the greater hold, whichever state gives each, with the
// two values in both orders.
TEST(WorseOfStates, GreaterSetupAndHoldInBothOrders) {
    std::vector<PointResult> a = {found(0, 0, 80, -30), found(0, 1, 60, -20)};
    std::vector<PointResult> b = {found(0, 0, 70, -25), found(0, 1, 65, -40)};
    for (bool swapped : {false, true}) {
        auto merged = swapped ? worse_of_states({"D0_SCD1", "D1_SCD0"}, {b, a})
                              : worse_of_states({"D1_SCD0", "D0_SCD1"}, {a, b});
        ASSERT_EQ(merged.size(), 2u);
        EXPECT_TRUE(merged[0].ok);
        EXPECT_DOUBLE_EQ(merged[0].setup_end, 80e-12) << swapped;
        EXPECT_DOUBLE_EQ(merged[0].hold_end, -25e-12) << swapped;
        EXPECT_DOUBLE_EQ(merged[1].setup_end, 65e-12) << swapped;
        EXPECT_DOUBLE_EQ(merged[1].hold_end, -20e-12) << swapped;
        EXPECT_EQ(merged[1].trials, 20);
        EXPECT_FALSE(merged[1].has_knee);
    }
    EXPECT_EQ(worse_state_summary({"D1_SCD0", "D0_SCD1"}, {a, b}),
              "setup from D1_SCD0 at 1 points and D0_SCD1 at 1 (another state up to 10.00 ps less); "
              "hold from D1_SCD0 at 1 points and D0_SCD1 at 1 (another state up to 20.00 ps less)");
}

// Negative values: the greater is the one nearer zero from below, not the larger magnitude.
TEST(WorseOfStates, NegativeHoldsAndASingleState) {
    std::vector<PointResult> a = {found(0, 0, -5, -90)};
    std::vector<PointResult> b = {found(0, 0, -6, -89.75)};
    for (bool swapped : {false, true}) {
        auto merged = swapped ? worse_of_states({"b", "a"}, {b, a}) : worse_of_states({"a", "b"}, {a, b});
        EXPECT_DOUBLE_EQ(merged[0].setup_end, -5e-12);
        EXPECT_DOUBLE_EQ(merged[0].hold_end, -89.75e-12);
    }
    std::vector<PointResult> knee = a;
    knee[0].has_knee = true;
    auto single = worse_of_states({"a"}, {knee});
    EXPECT_TRUE(single[0].has_knee);
}

TEST(WorseOfStates, AFailedStateFailsThePointAndMismatchesThrow) {
    std::vector<PointResult> a = {found(0, 0, 80, -30)};
    std::vector<PointResult> b = a;
    b[0].ok = false;
    b[0].problem = "setup_end: no bracket within the allowed doublings";
    for (bool swapped : {false, true}) {
        auto merged = swapped ? worse_of_states({"D0_IQ1", "D1_IQ0"}, {b, a}) : worse_of_states({"D1_IQ0", "D0_IQ1"}, {a, b});
        EXPECT_FALSE(merged[0].ok);
        EXPECT_NE(merged[0].problem.find("D0_IQ1: setup_end: no bracket"), std::string::npos) << merged[0].problem;
    }
    std::vector<PointResult> elsewhere = {found(0, 1, 80, -30)};
    EXPECT_THROW(worse_of_states({"a", "b"}, {a, elsewhere}), std::runtime_error);
    EXPECT_THROW(worse_of_states({"a", "b"}, {a, {}}), std::runtime_error);
    EXPECT_THROW(worse_of_states({"a"}, {a, a}), std::runtime_error);
    EXPECT_THROW(worse_of_states({}, {}), std::runtime_error);
}

TEST(Races, GroupedByTheTableTheyFill) {
    auto tables = races_by_table(races_of(scan_flop()));
    ASSERT_EQ(tables.size(), 6u);
    std::vector<size_t> sizes;
    for (const auto& t : tables) sizes.push_back(t.size());
    EXPECT_EQ(sizes, std::vector<size_t>({1, 1, 1, 1, 2, 2}));
    EXPECT_EQ(tables[4][0].table_label(), "sky130_fd_sc_hd__sdfxtp_2/SCE/rise");
    EXPECT_EQ(tables[4][1].state, "D0_SCD1");
    auto enable = races_by_table(races_of(enable_flop()));
    ASSERT_EQ(enable.size(), 4u);
    EXPECT_EQ((int)enable[3][1].outcome, (int)Outcome::output_holds);
    // states whose ends are bound by different quantities, or that differ in condition, cannot merge
    std::vector<Race> races = races_of(enable_flop());
    races[5].outcome = Outcome::flop_switches;
    EXPECT_THROW(races_by_table(races), std::runtime_error);
    races = races_of(enable_flop());
    races[5].when = "D";
    EXPECT_THROW(races_by_table(races), std::runtime_error);
}

// select pins and the ample lead

TEST(Races, SelectPinsPickTheStoredInput) {
    EXPECT_TRUE(selects_input("(D&!SCE) | (SCD&SCE)", "SCE"));
    EXPECT_FALSE(selects_input("(D&!SCE) | (SCD&SCE)", "D"));
    EXPECT_FALSE(selects_input("(D&!SCE) | (SCD&SCE)", "SCD"));
    EXPECT_TRUE(selects_input("(D&DE) | (IQ&!DE)", "DE"));
    EXPECT_FALSE(selects_input("(D&DE) | (IQ&!DE)", "D"));
    EXPECT_FALSE(selects_input("D", "D"));
    // a gate is no select: with the pin low the function depends on nothing
    EXPECT_FALSE(selects_input("D&EN", "EN"));
    EXPECT_THROW(selects_input("D&EN", "SCE"), std::runtime_error);
    std::vector<std::string> selects;
    for (const auto& race : races_of(scan_flop()))
        if (race.select) selects.push_back(race.label());
    for (const auto& race : races_of(enable_flop()))
        if (race.select) selects.push_back(race.label());
    EXPECT_EQ(selects.size(), 8u);
    for (const auto& label : selects)
        EXPECT_TRUE(label.find("/SCE/") != std::string::npos || label.find("/DE/") != std::string::npos) << label;
    for (const auto& race : races_of(dfxtp())) EXPECT_FALSE(race.select);
}

// A flop's trial with setup ample has its leading ramp end select_lead (a select pin) or
// input_lead (any other pin) before the earlier of the clock's and the return's ramps starts (the
// return comes first at a negative hold), and the latch's waits three t_ref after its ramp.
TEST(StandIn, AmpleSetupIsARealEdgeLeadBeforeTheClock) {
  for (bool select : {true, false}) {
    BenchOptions options = standin_options();
    options.criteria.select_lead = 0.4e-9;
    options.criteria.input_lead = 0.3e-9;
    Race race = standin_race();
    race.select = select;
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {1e-5};
    SearchScope scope;
    scope.knee = false;
    scope.contours = false;
    std::string text = search_deck(race, standin_corner(), grid, options, {}, scope).text;
    const std::string probes =
        "        if search = 3\n"
        "          let probe_gap = (clock_start + return_start - abs(clock_start - return_start)) / 2 - lead_end\n"
        "          echo probe_gap = $&probe_gap\n"
        "          let probe_peak = v(data)[length(v(data)) - 1]\n"
        "          echo probe_data_end = $&probe_peak\n"
        "        end\n";
    size_t at = text.find("        if have_older = 1\n");
    ASSERT_NE(at, std::string::npos);
    text.insert(at, probes);
    auto outcome = run(select ? "select-lead" : "input-lead", text);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_NEAR(outcome.get("probe_gap"), select ? 0.4e-9 : 0.3e-9, 1e-14);
    auto results = read_search(outcome, grid, {}, options.criteria.contour_points, scope);
    ASSERT_EQ(results.size(), 1u);
    ASSERT_TRUE(results[0].ok) << results[0].problem;
    // the stand-in has no charge to keep, so the ends are its own
    EXPECT_NEAR(results[0].setup_end, 100.125e-12, 0.2e-12);
    EXPECT_NEAR(results[0].hold_end, -99.875e-12, 0.2e-12);
  }

    // the rendered block: a select pin's wait, a plain pin's, and the latch's three t_ref
    Race race = standin_race();
    race.select = true;
    Criteria criteria;
    criteria.select_lead = 3e-9;
    criteria.input_lead = 2e-9;
    EXPECT_NE(ample_lead(race, criteria).find("let quiet_start = pin_free + lead_ramp + 3e-09"), std::string::npos);
    race.select = false;
    EXPECT_NE(ample_lead(race, criteria).find("let quiet_start = pin_free + lead_ramp + 2e-09"), std::string::npos);
    Race latch = race;
    latch.outcome = Outcome::latch_switches;
    EXPECT_NE(ample_lead(latch, criteria).find("let quiet_start = race_start + lead_ramp + 3 * t_ref"),
              std::string::npos);
    race.select = true;
    race.outcome = Outcome::latch_switches;
    EXPECT_THROW(ample_lead(race, criteria), std::runtime_error);
    race.outcome = Outcome::flop_switches;
    criteria.select_lead = 0;
    EXPECT_THROW(ample_lead(race, criteria), std::runtime_error);
    race.select = false;
    criteria.input_lead = 0;
    EXPECT_THROW(ample_lead(race, criteria), std::runtime_error);
}

// The constrained pin's own history edge comes first, from the clock's return, and each side
// pin's edge starts once it has ended; the race's first ramp, and a leading edge with setup
// ample, start no sooner than each edge's lead after that edge ends. On the behavioural enable
// flop, DE's falling race with D low has D's edge alone (1 to 0); DE's rising race with D high
// has DE's own edge (1 to 0) and D's (0 to 1). In every trial the probes read off the waveforms
// when D's ramp starts and ends, when DE's own edge ends (the data node first at 0), and when the
// race's first ramp starts: DE's leading ramp (the data node leaving its level after the own
// edge) or the clock's race ramp (the clock leaving its old level after its return), whichever is
// sooner.
TEST(StandIn, OwnHistoryEdgeFirstThenSidePinsEachALeadBeforeTheRace) {
    CellConfig cell;
    cell.name = "standin_edff";
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = "(D&DE) | (IQ&!DE)";
    cell.constrained = {"D", "DE"};
    cell.functions = {{"Q", "IQ"}};
    BenchOptions options = standin_options();
    options.netlist = source + "/tests/cases/setuphold/standin_edff.spice";
    options.criteria.contour_points = 0;
    options.criteria.input_lead = 0.3e-9;
    options.criteria.select_lead = 0.4e-9;
    Grid grid;
    grid.clock_slews = {1e-5};
    grid.data_slews = {0.1};
    SearchScope scope;
    scope.knee = false;
    scope.contours = false;
    // 1 s stands for "never" in the vecmin sums; every trial ends within 1 s
    const std::string probes =
        "        let probe_side_off = abs(v(side_d) - v(side_d)[0]) gt 1e-3\n"
        "        let probe_side_start = vecmin(probe_side_off * time + (1 - probe_side_off) * 1)\n"
        "        let probe_side_moving = (abs(v(side_d) - v(side_d)[length(v(side_d)) - 1]) gt 1e-3) * time\n"
        "        let probe_side_end = vecmax(probe_side_moving)\n"
        "        let probe_low = v(data) lt 1e-3\n"
        "        let probe_own_end = vecmin(probe_low * time + (1 - probe_low) * 1)\n"
        "        let probe_moved = (abs(v(data) - v(data)[0]) gt 1e-3) * (1 - own_probe) + "
        "(v(data) gt 1e-3) * (time gt probe_own_end) * own_probe\n"
        "        let probe_lead_start = vecmin(probe_moved * time + (1 - probe_moved) * 1)\n"
        "        let probe_clock_off = (abs(v(clock) - v(clock)[0]) gt 1e-3) * (time gt back_end + 1e-13)\n"
        "        let probe_clock_start = vecmin(probe_clock_off * time + (1 - probe_clock_off) * 1)\n"
        "        let probe_race = (probe_lead_start + probe_clock_start - abs(probe_lead_start - probe_clock_start)) / 2\n"
        "        let probe_d_gap = probe_race - probe_side_end\n"
        "        let probe_own_gap = probe_race - probe_own_end\n"
        "        let probe_order = probe_side_start - probe_own_end\n"
        "        echo probe_d_gap_$&trials = $&probe_d_gap\n"
        "        echo probe_own_gap_$&trials = $&probe_own_gap\n"
        "        echo probe_order_$&trials = $&probe_order\n";
    int checked = 0;
    for (const Race& race : races_of(cell)) {
        if (race.label() != "standin_edff/DE/fall/D0_IQ1" && race.label() != "standin_edff/DE/rise/D1_IQ0") continue;
        auto edges = history_edges(race, options.criteria);
        bool own = race.data_edge == Edge::rise;
        ASSERT_EQ(edges.size(), own ? 2u : 1u) << race.label();
        EXPECT_EQ(edges.front().pin, own ? "DE" : "D") << race.label();
        EXPECT_EQ(edges.back().pin, "D") << race.label();
        std::string text = search_deck(race, standin_corner(), grid, options, {}, scope).text;
        size_t save = text.find("save clock data output\n");
        ASSERT_NE(save, std::string::npos);
        text.replace(save, 22, "save clock data output side_d");
        size_t at = text.find("        if have_older = 1\n");
        ASSERT_NE(at, std::string::npos);
        text.insert(at, probes);
        // own_probe, made before the first tran so that it outlives the trials, tells the probes
        // whether the data node has an own edge before its leading edge
        size_t loop = text.find("\nwhile p < point_count\n");
        ASSERT_NE(loop, std::string::npos);
        text.insert(loop + 1, std::string("let own_probe = ") + (own ? "1" : "0") + "\n");
        std::string name = own ? "own-first-rise" : "own-first-fall";
        auto outcome = run(name, text);
        ASSERT_TRUE(outcome.ok) << outcome.error;
        int trials = 0;
        double least_d = 1, least_own = 1, least_order = 1;
        while (outcome.has("probe_d_gap_" + std::to_string(trials + 1))) {
            ++trials;
            std::string n = std::to_string(trials);
            least_d = std::min(least_d, outcome.get("probe_d_gap_" + n));
            least_own = std::min(least_own, outcome.get("probe_own_gap_" + n));
            least_order = std::min(least_order, outcome.get("probe_order_" + n));
        }
        EXPECT_GT(trials, 10) << race.label();
        std::cout << race.label() << ": " << trials << " trials, least gap after D's ramp " << least_d << " s";
        if (own)
            std::cout << ", after DE's own edge " << least_own << " s, from DE's own end to D's start " << least_order
                      << " s";
        std::cout << "\n";
        EXPECT_GE(least_d, options.criteria.input_lead - 1e-12) << race.label();
        if (own) {
            EXPECT_GE(least_order, -1e-12) << race.label() << ": D moves before DE's own edge has ended";
            EXPECT_GE(least_own, options.criteria.select_lead - 1e-12) << race.label();
        }
        auto results = read_search(outcome, grid, {}, 0, scope);
        ASSERT_EQ(results.size(), 1u);
        EXPECT_TRUE(results[0].ok) << race.label() << ": " << results[0].problem;
        ++checked;
    }
    EXPECT_EQ(checked, 2);
}
