#pragma once
#include <string>
#include <vector>

#include "characterize/model.h"
#include "liberty/tree.h"

namespace otsh {

// our library: the kit's header of the corner, renamed, with our templates and cells
liberty::Group build_library(const liberty::Group& kit_library, const std::string& name,
                             const std::vector<CellModel>& cells);

liberty::Group cell_group(const CellModel& cell);

}  // namespace otsh
