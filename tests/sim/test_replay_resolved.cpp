#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "common/config.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/tree.h"
#include "sim_bench.h"
#include "verify/replay.h"

// Two push-out-bound ends at ff_n40C_1v95 whose push-out rises steeply near the criterion, at the
// table points that verify replay chooses on their axes: sdfxtp_2's SCD-falling hold when SCE
// at (0.5, 0.75) ns and edfxtp_1's D-rising setup when DE at (0.5, 0.625) ns. Their values are
// the ends that the main job at commit 26f3114 wrote; the search decks of both races have not
// changed since.

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::source;

namespace {

struct SteepEnd {
    std::string cell, race, pin, timing_type, table_type, when;
    Side side;
    double clock_slew, data_slew;  // ns
    double written;                // s
};

const std::vector<SteepEnd>& steep_ends() {
    static const std::vector<SteepEnd> ends = {
        {"sky130_fd_sc_hd__sdfxtp_2", "SCD/fall/SCE1", "SCD", "hold_rising", "rise_constraint", "SCE", Side::hold,
         0.5, 0.75, -131.309e-12},
        {"sky130_fd_sc_hd__edfxtp_1", "D/rise/DE1", "D", "setup_rising", "rise_constraint", "DE", Side::setup, 0.5,
         0.625, 151.295e-12},
    };
    return ends;
}

}  // namespace

// The ff sample holds both cells, with the ends above at their table points.
TEST(ReplayResolved, FfSampleHoldsTheScanAndEnableFlops) {
    std::string path = source + "/samples/ff_n40C_1v95.lib";
    ASSERT_TRUE(fs::exists(path)) << path << " is missing";
    liberty::Group library = liberty::parse_file(path);
    for (const SteepEnd& end : steep_ends()) {
        liberty::Table2 table;
        try {
            table = liberty::lookup_table(library, end.cell, end.pin, "CLK", end.timing_type, end.table_type, end.when);
        } catch (const std::exception& e) {
            ADD_FAILURE() << end.cell << " " << end.pin << " " << end.timing_type << ": " << e.what();
            continue;
        }
        EXPECT_NEAR(liberty::bilinear(table, end.clock_slew, end.data_slew) * 1e-9, end.written, 1e-15)
            << end.cell << " " << end.race;
    }
}

// verify replay's verdict on each end, from replay decks of the product at the written value and
// one resolution step past it.
TEST(ReplayResolved, SteepPushoutEndsAtFfAreAccepted) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const Corner& corner = config.corner("ff_n40C_1v95");
    for (const SteepEnd& end : steep_ends()) {
        const CellConfig& cell = config.cell(end.cell);
        BenchOptions options = sim::bench_options(config, cell, corner);
        ASSERT_TRUE(fs::exists(options.netlist)) << options.netlist << " is missing";
        const Race* race = nullptr;
        std::vector<Race> races = races_of(cell);
        for (const Race& r : races)
            if (r.label() == cell.name + "/" + end.race) race = &r;
        ASSERT_NE(race, nullptr) << end.race;
        ASSERT_EQ(bound_of(race->outcome, end.side), Bound::pushout) << end.race;
        std::vector<Replay> trials = replay_trials(Bound::pushout, end.side, end.clock_slew, end.data_slew,
                                                   end.written, config.criteria.resolution);
        ASSERT_EQ(trials.size(), 2u);
        std::vector<ReplayResult> results;
        for (size_t k = 0; k < trials.size(); ++k) {
            std::string name = end.race + (k ? "_past" : "_at");
            for (char& c : name)
                if (c == '/') c = '_';
            auto run = sim::run_deck("replay-resolved", name, replay_deck(*race, corner, trials[k], options).text);
            ASSERT_TRUE(run.ok) << run.error;
            results.push_back(read_replay(run, Bound::pushout, k == 1));
            ASSERT_TRUE(results.back().ok) << name << ": " << results.back().problem;
        }
        std::cout << end.cell << " " << end.race << " " << side_name(end.side) << " " << end.written * 1e12
                  << " ps: push-out " << results[0].pushout << "; one step past: "
                  << (results[1].pass ? "push-out " + std::to_string(results[1].pushout) : std::string("lost"))
                  << "\n";
        EXPECT_TRUE(replay_resolved(results[0], results[1], config.criteria.pushout))
            << end.cell << " " << end.race << ": push-out " << results[0].pushout;
    }
}
