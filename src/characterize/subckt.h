#pragma once
#include <string>
#include <vector>

namespace otsh {

// Port order of `.subckt CELL` in a netlist file, continuation lines included. The cell name
// is matched without regard to case, as SPICE does, and the list ends at the first parameter
// (a word with '='). Throws when the file cannot be read or holds no such subcircuit.
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell);

}  // namespace otsh
