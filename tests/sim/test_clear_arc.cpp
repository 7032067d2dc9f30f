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
