#pragma once

#include <string>

#include "liberty/tree.h"

namespace liberty {

// Both throw ParseError ("FILE:LINE: reason") on a missing, empty or
// malformed input. parse_file reads a plain or a gzip file (by its
// content, not its name). name stands for the file in messages.
Group parse_file(const std::string& path);
Group parse_string(const std::string& text, const std::string& name);

}  // namespace liberty
