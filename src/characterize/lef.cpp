#include <fstream>
#include <sstream>
#include <stdexcept>

#include "characterize/model.h"

namespace otsh {

double lef_area(const std::string& lef_path, const std::string& cell) {
    std::ifstream in(lef_path);
    if (!in) throw std::runtime_error(lef_path + ": cannot read the LEF");
    std::string line;
    bool inside = false;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first == "MACRO") inside = second == cell;
        if (first == "END" && second == cell) inside = false;
        if (inside && first == "SIZE") {
            std::string by;
            double width = 0, height = 0;
            std::istringstream size(line);
            size >> first >> width >> by >> height;
            if (!size || by != "BY" || width <= 0 || height <= 0)
                throw std::runtime_error(lef_path + ":" + std::to_string(number) + ": unreadable SIZE of " + cell);
            return width * height;
        }
    }
    throw std::runtime_error(lef_path + ": no MACRO " + cell + " with a SIZE");
}

}  // namespace otsh
