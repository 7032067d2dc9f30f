#pragma once
// Shared by the Liberty tests: the case folder and the message of a ParseError.
#include <functional>
#include <string>

#include "liberty/tree.h"

namespace liberty_cases {

inline const std::string cases = std::string(OTSH_SOURCE_DIR) + "/tests/cases/liberty/";

// what() of the ParseError that action throws, or "no error"
inline std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const liberty::ParseError& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace liberty_cases
