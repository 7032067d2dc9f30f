#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>

#include "characterize/pincap.h"
#include "standin.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;

CellConfig standin_cell(const std::string& name) { return standin::flop(name); }

CellBench standin_bench() { return standin::bench(); }

spice::RunOutcome run(const spice::Deck& deck) { return standin::run(deck, "pincap"); }

spice::RunOutcome outcome_of(const std::string& text) { return standin::outcome_of(text); }

PinCapacitance measure(const std::string& cell_name, const std::string& pin) {
    CellConfig cell = standin_cell(cell_name);
    CellBench bench = standin_bench();
    PincapState state = pincap_state(cell, cell_ports(cell, bench.netlist), pin);
    spice::Deck deck =
        pincap_deck(read_text_file(source + "/templates/pincap.sp"), cell, bench, pin, state, Thresholds{});
    return parse_pincap(run(deck), deck.label);
}

Driver standin_driver() {
    Driver driver;
    driver.cell = "standin_driver";
    driver.netlist = standin_bench().netlist;
    return driver;
}

}  // namespace

// D carries 2 fF to ground and 0.5 fF to the supply behind 200 kohm (100 ps). With a ramp
// of 100 ps between 20% and 80%, the pin reaches its midpoint 83.3 ps after the ramp's start,
// and the slow branch has drawn only part of its charge by then.
TEST(Pincap, StandInCapacitorUpToTheMidpoint) {
    PinCapacitance c = measure("standin_cap", "D");
    double ramp = 100e-12 / 0.6, mid = ramp / 2, tau = 200e3 * 0.5e-15;
    double slow = 0.5e-15 * (1.8 / ramp) * (mid - tau * (1 - std::exp(-mid / tau))) / 0.9;
    double expected = (2e-15 + slow) * 1e12;
    EXPECT_NEAR(c.rise_capacitance, expected, expected * 0.005);
    EXPECT_NEAR(c.fall_capacitance, expected, expected * 0.005);
    EXPECT_NEAR(c.capacitance, expected, expected * 0.005);
    EXPECT_LT(c.capacitance, 0.0025 * 0.9);
}

// A reverse-biased junction draws cjo * vj * 2 * (sqrt(1 + V / vj) - 1) up to V, so the
// rising edge (0 to 0.9 V) and the falling one (1.8 to 0.9 V) draw different charges.
TEST(Pincap, UnequalEdgesLandInTheirOwnAttributes) {
    PinCapacitance c = measure("standin_junction", "D");
    auto charge = [](double v) { return 2e-15 * 0.7 * 2 * (std::sqrt(1 + v / 0.7) - 1); };
    double rise = (charge(0.9) - charge(0)) / 0.9 * 1e12;
    double fall = (charge(1.8) - charge(0.9)) / 0.9 * 1e12;
    ASSERT_GT(rise, fall * 1.3);
    EXPECT_NEAR(c.rise_capacitance, rise, rise * 0.01);
    EXPECT_NEAR(c.fall_capacitance, fall, fall * 0.01);
    EXPECT_NEAR(c.capacitance, (rise + fall) / 2, (rise + fall) / 2 * 0.01);
}

TEST(Pincap, SideStates) {
    CellConfig cell = standin_cell("standin_cap");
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
    EXPECT_DOUBLE_EQ(c.rise_capacitance, 0.0017);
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
}

// equivalent loads

// CLK of the stand-in is an ideal 1 fF, so the ideal capacitor that matches eight copies
// in delay and in slew is eight times 1 fF, on both edges.
TEST(PincapLoad, IdealPinGivesItsOwnValue) {
    CellConfig cell = standin_cell("standin_cap");
    CellBench bench = standin_bench();
    PincapState state = pincap_state(cell, cell_ports(cell, bench.netlist), "CLK");
    Driver driver = standin_driver();
    spice::Deck drive = pincap_drive_deck(read_text_file(source + "/templates/pincap_drive.sp"), cell, bench, driver,
                                          "CLK", state, Thresholds{});
    DriverTiming pins = parse_pincap_drive(run(drive), drive.label);
    spice::Deck search = pincap_equivalent_deck(read_text_file(source + "/templates/pincap_equivalent.sp"),
                                                bench.models, bench.corner, driver, pins, Thresholds{});
    LoadEquivalents e = parse_pincap_equivalent(run(search), search.label, 8);
    for (double value : {e.delay_rise, e.delay_fall, e.slew_rise, e.slew_fall}) EXPECT_NEAR(value, 0.001, 0.001 * 0.002);
}

