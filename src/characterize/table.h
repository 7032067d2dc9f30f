#pragma once
#include <vector>

namespace otsh {

// values[i][j], i over index_1, j over index_2
struct Table {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
};

}  // namespace otsh
