#include "characterize/study.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <set>
#include <stdexcept>

#include "characterize/delay.h"
#include "characterize/flow.h"
#include "characterize/parts.h"
#include "characterize/race.h"
#include "liberty/header.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace otsh {

namespace {

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string axis_text(const std::vector<double>& axis) {
    std::string text = "[";
    for (size_t k = 0; k < axis.size(); ++k) text += (k ? ", " : "") + format("%.10g", axis[k]);
    return text + "]";
}

}  // namespace

double MiddleCheck::error() const { return std::fabs(interpolated - simulated); }

double MiddleCheck::share() const { return bound > 0 ? error() / bound : INFINITY; }

std::vector<MiddleCheck> check_middles(const StudyValues& values, const std::vector<double>& clock_middles,
                                       const std::vector<double>& data_middles, const VerifyLimits& limits) {
    size_t n1 = clock_middles.size(), n2 = data_middles.size();
    if (n1 < 3 || n2 < 3 || n1 % 2 == 0 || n2 % 2 == 0)
        throw std::runtime_error("axes with middles need an odd length of at least 3");
    std::vector<MiddleCheck> checks;
    for (const auto& [name, table] : values) {
        if (table.size() != n1) throw std::runtime_error(name + ": rows differ from the clock axis");
        for (const auto& row : table)
            if (row.size() != n2) throw std::runtime_error(name + ": a row differs from the data axis");
        Table grid;
        for (size_t i = 0; i < n1; i += 2) grid.index_1.push_back(clock_middles[i]);
        for (size_t j = 0; j < n2; j += 2) grid.index_2.push_back(data_middles[j]);
        for (size_t i = 0; i < n1; i += 2) {
            grid.values.emplace_back();
            for (size_t j = 0; j < n2; j += 2) grid.values.back().push_back(table[i][j]);
        }
        size_t space = name.rfind(' ');
        for (size_t i = 0; i < n1; ++i)
            for (size_t j = 0; j < n2; ++j) {
                if (i % 2 == 0 && j % 2 == 0) continue;
                MiddleCheck check;
                check.race = space == std::string::npos ? name : name.substr(0, space);
                check.quantity = space == std::string::npos ? "" : name.substr(space + 1);
                check.i = i;
                check.j = j;
                check.clock_slew = clock_middles[i];
                check.data_slew = data_middles[j];
                check.simulated = table[i][j];
                check.interpolated = interpolate(grid, check.clock_slew, check.data_slew);
                check.bound = offgrid_bound_ps(limits, check.simulated) / 2;
                checks.push_back(check);
            }
    }
    return checks;
}

Insertion insert_middles(const std::vector<MiddleCheck>& checks, const std::vector<double>& clock_slews,
                         const std::vector<double>& data_slews, int max_points) {
    std::map<std::tuple<std::string, size_t, size_t>, double> share_at;
    for (const auto& c : checks) share_at[{c.race + " " + c.quantity, c.i, c.j}] = c.share();
    auto share = [&](const MiddleCheck& c, size_t i, size_t j) {
        auto found = share_at.find({c.race + " " + c.quantity, i, j});
        return found == share_at.end() ? 0.0 : found->second;
    };

    // worst share of each missed interval
    std::map<size_t, double> clock_wanted, data_wanted;
    for (const auto& c : checks) {
        if (!c.misses()) continue;
        bool clock_between = c.i % 2 == 1, data_between = c.j % 2 == 1;
        if (clock_between && data_between) {
            double along_clock = std::max(share(c, c.i, c.j - 1), share(c, c.i, c.j + 1));
            double along_data = std::max(share(c, c.i - 1, c.j), share(c, c.i + 1, c.j));
            if (along_clock >= along_data)
                data_between = false;
            else
                clock_between = false;
        }
        if (clock_between) clock_wanted[c.i / 2] = std::max(clock_wanted[c.i / 2], c.share());
        if (data_between) data_wanted[c.j / 2] = std::max(data_wanted[c.j / 2], c.share());
    }

    Insertion insertion;
    auto refine = [&](const std::vector<double>& axis, const std::map<size_t, double>& wanted, int& added) {
        std::vector<std::pair<size_t, double>> order(wanted.begin(), wanted.end());
        std::stable_sort(order.begin(), order.end(),
                         [](const auto& a, const auto& b) { return a.second > b.second; });
        int room = std::max(0, max_points - (int)axis.size());
        std::vector<std::pair<double, double>>& left_out =
            &axis == &clock_slews ? insertion.clock_left_out : insertion.data_left_out;
        if ((int)order.size() > room) {
            insertion.capped = true;
            for (size_t k = room; k < order.size(); ++k)
                left_out.push_back({axis[order[k].first], axis[order[k].first + 1]});
            std::sort(left_out.begin(), left_out.end());
            order.resize(room);
        }
        std::set<size_t> chosen;
        for (const auto& item : order) chosen.insert(item.first);
        std::vector<double> out;
        for (size_t k = 0; k < axis.size(); ++k) {
            if (k > 0 && chosen.count(k - 1)) out.push_back((axis[k - 1] + axis[k]) / 2);
            out.push_back(axis[k]);
        }
        added = (int)chosen.size();
        return out;
    };
    insertion.clock_slews = refine(clock_slews, clock_wanted, insertion.clock_added);
    insertion.data_slews = refine(data_slews, data_wanted, insertion.data_added);
    return insertion;
}

