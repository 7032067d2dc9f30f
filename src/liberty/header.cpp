#include "liberty/header.h"

#include <stdexcept>

namespace liberty {

namespace {

const Node& require_simple(const Group& group, const std::string& keyword) {
    const Node* found = group.find_attribute(Kind::simple, keyword);
    if (!found)
        group.fail(group.line, group.keyword + " " + group.name() + " has no attribute " + keyword);
    return *found;
}

double number_of(const Group& group, const Node& attribute, const Value& value) {
    double number = 0;
    if (!parse_number(value.text, number))
        group.fail(attribute.line,
                   "attribute " + attribute.keyword + ": '" + value.text + "' is not a number");
    return number;
}

double simple_number(const Group& group, const std::string& keyword) {
    const Node& attribute = require_simple(group, keyword);
    return number_of(group, attribute, attribute.values.front());
}

// "1ns", "1kohm": a number and a unit name
Unit simple_unit(const Group& group, const std::string& keyword) {
    const Node& attribute = require_simple(group, keyword);
    const std::string& text = attribute.values.front().text;
    size_t split = text.find_first_not_of("0123456789.+-eE");
    Unit unit;
    if (split == 0 || split == std::string::npos || !parse_number(text.substr(0, split), unit.value))
        group.fail(attribute.line, "attribute " + keyword + ": '" + text + "' is not a unit");
    unit.unit = text.substr(split);
    return unit;
}

}  // namespace

double Unit::si() const {
    static const std::pair<const char*, double> bases[] = {
        {"ohm", 1}, {"s", 1}, {"V", 1}, {"A", 1}, {"W", 1}, {"f", 1}, {"F", 1}};
    static const std::pair<char, double> prefixes[] = {
        {'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6}, {'m', 1e-3}, {'k', 1e3}, {'M', 1e6}};
    for (const auto& base : bases) {
        std::string name = base.first;
        if (unit.size() < name.size() || unit.compare(unit.size() - name.size(), name.size(), name) != 0)
            continue;
        std::string prefix = unit.substr(0, unit.size() - name.size());
        if (prefix.empty()) return value;
        if (prefix.size() == 1)
            for (const auto& known : prefixes)
                if (known.first == prefix[0]) return value * known.second;
    }
    throw std::invalid_argument("unknown unit '" + unit + "'");
}

Header read_header(const Group& library) {
    if (!library.is_group("library"))
        library.fail(library.line, "expected a library group, found " + library.keyword);

    Header header;
    header.library_name = library.name();

    // units
    header.time_unit = simple_unit(library, "time_unit");
    header.voltage_unit = simple_unit(library, "voltage_unit");
    header.current_unit = simple_unit(library, "current_unit");
    header.leakage_power_unit = simple_unit(library, "leakage_power_unit");
    header.pulling_resistance_unit = simple_unit(library, "pulling_resistance_unit");
    const Node* load = library.find_attribute(Kind::complex, "capacitive_load_unit");
    if (!load) library.fail(library.line, "library " + library.name() + " has no attribute capacitive_load_unit");
    if (load->values.size() != 2)
        library.fail(load->line, "capacitive_load_unit needs a number and a unit");
    header.capacitive_load_unit.value = number_of(library, *load, load->values[0]);
    header.capacitive_load_unit.unit = load->values[1].text;

    // thresholds
    header.input_threshold_pct_rise = simple_number(library, "input_threshold_pct_rise");
    header.input_threshold_pct_fall = simple_number(library, "input_threshold_pct_fall");
    header.output_threshold_pct_rise = simple_number(library, "output_threshold_pct_rise");
    header.output_threshold_pct_fall = simple_number(library, "output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = simple_number(library, "slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = simple_number(library, "slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = simple_number(library, "slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = simple_number(library, "slew_upper_threshold_pct_fall");
    header.slew_derate_from_library = simple_number(library, "slew_derate_from_library");

    // nominal corner
    header.nom_process = simple_number(library, "nom_process");
    header.nom_voltage = simple_number(library, "nom_voltage");
    header.nom_temperature = simple_number(library, "nom_temperature");

    // operating conditions
    header.default_operating_conditions =
        require_simple(library, "default_operating_conditions").values.front().text;
    const Group* conditions =
        library.find_group("operating_conditions", header.default_operating_conditions);
    if (!conditions)
        library.fail(require_simple(library, "default_operating_conditions").line,
                     "no operating_conditions group named " + header.default_operating_conditions);
    header.operating_conditions.name = header.default_operating_conditions;
    header.operating_conditions.process = simple_number(*conditions, "process");
    header.operating_conditions.voltage = simple_number(*conditions, "voltage");
    header.operating_conditions.temperature = simple_number(*conditions, "temperature");

    // supplies
    for (const Node& child : library.children) {
        if (child.kind != Kind::complex || child.keyword != "voltage_map") continue;
        if (child.values.size() != 2) library.fail(child.line, "voltage_map needs a name and a voltage");
        header.voltage_map.emplace_back(child.values[0].text, number_of(library, child, child.values[1]));
    }
    if (header.voltage_map.empty())
        library.fail(library.line, "library " + library.name() + " has no attribute voltage_map");
    return header;
}

Group header_only(const Group& kit_library, const std::string& new_name,
                  const std::optional<std::string>& operating_conditions_name) {
    if (!kit_library.is_group("library"))
        kit_library.fail(kit_library.line, "expected a library group, found " + kit_library.keyword);

    Group library = make_group("library", {Value(new_name, true)});
    library.file = kit_library.file;
    library.line = kit_library.line;

    std::string old_conditions;
    if (const Value* value = kit_library.simple_value("default_operating_conditions"))
        old_conditions = value->text;

    for (const Node& child : kit_library.children) {
        if (child.kind == Kind::simple && child.keyword.rfind("default_wire_load", 0) == 0) continue;
        if (child.is_group() && child.keyword != "operating_conditions" &&
            child.keyword != "lu_table_template" && child.keyword != "normalized_driver_waveform")
            continue;
        library.children.push_back(child);
        Node& kept = library.children.back();

        if (!operating_conditions_name) continue;
        if (kept.kind == Kind::simple && kept.keyword == "default_operating_conditions")
            kept.values.front().text = *operating_conditions_name;
        if (kept.is_group("operating_conditions") && kept.name() == old_conditions)
            kept.values = {Value(*operating_conditions_name, true)};
    }
    return library;
}

}  // namespace liberty
