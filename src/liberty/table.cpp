#include "liberty/table.h"

#include <algorithm>
#include <stdexcept>

namespace liberty {

namespace {

std::vector<double> numbers_of(const Group& table, const Node& attribute, const Value& value) {
    try {
        return split_numbers(value.text);
    } catch (const std::invalid_argument& error) {
        table.fail(value.line ? value.line : attribute.line,
                   table.keyword + " " + attribute.keyword + ": " + error.what());
    }
}

std::vector<double> read_index(const Group& table, const Node& attribute) {
    if (attribute.values.size() != 1)
        table.fail(attribute.line, table.keyword + " " + attribute.keyword + " must be one quoted list");
    std::vector<double> index = numbers_of(table, attribute, attribute.values.front());
    for (size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            table.fail(attribute.line, table.keyword + " " + attribute.keyword + " does not increase at entry " +
                                           std::to_string(i + 1));
    return index;
}

// the interval used for x: the first or last one outside the axis
void locate(const std::vector<double>& axis, double x, size_t& lower, double& fraction) {
    if (axis.size() < 2) {
        lower = 0;
        fraction = 0;
        return;
    }
    size_t upper = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
    lower = std::clamp<size_t>(upper == 0 ? 0 : upper - 1, 0, axis.size() - 2);
    fraction = (x - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

std::string join(const std::vector<double>& numbers) {
    std::string text;
    for (size_t i = 0; i < numbers.size(); ++i) {
        if (i) text += ", ";
        text += format_number(numbers[i]);
    }
    return text;
}

}  // namespace

Table2 read_table(const Group& table) {
    if (!table.is_group()) table.fail(table.line, table.keyword + " is not a table group");
    if (table.find_attribute(Kind::complex, "index_3"))
        table.fail(table.line, table.keyword + " has index_3; only 1-D and 2-D tables are read");

    Table2 result;
    result.template_name = table.name();
    const Node* index_1 = table.find_attribute(Kind::complex, "index_1");
    const Node* index_2 = table.find_attribute(Kind::complex, "index_2");
    const Node* values = table.find_attribute(Kind::complex, "values");
    if (!values) table.fail(table.line, table.keyword + " has no values");
    if (!index_1 && index_2) table.fail(index_2->line, table.keyword + " has index_2 but no index_1");
    if (index_1) result.index_1 = read_index(table, *index_1);
    if (index_2) result.index_2 = read_index(table, *index_2);

    for (const Value& row : values->values) result.values.push_back(numbers_of(table, *values, row));

    // shape
    size_t rows = index_2 ? result.index_1.size() : 1;
    size_t columns = index_2 ? result.index_2.size() : index_1 ? result.index_1.size() : 1;
    if (result.values.size() != rows)
        table.fail(values->line, table.keyword + " values has " + std::to_string(result.values.size()) +
                                     " rows, expected " + std::to_string(rows) +
                                     (index_2 ? " (index_1 size)" : ""));
    for (size_t i = 0; i < rows; ++i)
        if (result.values[i].size() != columns) {
            const Value& row = values->values[i];
            table.fail(row.line ? row.line : values->line,
                       table.keyword + " values row " + std::to_string(i + 1) + " has " +
                           std::to_string(result.values[i].size()) + " entries, expected " +
                           std::to_string(columns) + (index_2 ? " (index_2 size)" : " (index_1 size)"));
        }
    return result;
}

double bilinear(const Table2& table, double x1, double x2) {
    if (table.values.empty() || table.values.front().empty())
        throw std::invalid_argument("bilinear on an empty table");
    size_t i = 0, j = 0;
    double f1 = 0, f2 = 0;

    if (table.index_2.empty()) {
        const std::vector<double>& row = table.values.front();
        if (!table.index_1.empty() && row.size() != table.index_1.size())
            throw std::invalid_argument("bilinear on a table whose values do not match its indexes");
        locate(table.index_1, x1, j, f1);
        if (table.index_1.size() < 2) return row[0];
        return (1 - f1) * row[j] + f1 * row[j + 1];
    }

    locate(table.index_1, x1, i, f1);
    locate(table.index_2, x2, j, f2);
    size_t i1 = table.index_1.size() < 2 ? i : i + 1;
    size_t j1 = table.index_2.size() < 2 ? j : j + 1;
    const auto& v = table.values;
    if (v.size() != table.index_1.size() || v[i].size() != table.index_2.size() ||
        v[i1].size() != table.index_2.size())
        throw std::invalid_argument("bilinear on a table whose values do not match its indexes");
    return (1 - f1) * (1 - f2) * v[i][j] + f1 * (1 - f2) * v[i1][j] + (1 - f1) * f2 * v[i][j1] +
           f1 * f2 * v[i1][j1];
}

Group to_group(const Table2& table, const std::string& group_type) {
    Group group = make_group(group_type, {Value(table.template_name, true)});
    if (!table.index_1.empty()) group.children.push_back(make_complex("index_1", {Value(join(table.index_1), true)}));
    if (!table.index_2.empty()) group.children.push_back(make_complex("index_2", {Value(join(table.index_2), true)}));
    std::vector<Value> rows;
    for (const std::vector<double>& row : table.values) rows.emplace_back(join(row), true);
    group.children.push_back(make_complex("values", std::move(rows)));
    return group;
}

const Group& find_table_group(const Group& library, const std::string& cell, const std::string& pin,
                              const std::string& related_pin, const std::string& timing_type,
                              const std::string& table_type, const std::optional<std::string>& when) {
    const Group* cell_group = library.find_group("cell", cell);
    if (!cell_group) library.fail(library.line, "no cell " + cell);
    const Group* pin_group = cell_group->find_group("pin", pin);
    if (!pin_group) cell_group->fail(cell_group->line, "cell " + cell + " has no pin " + pin);

    std::string arc = related_pin + " " + timing_type + (when ? " when " + *when : "");
    const Group* match = nullptr;
    for (const Group* timing : pin_group->groups("timing")) {
        const Value* related = timing->simple_value("related_pin");
        const Value* type = timing->simple_value("timing_type");
        const Value* condition = timing->simple_value("when");
        if (!related || related->text != related_pin) continue;
        if ((type ? type->text : "combinational") != timing_type) continue;
        if (when && (!condition || condition->text != *when)) continue;
        if (match)
            pin_group->fail(timing->line, cell + " pin " + pin + " has more than one timing group " + arc);
        match = timing;
    }
    if (!match) pin_group->fail(pin_group->line, cell + " pin " + pin + " has no timing group " + arc);

    const Group* found = nullptr;
    for (const Node& child : match->children)
        if (child.is_group(table_type)) found = &child;
    if (!found) match->fail(match->line, cell + " pin " + pin + " timing " + arc + " has no " + table_type);
    return *found;
}

Table2 lookup_table(const Group& library, const std::string& cell, const std::string& pin,
                    const std::string& related_pin, const std::string& timing_type,
                    const std::string& table_type, const std::optional<std::string>& when) {
    return read_table(find_table_group(library, cell, pin, related_pin, timing_type, table_type, when));
}

}  // namespace liberty