StudyResult run_grid_study(const StudyOptions& options, const StudySimulator& simulate) {
    if (options.start.size() < 2) throw std::runtime_error("the study needs two or more starting slews");
    if (options.max_points < (int)options.start.size())
        throw std::runtime_error("the study's cap is less than its starting points");
    if (options.quantities.empty()) throw std::runtime_error("the study has no quantity to compare");
    auto say = [&](const std::string& text) {
        if (options.progress) options.progress(text);
    };

    StudyResult result;
    std::vector<double> clock = options.start, data = options.start;
    KnownValues known;
    for (int round = 1;; ++round) {
        std::vector<double> clock_middles = with_midpoints(clock, Midpoint::arithmetic);
        std::vector<double> data_middles = with_midpoints(data, Midpoint::arithmetic);
        std::vector<Point> fresh;
        for (int i = 0; i < (int)clock_middles.size(); ++i)
            for (int j = 0; j < (int)data_middles.size(); ++j)
                if (!known.count({clock_middles[i], data_middles[j]})) fresh.push_back({i, j});
        say("round " + std::to_string(round) + ": " + std::to_string(clock.size()) + " by " +
            std::to_string(data.size()) + " grid, " + std::to_string(fresh.size()) + " new points of " +
            std::to_string(clock_middles.size() * data_middles.size()));

        StudyRound record;
        record.clock_slews = clock;
        record.data_slews = data;
        record.points = (int)fresh.size();
        auto start = std::chrono::steady_clock::now();
        StudyBatch batch;
        if (!fresh.empty()) batch = simulate(clock_middles, data_middles, fresh, known);
        record.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        record.trials = batch.trials;
        record.decks = batch.decks;
        record.cached = batch.cached;
        for (const auto& p : fresh) {
            SlewPair slews{clock_middles[p.row], data_middles[p.col]};
            auto found = batch.values.find(slews);
            for (const auto& name : options.quantities)
                if (found == batch.values.end() || !found->second.count(name))
                    throw std::runtime_error("the study has no " + name + " at (" + format("%g", slews.first) +
                                             ", " + format("%g", slews.second) + ") ns");
            known[slews] = found->second;
            result.simulated.push_back(slews);
        }

        StudyValues values;
        for (const auto& name : options.quantities) {
            auto& table = values[name];
            table.assign(clock_middles.size(), std::vector<double>(data_middles.size(), 0));
            for (size_t i = 0; i < clock_middles.size(); ++i)
                for (size_t j = 0; j < data_middles.size(); ++j)
                    table[i][j] = known.at({clock_middles[i], data_middles[j]}).at(name);
        }
        record.checks = check_middles(values, clock_middles, data_middles, options.limits);
        int misses = 0;
        for (const auto& c : record.checks) misses += c.misses() ? 1 : 0;
        say("round " + std::to_string(round) + ": " + std::to_string(record.points) + " points done, " +
            std::to_string(record.trials) + " trials, " + format("%.0f s", record.seconds) + ", " +
            std::to_string(misses) + " middles miss");
        result.clock_slews = clock;
        result.data_slews = data;
        bool full = (int)clock.size() >= options.max_points || (int)data.size() >= options.max_points;
        if (misses > 0 && !full) record.insertion = insert_middles(record.checks, clock, data, options.max_points);
        result.rounds.push_back(record);
        if (misses == 0) break;
        if (full || record.insertion.clock_added + record.insertion.data_added == 0) {
            result.capped = true;
            break;
        }
        clock = record.insertion.clock_slews;
        data = record.insertion.data_slews;
    }

    result.still_missing = worst_misses(result.rounds.back().checks);
    return result;
}

