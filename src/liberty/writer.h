#pragma once

#include <string>

#include "liberty/tree.h"

namespace liberty {

// One fixed layout: 4-space indent, one statement a line, and a table's
// values one row a line joined by ", \" continuations. Throws
// std::invalid_argument on a value that would not read back the same.
std::string write(const Group& group);

// writes to path, throwing std::runtime_error when it cannot
void write_file(const Group& group, const std::string& path);

}  // namespace liberty
