#pragma once
#include <functional>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "characterize/model.h"
#include "common/config.h"
#include "common/pending.h"

namespace otsh {

struct Selection {
    std::vector<std::string> cells;    // empty: the configuration's sample; "all": every cell
    std::vector<std::string> corners;  // empty: all
    std::string only;                  // CELL/CORNER/PART[/EDGE][/i,j]
    int workers = 0;                   // 0: the configuration's
    bool contours_at_middle_only = false;  // trace the contour at the middle point alone (CI's run)
};

int characterize(const Config& config, const Selection& selection);

// A selected cell that a written library lacks, or a corner left without a library. A missing
// arc leaves its whole cell out, so the cell's row is the one that excuses it. Every cell here
// is configured, and a configured cell is excused only by a row that names its corner
// (ot-setuphold:cell:CELL/CORNER), never by a bare ot-setuphold:cell:CELL.
struct LeftOut {
    std::string what;               // "CELL at CORNER", as printed
    std::string reason;             // why it was left out
    std::vector<std::string> keys;  // pending keys that excuse it, the first one to add
    std::string bare_key;           // the cell's row without a corner, which excuses nothing
};

LeftOut left_out_cell(const std::string& cell, const std::string& corner, const std::string& reason);
LeftOut left_out_corner(const std::string& corner, const std::string& reason);

// one corner's library: the cells whose parts are whole, and the selected cells left out, or
// the corner itself when no cell is whole; an unselected cell left out is only printed
struct CornerCells {
    std::vector<CellModel> models;
    std::vector<LeftOut> left_out;
};
CornerCells corner_cells(const Config& config, const Corner& corner, const std::set<std::string>& selected,
                         const std::function<CellModel(const CellConfig&)>& assemble, std::ostream& out);

// prints every item with the pending row that excuses it; returns the number that none does
int judge_left_out(const std::vector<LeftOut>& items, const std::vector<PendingRow>& rows, std::ostream& out);

// helpers shared with verify
std::vector<const CellConfig*> selected_cells(const Config& config, const Selection& selection);
std::vector<const Corner*> selected_corners(const Config& config, const Selection& selection);
std::string netlist_path(const Config& config, const std::string& cell);
std::string library_path(const Config& config, const std::string& corner);

}  // namespace otsh
