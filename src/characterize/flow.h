#pragma once
#include <string>
#include <vector>

#include "common/config.h"

namespace otsh {

struct Selection {
    std::vector<std::string> cells;    // empty: the configuration's sample; "all": every cell
    std::vector<std::string> corners;  // empty: all
    std::string only;                  // CELL/CORNER/PART[/EDGE][/i,j]
    int workers = 0;                   // 0: the configuration's
};

int characterize(const Config& config, const Selection& selection);

// helpers shared with verify
std::vector<const CellConfig*> selected_cells(const Config& config, const Selection& selection);
std::vector<const Corner*> selected_corners(const Config& config, const Selection& selection);
std::string netlist_path(const Config& config, const std::string& cell);
std::string library_path(const Config& config, const std::string& corner);

}  // namespace otsh
