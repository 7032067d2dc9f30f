#include <gtest/gtest.h>

#include <unistd.h>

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
// (0.01, 0.01) ns a deck written apart from the template (one four-point PWL for D, the clock
// edge elsewhere in time, delays measured with trig and targ) simulates the knee pair, which
// must store within the push-out, and the pair 1 ps short along the ray, which must not.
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

    // clock 50 % at 1 ns, ramps of 10 ps / 0.6
    double vdd = corner.vdd, ramp = 0.01e-9 / 0.6, t_clock = 1e-9, pushout = config.criteria.pushout;
    auto pulse = [&](double setup, double hold) {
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
         << "vclk clk 0 pwl(0 0 " << t_clock - ramp / 2 << " 0 " << t_clock + ramp / 2 << " " << vdd << ")\n"
         << "vd d 0 pwl(0 0 1e-12 0 2e-12 0 3e-12 0 4e-12 0)\n"
         << "cq q 0 5f\n"
         << ".ic";
    for (const auto& [node, meaning] : cell.state_nodes) deck << " v(xcell." << node << ")=" << ((meaning == "IQ") == (race.stored_old == 1) ? vdd : 0);
    deck << "\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "option noinit\n"
         << "save clk d q\n";
    auto trial = [&](const std::string& name, const std::string& data_pwl) {
        deck << "alter @vd[pwl] = [ " << data_pwl << " ]\n"
             << "tran 5p " << t_clock + 3 * point.t_ref << " 0 5p\n"
             << "let q_end = v(q)[length(v(q)) - 1]\n"
             << "echo " << name << "_end = $&q_end\n"
             << "if q_end > " << vdd / 2 << "\n"
             << "  meas tran tcq trig v(clk) val=" << vdd / 2 << " rise=1 targ v(q) val=" << vdd / 2
             << " rise=1 > /dev/null\n"
             << "  echo " << name << "_tcq = $&tcq\n"
             << "end\n";
    };
    trial("reference", "0 " + std::to_string(vdd) + " 1e-12 " + std::to_string(vdd) + " 2e-12 " +
                           std::to_string(vdd) + " 3e-12 " + std::to_string(vdd) + " 4e-12 " + std::to_string(vdd));
    trial("knee", pulse(point.knee_setup, point.knee_hold));
    trial("short", pulse(point.knee_setup - 1e-12, point.knee_hold - 1e-12));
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
