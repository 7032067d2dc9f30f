#include "characterize/subckt.h"

#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace otsh {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = (char)std::tolower((unsigned char)c);
    return text;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in) throw std::runtime_error("cannot read " + netlist);
    std::vector<std::string> ports;
    bool inside = false;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, word;
        words >> first;
        if (inside) {
            // "+ A B" and "+A B" both continue the list
            if (first.empty() || first[0] != '+') break;
            word = first.substr(1);
        } else {
            std::string name;
            if (lower(first) != ".subckt" || !(words >> name) || lower(name) != lower(cell)) continue;
            inside = true;
        }
        while (!word.empty() || words >> word) {
            if (word.find('=') != std::string::npos) return ports;
            ports.push_back(word);
            word.clear();
        }
    }
    if (!inside) throw std::runtime_error(netlist + ": no .subckt " + cell);
    return ports;
}

}  // namespace otsh
