#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <iostream>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "common/config.h"
#include "spice/runner.h"
#include "sim_bench.h"

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::source;

namespace {

spice::RunOutcome run(const std::string& name, const std::string& text) { return sim::run_deck("end-window", name, text); }

}  // namespace

// dfxtp_4's end searches stop at the clock edge plus (1 + pushout + 0.5) t_ref. At tt and
// (0.01, 0.01) ns the ends they write must match those of the same deck with every trial in the
// general window, to within the 0.25 ps resolution.
TEST(EndWindow, EndsOfDfxtp4StayWithinTheResolution) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dfxtp_4");
    const Corner& corner = config.corner("tt_025C_1v80");
    BenchOptions options = sim::bench_options(config, cell, corner);
    ASSERT_TRUE(fs::exists(options.netlist)) << options.netlist << " is missing";
    Race race = races_of(cell).at(0);
    ASSERT_EQ(race.outcome, Outcome::flop_switches);

    Grid grid;
    grid.clock_slews = {0.01};
    grid.data_slews = {0.01};
    SearchScope ends;
    ends.knee = false;
    ends.contours = false;
    std::string text = search_deck(race, corner, grid, options, {}, ends).text;
    std::string from = "let switching_flop = 1\n";
    size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos);
    std::string general = text.substr(0, at) + "let switching_flop = 0\n" + text.substr(at + from.size());

    auto cut = run("cut", text);
    auto full = run("general", general);
    ASSERT_TRUE(cut.ok) << cut.error;
    ASSERT_TRUE(full.ok) << full.error;
    auto c = read_search(cut, grid, {}, 0, ends).at(0);
    auto f = read_search(full, grid, {}, 0, ends).at(0);
    ASSERT_TRUE(c.ok) << c.problem;
    ASSERT_TRUE(f.ok) << f.problem;
    std::cout << "setup_end " << c.setup_end * 1e12 << " ps (general window " << f.setup_end * 1e12 << "), hold_end "
              << c.hold_end * 1e12 << " ps (" << f.hold_end * 1e12 << "), t_ref " << c.t_ref * 1e12 << " ps\n";
    EXPECT_NEAR(c.setup_end, f.setup_end, config.criteria.resolution);
    EXPECT_NEAR(c.hold_end, f.hold_end, config.criteria.resolution);
    EXPECT_EQ(c.t_ref, f.t_ref);
}
