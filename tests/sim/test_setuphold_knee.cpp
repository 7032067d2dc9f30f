#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "common/config.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "spice/runner.h"
#include "sim_bench.h"

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::source;

namespace {

spice::RunOutcome run(const std::string& name, const std::string& text) { return sim::run_deck("knee", name, text); }

}  // namespace

// The knee is the one figure of the search that signoff does not simulate again. At tt and
// (0.01, 0.01) ns a deck written apart from the template (one PWL for the clock with its storing
// edge, its return and the race's edge, one four-point PWL for D, delays measured with trig and
// targ) simulates the knee pair, which must store within the push-out, and the pair 1 ps short
// along the ray, which must not.
TEST(KneeHandCheck, KneePassesAndOnePicosecondShortFails) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dfxtp_4");
    const Corner& corner = config.corner("tt_025C_1v80");
    BenchOptions options = sim::bench_options(config, cell, corner);
    const std::string& netlist = options.netlist;
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    Race race = races_of(cell).at(0);

    options.criteria.contour_points = 0;
    Grid grid;
    grid.clock_slews = {0.01};
    grid.data_slews = {0.01};
    auto search = run("search", search_deck(race, corner, grid, options).text);
    ASSERT_TRUE(search.ok) << search.error;
    auto results = read_search(search, grid, {}, 0);
    ASSERT_TRUE(results.at(0).ok) << results.at(0).problem;
    const PointResult& point = results[0];

    // The history as the method document's section "Races" gives it, timed here apart from the
    // template: the storing edge's ramp starts at the bench's start margin, the clock returns
    // store_ns after its 50 % point and stays low open_ns before the race may start. t_ref's D
    // rises from the clock's return and its ramp ends input_lead_ns before the race's clock ramp
    // starts; the knee's pulse starts at the race's start at the earliest. Ramps of 10 ps / 0.6.
    double vdd = corner.vdd, ramp = 0.01e-9 / 0.6, pushout = config.criteria.pushout;
    ASSERT_EQ(race.stored_old, 0);
    const Criteria& c = config.criteria;
    double storing = options.start_margin + ramp / 2;
    double back = storing + c.store_time;  // the return's ramp starts
    double race_start = back + ramp + c.open_time;
    double reference_clock = back + ramp + c.input_lead + ramp / 2;
    auto clock_at = [&](double t_clock) {
        std::ostringstream text;
        text.precision(12);
        text << "0 0 " << storing - ramp / 2 << " 0 " << storing + ramp / 2 << " " << vdd << " " << back << " "
             << vdd << " " << back + ramp << " 0 " << t_clock - ramp / 2 << " 0 " << t_clock + ramp / 2 << " "
             << vdd;
        return text.str();
    };
    auto knee_clock = [&](double setup, double hold) {
        return race_start + std::max({ramp / 2, setup + ramp / 2, ramp / 2 - hold});
    };
    auto pulse = [&](double t_clock, double setup, double hold) {
        std::ostringstream text;
        text.precision(12);
        double rise = t_clock - setup - ramp / 2, fall = t_clock + hold - ramp / 2;
        text << "0 0 " << rise << " 0 " << rise + ramp << " " << vdd << " " << fall << " " << vdd << " "
             << fall + ramp << " 0";
        return text.str();
    };
    std::ostringstream deck;
    deck.precision(12);
    deck << "* knee hand-check\n"
         << ".lib \"" << config.models << "\" " << corner.process << "\n"
         << ".include \"" << netlist << "\"\n"
         << ".temp " << corner.temp << "\n"
         << "vsupply vdd 0 " << vdd << "\n"
         << "xcell clk d 0 0 vdd vdd q " << cell.name << "\n"
         << "vclk clk 0 pwl(0 0 1e-12 0 2e-12 0 3e-12 0 4e-12 0)\n"
         << "vd d 0 pwl(0 0 1e-12 0 2e-12 0 3e-12 0 4e-12 0)\n"
         << "cq q 0 5f\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "option noinit\n"
         << "save clk d q\n";
    // Q's delay from the race's clock edge, the clock's second rise
    auto trial = [&](const std::string& name, double t_clock, const std::string& data_pwl) {
        deck << "alter @vclk[pwl] = [ " << clock_at(t_clock) << " ]\n"
             << "alter @vd[pwl] = [ " << data_pwl << " ]\n"
             << "tran 5p " << t_clock + 3 * point.t_ref << " 0 5p\n"
             << "let q_end = v(q)[length(v(q)) - 1]\n"
             << "echo " << name << "_end = $&q_end\n"
             << "if q_end > " << vdd / 2 << "\n"
             << "  meas tran tcq trig v(clk) val=" << vdd / 2 << " rise=2 targ v(q) val=" << vdd / 2
             << " rise=1 td=" << t_clock - ramp << " > /dev/null\n"
             << "  echo " << name << "_tcq = $&tcq\n"
             << "end\n";
    };
    std::ostringstream reference;
    reference.precision(12);
    reference << "0 0 " << back << " 0 " << back + ramp << " " << vdd << " " << reference_clock + 5e-9 << " " << vdd;
    trial("reference", reference_clock, reference.str());
    double knee_at = knee_clock(point.knee_setup, point.knee_hold);
    trial("knee", knee_at, pulse(knee_at, point.knee_setup, point.knee_hold));
    double short_at = knee_clock(point.knee_setup - 1e-12, point.knee_hold - 1e-12);
    trial("short", short_at, pulse(short_at, point.knee_setup - 1e-12, point.knee_hold - 1e-12));
    deck << ".endc\n.end\n";

    auto check = run("check", deck.str());
    ASSERT_TRUE(check.ok) << check.error;
    double t_ref = check.get("reference_tcq");
    EXPECT_NEAR(t_ref, point.t_ref, 1e-12);
    EXPECT_GT(check.get("knee_end"), vdd * 0.9);
    ASSERT_TRUE(check.has("knee_tcq"));
    EXPECT_LE(check.get("knee_tcq"), t_ref * (1 + pushout));
    bool short_stores = check.get("short_end") > vdd * 0.9 && check.has("short_tcq") &&
                        check.get("short_tcq") <= t_ref * (1 + pushout);
    EXPECT_FALSE(short_stores) << "1 ps short of the knee still stores";
    std::cout << "knee (" << point.knee_setup * 1e12 << ", " << point.knee_hold * 1e12 << ") ps, t_ref "
              << t_ref * 1e12 << " ps, knee tcq " << check.get("knee_tcq") * 1e12 << " ps, short "
              << (check.has("short_tcq") ? std::to_string(check.get("short_tcq") * 1e12) + " ps" : "no crossing")
              << ", short end " << check.get("short_end") << " V\n";
}
