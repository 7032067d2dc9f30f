#include "characterize/flow.h"

#include <algorithm>
#include <filesystem>
#include <stdexcept>

namespace fs = std::filesystem;

namespace otsh {

std::vector<const CellConfig*> selected_cells(const Config& config, const Selection& selection) {
    std::vector<const CellConfig*> cells;
    std::vector<std::string> names = selection.cells.empty() ? config.sample : selection.cells;
    if (names.size() == 1 && names[0] == "all") {
        for (const auto& c : config.cells) cells.push_back(&c);
        return cells;
    }
    for (const auto& name : names) cells.push_back(&config.cell(name));
    return cells;
}

std::vector<const Corner*> selected_corners(const Config& config, const Selection& selection) {
    std::vector<const Corner*> corners;
    if (selection.corners.empty()) {
        for (const auto& c : config.corners) corners.push_back(&c);
        return corners;
    }
    for (const auto& name : selection.corners) corners.push_back(&config.corner(name));
    return corners;
}

std::string netlist_path(const Config& config, const std::string& cell) {
    return (fs::path(config.netlists) / (cell + ".spice")).string();
}

std::string library_path(const Config& config, const std::string& corner) {
    return (fs::path(config.build) / "lib" / (corner + ".lib")).string();
}

int characterize(const Config&, const Selection&) { return 1; }

}  // namespace otsh
