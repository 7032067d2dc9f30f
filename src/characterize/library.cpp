#include "characterize/library.h"

#include <cstdio>
#include <map>
#include <stdexcept>

#include "liberty/header.h"

namespace otsh {

using liberty::Value;

namespace {

Value quoted(const std::string& text) { return Value(text, true); }
Value bare(const std::string& text) { return Value(text, false); }
Value number(double x);

// Six significant digits, as many as ngspice prints for each result; more would only show
// the binary rounding of the unit conversion.
std::string table_number(double x) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", x);
    return text;
}

Value number(double x) { return Value(table_number(x), false); }

std::string join(const std::vector<double>& values) {
    std::string text;
    for (size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + table_number(values[k]);
    return text;
}

// A template is named by its variables in their order and by its shape, so that two tables of
// one shape whose axes differ never share a template. The kit's two orders keep short names.
std::string template_name(const LutTable& table) {
    static const std::map<std::string, std::string> words = {
        {"related_pin_transition", "related"},
        {"constrained_pin_transition", "constrained"},
        {"input_net_transition", "input"},
        {"total_output_net_capacitance", "load"},
    };
    auto word = [&](const std::string& variable) {
        auto it = words.find(variable);
        if (it == words.end()) throw std::runtime_error("table variable '" + variable + "' is not one that we write");
        return it->second;
    };
    std::string first = word(table.variable_1);
    std::string second = table.index_2.empty() ? "" : word(table.variable_2);
    std::string shape = std::to_string(table.index_1.size()) + "_" + std::to_string(table.index_2.size());
    if (first == "related" && (second.empty() || second == "constrained")) return "constraint_" + shape;
    if (first == "input" && (second.empty() || second == "load")) return "delay_" + shape;
    return first + (second.empty() ? "" : "_" + second) + "_" + shape;
}

liberty::Node table_group(const std::string& type, const LutTable& table) {
    if (table.values.size() != table.index_1.size())
        throw std::runtime_error(type + ": " + std::to_string(table.values.size()) + " rows for " +
                                 std::to_string(table.index_1.size()) + " index_1 entries");
    liberty::Node group = liberty::make_group(type, {quoted(template_name(table))});
    group.children.push_back(liberty::make_complex("index_1", {quoted(join(table.index_1))}));
    if (!table.index_2.empty())
        group.children.push_back(liberty::make_complex("index_2", {quoted(join(table.index_2))}));
    std::vector<Value> rows;
    for (const auto& row : table.values) {
        if (row.size() != std::max<size_t>(1, table.index_2.size()))
            throw std::runtime_error(type + ": a row of " + std::to_string(row.size()) + " values");
        rows.push_back(quoted(join(row)));
    }
    group.children.push_back(liberty::make_complex("values", rows));
    return group;
}

liberty::Node template_group(const LutTable& table) {
    liberty::Node group = liberty::make_group("lu_table_template", {quoted(template_name(table))});
    group.children.push_back(liberty::make_simple("variable_1", bare(table.variable_1)));
    if (!table.index_2.empty()) group.children.push_back(liberty::make_simple("variable_2", bare(table.variable_2)));
    std::vector<double> ordinal_1, ordinal_2;
    for (size_t k = 0; k < table.index_1.size(); ++k) ordinal_1.push_back((double)k + 1);
    for (size_t k = 0; k < table.index_2.size(); ++k) ordinal_2.push_back((double)k + 1);
    group.children.push_back(liberty::make_complex("index_1", {quoted(join(ordinal_1))}));
    if (!table.index_2.empty()) group.children.push_back(liberty::make_complex("index_2", {quoted(join(ordinal_2))}));
    return group;
}

liberty::Node pg_pin(const std::string& name, const std::string& type, const std::string& related) {
    liberty::Node group = liberty::make_group("pg_pin", {quoted(name)});
    group.children.push_back(liberty::make_simple("pg_type", quoted(type)));
    if (type == "pwell" || type == "nwell")
        group.children.push_back(liberty::make_simple("physical_connection", quoted("device_layer")));
    else
        group.children.push_back(liberty::make_simple("related_bias_pin", quoted(related)));
    group.children.push_back(liberty::make_simple("voltage_name", quoted(name)));
    return group;
}

}  // namespace

liberty::Group cell_group(const CellModel& cell) {
    liberty::Node group = liberty::make_group("cell", {quoted(cell.name)});
    group.children.push_back(liberty::make_simple("area", number(cell.area)));
    liberty::Node storage = liberty::make_group(cell.storage, {quoted(cell.iq), quoted(cell.iqn)});
    if (cell.storage == "ff") {
        storage.children.push_back(liberty::make_simple("clocked_on", quoted(cell.clocked_on)));
        storage.children.push_back(liberty::make_simple("next_state", quoted(cell.next_state)));
        if (!cell.clear.empty()) storage.children.push_back(liberty::make_simple("clear", quoted(cell.clear)));
        if (!cell.preset.empty()) storage.children.push_back(liberty::make_simple("preset", quoted(cell.preset)));
        if (!cell.clear_preset_var1.empty()) {
            storage.children.push_back(liberty::make_simple("clear_preset_var1", bare(cell.clear_preset_var1)));
            storage.children.push_back(liberty::make_simple("clear_preset_var2", bare(cell.clear_preset_var2)));
        }
    } else {
        storage.children.push_back(liberty::make_simple("enable", quoted(cell.clocked_on)));
        storage.children.push_back(liberty::make_simple("data_in", quoted(cell.next_state)));
    }
    group.children.push_back(storage);
    group.children.push_back(pg_pin("VGND", "primary_ground", "VNB"));
    group.children.push_back(pg_pin("VNB", "pwell", ""));
    group.children.push_back(pg_pin("VPB", "nwell", ""));
    group.children.push_back(pg_pin("VPWR", "primary_power", "VPB"));

    for (const auto& pin : cell.pins) {
        liberty::Node p = liberty::make_group("pin", {quoted(pin.name)});
        p.children.push_back(liberty::make_simple("direction", bare(pin.direction)));
        if (pin.direction == "input") {
            if (pin.clock) p.children.push_back(liberty::make_simple("clock", quoted("true")));
            p.children.push_back(liberty::make_simple("capacitance", number(pin.capacitance)));
            p.children.push_back(liberty::make_simple("rise_capacitance", number(pin.rise_capacitance)));
            p.children.push_back(liberty::make_simple("fall_capacitance", number(pin.fall_capacitance)));
            p.children.push_back(liberty::make_simple("max_transition", number(pin.max_transition)));
        } else {
            p.children.push_back(liberty::make_simple("function", quoted(pin.function)));
        }
        p.children.push_back(liberty::make_simple("related_ground_pin", quoted("VGND")));
        p.children.push_back(liberty::make_simple("related_power_pin", quoted("VPWR")));
        for (const auto& arc : pin.timing) {
            liberty::Node t = liberty::make_group("timing", {});
            t.children.push_back(liberty::make_simple("related_pin", quoted(arc.related_pin)));
            t.children.push_back(liberty::make_simple("timing_type", bare(arc.timing_type)));
            if (!arc.timing_sense.empty())
                t.children.push_back(liberty::make_simple("timing_sense", bare(arc.timing_sense)));
            if (!arc.when.empty()) t.children.push_back(liberty::make_simple("when", quoted(arc.when)));
            if (!arc.sdf_cond.empty()) t.children.push_back(liberty::make_simple("sdf_cond", quoted(arc.sdf_cond)));
            for (const auto& [type, table] : arc.tables) t.children.push_back(table_group(type, table));
            p.children.push_back(t);
        }
        group.children.push_back(p);
    }
    return group;
}

liberty::Group build_library(const liberty::Group& kit_library, const std::string& name,
                             const std::vector<CellModel>& cells) {
    liberty::Group library = liberty::header_only(kit_library, name);

    // say where the file comes from, after the defines
    auto at = library.children.begin();
    while (at != library.children.end() && at->kind == liberty::Kind::define) ++at;
    library.children.insert(at, liberty::make_simple(
        "comment", quoted("Written by ot-setuphold characterize. Cells, pins and tables come from ngspice runs of the "
                          "C-only extraction of the kit layout with the combined device models; the header is the "
                          "kit's Liberty of this corner.")));

    // our templates, one per table shape
    std::map<std::string, const LutTable*> shapes;
    for (const auto& cell : cells)
        for (const auto& pin : cell.pins)
            for (const auto& arc : pin.timing)
                for (const auto& [type, table] : arc.tables) shapes[template_name(table)] = &table;
    for (const auto& [shape, table] : shapes) {
        if (library.find_group("lu_table_template", shape))
            throw std::runtime_error("the kit header already has a template named " + shape);
        library.children.push_back(template_group(*table));
    }
    for (const auto& cell : cells) library.children.push_back(cell_group(cell));
    return library;
}

}  // namespace otsh
