#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <iostream>
#include <optional>
#include <stdexcept>
#include <tuple>

#include "characterize/parts.h"
#include "characterize/setuphold.h"
#include "liberty/table.h"
#include "verify/libraries.h"
#include "verify/offgrid.h"
#include "verify/replay.h"
#include "verify/verify.h"

namespace otsh {

Point replay_point(const Grid& grid) {
    // Nearest the middle point, off the diagonal and at two different slews, so that a table
    // written transposed reads another value there. Ties keep the clock slew at the middle,
    // then take the larger data slew.
    int rows = (int)grid.clock_slews.size(), cols = (int)grid.data_slews.size();
    int middle_row = rows / 2, middle_col = cols / 2;
    bool found = false;
    Point best;
    std::tuple<int, int, bool, bool> best_key;
    for (int row = 0; row < rows; ++row)
        for (int col = 0; col < cols; ++col) {
            if (row == col || grid.clock_slews[row] == grid.data_slews[col]) continue;
            int dr = row - middle_row, dc = col - middle_col;
            auto key = std::make_tuple(std::abs(dr) + std::abs(dc), std::abs(dr), dc < 0, dr < 0);
            if (!found || key < best_key) {
                best = Point{row, col};
                best_key = key;
                found = true;
            }
        }
    if (!found)
        throw std::runtime_error("the " + std::to_string(rows) + " by " + std::to_string(cols) +
                                 " constraint grid has no point off its diagonal whose clock and data slews differ, "
                                 "so a transposed table can't be told from the written one");
    return best;
}

bool replay_within(double pushout, double criterion, double share) {
    return std::fabs(pushout - criterion) <= share;
}

int verify_replay(const Config& config, const Selection& selection) {
    int failures = 0, compared = 0;
    for (const Corner* corner : selected_corners(config, selection)) {
        std::optional<CornerLibraries> libraries = open_libraries(config, *corner);
        if (!libraries) {
            ++failures;
            continue;
        }
        const liberty::Group& ours = libraries->ours;
        for (const CellConfig* cell : selected_cells(config, selection)) {
            const Grid& grid = config.grid(corner->name, cell->name);
            Point at;
            try {
                at = replay_point(grid);
            } catch (const std::exception& e) {
                std::cout << corner->name << ": FAIL, " << e.what() << "\n";
                ++failures;
                continue;
            }
            double clock_slew = grid.clock_slews[at.row], data_slew = grid.data_slews[at.col];
            std::printf("%s %s: replaying table point %d,%d at clock slew %g ns and data slew %g ns\n",
                        corner->name.c_str(), cell->name.c_str(), at.row, at.col, clock_slew, data_slew);

            PartContext context{config, *cell, *corner, libraries->header, netlist_path(config, cell->name)};
            BenchOptions options = bench_options(context);
            std::vector<Race> races = races_of(*cell);
            std::vector<spice::Deck> decks;
            std::vector<std::string> labels;
            for (const auto& race : races) {
                ConstraintNames names = constraint_names(race);
                // the written values, read back from the file
                double setup = liberty::lookup_table(ours, cell->name, race.pin, race.clock, names.setup_type, names.setup_table)
                                   .values[at.row][at.col] * 1e-9;
                double hold = liberty::lookup_table(ours, cell->name, race.pin, race.clock, names.hold_type, names.hold_table)
                                  .values[at.row][at.col] * 1e-9;
                Replay setup_side{clock_slew, data_slew, setup, 0, false, true};
                Replay hold_side{clock_slew, data_slew, 0, hold, true, false};
                decks.push_back(replay_deck(race, *corner, setup_side, options));
                labels.push_back(race.label() + " setup " + std::to_string(setup * 1e12) + " ps with hold ample");
                decks.push_back(replay_deck(race, *corner, hold_side, options));
                labels.push_back(race.label() + " hold " + std::to_string(hold * 1e12) + " ps with setup ample");
            }
            spice::RunOptions run;
            run.build_dir = config.build;
            run.workers = selection.workers > 0 ? selection.workers : config.workers;
            auto outcomes = spice::run_decks(decks, run);
            for (size_t k = 0; k < decks.size(); ++k) {
                ReplayResult result = read_replay(outcomes[k]);
                if (!result.ok) {
                    std::cout << corner->name << " " << labels[k] << ": FAIL, " << result.problem << "\n";
                    ++failures;
                    continue;
                }
                bool pass = replay_within(result.pushout, config.criteria.pushout, config.verify.replay_share);
                ++compared;
                std::printf("%s %s at (%g, %g) ns: t_ref %.2f ps, clock-to-output %.2f ps, push-out %.4f, criterion %.4f +- %.4f: %s\n",
                            corner->name.c_str(), labels[k].c_str(), clock_slew, data_slew,
                            result.t_ref * 1e12, result.tcq * 1e12, result.pushout, config.criteria.pushout,
                            config.verify.replay_share, pass ? "pass" : "FAIL");
                if (!pass) ++failures;
            }
        }
    }
    if (compared == 0 && failures == 0) {
        std::cout << "verify replay: FAIL, nothing was compared\n";
        return 1;
    }
    std::cout << "verify replay: " << compared << " pairs replayed: " << (failures ? "FAIL" : "PASS") << "\n";
    return failures ? 1 : 0;
}

}  // namespace otsh
