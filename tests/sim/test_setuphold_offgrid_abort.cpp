#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>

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

// dfxtp_4's D-rising race at tt over the off-grid slews of the first review. With the source
// corners written to 6 digits, two trials of point 0,1 (clock 0.0772 ns, data 0.6003 ns) stopped
// with "Timestep too small" at their end time and the whole deck failed. The grid must now run
// clean: no aborted analysis and every point found. One worker takes about 2 minutes.
TEST(OffgridAbort, ReviewGridRunsClean) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dfxtp_4");
    const Corner& corner = config.corner("tt_025C_1v80");
    BenchOptions options = sim::bench_options(config, cell, corner);
    const std::string& netlist = options.netlist;
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    Race race = races_of(cell).at(0);
    ASSERT_EQ(race.data_edge, Edge::rise);

    Grid grid;
    grid.clock_slews = {0.0772, 0.6908, 1.2023};
    grid.data_slews = {0.113, 0.6003, 1.4976};

    spice::RunOptions run;
    fs::path dir = fs::temp_directory_path() / ("otsh-offgrid-abort-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    run.build_dir = dir.string();
    run.workers = 1;
    run.use_cache = false;
    auto outcome = spice::run_decks({search_deck(race, corner, grid, options)}, run).at(0);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    EXPECT_TRUE(outcome.aborts.empty()) << outcome.aborts.size() << " aborted trials, the first: " << outcome.aborts[0];
    auto results = read_search(outcome, grid, {}, config.criteria.contour_points);
    ASSERT_EQ(results.size(), 9u);
    for (const auto& r : results) {
        EXPECT_TRUE(r.ok) << r.point.row << "," << r.point.col << ": " << r.problem;
        EXPECT_EQ(r.status, 0);
        std::cout << "(" << grid.clock_slews[r.point.row] << ", " << grid.data_slews[r.point.col]
                  << ") ns: setup_end " << r.setup_end * 1e12 << " ps, hold_end " << r.hold_end * 1e12 << " ps, "
                  << r.trials << " trials\n";
    }
    if (outcome.ok) fs::remove_all(dir);
}
