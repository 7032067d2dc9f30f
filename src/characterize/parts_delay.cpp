#include <cstdio>
#include <iostream>
#include <stdexcept>

#include "characterize/delay.h"
#include "characterize/parts.h"
#include "characterize/pincap.h"
#include "characterize/store.h"

namespace otsh {

namespace {

CellBench bench_of(const PartContext& context) {
    return CellBench{context.config.models, context.netlist, context.corner};
}

std::string delay_part(const DelayArc& arc, const char* table) {
    return "delay." + arc.input + "." + arc.output + "." + edge_name(arc.output_edge) + "." +
           (arc.state.empty() ? "" : arc.state + ".") + table;
}

bool is_async(const DelayArc& arc) { return arc.timing_type == "clear" || arc.timing_type == "preset"; }

// the decks of an arc: one, or one a side state for a clear or preset
std::vector<DelayArc> decks_of(const CellConfig& cell, const DelayArc& arc) {
    return is_async(arc) ? async_side_states(cell, arc) : std::vector<DelayArc>{arc};
}

Table table_of(const LutTable& lut) {
    Table t;
    t.index_1 = lut.index_1;
    t.index_2 = lut.index_2;
    t.values = lut.values;
    return t;
}

std::string pincap_part(const std::string& pin) { return "pincap." + pin; }

LutTable lut(const Table& table) {
    LutTable t;
    t.variable_1 = "input_net_transition";
    t.variable_2 = "total_output_net_capacitance";
    t.index_1 = table.index_1;
    t.index_2 = table.index_2;
    t.values = table.values;
    return t;
}

}  // namespace

std::vector<Job> delay_jobs(const PartContext& context, const OnlySpec& only) {
    std::vector<Job> jobs;
    const Grid& grid = context.config.grid(context.corner.name, context.cell.name);
    Thresholds thresholds = thresholds_of(context.header);
    CellBench bench = bench_of(context);
    std::string build = context.config.build;
    std::string cell = context.cell.name, corner = context.corner.name;

    std::string delay_template = read_text_file("templates/delay.sp");
    std::vector<DelayArc> decks;
    for (const DelayArc& arc : delay_arcs(context.cell))
        for (const DelayArc& state : decks_of(context.cell, arc)) decks.push_back(state);
    for (const DelayArc& arc : decks) {
        bool named = only.pin == arc.output || (is_async(arc) && only.pin == arc.input);
        if (only.active && (only.capacitance || !named ||
                            (!only.edge.empty() && only.edge != edge_name(arc.output_edge))))
            continue;
        if (only.has_point || only.replay) throw std::runtime_error("--only takes a point only for a setup and hold race");
        Job job;
        const std::vector<double>& loads = grid.loads(arc.output);
        job.deck = delay_deck(delay_template, context.cell, bench, arc, grid.delay_slews, loads, thresholds);
        job.deck.label = cell + "/" + corner + "/" + arc.label();
        job.points = (int)(grid.delay_slews.size() * loads.size());
        job.weight = 0.5 * job.points;
        std::string delay_path = result_path(build, cell, corner, delay_part(arc, "delay"));
        std::string transition_path = result_path(build, cell, corner, delay_part(arc, "transition"));
        std::string label = job.deck.label;
        std::vector<double> slews = grid.delay_slews, load_axis = loads;
        job.store = [=](const spice::RunOutcome& outcome) {
            DelayTables tables = parse_delay(outcome, label, slews, load_axis, thresholds);
            save_table(delay_path, lut(tables.delay));
            save_table(transition_path, lut(tables.transition));
            char text[160];
            std::snprintf(text, sizeof text, "%zu by %zu, delay at the first point %.2f ps", slews.size(),
                          load_axis.size(), tables.delay.values[0][0] * 1e3);
            return std::string(text);
        };
        jobs.push_back(job);
    }

    std::string pincap_template = read_text_file("templates/pincap.sp");
    CellPorts ports = cell_ports(context.cell, context.netlist);
    for (const auto& pin : ports.inputs) {
        if (only.active && (only.pin != pin || only.has_point || only.replay || !only.edge.empty())) continue;
        Job job;
        PincapState state = pincap_state(context.cell, ports, pin);
        job.deck = pincap_deck(pincap_template, context.cell, bench, pin, state, thresholds);
        job.deck.label = cell + "/" + corner + "/" + pin + "/capacitance";
        job.weight = 1;
        std::string path = result_path(build, cell, corner, pincap_part(pin));
        std::string label = job.deck.label;
        job.store = [=](const spice::RunOutcome& outcome) {
            PinCapacitance c = parse_pincap(outcome, label);
            save_values(path, {{"capacitance", c.capacitance}, {"rise_capacitance", c.rise_capacitance},
                               {"fall_capacitance", c.fall_capacitance}});
            char text[120];
            std::snprintf(text, sizeof text, "rise %.4f fF, fall %.4f fF", c.rise_capacitance * 1e3,
                          c.fall_capacitance * 1e3);
            return std::string(text);
        };
        jobs.push_back(job);
    }
    return jobs;
}

void add_delay_parts(const PartContext& context, CellModel& model) {
    const Grid& grid = context.config.grid(context.corner.name, context.cell.name);
    std::string build = context.config.build;
    std::string cell = context.cell.name, corner = context.corner.name;
    CellPorts ports = cell_ports(context.cell, context.netlist);
    std::string clock = clock_pin(context.cell.clocked_on).first;

    for (const auto& name : ports.inputs) {
        PinModel pin;
        pin.name = name;
        pin.direction = "input";
        pin.clock = name == clock;
        std::string path = result_path(build, cell, corner, pincap_part(name));
        pin.capacitance = load_value(path, "capacitance");
        pin.rise_capacitance = load_value(path, "rise_capacitance");
        pin.fall_capacitance = load_value(path, "fall_capacitance");
        pin.max_transition = pin.clock ? grid.clock_slews.back() : grid.data_slews.back();
        model.pins.push_back(pin);
    }
    std::vector<DelayArc> arcs = delay_arcs(context.cell);
    for (const auto& name : ports.outputs) {
        PinModel pin;
        pin.name = name;
        pin.direction = "output";
        pin.function = context.cell.functions.at(name);

        // one timing group per related pin, in the order of the arcs
        for (const auto& first : arcs) {
            if (first.output != name) continue;
            bool done = false;
            for (const auto& arc : pin.timing) done = done || arc.related_pin == first.input;
            if (done) continue;
            // a clear or preset moves the output one way only
            bool async = is_async(first);
            ArcModel arc;
            arc.related_pin = first.input;
            arc.timing_type = first.timing_type;
            arc.timing_sense = first.timing_sense;
            for (const auto& a : arcs) {
                if (a.output != name || a.input != first.input) continue;
                if (a.timing_type != arc.timing_type || a.timing_sense != arc.timing_sense)
                    throw std::runtime_error(name + ": the arcs from " + a.input + " disagree in type or sense");
                bool rise = a.output_edge == Edge::rise;
                LutTable delay, transition;
                std::vector<DelayTables> states;
                for (const DelayArc& state : decks_of(context.cell, a)) {
                    delay = load_table(result_path(build, cell, corner, delay_part(state, "delay")));
                    transition = load_table(result_path(build, cell, corner, delay_part(state, "transition")));
                    states.push_back({table_of(delay), table_of(transition)});
                }
                DelayTables slowest = slowest_state(states);
                if (async) {
                    std::vector<std::string> names;
                    for (const DelayArc& state : decks_of(context.cell, a)) names.push_back(state.state);
                    std::cout << "characterize: " << cell << "/" << corner << "/" << a.label() << ": "
                              << side_state_summary(names, states) << "\n";
                }
                delay.values = slowest.delay.values;
                transition.values = slowest.transition.values;
                arc.tables[rise ? "cell_rise" : "cell_fall"] = delay;
                arc.tables[rise ? "rise_transition" : "fall_transition"] = transition;
            }
            if (arc.tables.size() != (async ? 2u : 4u))
                throw std::runtime_error(name + ": the arc from " + first.input + " lacks a table");
            pin.timing.push_back(arc);
        }
        if (pin.timing.empty()) throw std::runtime_error(name + ": no delay arc");
        model.pins.push_back(pin);
    }
}

}  // namespace otsh
