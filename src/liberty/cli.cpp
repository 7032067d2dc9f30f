#include "liberty/cli.h"

#include <exception>
#include <iostream>

#include "liberty/reader.h"
#include "liberty/writer.h"

namespace liberty {

int liberty_roundtrip_main(const std::string& in, const std::string& out) {
    try {
        write_file(parse_file(in), out);
    } catch (const std::exception& error) {
        std::cerr << "error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace liberty
