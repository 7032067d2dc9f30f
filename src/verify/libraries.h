#pragma once
#include <optional>
#include <string>

#include "common/config.h"
#include "liberty/header.h"
#include "liberty/tree.h"

namespace otsh {

// our written library of a corner, the kit's, and the kit's header
struct CornerLibraries {
    std::string path;  // ours
    liberty::Group ours, kit;
    liberty::Header header;
};

// Prints the corner's FAIL line and returns nothing when our library has not been written.
// A library that does not parse, or a kit header without its units and thresholds, throws.
std::optional<CornerLibraries> open_libraries(const Config& config, const Corner& corner);

}  // namespace otsh