// an upper end that may not double can't bracket eight pins of 1 fF
TEST(PincapLoad, NoBracketFails) {
    CellBench bench = standin_bench();
    LoadSettings settings;
    settings.first_high = 0.5e-15;
    settings.max_doublings = 0;
    spice::Deck drive = pincap_drive_deck(read_text_file(source + "/templates/pincap_drive.sp"),
                                          standin_cell("standin_cap"), bench, standin_driver(), "CLK",
                                          pincap_state(standin_cell("standin_cap"),
                                                       cell_ports(standin_cell("standin_cap"), bench.netlist), "CLK"),
                                          Thresholds{}, settings);
    DriverTiming pins = parse_pincap_drive(run(drive), drive.label);
    spice::Deck search = pincap_equivalent_deck(read_text_file(source + "/templates/pincap_equivalent.sp"),
                                                bench.models, bench.corner, standin_driver(), pins, Thresholds{},
                                                settings);
    try {
        parse_pincap_equivalent(run(search), search.label, 8);
        ADD_FAILURE() << "a search with no bracket passed";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find("no capacitor brackets the pins"), std::string::npos) << e.what();
    }
}

TEST(PincapLoad, ParseErrorsFail) {
    std::string good = "status@1 = 0\nequivalent@1 = 8e-15\nstatus@2 = 0\nequivalent@2 = 1.6e-14\n"
                       "status@3 = 0\nequivalent@3 = 2.4e-14\nstatus@4 = 0\nequivalent@4 = 3.2e-14\n";
    LoadEquivalents e = parse_pincap_equivalent(outcome_of(good), "deck", 8);
    EXPECT_DOUBLE_EQ(e.delay_rise, 0.001);
    EXPECT_DOUBLE_EQ(e.delay_fall, 0.002);
    EXPECT_DOUBLE_EQ(e.slew_rise, 0.003);
    EXPECT_DOUBLE_EQ(e.slew_fall, 0.004);
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return outcome_of(text);
    };
    EXPECT_THROW(parse_pincap_equivalent(replaced("equivalent@3 = 2.4e-14\n", ""), "deck", 8), std::runtime_error);
    EXPECT_THROW(parse_pincap_equivalent(replaced("2.4e-14", "2.4e-14x"), "deck", 8), std::runtime_error);
    EXPECT_THROW(parse_pincap_equivalent(replaced("status@2 = 0", "status@2 = 1"), "deck", 8), std::runtime_error);
    EXPECT_THROW(parse_pincap_equivalent(replaced("status@4 = 0", "status@4 = 2"), "deck", 8), std::runtime_error);
    EXPECT_THROW(parse_pincap_equivalent(replaced("equivalent@1 = 8e-15", "equivalent@1 = 0"), "deck", 8),
                 std::runtime_error);
    EXPECT_THROW(parse_pincap_equivalent(outcome_of(""), "deck", 8), std::runtime_error);
    spice::RunOutcome failed;
    failed.error = "ngspice error: singular matrix";
    EXPECT_THROW(parse_pincap_equivalent(failed, "deck", 8), std::runtime_error);

    std::string timing = "delay_rise = 1.5e-10\ndelay_fall = 1.6e-10\nslew_rise = 9e-11\nslew_fall = 6e-11\n";
    EXPECT_DOUBLE_EQ(parse_pincap_drive(outcome_of(timing), "deck").slew_fall, 6e-11);
    EXPECT_THROW(parse_pincap_drive(outcome_of("delay_rise = 1.5e-10\ndelay_fall = 1.6e-10\nslew_rise = 9e-11\n"), "deck"),
                 std::runtime_error);
    EXPECT_THROW(parse_pincap_drive(outcome_of("delay_rise = 1.5e-10\ndelay_fall = 1.6e-10\nslew_rise = 9e-11\n"
                                               "slew_fall = 6e-11 ps\n"),
                                    "deck"),
                 std::runtime_error);
    EXPECT_THROW(parse_pincap_drive(failed, "deck"), std::runtime_error);
}

