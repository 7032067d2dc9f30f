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

bool replay_within(double pushout, double criterion, double share) {
    return std::fabs(pushout - criterion) <= share;
}

double past_value(double written, double resolution) {
    if (!(resolution > 0)) throw std::runtime_error("the search resolution is not positive");
    return written - 2 * resolution;
}

std::vector<Replay> replay_trials(Bound bound, Side side, double clock_slew, double data_slew, double written,
                                  double resolution) {
    auto trial = [&](double value) {
        Replay replay;
        replay.clock_slew = clock_slew;
        replay.data_slew = data_slew;
        replay.bound = bound;
        if (side == Side::setup) {
            replay.setup = value;
            replay.hold_ample = true;
        } else {
            replay.hold = value;
            replay.setup_ample = true;
        }
        return replay;
    };
    std::vector<Replay> trials = {trial(written)};
    if (bound == Bound::excursion) trials.push_back(trial(past_value(written, resolution)));
    return trials;
}

bool replay_two_sided(const ReplayResult& at_value, const ReplayResult& past) {
    return at_value.ok && past.ok && at_value.pass && !past.pass;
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
            if (!cell->left_out_at(corner->name).empty()) {
                std::cout << corner->name << ": " << cell->name << " is left out of this corner by the configuration: "
                          << cell->left_out_at(corner->name) << "\n";
                continue;
            }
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

            // each written end with its trials, whose decks follow one another
            struct End {
                std::string label;
                Bound bound;
                double past = 0;  // s, the value past an excursion-bound end
                size_t first = 0, count = 0;
            };
            std::vector<End> ends;
            for (const auto& race : races) {
                // the written values, read back from the file on the configured axes
                WrittenTables written;
                try {
                    written = written_tables(ours, cell->name, race, grid);
                } catch (const std::exception& e) {
                    std::cout << corner->name << ": FAIL, " << e.what() << "\n";
                    ++failures;
                    continue;
                }
                double setup = written.setup.values[at.row][at.col] * 1e-9;
                double hold = written.hold.values[at.row][at.col] * 1e-9;
                for (Side side : {Side::setup, Side::hold}) {
                    double written = side == Side::setup ? setup : hold;
                    End end;
                    end.bound = bound_of(race.outcome, side);
                    end.label = race.label() + " " + side_name(side) + " " + std::to_string(written * 1e12) + " ps with " +
                                (side == Side::setup ? "hold" : "setup") + " ample";
                    if (end.bound == Bound::excursion) end.past = past_value(written, config.criteria.resolution);
                    end.first = decks.size();
                    for (const Replay& replay : replay_trials(end.bound, side, clock_slew, data_slew, written,
                                                              config.criteria.resolution))
                        decks.push_back(replay_deck(race, *corner, replay, options));
                    end.count = decks.size() - end.first;
                    ends.push_back(end);
                }
            }
            spice::RunOptions run;
            run.build_dir = config.build;
            run.workers = selection.workers > 0 ? selection.workers : config.workers;
            auto outcomes = spice::run_decks(decks, run);
            for (const End& end : ends) {
                std::vector<ReplayResult> results;
                for (size_t k = end.first; k < end.first + end.count; ++k)
                    results.push_back(read_replay(outcomes[k], end.bound));

                if (end.bound == Bound::pushout) {
                    const ReplayResult& result = results.at(0);
                    if (!result.ok) {
                        std::cout << corner->name << " " << end.label << ": FAIL, " << result.problem << "\n";
                        ++failures;
                        continue;
                    }
                    bool pass = replay_within(result.pushout, config.criteria.pushout, config.verify.replay_share);
                    ++compared;
                    std::printf("%s %s at (%g, %g) ns: t_ref %.2f ps, clock-to-output %.2f ps, push-out %.4f, criterion %.4f +- %.4f: %s\n",
                                corner->name.c_str(), end.label.c_str(), clock_slew, data_slew,
                                result.t_ref * 1e12, result.tcq * 1e12, result.pushout, config.criteria.pushout,
                                config.verify.replay_share, pass ? "pass" : "FAIL");
                    if (!pass) ++failures;
                    continue;
                }

                // excursion-bound: the written value and the value past it
                const ReplayResult& at_value = results.at(0);
                const ReplayResult& past = results.at(1);
                std::string problem;
                if (!at_value.ok)
                    problem = "at the written value, " + at_value.problem;
                else if (!past.ok)
                    problem = "at " + std::to_string(end.past * 1e12) + " ps, " + past.problem;
                if (!problem.empty()) {
                    std::cout << corner->name << " " << end.label << ": FAIL, " << problem << "\n";
                    ++failures;
                    continue;
                }
                bool pass = replay_two_sided(at_value, past);
                ++compared;
                std::printf("%s %s at (%g, %g) ns: t_ref %.2f ps, the trial %s with excursion %.4f, and at %.2f ps "
                            "%s with excursion %.4f (shares of the supply after the storing edge): %s\n",
                            corner->name.c_str(), end.label.c_str(), clock_slew, data_slew, at_value.t_ref * 1e12,
                            at_value.pass ? "passes" : "fails", at_value.excursion, end.past * 1e12,
                            past.pass ? "passes" : "fails", past.excursion, pass ? "pass" : "FAIL");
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
