#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <iostream>
#include <sstream>

#include "characterize/delay.h"
#include "common/config.h"
#include "spice/runner.h"
#include "sim_bench.h"

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::source;

// The clear arc of dfrtp_1 at tt at one point inside the kit's grid, from our delay deck and
// from a deck written here apart from the template. The second deck ramps RESET_B straight from
// vdd to 0 with CLK low, D high and IQ stored high, and measures Q's fall between the kit's
// thresholds.
TEST(ClearArc, Dfrtp1AtTtAgreesWithADeckOfItsOwn) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dfrtp_1");
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    Thresholds t = sim::bench_options(config, cell, corner).thresholds;
    double vdd = corner.vdd;
    const double slew = 0.0531329, load = 0.00935082;  // ns, pF

    // our deck
    std::vector<DelayArc> arcs = async_arcs(cell);
    ASSERT_EQ(arcs.size(), 1u);
    ASSERT_EQ(arcs[0].label(), "RESET_B/Q/fall");
    CellBench bench{config.models, netlist, corner};
    spice::Deck ours = delay_deck(read_text_file(source + "/templates/delay.sp"), cell, bench, arcs[0], {slew},
                                  {load}, t);

    // the deck of its own
    double ramp = slew * 1e-9 * t.slew_derate / ((t.slew_upper_fall - t.slew_lower_fall) / 100);
    double start = 0.2e-9;
    std::ostringstream deck;
    deck.precision(12);
    deck << "* dfrtp_1 clear arc, written apart from the template\n"
         << ".lib \"" << config.models << "\" " << corner.process << "\n"
         << ".include \"" << netlist << "\"\n"
         << ".temp " << corner.temp << "\n"
         << "vsupply vdd 0 " << vdd << "\n"
         << "vreset reset_b 0 pwl(0 " << vdd << " " << start << " " << vdd << " " << start + ramp << " 0)\n"
         << "vclock clk 0 0\n"
         << "vdata d 0 " << vdd << "\n"
         << "xcell clk d reset_b 0 0 vdd vdd q " << cell.name << "\n"
         << "cq q 0 " << load * 1e-12 << "\n"
         << "* IQ high: the slave's storage node and its inverse\n"
         << ".ic v(xcell.a_1108_47)=" << vdd << " v(xcell.a_1283_21)=0\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "option noinit\n"
         << "save reset_b q\n"
         << "tran 0.5p 3n 0 0.5p\n"
         << "meas tran clear_delay trig v(reset_b) val=" << t.input_fall / 100 * vdd
         << " fall=1 targ v(q) val=" << t.output_fall / 100 * vdd << " fall=1 > /dev/null\n"
         << "meas tran clear_transition trig v(q) val=" << t.slew_upper_fall / 100 * vdd
         << " fall=1 targ v(q) val=" << t.slew_lower_fall / 100 * vdd << " fall=1 > /dev/null\n"
         << "meas tran q_start find v(q) at=" << start << " > /dev/null\n"
         << "meas tran q_end find v(q) at=3n > /dev/null\n";
    for (const char* name : {"clear_delay", "clear_transition", "q_start", "q_end"})
        deck << "echo " << name << " = $&" << name << "\n";
    deck << ".endc\n.end\n";

    spice::RunOptions options;
    fs::path dir = fs::temp_directory_path() / ("otsh-clear-arc-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    options.build_dir = dir.string();
    options.workers = 2;
    options.use_cache = false;
    auto outcomes = spice::run_decks({ours, {"clear arc apart", deck.str()}}, options);
    fs::remove_all(dir);
    DelayTables tables = parse_delay(outcomes.at(0), ours.label, {slew}, {load}, t);
    const spice::RunOutcome& apart = outcomes.at(1);
    ASSERT_TRUE(apart.ok) << apart.error;

    // the edge is the clear: Q high before RESET_B falls, low at the end
    EXPECT_GT(apart.get("q_start"), 0.9 * vdd);
    EXPECT_LT(apart.get("q_end"), 0.1 * vdd);

    double delay = apart.get("clear_delay") * 1e9;
    double transition = apart.get("clear_transition") / t.slew_derate * 1e9;
    std::cout << "delay: template " << tables.delay.values[0][0] << " ns, apart " << delay << " ns\n"
              << "fall transition: template " << tables.transition.values[0][0] << " ns, apart " << transition
              << " ns\n"
              << "Q at the ramp's start and at 3 ns: " << apart.get("q_start") << ", " << apart.get("q_end") << " V\n";
    EXPECT_GT(delay, 0);
    EXPECT_NEAR(tables.delay.values[0][0], delay, 0.01 * delay);
    EXPECT_NEAR(tables.transition.values[0][0], transition, 0.01 * transition);
}

