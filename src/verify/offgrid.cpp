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
    if (c.size() < 3 || d.size() < 3) throw std::runtime_error("off-grid points need axes of three or more points");
    auto third = [](const std::vector<double>& axis, size_t k) { return axis[k] + (axis[k + 1] - axis[k]) / 3; };
    size_t mc = c.size() / 2 - 1, md = d.size() / 2 - 1;
    return {
        {third(c, mc), d[md], "clock slew off the grid"},
        {c[mc], third(d, md), "data slew off the grid"},
        {third(c, mc), third(d, md), "both off the grid"},
        {third(c, c.size() - 2), third(d, d.size() - 2), "last interval of both"},
    };
}

double offgrid_bound_ps(const VerifyLimits& limits, double reference_ps) {
    return std::min(limits.offgrid_ps, std::max(limits.offgrid_pct / 100 * std::fabs(reference_ps), limits.offgrid_floor_ps));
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
            std::vector<Race> races = races_of(*cell);
            std::vector<spice::Deck> decks;
            // Only the ends are compared, so neither the knee nor a contour is searched. Each end is
            // bisected from a bracket of plus and minus the largest bound about the written
            // table's value; a value outside it is still found by the bracket's doublings.
            SearchScope scope;
            scope.knee = false;
            scope.contours = false;
            for (const auto& race : races) {
                ConstraintNames names = constraint_names(race);
                liberty::Table2 setup = liberty::lookup_table(ours, cell->name, race.pin, race.clock, names.setup_type, names.setup_table);
                liberty::Table2 hold = liberty::lookup_table(ours, cell->name, race.pin, race.clock, names.hold_type, names.hold_table);
                GivenSeeds given;
                given.half = config.verify.offgrid_ps * 1e-12;
                for (const auto& p : held) {
                    given.setup.push_back(1e-9 * liberty::bilinear(setup, p.clock_slew, p.data_slew));
                    given.hold.push_back(1e-9 * liberty::bilinear(hold, p.clock_slew, p.data_slew));
                }
                decks.push_back(search_deck(race, *corner, offgrid, options, points, scope, {}, given));
            }
            spice::RunOptions run;
            run.build_dir = config.build;
            run.workers = selection.workers > 0 ? selection.workers : config.workers;
            auto outcomes = spice::run_decks(decks, run, [&](int done, int total, int cached) {
                std::printf("verify offgrid: %s %s: %d of %d decks done, %d from cache\n", cell->name.c_str(),
                            corner->name.c_str(), done, total, cached);
                std::fflush(stdout);
            });
            for (size_t r = 0; r < races.size(); ++r) {
                const Race& race = races[r];
                std::vector<PointResult> results;
                try {
                    results = read_search(outcomes[r], offgrid, points, config.criteria.contour_points, scope);
                } catch (const std::exception& e) {
                    std::cout << corner->name << " " << race.label() << ": FAIL, " << e.what() << "\n";
                    ++failures;
                    continue;
                }
                ConstraintNames names = constraint_names(race);
                liberty::Table2 setup = liberty::lookup_table(ours, cell->name, race.pin, race.clock, names.setup_type, names.setup_table);
                liberty::Table2 hold = liberty::lookup_table(ours, cell->name, race.pin, race.clock, names.hold_type, names.hold_table);
                for (size_t k = 0; k < held.size(); ++k) {
                    const PointResult& result = results[k];
                    if (!result.ok) {
                        std::cout << corner->name << " " << race.label() << " " << held[k].what << ": FAIL, " << result.problem << "\n";
                        ++failures;
                        continue;
                    }
                    struct Side { const char* name; const liberty::Table2& table; double simulated; };
                    for (const Side& side : {Side{"setup", setup, result.setup_end}, Side{"hold", hold, result.hold_end}}) {
                        double table_ps = 1e3 * liberty::bilinear(side.table, held[k].clock_slew, held[k].data_slew);
                        double simulated_ps = 1e12 * side.simulated;
                        double error = std::fabs(table_ps - simulated_ps);
                        double bound = offgrid_bound_ps(config.verify, simulated_ps);
                        bool pass = error <= bound;
                        worst_ratio = std::max(worst_ratio, error / bound);
                        ++compared;
                        std::printf("%s %s %s at (%.4g, %.4g) ns, %s: table %.2f ps, ngspice %.2f ps, error %.2f ps, bound %.2f ps: %s\n",
                                    corner->name.c_str(), race.label().c_str(), side.name,
                                    held[k].clock_slew, held[k].data_slew, held[k].what.c_str(), table_ps, simulated_ps,
                                    error, bound, pass ? "pass" : "FAIL");
                        if (!pass) ++failures;
                    }
                }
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
