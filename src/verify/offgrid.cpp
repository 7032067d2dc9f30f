#include "verify/offgrid.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <optional>
#include <stdexcept>

#include "characterize/parts.h"
#include "characterize/setuphold.h"
#include "liberty/table.h"
#include "verify/libraries.h"
#include "verify/verify.h"

namespace otsh {

std::vector<OffgridPoint> offgrid_points(const Grid& grid) {
    const auto& c = grid.clock_slews;
    const auto& d = grid.data_slews;
    if (c.size() < 4 || d.size() < 4)
        throw std::runtime_error("off-grid points need axes of four or more points, so that the first, an interior and "
                                 "the last interval differ");
    auto third = [](const std::vector<double>& axis, size_t k) { return axis[k] + (axis[k + 1] - axis[k]) / 3; };
    size_t mc = std::max<size_t>(1, c.size() / 2 - 1), md = std::max<size_t>(1, d.size() / 2 - 1);
    return {
        {third(c, 0), d[0], "clock slew in the first interval"},
        {c[0], third(d, 0), "data slew in the first interval"},
        {third(c, 0), third(d, 0), "both in the first interval"},
        {third(c, mc), d[md], "clock slew off the grid"},
        {c[mc], third(d, md), "data slew off the grid"},
        {third(c, mc), third(d, md), "both off the grid"},
        {third(c, c.size() - 2), third(d, d.size() - 2), "last interval of both"},
    };
}

ConstraintNames constraint_names(const Race& race) {
    ConstraintNames names;
    std::string edge = race.clock_edge == Edge::rise ? "rising" : "falling";
    names.setup_type = "setup_" + edge;
    names.hold_type = "hold_" + edge;
    names.setup_table = race.data_edge == Edge::rise ? "rise_constraint" : "fall_constraint";
    names.hold_table = race.data_edge == Edge::rise ? "fall_constraint" : "rise_constraint";
    return names;
}

namespace {

// the axis as written equals the configured one, value by value
bool same_axis(const std::vector<double>& written, const std::vector<double>& configured) {
    if (written.size() != configured.size()) return false;
    for (size_t k = 0; k < written.size(); ++k)
        if (std::fabs(written[k] - configured[k]) > 1e-9 * std::max(1.0, std::fabs(configured[k]))) return false;
    return true;
}

std::string axis_text(const std::vector<double>& axis) {
    std::string text;
    for (double value : axis) {
        char number[32];
        std::snprintf(number, sizeof number, "%g", value);
        text += (text.empty() ? "" : ", ") + std::string(number);
    }
    return "(" + text + ")";
}

liberty::Table2 written_table(const liberty::Group& library, const std::string& cell, const Race& race,
                              const std::string& timing_type, const std::string& table_type, const Grid& grid) {
    liberty::Table2 table;
    try {
        table = liberty::lookup_table(library, cell, race.pin, race.clock, timing_type, table_type);
    } catch (const std::exception& e) {
        throw std::runtime_error(race.label() + " " + timing_type + " " + table_type + ": " + e.what());
    }
    auto check = [&](const char* index, const std::vector<double>& written, const std::vector<double>& configured) {
        if (!same_axis(written, configured))
            throw std::runtime_error(race.label() + " " + timing_type + " " + table_type + ": " + index + " " +
                                     axis_text(written) + " is not the configured " + axis_text(configured));
    };
    check("index_1", table.index_1, grid.clock_slews);
    check("index_2", table.index_2, grid.data_slews);
    return table;
}

}  // namespace

WrittenTables written_tables(const liberty::Group& library, const std::string& cell, const Race& race,
                             const Grid& grid) {
    ConstraintNames names = constraint_names(race);
    return {written_table(library, cell, race, names.setup_type, names.setup_table, grid),
            written_table(library, cell, race, names.hold_type, names.hold_table, grid)};
}

int OffgridVerdict::failures() const {
    int count = (int)problems.size();
    for (const auto& value : values) count += value.pass ? 0 : 1;
    return count;
}

OffgridVerdict judge_offgrid(const liberty::Group& library, const std::string& cell, const Race& race,
                             const Grid& grid, const std::vector<OffgridPoint>& held,
                             const std::vector<PointResult>& results, const VerifyLimits& limits) {
    OffgridVerdict verdict;
    WrittenTables tables;
    try {
        tables = written_tables(library, cell, race, grid);
    } catch (const std::exception& e) {
        verdict.problems.push_back(e.what());
        return verdict;
    }
    if (results.size() != held.size()) {
        verdict.problems.push_back(race.label() + ": " + std::to_string(results.size()) + " simulated points for " +
                                   std::to_string(held.size()) + " held-out points");
        return verdict;
    }
    for (size_t k = 0; k < held.size(); ++k) {
        if (!results[k].ok) {
            verdict.problems.push_back(race.label() + " " + held[k].what + ": " + results[k].problem);
            continue;
        }
        struct End {
            const char* side;
            const liberty::Table2& table;
            double simulated;
        };
        for (const End& end : {End{"setup", tables.setup, results[k].setup_end}, End{"hold", tables.hold, results[k].hold_end}}) {
            OffgridValue value;
            value.point = k;
            value.side = end.side;
            value.table_ps = 1e3 * liberty::bilinear(end.table, held[k].clock_slew, held[k].data_slew);
            value.simulated_ps = 1e12 * end.simulated;
            value.error_ps = std::fabs(value.table_ps - value.simulated_ps);
            value.bound_ps = offgrid_bound_ps(limits, value.simulated_ps);
            value.pass = value.error_ps <= value.bound_ps;
            verdict.worst_ratio = std::max(verdict.worst_ratio, value.error_ps / value.bound_ps);
            verdict.values.push_back(value);
        }
    }
    return verdict;
}

int verify_offgrid(const Config& config, const Selection& selection) {
    int failures = 0, compared = 0;
    double worst_ratio = 0;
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
            if (!ours.find_group("cell", cell->name)) {
                std::cout << corner->name << ": FAIL, " << cell->name << " is not in " << libraries->path << "\n";
                ++failures;
                continue;
            }
            const Grid& grid = config.grid(corner->name, cell->name);
            std::vector<OffgridPoint> held = offgrid_points(grid);

            // a grid of the off-grid slews and the points on it
            Grid offgrid;
            for (const auto& p : held) {
                offgrid.clock_slews.push_back(p.clock_slew);
                offgrid.data_slews.push_back(p.data_slew);
            }
            auto unique_sorted = [](std::vector<double>& v) {
                std::sort(v.begin(), v.end());
                v.erase(std::unique(v.begin(), v.end()), v.end());
            };
            unique_sorted(offgrid.clock_slews);
            unique_sorted(offgrid.data_slews);
            std::vector<Point> points;
            for (const auto& p : held) {
                Point point;
                point.row = (int)(std::find(offgrid.clock_slews.begin(), offgrid.clock_slews.end(), p.clock_slew) - offgrid.clock_slews.begin());
                point.col = (int)(std::find(offgrid.data_slews.begin(), offgrid.data_slews.end(), p.data_slew) - offgrid.data_slews.begin());
                points.push_back(point);
            }

            PartContext context{config, *cell, *corner, libraries->header, netlist_path(config, cell->name)};
            BenchOptions options = bench_options(context);
            // each table's races: one, or one a side state, whose worse end the table must meet
            std::vector<std::vector<Race>> tables;
            try {
                for (const auto& group : races_by_table(races_of(*cell))) {
                    try {
                        written_tables(ours, cell->name, group.front(), grid);
                        tables.push_back(group);
                    } catch (const std::exception& e) {
                        std::cout << corner->name << " " << group.front().table_label() << ": FAIL, " << e.what() << "\n";
                        ++failures;
                    }
                }
            } catch (const std::exception& e) {
                std::cout << corner->name << " " << cell->name << ": FAIL, " << e.what() << "\n";
                ++failures;
                continue;
            }
            if (tables.empty()) continue;
            std::vector<spice::Deck> decks;
            // Only the ends are compared, so neither the knee nor a contour is searched. Each end is
            // bisected from a bracket of plus and minus the largest bound about the written
            // table's value; a value outside it is still found by the bracket's doublings.
            SearchScope scope;
            scope.knee = false;
            scope.contours = false;
            for (const auto& group : tables) {
                WrittenTables written = written_tables(ours, cell->name, group.front(), grid);
                GivenSeeds given;
                given.half = config.verify.offgrid_ps * 1e-12;
                for (const auto& p : held) {
                    given.setup.push_back(1e-9 * liberty::bilinear(written.setup, p.clock_slew, p.data_slew));
                    given.hold.push_back(1e-9 * liberty::bilinear(written.hold, p.clock_slew, p.data_slew));
                }
                for (const auto& race : group) decks.push_back(search_deck(race, *corner, offgrid, options, points, scope, {}, given));
            }
            spice::RunOptions run;
            run.build_dir = config.build;
            run.workers = selection.workers > 0 ? selection.workers : config.workers;
            auto outcomes = spice::run_decks(decks, run, [&](int done, int total, int cached) {
                std::printf("verify offgrid: %s %s: %d of %d decks done, %d from cache\n", cell->name.c_str(),
                            corner->name.c_str(), done, total, cached);
                std::fflush(stdout);
            });
            size_t next = 0;
            for (const auto& group : tables) {
                // the table's label, without a side state
                Race table = group.front();
                table.state.clear();
                std::vector<std::string> labels;
                std::vector<std::vector<PointResult>> states;
                bool read = true;
                for (const auto& race : group) {
                    const spice::RunOutcome& outcome = outcomes[next++];
                    try {
                        states.push_back(read_search(outcome, offgrid, points, config.criteria.contour_points, scope));
                        labels.push_back(race.state.empty() ? race.label() : race.state);
                    } catch (const std::exception& e) {
                        std::cout << corner->name << " " << race.label() << ": FAIL, " << e.what() << "\n";
                        ++failures;
                        read = false;
                    }
                }
                if (!read) continue;
                std::vector<PointResult> results = worse_of_states(labels, states);
                if (group.size() > 1)
                    std::cout << corner->name << " " << table.label() << " when " << table.when << ": the worse of "
                              << group.size() << " side states: " << worse_state_summary(labels, states) << "\n";
                OffgridVerdict verdict = judge_offgrid(ours, cell->name, table, grid, held, results, config.verify);
                for (const auto& problem : verdict.problems) std::cout << corner->name << ": FAIL, " << problem << "\n";
                for (const OffgridValue& value : verdict.values) {
                    const OffgridPoint& p = held[value.point];
                    std::printf("%s %s %s at (%.4g, %.4g) ns, %s: table %.2f ps, ngspice %.2f ps, error %.2f ps, bound %.2f ps: %s\n",
                                corner->name.c_str(), table.label().c_str(), value.side.c_str(), p.clock_slew,
                                p.data_slew, p.what.c_str(), value.table_ps, value.simulated_ps, value.error_ps,
                                value.bound_ps, value.pass ? "pass" : "FAIL");
                }
                compared += (int)verdict.values.size();
                failures += verdict.failures();
                worst_ratio = std::max(worst_ratio, verdict.worst_ratio);
            }
        }
    }
    if (compared == 0) {
        std::cout << "verify offgrid: FAIL, nothing was compared\n";
        return 1;
    }
    std::printf("verify offgrid: %d values compared, worst error %.2f of its bound: %s\n", compared, worst_ratio,
                failures ? "FAIL" : "PASS");
    return failures ? 1 : 0;
}

}  // namespace otsh