// dfsbp_1's SET_B to Q_N arc at tt, 0.01 ns and 0.5 fF, with CLK held high, where the side state
// matters most: our deck sets the master latch with .ic, and the deck written here stores IQ low
// by a clock edge instead (D low, CLK rising at 0.5 ns and held high), then ramps SET_B down at
// 2 ns. The two must agree within 1%, and the idle-clock state of our deck must be faster by more
// than 10%, so that a deck that dropped the clock's level would fail.
TEST(ClearArc, Dfsbp1ClockHighAgreesWithAClockedDeck) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dfsbp_1");
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    Thresholds t = sim::bench_options(config, cell, corner).thresholds;
    double vdd = corner.vdd;
    const double slew = 0.01, load = 0.0005;  // ns, pF

    // our decks: the idle state first, then CLK high with D low
    const DelayArc* to_q_n = nullptr;
    std::vector<DelayArc> arcs = async_arcs(cell);
    for (const auto& arc : arcs)
        if (arc.output == "Q_N") to_q_n = &arc;
    ASSERT_NE(to_q_n, nullptr);
    ASSERT_EQ(to_q_n->timing_type, "clear");
    std::vector<DelayArc> states = async_side_states(cell, *to_q_n);
    const DelayArc* idle = &states.at(0);
    const DelayArc* clock_high = nullptr;
    for (const auto& state : states)
        if (state.state == "CLK1_D0") clock_high = &state;
    ASSERT_EQ(idle->state, "CLK0_D0");
    ASSERT_NE(clock_high, nullptr);
    CellBench bench{config.models, netlist, corner};
    std::string text = read_text_file(source + "/templates/delay.sp");
    spice::Deck ours_idle = delay_deck(text, cell, bench, *idle, {slew}, {load}, t);
    spice::Deck ours_high = delay_deck(text, cell, bench, *clock_high, {slew}, {load}, t);

    // the clocked deck
    double ramp = slew * 1e-9 * t.slew_derate / ((t.slew_upper_fall - t.slew_lower_fall) / 100);
    double start = 2e-9;
    std::ostringstream deck;
    deck.precision(12);
    deck << "* dfsbp_1 SET_B to Q_N with CLK high, IQ stored low by a clock edge\n"
         << ".lib \"" << config.models << "\" " << corner.process << "\n"
         << ".include \"" << netlist << "\"\n"
         << ".temp " << corner.temp << "\n"
         << "vsupply vdd 0 " << vdd << "\n"
         << "vset set_b 0 pwl(0 " << vdd << " " << start << " " << vdd << " " << start + ramp << " 0)\n"
         << "vclock clk 0 pwl(0 0 0.5n 0 0.55n " << vdd << ")\n"
         << "vdata d 0 0\n"
         << "xcell clk d set_b 0 0 vdd vdd q q_n " << cell.name << "\n"
         << "cq q 0 0.5f\n"
         << "cqn q_n 0 " << load * 1e-12 << "\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "option noinit\n"
         << "save set_b q_n clk\n"
         << "tran 0.5p 4n 0 0.5p\n"
         << "meas tran clear_delay trig v(set_b) val=" << t.input_fall / 100 * vdd
         << " fall=1 targ v(q_n) val=" << t.output_fall / 100 * vdd << " fall=1 td=1.9n > /dev/null\n"
         << "meas tran q_n_start find v(q_n) at=" << start << " > /dev/null\n"
         << "meas tran q_n_end find v(q_n) at=4n > /dev/null\n"
         << "meas tran clk_start find v(clk) at=" << start << " > /dev/null\n";
    for (const char* name : {"clear_delay", "q_n_start", "q_n_end", "clk_start"})
        deck << "echo " << name << " = $&" << name << "\n";
    deck << ".endc\n.end\n";

    spice::RunOptions options;
    fs::path dir = fs::temp_directory_path() / ("otsh-preset-arc-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    options.build_dir = dir.string();
    options.workers = 2;
    options.use_cache = false;
    auto outcomes = spice::run_decks({ours_idle, ours_high, {"preset arc clocked", deck.str()}}, options);
    fs::remove_all(dir);
    DelayTables idle_tables = parse_delay(outcomes.at(0), ours_idle.label, {slew}, {load}, t);
    DelayTables high_tables = parse_delay(outcomes.at(1), ours_high.label, {slew}, {load}, t);
    const spice::RunOutcome& clocked = outcomes.at(2);
    ASSERT_TRUE(clocked.ok) << clocked.error;

    // IQ low stored and CLK high when SET_B falls, Q_N low at the end
    EXPECT_GT(clocked.get("q_n_start"), 0.9 * vdd);
    EXPECT_GT(clocked.get("clk_start"), 0.9 * vdd);
    EXPECT_LT(clocked.get("q_n_end"), 0.1 * vdd);

    double delay = clocked.get("clear_delay") * 1e9;
    std::cout << "SET_B to Q_N delay: CLK high " << high_tables.delay.values[0][0] << " ns, clocked deck " << delay
              << " ns, CLK low " << idle_tables.delay.values[0][0] << " ns\n";
    EXPECT_GT(delay, 0);
    EXPECT_NEAR(high_tables.delay.values[0][0], delay, 0.01 * delay);
    EXPECT_LT(idle_tables.delay.values[0][0], high_tables.delay.values[0][0] / 1.1);
}
