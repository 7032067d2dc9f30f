#include "report/kit_errors.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace otsh {

namespace {

const std::string header = "class,cell,table,relative_error";

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ',')) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

bool has_text(const liberty::Group& group, const std::string& keyword, const std::string& text) {
    const liberty::Value* value = group.simple_value(keyword);
    return value && value->text == text;
}

}  // namespace

const std::vector<std::string>& kit_error_classes() {
    static const std::vector<std::string> classes = {"clock to output", "transition", "clear and preset",
                                                     "latch D to Q",    "setup",      "hold"};
    return classes;
}

std::string class_file_name(const std::string& arc_class) {
    std::string name = arc_class;
    for (char& c : name) c = c == ' ' ? '_' : static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return name;
}

std::string error_class(const liberty::Group& cell, const TableKey& key) {
    std::string kind = table_class(key.table);
    const std::string& type = key.timing_type;
    auto fits_none = [&](const std::string& why) {
        return std::runtime_error(key.text() + ": fits no arc class of the report (" + why + ")");
    };
    if (kind.empty()) throw fits_none("not a delay, slew or constraint table");
    if (type == "clear" || type == "preset") return "clear and preset";
    if (kind == "constraint") {
        if (type == "setup_rising" || type == "setup_falling") return "setup";
        if (type == "hold_rising" || type == "hold_falling") return "hold";
        throw fits_none("constraint of timing_type " + type);
    }

    const liberty::Group* related = cell.find_group("pin", key.related_pin);
    bool clock = related && has_text(*related, "clock", "true");
    if (clock && (type == "rising_edge" || type == "falling_edge"))
        return kind == "delay" ? "clock to output" : "transition";

    bool latch_data = false;
    for (const auto* latch : cell.groups("latch")) latch_data |= has_text(*latch, "data_in", key.related_pin);
    if (latch_data && type == "combinational") return kind == "delay" ? "latch D to Q" : "transition";

    if (!related) throw fits_none("related pin " + key.related_pin + " is not a pin of the cell");
    throw fits_none("related pin " + key.related_pin + " is neither a clock with an edge timing_type nor a " +
                    "latch's data_in with a combinational one");
}

std::vector<ErrorEntry> error_entries(const KitComparison& comparison, const liberty::Group& ours) {
    std::vector<ErrorEntry> entries;
    for (const auto& [name, errors] : comparison.by_table) {
        auto key = comparison.keys.find(name);
        if (key == comparison.keys.end()) throw std::runtime_error(name + ": compared table without its key");
        const liberty::Group* cell = ours.find_group("cell", key->second.cell);
        if (!cell) throw std::runtime_error(name + ": cell not in our library");
        std::string arc_class = error_class(*cell, key->second);
        for (double error : errors) entries.push_back({arc_class, key->second.cell, name, error});
    }
    return entries;
}

void write_error_list(const std::string& path, const std::vector<ErrorEntry>& entries) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << header << "\n";
    for (const auto& entry : entries) {
        for (const std::string* field : {&entry.arc_class, &entry.cell, &entry.table})
            if (field->find_first_of(",\n\r") != std::string::npos)
                throw std::runtime_error(path + ": field '" + *field + "' holds a comma or a line break");
        char error[32];
        std::snprintf(error, sizeof error, "%.17g", entry.error);
        out << entry.arc_class << "," << entry.cell << "," << entry.table << "," << error << "\n";
    }
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::vector<ErrorEntry> read_error_list(const std::string& path, const std::vector<std::string>& expected_classes) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": missing or unreadable");

    std::vector<ErrorEntry> entries;
    std::string line;
    int number = 0;
    auto fail = [&](const std::string& why) {
        return std::runtime_error(path + ":" + std::to_string(number) + ": " + why);
    };
    const std::vector<std::string>& classes = kit_error_classes();
    while (std::getline(in, line)) {
        ++number;
        if (number == 1) {
            if (line != header) throw fail("header is not '" + header + "'");
            continue;
        }
        std::vector<std::string> fields = split(line);
        if (fields.size() != 4) throw fail("garbled line, " + std::to_string(fields.size()) + " fields where 4 belong");
        for (const auto& field : fields)
            if (field.empty()) throw fail("garbled line, an empty field");
        if (std::find(classes.begin(), classes.end(), fields[0]) == classes.end())
            throw fail("unknown class '" + fields[0] + "'");

        const char* text = fields[3].c_str();
        char* end = nullptr;
        double error = std::strtod(text, &end);
        if (end == text || *end != '\0') throw fail("error '" + fields[3] + "' is not a number");
        if (std::isnan(error)) throw fail("error is NaN");
        if (!std::isfinite(error)) throw fail("error is infinite");
        if (error < 0) throw fail("error " + fields[3] + " is negative");
        entries.push_back({fields[0], fields[1], fields[2], error});
    }
    if (number == 0) throw std::runtime_error(path + ": empty, without its header");
    for (const auto& expected : expected_classes) {
        auto of_class = [&](const ErrorEntry& entry) { return entry.arc_class == expected; };
        if (std::none_of(entries.begin(), entries.end(), of_class)) throw std::runtime_error(path + ": no entries of class " + expected);
    }
    return entries;
}

}  // namespace otsh
