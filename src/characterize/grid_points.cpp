#include "characterize/grid_points.h"

#include <cstdlib>
#include <stdexcept>
#include <tuple>

namespace otsh {

Point replay_point(const Grid& grid) {
    // Nearest the middle point, off the diagonal and at two different slews, so that a table
    // written transposed reads another value there. Ties keep the clock slew at the middle,
    // then take the larger data slew.
    int rows = (int)grid.clock_slews.size(), cols = (int)grid.data_slews.size();
    int middle_row = rows / 2, middle_col = cols / 2;
    bool found = false;
    Point best;
    std::tuple<int, int, bool, bool> best_key;
    for (int row = 0; row < rows; ++row)
        for (int col = 0; col < cols; ++col) {
            if (row == col || grid.clock_slews[row] == grid.data_slews[col]) continue;
            int dr = row - middle_row, dc = col - middle_col;
            auto key = std::make_tuple(std::abs(dr) + std::abs(dc), std::abs(dr), dc < 0, dr < 0);
            if (!found || key < best_key) {
                best = Point{row, col};
                best_key = key;
                found = true;
            }
        }
    if (!found)
        throw std::runtime_error("the " + std::to_string(rows) + " by " + std::to_string(cols) +
                                 " constraint grid has no point off its diagonal whose clock and data slews differ, "
                                 "so a transposed table can't be told from the written one");
    return best;
}

std::vector<Point> only_points(const OnlySpec& only, const Grid& grid) {
    if (only.replay) return {replay_point(grid)};
    if (only.has_point) return {only.point};
    return {};
}

}  // namespace otsh