std::vector<MiddleCheck> worst_misses(const std::vector<MiddleCheck>& checks) {
    std::map<std::string, MiddleCheck> worst;
    for (const auto& c : checks) {
        if (!c.misses()) continue;
        std::string key = c.race + " " + c.quantity;
        auto found = worst.find(key);
        if (found == worst.end() || c.share() > found->second.share()) worst[key] = c;
    }
    std::vector<MiddleCheck> misses;
    for (const auto& [key, check] : worst) misses.push_back(check);
    return misses;
}

std::string study_toml(const StudyResult& result, const std::string& cell, const std::string& corner,
                       const std::string& command) {
    std::string text = "[" + corner + "." + cell + "]\n";
    text += "run = \"" + command + "\"\n";
    text += "clock_slews = " + axis_text(result.clock_slews) + "\n";
    text += "data_slews = " + axis_text(result.data_slews) + "\n";
    return text;
}

std::string study_report(const StudyResult& result, const std::string& cell, const std::string& corner,
                         const std::string& command) {
    std::string text = "Refinement study of the constraint axes of " + cell + " at " + corner + "\n";
    text += "Made by: " + command + "\n\n";
    text += "Each point runs t_ref, setup_end and hold_end. The knee is not studied, because the knee\n"
            "library is not built yet. A middle misses when its simulated value and the bilinear\n"
            "interpolation of the grid differ by more than half the off-grid bound of the simulated value.\n"
            "A table that two side states fill is written as the greater of the two at each point, and is\n"
            "compared as such too, under the name CELL/PIN/EDGE without a state.\n\n";
    int trials = 0, points = 0;
    double seconds = 0;
    for (size_t r = 0; r < result.rounds.size(); ++r) {
        const StudyRound& round = result.rounds[r];
        trials += round.trials;
        points += round.points;
        seconds += round.seconds;
        char line[200];
        std::snprintf(line, sizeof line, "Round %zu: %zu by %zu grid, %d points simulated, %d trials, %.0f s", r + 1,
                      round.clock_slews.size(), round.data_slews.size(), round.points, round.trials, round.seconds);
        text += line;
        if (round.cached > 0)
            text += " (" + std::to_string(round.cached) + " of " + std::to_string(round.decks) +
                    " decks from the cache, whose trials were counted when they ran)";
        text += "\n";
        text += "  clock slews " + axis_text(round.clock_slews) + "\n";
        text += "  data slews " + axis_text(round.data_slews) + "\n";
        std::map<std::string, std::pair<int, const MiddleCheck*>> by_quantity;
        for (const auto& c : round.checks) {
            auto& entry = by_quantity[c.race + " " + c.quantity];
            if (c.misses()) ++entry.first;
            if (!entry.second || c.share() > entry.second->share()) entry.second = &c;
        }
        for (const auto& [name, entry] : by_quantity) {
            const MiddleCheck& w = *entry.second;
            std::snprintf(line, sizeof line,
                          "  %s: %d middles miss, worst %.2f ps (%.2f of the half bound %.2f ps) at (%.6g, %.6g) ns\n",
                          name.c_str(), entry.first, w.error(), w.share(), w.bound, w.clock_slew, w.data_slew);
            text += line;
        }
        const Insertion& insertion = round.insertion;
        if (insertion.clock_added + insertion.data_added > 0) {
            auto added = [](const std::vector<double>& before, const std::vector<double>& after) {
                std::vector<double> out;
                for (double x : after)
                    if (std::find(before.begin(), before.end(), x) == before.end()) out.push_back(x);
                return axis_text(out);
            };
            text += "  inserted: clock " + added(round.clock_slews, insertion.clock_slews) + ", data " +
                    added(round.data_slews, insertion.data_slews) + "\n";
        }
        for (const auto& [name, intervals] : {std::pair<const char*, const std::vector<std::pair<double, double>>*>{
                                                  "clock", &insertion.clock_left_out},
                                              {"data", &insertion.data_left_out}})
            for (const auto& [low, high] : *intervals)
                text += std::string("  left out by the cap: the ") + name + " interval (" + format("%.10g", low) +
                        ", " + format("%.10g", high) + ") ns\n";
    }
    char line[200];
    std::snprintf(line, sizeof line, "\nTotal: %zu rounds, %d points, %d trials, %.0f s\n", result.rounds.size(), points,
                  trials, seconds);
    text += line;
    if (result.still_missing.empty()) {
        text += "No middle misses on the final axes.\n";
    } else {
        text += result.capped ? "An axis reached the cap, and these still miss:\n" : "These still miss:\n";
        for (const auto& c : result.still_missing) {
            std::snprintf(line, sizeof line, "  %s %s: %.2f ps at (%.6g, %.6g) ns, %.2f of the half bound %.2f ps\n",
                          c.race.c_str(), c.quantity.c_str(), c.error(), c.clock_slew, c.data_slew, c.share(), c.bound);
            text += line;
        }
    }
    text += "\nFinal axes, as grids.toml lines:\n" + study_toml(result, cell, corner, command);
    return text;
}

