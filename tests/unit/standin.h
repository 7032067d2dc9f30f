#pragma once
// Stand-in cells of tests/cases/delay (no transistors) and small runners, shared by the bench tests.
#include <unistd.h>

#include <filesystem>
#include <string>

#include "characterize/delay.h"
#include "spice/runner.h"

namespace standin {

inline const std::string cases = std::string(OTSH_SOURCE_DIR) + "/tests/cases/delay";

inline otsh::CellConfig flop(const std::string& name) {
    otsh::CellConfig cell;
    cell.name = name;
    cell.storage = "ff";
    cell.clocked_on = "CLK";
    cell.next_state = "D";
    cell.functions = {{"Q", "IQ"}};
    cell.state_nodes = {{"store", "IQ"}, {"store_n", "!IQ"}};
    return cell;
}

inline otsh::CellBench bench() {
    otsh::CellBench bench;
    bench.models = cases + "/models.lib";
    bench.netlist = cases + "/standin.spice";
    bench.corner.name = "tt_test";
    bench.corner.process = "tt";
    bench.corner.vdd = 1.8;
    bench.corner.temp = 25;
    return bench;
}

// one deck, uncached, in a scratch build folder
inline spice::RunOutcome run(const spice::Deck& deck, const std::string& tag) {
    namespace fs = std::filesystem;
    spice::RunOptions options;
    options.build_dir = (fs::temp_directory_path() / ("otsh-" + tag + "-" + std::to_string(::getpid()))).string();
    options.workers = 1;
    options.use_cache = false;
    spice::RunOutcome outcome = spice::run_decks({deck}, options).at(0);
    fs::remove_all(options.build_dir);
    return outcome;
}

// what the runner makes of a deck's output
inline spice::RunOutcome outcome_of(const std::string& text) {
    spice::RunOutcome outcome;
    outcome.error = spice::parse_output(text, text, outcome.results);
    outcome.ok = outcome.error.empty();
    return outcome;
}

}  // namespace standin
