#include "characterize/parts.h"

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <stdexcept>

#include "characterize/grid_points.h"
#include "characterize/race.h"
#include "characterize/store.h"

namespace fs = std::filesystem;

namespace otsh {

BenchOptions bench_options(const PartContext& context) {
    BenchOptions options;
    options.models = context.config.models;
    options.netlist = context.netlist;
    options.thresholds = thresholds_of(context.header);
    options.criteria = context.config.criteria;
    return options;
}

namespace {

std::string search_part(const Race& race) { return "setuphold." + race.label(); }

bool selected(const OnlySpec& only, const std::string& pin, const std::string& edge) {
    if (!only.active) return true;
    if (only.pin != pin) return false;
    return only.edge.empty() || only.edge == edge;
}

std::string summary_of(const std::vector<PointResult>& results) {
    int trials = 0, failed = 0;
    for (const auto& r : results) {
        trials += r.trials;
        if (!r.ok) ++failed;
    }
    char text[160];
    std::snprintf(text, sizeof text, "%zu points, %d trials (%.1f a point), %d failed", results.size(), trials,
                  results.empty() ? 0.0 : (double)trials / (double)results.size(), failed);
    return text;
}

}  // namespace

std::vector<Job> make_jobs(const PartContext& context, const OnlySpec& only) {
    std::vector<Job> jobs;
    const Grid& grid = context.config.grid(context.corner.name, context.cell.name);
    BenchOptions options = bench_options(context);
    std::string cell = context.cell.name;
    std::string corner = context.corner.name;
    std::string build = context.config.build;
    int contour_points = context.config.criteria.contour_points;

    for (const Race& race : races_of(context.cell)) {
        if (only.capacitance || !selected(only, race.pin, edge_name(race.data_edge))) continue;
        std::vector<Point> points = only_points(only, grid);
        Job job;
        job.deck = search_deck(race, context.corner, grid, options, points, context.scope);
        job.deck.label = corner + "/" + race.label();
        job.points = (int)(points.empty() ? grid.clock_slews.size() * grid.data_slews.size() : points.size());
        job.weight = 100.0 * job.points;
        std::string path = result_path(build, cell, corner, search_part(race));
        Grid grid_copy = grid;
        job.store = [path, grid_copy, points, contour_points, scope = context.scope](const spice::RunOutcome& outcome) {
            std::vector<PointResult> results = read_search(outcome, grid_copy, points, contour_points, scope);
            char seconds[64];
            std::snprintf(seconds, sizeof seconds, "%.1f s", outcome.seconds);
            std::string summary = summary_of(results) + ", " + (outcome.from_cache ? "from the cache" : seconds) +
                                  "; trials a point by search: " + search_trials_text(results, contour_points);
            if (!points.empty()) {
                // one point replaces its stored value, the rest stay
                std::vector<PointResult> stored = load_search(path, grid_copy);
                for (const auto& fresh : results)
                    for (auto& old : stored)
                        if (old.point.row == fresh.point.row && old.point.col == fresh.point.col) old = fresh;
                results = stored;
            }
            save_search(path, grid_copy, results);
            return summary;
        };
        jobs.push_back(job);
    }
    for (auto& job : delay_jobs(context, only)) jobs.push_back(std::move(job));
    if (only.active && jobs.empty())
        throw std::runtime_error("--only names no part of " + cell + " at " + corner + ": pin '" + only.pin + "'");
    return jobs;
}

CellModel assemble_cell(const PartContext& context) {
    const CellConfig& cell = context.cell;
    const Grid& grid = context.config.grid(context.corner.name, context.cell.name);
    CellModel model;
    model.name = cell.name;
    model.area = lef_area(context.config.lef, cell.name);
    model.storage = cell.storage;
    model.iq = cell.iq;
    model.iqn = cell.iqn;
    model.clocked_on = cell.clocked_on;
    model.next_state = cell.next_state;
    model.clear = cell.clear;
    model.preset = cell.preset;
    model.clear_preset_var1 = cell.clear_preset_var1;
    model.clear_preset_var2 = cell.clear_preset_var2;

    // pins in port order: inputs, then outputs, with their arcs
    add_delay_parts(context, model);

    // each table from its races: one, or one a side state, of which it takes the worse value
    std::vector<Race> races = races_of(cell);
    for (const auto& pin_name : cell.constrained) {
        std::map<Edge, RaceTables> tables;
        std::map<Edge, const Race*> first;
        for (Edge edge : {Edge::rise, Edge::fall}) {
            std::vector<std::string> labels;
            std::vector<std::vector<PointResult>> states;
            for (const auto& race : races) {
                if (race.pin != pin_name || race.data_edge != edge) continue;
                if (!first.count(edge)) first[edge] = &race;
                auto results = load_search(result_path(context.config.build, cell.name, context.corner.name, search_part(race)), grid);
                require_all(results, race.label());
                labels.push_back(race.state.empty() ? race.label() : race.state);
                states.push_back(results);
            }
            if (states.empty()) throw std::runtime_error(pin_name + ": a race edge is missing");
            if (states.size() > 1)
                std::cout << "characterize: " << context.corner.name << "/" << first[edge]->table_label()
                          << ": the worse of " << states.size() << " side states: " << worse_state_summary(labels, states)
                          << "\n";
            tables[edge] = race_tables(worse_of_states(labels, states), grid, Library::conventional);
        }
        bool found = false;
        for (auto& pin : model.pins)
            if (pin.name == pin_name) {
                for (auto& arc : constraint_arcs(*first[Edge::rise], tables[Edge::rise], *first[Edge::fall],
                                                 tables[Edge::fall], grid))
                    pin.timing.push_back(arc);
                found = true;
            }
        if (!found) throw std::runtime_error("constrained pin " + pin_name + " has no pin model");
    }
    return model;
}

}  // namespace otsh
