#pragma once
#include <string>
#include <vector>

#include "characterize/model.h"
#include "characterize/setuphold.h"

namespace otsh {

// Results of each part, kept under build/results/CELL/CORNER/ so that --only can re-run one
// part and take the rest from here. Each file records the axes it was made on.

std::string result_path(const std::string& build, const std::string& cell, const std::string& corner,
                        const std::string& part);

void save_search(const std::string& path, const Grid& grid, const std::vector<PointResult>& results);
// points of a stored search; throws when the file is missing or garbled or its axes differ from grid
std::vector<PointResult> load_search(const std::string& path, const Grid& grid);

void save_table(const std::string& path, const LutTable& table);
LutTable load_table(const std::string& path);

void save_values(const std::string& path, const std::vector<std::pair<std::string, double>>& values);
double load_value(const std::string& path, const std::string& name);

}  // namespace otsh
