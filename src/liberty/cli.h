#pragma once

#include <string>

namespace liberty {

// `ot-setuphold lib roundtrip IN OUT`: parse IN and write it to OUT in our
// layout. Returns 0, or 1 after printing the error to stderr.
int liberty_roundtrip_main(const std::string& in, const std::string& out);

}  // namespace liberty
