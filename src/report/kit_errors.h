#pragma once
#include <string>
#include <vector>

#include "liberty/tree.h"
#include "verify/kit.h"

namespace otsh {

// the arc classes of the kit-error histograms, in the order they are drawn
const std::vector<std::string>& kit_error_classes();

// a class's name in file names: "clock to output" -> "clock_to_output"
std::string class_file_name(const std::string& arc_class);

// The class of one of our tables, from its key and its cell in our library. A delay or slew table
// is a clock arc's when its related pin has `clock : true` and its timing_type is rising_edge or
// falling_edge, and a latch D arc's when its related pin is the latch group's data_in and its
// timing_type is combinational. Throws for a table that fits no class.
std::string error_class(const liberty::Group& cell, const TableKey& key);

// one entry of a compared table
struct ErrorEntry {
    std::string arc_class;
    std::string cell;
    std::string table;   // TableKey::text(), and " when WHEN"
    double error = 0;    // |ours - kit| / |kit|
};

// each entry of each compared table, classed by our library; throws for a table that fits no class
std::vector<ErrorEntry> error_entries(const KitComparison& comparison, const liberty::Group& ours);

// build/report/kit.CORNER.csv: a header line, then class,cell,table,relative_error a line
void write_error_list(const std::string& path, const std::vector<ErrorEntry>& entries);

// Reads a written list back. Throws, naming the file and the line where there is one, for a missing
// file, a header or line that is not four fields, an unknown class, an error that is not a number or
// is NaN, infinite or negative, and each expected class with no entries.
std::vector<ErrorEntry> read_error_list(const std::string& path, const std::vector<std::string>& expected_classes);

}  // namespace otsh
