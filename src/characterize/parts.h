#pragma once
#include <functional>
#include <string>
#include <vector>

#include "characterize/model.h"
#include "characterize/setuphold.h"
#include "common/config.h"
#include "liberty/header.h"
#include "spice/runner.h"

namespace otsh {

struct OnlySpec {
    bool active = false;
    std::string cell, corner, pin, edge;
    Point point;
    bool has_point = false;
    bool replay = false;       // the point that verify replay simulates on the configured grid
    bool capacitance = false;  // the pin's capacitance deck alone
};

// --only CELL/CORNER/PIN[/EDGE][/i,j], CELL/CORNER/PIN/EDGE/replay or CELL/CORNER/PIN/capacitance;
// throws on a malformed selection
OnlySpec parse_only(const std::string& text);

struct PartContext {
    const Config& config;
    const CellConfig& cell;
    const Corner& corner;
    const liberty::Header& header;
    std::string netlist;
    SearchScope scope = {};  // the searches of the setup and hold decks
};

// one deck and what to do with its results
struct Job {
    spice::Deck deck;
    double weight = 1;  // rough cost, for ordering
    int points = 0;     // table points the deck reports, for progress
    std::function<std::string(const spice::RunOutcome&)> store;  // saves the results, returns a summary
};

BenchOptions bench_options(const PartContext& context);

// the decks of a cell at a corner, all or those that --only selects
std::vector<Job> make_jobs(const PartContext& context, const OnlySpec& only);

// the cell's model from its stored results; throws naming the first missing or failed part
CellModel assemble_cell(const PartContext& context);

}  // namespace otsh

namespace otsh {

// delay and pin-capacitance parts (parts_delay.cpp)
std::vector<Job> delay_jobs(const PartContext& context, const OnlySpec& only);
void add_delay_parts(const PartContext& context, CellModel& model);

}  // namespace otsh
