#include <algorithm>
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

namespace {

// a slew as the log's other lines print it (%g)
std::string number_text(double x) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", x);
    return text;
}

// x with places decimals (%.Nf)
std::string fixed_text(double x, int places) {
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", places, x);
    return text;
}

}  // namespace

double pushout_past_value(double written, double resolution) {
    if (!(resolution > 0)) throw std::runtime_error("the search resolution is not positive");
    return written - resolution;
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
    double past = bound == Bound::pushout ? pushout_past_value(written, resolution) : past_value(written, resolution);
    return {trial(written), trial(past)};
}

bool meets_pushout(const ReplayResult& result, double criterion) {
    return result.ok && result.pass && result.pushout <= criterion;
}

bool replay_resolved(const ReplayResult& at_value, const ReplayResult& past, double criterion) {
    return meets_pushout(at_value, criterion) && past.ok && !meets_pushout(past, criterion);
}

bool replay_states_resolved(const std::vector<std::pair<ReplayResult, ReplayResult>>& states, double criterion) {
    if (states.empty()) throw std::runtime_error("no side state was replayed");
    bool one_fails_past = false;
    for (const auto& [at_value, past] : states) {
        if (!meets_pushout(at_value, criterion) || !past.ok) return false;
        if (!meets_pushout(past, criterion)) one_fails_past = true;
    }
    return one_fails_past;
}

bool replay_two_sided(const ReplayResult& at_value, const ReplayResult& past) {
    return at_value.ok && past.ok && at_value.pass && !past.pass;
}

bool replay_states_two_sided(const std::vector<std::pair<ReplayResult, ReplayResult>>& states) {
    if (states.empty()) throw std::runtime_error("no side state was replayed");
    bool one_fails_past = false;
    for (const auto& [at_value, past] : states) {
        if (!at_value.ok || !past.ok || !at_value.pass) return false;
        if (!past.pass) one_fails_past = true;
    }
    return one_fails_past;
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
            std::vector<std::vector<Race>> tables;
            try {
                tables = races_by_table(races_of(*cell));
            } catch (const std::exception& e) {
                std::cout << corner->name << " " << cell->name << ": FAIL, " << e.what() << "\n";
                ++failures;
                continue;
            }
            std::vector<spice::Deck> decks;

            // each written end with its trials, one set a side state, whose decks follow one another
            struct State {
                std::string name;  // the side state, or "" for a pin with one
                size_t first = 0, count = 0;
            };
            struct End {
                std::string label;
                Bound bound;
                double past = 0;  // s, the value past the end
                std::vector<State> states;
            };
            std::vector<End> ends;
            for (const auto& group : tables) {
                const Race& race = group.front();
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
                    end.label = race.table_label() + (race.when.empty() ? "" : " when " + race.when) + " " +
                                side_name(side) + " " + std::to_string(written * 1e12) + " ps with " +
                                (side == Side::setup ? "hold" : "setup") + " ample";
                    end.past = end.bound == Bound::pushout ? pushout_past_value(written, config.criteria.resolution)
                                                           : past_value(written, config.criteria.resolution);
                    for (const auto& state_race : group) {
                        State state;
                        state.name = state_race.state;
                        state.first = decks.size();
                        for (const Replay& replay : replay_trials(end.bound, side, clock_slew, data_slew, written,
                                                                  config.criteria.resolution))
                            decks.push_back(replay_deck(state_race, *corner, replay, options));
                        state.count = decks.size() - state.first;
                        end.states.push_back(state);
                    }
                    ends.push_back(end);
                }
            }
            spice::RunOptions run;
            run.build_dir = config.build;
            run.workers = selection.workers > 0 ? selection.workers : config.workers;
            auto outcomes = spice::run_decks(decks, run);
            for (const End& end : ends) {
                bool several = end.states.size() > 1;
                bool pushout = end.bound == Bound::pushout;
                // the written value and the value past it, in each side state
                std::vector<std::pair<ReplayResult, ReplayResult>> runs;
                std::string problem;
                for (const State& state : end.states) {
                    ReplayResult at_value = read_replay(outcomes[state.first], end.bound);
                    // a push-out trial past the end may lose the race, which is an answer there
                    ReplayResult past = read_replay(outcomes[state.first + 1], end.bound, pushout);
                    std::string who = several ? state.name + ": " : "";
                    std::string where = std::string(" at (") + number_text(clock_slew) + ", " +
                                        number_text(data_slew) + ") ns" + (several ? ", side state " + state.name : "");
                    if (!at_value.ok)
                        problem += (problem.empty() ? "" : "; ") + who + "at the written value, " + at_value.problem;
                    else if (!past.ok)
                        problem += (problem.empty() ? "" : "; ") + who + "at " + std::to_string(end.past * 1e12) +
                                   " ps, " + past.problem;
                    else if (pushout) {
                        std::printf("%s %s%s: t_ref %.2f ps, clock-to-output %.2f ps, push-out %.4f\n",
                                    corner->name.c_str(), end.label.c_str(), where.c_str(), at_value.t_ref * 1e12,
                                    at_value.tcq * 1e12, at_value.pushout);
                        std::string past_text = past.pass ? "push-out " + fixed_text(past.pushout, 4)
                                                          : std::string("the output did not switch and settle");
                        std::printf("%s %s%s: one resolution step past, at %.2f ps, %s\n", corner->name.c_str(),
                                    end.label.c_str(), where.c_str(), end.past * 1e12, past_text.c_str());
                    } else
                        std::printf("%s %s%s: t_ref %.2f ps, the trial %s with excursion %.4f, and at "
                                    "%.2f ps %s with excursion %.4f (shares of the supply after the storing edge)\n",
                                    corner->name.c_str(), end.label.c_str(), where.c_str(), at_value.t_ref * 1e12,
                                    at_value.pass ? "passes" : "fails", at_value.excursion, end.past * 1e12,
                                    past.pass ? "passes" : "fails", past.excursion);
                    runs.push_back({at_value, past});
                }
                if (!problem.empty()) {
                    std::cout << corner->name << " " << end.label << ": FAIL, " << problem << "\n";
                    ++failures;
                    continue;
                }
                ++compared;
                bool pass;
                if (pushout) {
                    // the written value meets the criterion in every state, and one step past it
                    // one state at least does not
                    pass = replay_states_resolved(runs, config.criteria.pushout);
                    double greatest = runs.front().first.pushout;
                    for (const auto& run_pair : runs) greatest = std::max(greatest, run_pair.first.pushout);
                    std::printf("%s %s: %s push-out %.4f at the written value, criterion %.4f, and over it or not "
                                "switched one resolution step past it%s: %s\n",
                                corner->name.c_str(), end.label.c_str(), several ? "greatest" : "its", greatest,
                                config.criteria.pushout, several ? " in one side state at least" : "",
                                pass ? "pass" : "FAIL");
                } else {
                    pass = replay_states_two_sided(runs);
                    std::printf("%s %s: %s: %s\n", corner->name.c_str(), end.label.c_str(),
                                several ? "passes in every side state at the written value and fails past it in one"
                                        : "passes at the written value and fails past it",
                                pass ? "pass" : "FAIL");
                }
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
