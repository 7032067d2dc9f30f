#include "verify/libraries.h"

#include <filesystem>
#include <iostream>

#include "characterize/flow.h"
#include "liberty/reader.h"

namespace otsh {

std::optional<CornerLibraries> open_libraries(const Config& config, const Corner& corner) {
    CornerLibraries libraries;
    libraries.path = library_path(config, corner.name);
    if (!std::filesystem::exists(libraries.path)) {
        std::cout << corner.name << ": FAIL, " << libraries.path << " is missing\n";
        return std::nullopt;
    }
    libraries.ours = liberty::parse_file(libraries.path);
    libraries.kit = liberty::parse_file(corner.kit_lib);
    libraries.header = liberty::read_header(libraries.kit);
    return libraries;
}

}  // namespace otsh
