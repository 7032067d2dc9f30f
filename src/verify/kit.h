#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/tree.h"

namespace otsh {

// errors of our tables against the kit's, one class at a time
struct KitComparison {
    std::map<std::string, std::vector<double>> errors;   // class -> |ours - kit| / |kit|, per entry
    std::map<std::string, std::vector<double>> by_table; // "CELL/PIN/RELATED/TYPE/TABLE" -> errors
    std::vector<std::string> problems;                   // tables that could not be compared
};

// class of a table group: "delay" (cell_rise, cell_fall), "slew" (rise_transition, fall_transition),
// "constraint" (rise_constraint, fall_constraint), or "" for a table we do not compare
std::string table_class(const std::string& table_type);

// each entry of every table of ours, against bilinear interpolation of the kit's table at our point
KitComparison compare_with_kit(const liberty::Group& ours, const liberty::Group& kit);

double median(std::vector<double> values);  // throws on an empty list

}  // namespace otsh
