#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>

#include "characterize/pincap.h"
#include "standin.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;
const std::string cases = source + "/tests/cases/delay";

CellConfig standin_cap() { return standin::flop("standin_cap"); }

CellBench standin_bench() { return standin::bench(); }

spice::RunOutcome run(const spice::Deck& deck) { return standin::run(deck, "pincap"); }

spice::RunOutcome outcome_of(const std::string& text) { return standin::outcome_of(text); }

}  // namespace

// D carries 2 fF to ground and 0.5 fF to the supply, the latter through a resistor
TEST(Pincap, StandInCapacitor) {
    CellConfig cell = standin_cap();
    CellBench bench = standin_bench();
    PincapState state = pincap_state(cell, cell_ports(cell, bench.netlist), "D");
    spice::Deck deck = pincap_deck(read_text_file(source + "/templates/pincap.sp"), cell, bench, "D", state);
    PinCapacitance c = parse_pincap(run(deck), deck.label);
    EXPECT_NEAR(c.rise_capacitance, 0.0025, 0.0025 * 0.01);
    EXPECT_NEAR(c.fall_capacitance, 0.0025, 0.0025 * 0.01);
    EXPECT_NEAR(c.capacitance, 0.0025, 0.0025 * 0.01);
}

TEST(Pincap, StandInCapacitorSmallSignal) {
    CellConfig cell = standin_cap();
    CellBench bench = standin_bench();
    PincapState state = pincap_state(cell, cell_ports(cell, bench.netlist), "D");
    PincapSettings settings;
    settings.ac_points = 5;
    spice::Deck deck =
        pincap_ac_deck(read_text_file(source + "/templates/pincap_ac.sp"), cell, bench, "D", state, settings);
    EXPECT_NEAR(parse_pincap_ac(run(deck), deck.label), 0.0025, 0.0025 * 0.01);
}

TEST(Pincap, SideStates) {
    CellConfig cell = standin_cap();
    CellPorts ports;
    ports.order = {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"};
    ports.inputs = {"CLK", "D", "RESET_B"};
    ports.outputs = {"Q"};
    PincapState clock = pincap_state(cell, ports, "CLK", {{"RESET_B", true}});
    EXPECT_FALSE(clock.holds.at("D"));
    EXPECT_TRUE(clock.holds.at("RESET_B"));
    EXPECT_EQ(clock.holds.count("CLK"), 0u);
    EXPECT_FALSE(clock.iq);
    PincapState data = pincap_state(cell, ports, "D");
    EXPECT_FALSE(data.holds.at("CLK"));
    cell.clocked_on = "!GATE_N";
    ports.inputs = {"GATE_N", "D"};
    // a latch enabled by GATE_N low is held closed
    EXPECT_TRUE(pincap_state(cell, ports, "D").holds.at("GATE_N"));
    EXPECT_THROW(pincap_state(cell, ports, "Q"), std::runtime_error);
}

TEST(Pincap, ParseErrorsFail) {
    std::string good = "status = 0\nrise_capacitance = 1.7e-15\nfall_capacitance = 1.6e-15\ncapacitance = 1.65e-15\n";
    PinCapacitance c = parse_pincap(outcome_of(good), "deck");
    EXPECT_DOUBLE_EQ(c.fall_capacitance, 0.0016);
    EXPECT_THROW(parse_pincap(outcome_of("status = 0\nrise_capacitance = 1.7e-15\ncapacitance = 1.65e-15\n"), "deck"),
                 std::runtime_error);
    EXPECT_THROW(parse_pincap(outcome_of("status = 1\n"), "deck"), std::runtime_error);
    EXPECT_THROW(parse_pincap(outcome_of("status = 2\nrise_capacitance = 1.7e-15\nfall_capacitance = 1.6e-15\n"
                                         "capacitance = 1.65e-15\n"),
                              "deck"),
                 std::runtime_error);
    EXPECT_THROW(parse_pincap(outcome_of("status = 0\nrise_capacitance = 1.7e-15f\nfall_capacitance = 1.6e-15\n"
                                         "capacitance = 1.65e-15\n"),
                              "deck"),
                 std::runtime_error);
    EXPECT_THROW(parse_pincap_ac(outcome_of("c_bias@0 = 1e-15\n"), "deck"), std::runtime_error);
    EXPECT_THROW(parse_pincap_ac(outcome_of("ac_capacitance = 0\n"), "deck"), std::runtime_error);
}