// The bound in both orders of the two equivalents, with values just inside and just
// past 5% on each side.
TEST(PincapLoad, BoundBetweenOrWithinFivePercent) {
    for (auto [delay, slew] : {std::pair{1.69, 1.91}, std::pair{1.91, 1.69}}) {
        LoadBound inside = check_load(1.75, delay, slew);
        EXPECT_TRUE(inside.within);
        EXPECT_DOUBLE_EQ(inside.outside, 0);
        EXPECT_DOUBLE_EQ(inside.low, 1.69);
        EXPECT_DOUBLE_EQ(inside.high, 1.91);
        EXPECT_TRUE(check_load(1.69 * 0.9501, delay, slew).within);
        EXPECT_FALSE(check_load(1.69 * 0.9499, delay, slew).within);
        EXPECT_TRUE(check_load(1.91 * 1.0499, delay, slew).within);
        EXPECT_FALSE(check_load(1.91 * 1.0501, delay, slew).within);
        EXPECT_NEAR(check_load(1.91 * 1.0501, delay, slew).outside, 0.0501, 1e-9);
    }
    EXPECT_TRUE(check_load(1.7, 1.7, 1.7).within);
    EXPECT_THROW(check_load(0, 1.69, 1.91), std::runtime_error);
    EXPECT_THROW(check_load(1.7, -1.69, 1.91), std::runtime_error);
    EXPECT_THROW(check_load(1.7, 1.69, 1.91, 1.5), std::runtime_error);
}

// order of the written edges

namespace {

// the pair (rise, fall) whose difference is factor times its resolution, fall given
std::pair<double, double> pair_at(double fall, double factor, double share = 1e-3) {
    double k = factor * share;
    return {fall * (1 + k) / (1 - k), fall};
}

LoadEquivalents equivalents(std::pair<double, double> delay, std::pair<double, double> slew) {
    return {delay.first, delay.second, slew.first, slew.second};
}

}  // namespace

// dfxtp_4's D at ss in the CI run: rise 1.4087 and fall 1.3934 fF written, delay-equivalent
// 1.4106 and 1.3939, slew-equivalent 1.6279 and 1.4172. The swap lies within 5% of both bands.
TEST(PincapLoadOrder, SwapFailsInBothOrders) {
    LoadEquivalents rise_heavier{1.4106, 1.3939, 1.6279, 1.4172};
    LoadOrder written = check_load_order(1.4087, 1.3934, rise_heavier);
    EXPECT_TRUE(written.within);
    EXPECT_EQ(written.order, 1);
    EXPECT_NEAR(written.written, 0.0153, 1e-12);
    EXPECT_NEAR(written.delay, 0.0167, 1e-12);
    EXPECT_NEAR(written.slew, 0.2107, 1e-12);
    EXPECT_NEAR(written.delay_resolution, 1e-3 * (1.4106 + 1.3939), 1e-12);
    EXPECT_NEAR(written.slew_resolution, 1e-3 * (1.6279 + 1.4172), 1e-12);
    EXPECT_NEAR(written.against, 0.0153, 1e-12);
    LoadOrder swapped = check_load_order(1.3934, 1.4087, rise_heavier);
    EXPECT_FALSE(swapped.within);
    EXPECT_NEAR(swapped.against, -0.0153, 1e-12);
    EXPECT_TRUE(check_load(1.3934, 1.4106, 1.6279).within);
    EXPECT_TRUE(check_load(1.4087, 1.3939, 1.4172).within);

    LoadEquivalents fall_heavier{1.3939, 1.4106, 1.4172, 1.6279};
    LoadOrder mirrored = check_load_order(1.3934, 1.4087, fall_heavier);
    EXPECT_TRUE(mirrored.within);
    EXPECT_EQ(mirrored.order, -1);
    EXPECT_NEAR(mirrored.against, 0.0153, 1e-12);
    EXPECT_FALSE(check_load_order(1.4087, 1.3934, fall_heavier).within);
}

