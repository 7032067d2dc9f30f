#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/tree.h"

namespace liberty {

struct Table2 {
    std::string template_name;
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;  // values[i][j], i over index_1

    bool operator==(const Table2& other) const {
        return template_name == other.template_name && index_1 == other.index_1 &&
               index_2 == other.index_2 && values == other.values;
    }
};

// A table group (cell_rise, rise_constraint, ...). A 1-D table has an empty
// index_2 and one row. Throws ParseError on a missing index or values, a
// non-numeric entry, an index that does not increase, or a row count or row
// length that disagrees with the indexes.
Table2 read_table(const Group& table);

// Bilinear interpolation inside the grid; outside it, linear extrapolation
// from the first or last interval of each axis, as OpenSTA does. x2 is
// ignored for a 1-D table.
double bilinear(const Table2& table, double x1, double x2);

// index_1, index_2 and values with the shortest text that reads back to the
// same double
Group to_group(const Table2& table, const std::string& group_type);

// The table group_type (cell_rise, hold constraint, ...) of the timing()
// group of cell/pin with this related_pin and timing_type (combinational when
// the group has none). When more than one timing() group matches, when must
// pick one by its `when` attribute. Throws ParseError when nothing or more
// than one matches.
const Group& find_table_group(const Group& library, const std::string& cell, const std::string& pin,
                              const std::string& related_pin, const std::string& timing_type,
                              const std::string& table_type,
                              const std::optional<std::string>& when = std::nullopt);

Table2 lookup_table(const Group& library, const std::string& cell, const std::string& pin,
                    const std::string& related_pin, const std::string& timing_type,
                    const std::string& table_type,
                    const std::optional<std::string>& when = std::nullopt);

}  // namespace liberty