void add_worse_of_states(StudyBatch& batch, const std::vector<StateTable>& tables) {
    for (auto& [slews, values] : batch.values)
        for (const auto& table : tables) {
            if (table.states.size() < 2) continue;
            for (const char* quantity : {"setup_end", "hold_end"}) {
                double worst = 0;
                for (size_t k = 0; k < table.states.size(); ++k) {
                    auto found = values.find(table.states[k] + " " + quantity);
                    if (found == values.end() || !std::isfinite(found->second))
                        throw std::runtime_error("the study has no " + std::string(quantity) + " of " +
                                                 table.states[k] + " at (" + format("%.10g", slews.first) + ", " +
                                                 format("%.10g", slews.second) + ") ns");
                    worst = k == 0 ? found->second : std::max(worst, found->second);
                }
                values[table.table + " " + quantity] = worst;
            }
        }
}

int study_grid(const Config& config, const Selection& selection, const std::string& command) {
    std::vector<const CellConfig*> cells = selected_cells(config, selection);
    std::vector<const Corner*> corners = selected_corners(config, selection);
    int workers = selection.workers > 0 ? selection.workers : config.workers;
    int failures = 0;
    for (const Corner* corner : corners) {
        std::cout << "study grid: reading the header of " << corner->kit_lib << "\n";
        liberty::Header header = liberty::read_header(liberty::parse_file(corner->kit_lib));
        for (const CellConfig* cell : cells) {
            std::string label = cell->name + " " + corner->name;
            std::string netlist = netlist_path(config, cell->name);
            if (!fs::exists(netlist))
                throw std::runtime_error(netlist + " is missing: run 'signoff extract signoff/setuphold.toml' first");
            PartContext context{config, *cell, *corner, header, netlist};
            BenchOptions bench = bench_options(context);
            std::vector<Race> races = races_of(*cell);
            SearchScope ends;
            ends.knee = false;
            ends.contours = false;

            StudyOptions options;
            options.start = config.study.start_slews;
            options.max_points = config.study.max_points;
            options.limits = config.verify;
            for (const auto& race : races)
                for (const char* quantity : {"setup_end", "hold_end"}) options.quantities.push_back(race.label() + " " + quantity);
            // a table of two side states is written as their worse, and is studied as such too
            std::vector<StateTable> state_tables;
            for (const auto& group : races_by_table(races)) {
                if (group.size() < 2) continue;
                StateTable table{group.front().table_label(), {}};
                for (const auto& race : group) table.states.push_back(race.label());
                state_tables.push_back(table);
                for (const char* quantity : {"setup_end", "hold_end"})
                    options.quantities.push_back(table.table + " " + quantity);
            }
            options.progress = [&](const std::string& text) { std::cout << "study grid: " << label << ": " << text << "\n"; };

            int round = 0;
            auto simulate = [&](const std::vector<double>& clock_middles, const std::vector<double>& data_middles,
                                const std::vector<Point>& fresh, const KnownValues& known) {
                ++round;
                Grid grid;
                grid.clock_slews = clock_middles;
                grid.data_slews = data_middles;

                // More decks than races keep the workers busy; each chunk of rows starts from
                // the known points around it, or cold at its first point.
                int chunks = std::max(1, std::min(workers / (int)races.size(), (int)fresh.size() / 8));
                std::vector<std::vector<Point>> parts(chunks);
                for (size_t k = 0; k < fresh.size(); ++k) parts[k * chunks / fresh.size()].push_back(fresh[k]);

                std::vector<spice::Deck> decks;
                std::vector<std::pair<const Race*, const std::vector<Point>*>> owners;
                for (const auto& race : races) {
                    std::vector<KnownEnds> seeds;
                    for (int i = 0; i < (int)clock_middles.size(); ++i)
                        for (int j = 0; j < (int)data_middles.size(); ++j) {
                            auto found = known.find({clock_middles[i], data_middles[j]});
                            if (found == known.end()) continue;
                            seeds.push_back({{i, j}, found->second.at(race.label() + " setup_end") * 1e-12,
                                             found->second.at(race.label() + " hold_end") * 1e-12});
                        }
                    for (const auto& part : parts) {
                        if (part.empty()) continue;
                        spice::Deck deck = search_deck(race, *corner, grid, bench, part, ends, seeds);
                        deck.label = corner->name + "/" + race.label() + "/study-round-" + std::to_string(round);
                        decks.push_back(deck);
                        owners.push_back({&race, &part});
                    }
                }
                int total = 0;
                for (const auto& owner : owners) total += (int)owner.second->size();
                spice::RunOptions run;
                run.build_dir = config.build;
                run.workers = workers;
                int step = std::max(1, total / 10);
                run.point_progress = [&](int done) {
                    if (done % step == 0 || done == total)
                        std::printf("study grid: %s: round %d: %d of %d race points done\n", label.c_str(), round, done,
                                    total);
                    std::fflush(stdout);
                };
                auto outcomes = spice::run_decks(decks, run);

                StudyBatch batch;
                batch.decks = (int)decks.size();
                for (size_t d = 0; d < decks.size(); ++d) {
                    if (outcomes[d].from_cache) ++batch.cached;
                    const Race& race = *owners[d].first;
                    auto results = read_search(outcomes[d], grid, *owners[d].second, config.criteria.contour_points, ends);
                    require_all(results, decks[d].label);
                    for (const auto& r : results) {
                        SlewPair slews{clock_middles[r.point.row], data_middles[r.point.col]};
                        batch.values[slews][race.label() + " setup_end"] = r.setup_end * 1e12;
                        batch.values[slews][race.label() + " hold_end"] = r.hold_end * 1e12;
                        batch.trials += r.trials;
                    }
                }
                add_worse_of_states(batch, state_tables);
                std::printf("study grid: %s: round %d: %d race points, %d trials\n", label.c_str(), round, total,
                            batch.trials);
                return batch;
            };

            try {
                StudyResult result = run_grid_study(options, simulate);
                std::string report = study_report(result, cell->name, corner->name, command);
                fs::path path = fs::path(config.build) / "study" / ("grid." + cell->name + "." + corner->name + ".txt");
                fs::create_directories(path.parent_path());
                std::ofstream(path) << report;
                std::cout << report << "study grid: wrote " << path.string() << "\n";
                if (!result.still_missing.empty()) ++failures;
            } catch (const std::exception& e) {
                std::cout << "study grid: FAILED " << label << ": " << e.what() << "\n";
                ++failures;
            }
        }
    }
    return failures ? 1 : 0;
}

}  // namespace otsh
