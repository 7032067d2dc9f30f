#pragma once
// Shared set-up of the simulation tests: the extracted netlists and a search bench of one cell.
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "common/config.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "spice/runner.h"

namespace otsh::sim {

inline const std::string source = OTSH_SOURCE_DIR;

// the extracted netlists of signoff extract; OTSH_NETLISTS names another folder
inline std::string netlist_folder() {
    const char* folder = std::getenv("OTSH_NETLISTS");
    return folder ? folder : source + "/build/extracted";
}

// search bench of a cell at a corner, with the configuration's criteria and the kit's thresholds
inline BenchOptions bench_options(const Config& config, const CellConfig& cell, const Corner& corner) {
    BenchOptions options;
    options.templates = source + "/templates";
    options.models = config.models;
    options.netlist = netlist_folder() + "/" + cell.name + ".spice";
    options.thresholds = thresholds_of(liberty::read_header(liberty::parse_file(corner.kit_lib)));
    options.criteria = config.criteria;
    return options;
}

// One deck on one worker, never from the cache, in a scratch folder that stays when the run fails.
inline spice::RunOutcome run_deck(const std::string& prefix, const std::string& name, const std::string& text) {
    namespace fs = std::filesystem;
    spice::RunOptions options;
    fs::path dir = fs::temp_directory_path() / ("otsh-" + prefix + "-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    options.build_dir = dir.string();
    options.workers = 1;
    options.use_cache = false;
    auto outcome = spice::run_decks({{name, text}}, options).at(0);
    if (outcome.ok) fs::remove_all(dir);
    return outcome;
}

// a time for a hand-written deck, to 12 digits
inline std::string seconds(double x) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", x);
    return text;
}

inline std::string read_text(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Fill the {name} fields of a hand-written deck by plain replacement, apart from the template's
// renderer. A field never used, or a brace left in the text, fails the test.
inline std::string fill(std::string text, const std::map<std::string, std::string>& fields) {
    for (const auto& [name, value] : fields) {
        std::string key = "{" + name + "}";
        size_t at = text.find(key);
        EXPECT_NE(at, std::string::npos) << "field " << name << " is not in the deck";
        for (; at != std::string::npos; at = text.find(key, at + value.size())) text.replace(at, key.size(), value);
    }
    EXPECT_EQ(text.find_first_of("{}"), std::string::npos) << "a field is left unfilled";
    return text;
}

}  // namespace otsh::sim