// The written difference on the wrong side of zero, just inside and just past the delay
// pair's resolution, in both orders.
TEST(PincapLoadOrder, WrittenDifferenceAtTheResolution) {
    std::pair<double, double> delay{1.41, 1.39}, slew{1.63, 1.42};
    double resolution = 1e-3 * (1.41 + 1.39);
    LoadEquivalents rise_heavier = equivalents(delay, slew);
    EXPECT_TRUE(check_load_order(1.40, 1.40 + 0.99 * resolution, rise_heavier).within);
    EXPECT_FALSE(check_load_order(1.40, 1.40 + 1.01 * resolution, rise_heavier).within);
    LoadEquivalents fall_heavier = equivalents({delay.second, delay.first}, {slew.second, slew.first});
    EXPECT_TRUE(check_load_order(1.40 + 0.99 * resolution, 1.40, fall_heavier).within);
    EXPECT_FALSE(check_load_order(1.40 + 1.01 * resolution, 1.40, fall_heavier).within);
}

// Either pair of equivalents within its resolution leaves the edges unordered, and a
// swapped library passes; just past it the swap fails.
TEST(PincapLoadOrder, EquivalentsAtTheResolution) {
    std::pair<double, double> delay{1.41, 1.39}, slew{1.63, 1.42};
    for (int direction : {1, -1}) {
        auto ordered = [&](std::pair<double, double> pair) {
            return direction > 0 ? pair : std::pair{pair.second, pair.first};
        };
        double heavy = 1.41, light = 1.39;
        double rise = direction > 0 ? light : heavy, fall = direction > 0 ? heavy : light;  // swapped

        LoadOrder delay_inside = check_load_order(rise, fall, equivalents(ordered(pair_at(1.39, 0.99)), ordered(slew)));
        EXPECT_EQ(delay_inside.order, 0);
        EXPECT_TRUE(delay_inside.within);
        LoadOrder delay_past = check_load_order(rise, fall, equivalents(ordered(pair_at(1.39, 1.01)), ordered(slew)));
        EXPECT_EQ(delay_past.order, direction);
        EXPECT_FALSE(delay_past.within);

        LoadOrder slew_inside = check_load_order(rise, fall, equivalents(ordered(delay), ordered(pair_at(1.42, 0.99))));
        EXPECT_EQ(slew_inside.order, 0);
        EXPECT_TRUE(slew_inside.within);
        LoadOrder slew_past = check_load_order(rise, fall, equivalents(ordered(delay), ordered(pair_at(1.42, 1.01))));
        EXPECT_EQ(slew_past.order, direction);
        EXPECT_FALSE(slew_past.within);
    }
    EXPECT_TRUE(check_load_order(1.40, 1.40, equivalents({1.40, 1.40}, {1.50, 1.50})).within);
}

// a delay pair and a slew pair that order the edges oppositely give no order
TEST(PincapLoadOrder, OppositeEquivalentsGiveNoOrder) {
    for (auto [delay, slew] : {std::pair{std::pair{1.41, 1.39}, std::pair{1.42, 1.63}},
                               std::pair{std::pair{1.39, 1.41}, std::pair{1.63, 1.42}}}) {
        for (auto [rise, fall] : {std::pair{1.40, 1.45}, std::pair{1.45, 1.40}}) {
            LoadOrder order = check_load_order(rise, fall, equivalents(delay, slew));
            EXPECT_EQ(order.order, 0);
            EXPECT_DOUBLE_EQ(order.against, 0);
            EXPECT_TRUE(order.within);
        }
    }
}

TEST(PincapLoadOrder, GarbledInputFails) {
    LoadEquivalents good{1.41, 1.39, 1.63, 1.42};
    EXPECT_TRUE(check_load_order(1.40, 1.38, good).within);
    for (double bad : {std::nan(""), 0.0, -1.40, HUGE_VAL}) {
        EXPECT_THROW(check_load_order(bad, 1.38, good), std::runtime_error) << bad;
        EXPECT_THROW(check_load_order(1.40, bad, good), std::runtime_error) << bad;
        for (double LoadEquivalents::*field : {&LoadEquivalents::delay_rise, &LoadEquivalents::delay_fall,
                                               &LoadEquivalents::slew_rise, &LoadEquivalents::slew_fall}) {
            LoadEquivalents garbled = good;
            garbled.*field = bad;
            EXPECT_THROW(check_load_order(1.40, 1.38, garbled), std::runtime_error) << bad;
        }
    }
    for (double share : {std::nan(""), 0.0, -1e-3, 0.1})
        EXPECT_THROW(check_load_order(1.40, 1.38, good, share), std::runtime_error) << share;
    EXPECT_THROW(check_load_order(1.40, 1.38, LoadEquivalents{}), std::runtime_error);
}
