#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>

#include "characterize/delay.h"
#include "characterize/library.h"
#include "characterize/parts.h"
#include "characterize/pincap.h"
#include "characterize/store.h"
#include "common/config.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "standin.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;
const std::string dlxtn_1 = "sky130_fd_sc_hd__dlxtn_1";

// the configured latch, with the extracted netlist's port order so that no netlist is read
CellConfig latch() {
    static Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    CellConfig cell = config.cell(dlxtn_1);
    cell.ports = {"D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"};
    return cell;
}

const DelayArc& find_arc(const std::vector<DelayArc>& arcs, const std::string& input, Edge output_edge) {
    for (const auto& arc : arcs)
        if (arc.input == input && arc.output_edge == output_edge) return arc;
    throw std::runtime_error("no arc from " + input);
}

std::string deck_text(const DelayArc& arc) {
    return delay_deck(read_text_file(source + "/templates/delay.sp"), latch(), standin::bench(), arc, {0.01, 0.05},
                      {0.001, 0.01}, Thresholds{})
        .text;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// arcs

TEST(LatchArcs, OpeningEdgeAndOpenLatchTypesAndSenses) {
    std::vector<DelayArc> arcs = delay_arcs(latch());
    ASSERT_EQ(arcs.size(), 4u);
    for (Edge edge : {Edge::rise, Edge::fall}) {
        bool rise = edge == Edge::rise;
        const DelayArc& clock = find_arc(arcs, "GATE_N", edge);
        EXPECT_EQ(clock.input_edge, Edge::fall);
        EXPECT_EQ(clock.timing_type, "falling_edge");
        EXPECT_EQ(clock.timing_sense, "non_unate");
        // closed before the edge: D at the new value, storage at the old one
        EXPECT_EQ(clock.holds.at("D"), rise);
        EXPECT_EQ(clock.iq_before, !rise);
        EXPECT_EQ(clock.holds.count("GATE_N"), 0u);

        const DelayArc& data = find_arc(arcs, "D", edge);
        EXPECT_EQ(data.input_edge, edge);
        EXPECT_EQ(data.timing_type, "combinational");
        EXPECT_EQ(data.timing_sense, "positive_unate");
        // open: GATE_N low, storage at D's old level
        EXPECT_FALSE(data.holds.at("GATE_N"));
        EXPECT_EQ(data.holds.count("D"), 0u);
        EXPECT_EQ(data.iq_before, !rise);
        EXPECT_EQ(data.label(), std::string("D/Q/") + (rise ? "rise" : "fall"));
    }
}

TEST(LatchArcs, InvertedOutputIsNegativeUnateAndSideLevelsHold) {
    CellConfig cell = latch();
    cell.functions = {{"Q_N", "IQ_N"}};
    std::vector<DelayArc> arcs = data_arcs(cell, {{"RESET_B", true}, {"GATE_N", true}});
    ASSERT_EQ(arcs.size(), 2u);
    const DelayArc& rise = find_arc(arcs, "D", Edge::rise);
    EXPECT_EQ(rise.input_edge, Edge::fall);
    EXPECT_EQ(rise.timing_sense, "negative_unate");
    EXPECT_TRUE(rise.iq_before);
    EXPECT_TRUE(rise.holds.at("RESET_B"));
    // the enable's open level wins over a side level given for it
    EXPECT_FALSE(rise.holds.at("GATE_N"));

    // an active-high enable is held high
    cell.clocked_on = "GATE";
    EXPECT_TRUE(data_arcs(cell).at(0).holds.at("GATE"));
}

TEST(LatchArcs, FlopHasClockArcsOnlyAndBadLatchFails) {
    CellConfig flop = standin::flop("standin_ff");
    std::vector<DelayArc> arcs = delay_arcs(flop);
    ASSERT_EQ(arcs.size(), 2u);
    for (const auto& arc : arcs) {
        EXPECT_EQ(arc.timing_type, "rising_edge");
        EXPECT_EQ(arc.timing_sense, "non_unate");
    }
    EXPECT_THROW(data_arcs(flop), std::runtime_error);
    CellConfig cell = latch();
    cell.next_state = "D&E";
    EXPECT_THROW(data_arcs(cell), std::runtime_error);
    cell = latch();
    cell.functions = {{"Q", "D"}};
    EXPECT_THROW(data_arcs(cell), std::runtime_error);
}

// rendered decks

TEST(LatchDeck, DataArcHoldsTheLatchOpenWithTheOldLevelStored) {
    std::vector<DelayArc> arcs = delay_arcs(latch());
    std::string rise = deck_text(find_arc(arcs, "D", Edge::rise));
    EXPECT_TRUE(has(rise, "vhold_gate_n gate_n 0 0\n")) << rise;
    EXPECT_FALSE(has(rise, "vhold_d ")) << rise;
    EXPECT_TRUE(has(rise, "vin d 0 pwl(0 0 1e-9 0 1.01e-9 1.8)")) << rise;
    EXPECT_TRUE(has(rise, "xdut d gate_n vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtn_1")) << rise;
    EXPECT_TRUE(has(rise, ".ic v(xdut.a_560_47)=0 v(xdut.a_715_21)=1.8")) << rise;
    EXPECT_TRUE(has(rise, "trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1")) << rise;

    std::string fall = deck_text(find_arc(arcs, "D", Edge::fall));
    EXPECT_TRUE(has(fall, "vhold_gate_n gate_n 0 0\n")) << fall;
    EXPECT_TRUE(has(fall, "vin d 0 pwl(0 1.8 1e-9 1.8 1.01e-9 0)")) << fall;
    EXPECT_TRUE(has(fall, ".ic v(xdut.a_560_47)=1.8 v(xdut.a_715_21)=0")) << fall;
    EXPECT_TRUE(has(fall, "trig v(d) val=0.9 fall=1 targ v(q) val=0.9 fall=1")) << fall;
}

TEST(LatchDeck, ClockArcOpensAClosedLatchOnTheNewValue) {
    std::vector<DelayArc> arcs = delay_arcs(latch());
    std::string rise = deck_text(find_arc(arcs, "GATE_N", Edge::rise));
    EXPECT_TRUE(has(rise, "vhold_d d 0 1.8\n")) << rise;
    EXPECT_FALSE(has(rise, "vhold_gate_n ")) << rise;
    EXPECT_TRUE(has(rise, "vin gate_n 0 pwl(0 1.8 1e-9 1.8 1.01e-9 0)")) << rise;
    EXPECT_TRUE(has(rise, ".ic v(xdut.a_560_47)=0 v(xdut.a_715_21)=1.8")) << rise;
    EXPECT_TRUE(has(rise, "trig v(gate_n) val=0.9 fall=1 targ v(q) val=0.9 rise=1")) << rise;

    std::string fall = deck_text(find_arc(arcs, "GATE_N", Edge::fall));
    EXPECT_TRUE(has(fall, "vhold_d d 0 0\n")) << fall;
    EXPECT_TRUE(has(fall, ".ic v(xdut.a_560_47)=1.8 v(xdut.a_715_21)=0")) << fall;
}

// the cell from stored parts

namespace {

LutTable stored_table(double base) {
    LutTable t;
    t.variable_1 = "input_net_transition";
    t.variable_2 = "total_output_net_capacitance";
    t.index_1 = {0.01, 1.5};
    t.index_2 = {0.0005, 0.16};
    t.values = {{base, base + 0.5}, {base + 0.2, base + 0.9}};
    return t;
}

struct StoredLatch {
    Config config;
    CellConfig cell;
    fs::path build;

    StoredLatch() {
        config = load_config(source + "/config/sky130_fd_sc_hd.toml");
        build = fs::temp_directory_path() / ("otsh-latch-" + std::to_string(::getpid()));
        fs::remove_all(build);
        config.build = build.string();
        cell = latch();
        const std::string corner = "tt_025C_1v80";
        double base = 0.1;
        for (const auto& arc : delay_arcs(cell)) {
            std::string part = "delay." + arc.input + "." + arc.output + "." + edge_name(arc.output_edge);
            save_table(result_path(config.build, cell.name, corner, part + ".delay"), stored_table(base));
            save_table(result_path(config.build, cell.name, corner, part + ".transition"), stored_table(base / 10));
            base += 0.1;
        }
        for (const char* pin : {"D", "GATE_N"})
            save_values(result_path(config.build, cell.name, corner, std::string("pincap.") + pin),
                        {{"capacitance", 0.0018}, {"rise_capacitance", 0.0019}, {"fall_capacitance", 0.0017}});
    }
    ~StoredLatch() { fs::remove_all(build); }

    CellModel model() {
        liberty::Header header;
        PartContext context{config, cell, config.corner("tt_025C_1v80"), header, ""};
        CellModel model;
        model.name = cell.name;
        model.storage = cell.storage;
        model.clocked_on = cell.clocked_on;
        model.next_state = cell.next_state;
        add_delay_parts(context, model);
        return model;
    }
};

}  // namespace

TEST(LatchCell, PinsAndArcsFromStoredParts) {
    StoredLatch stored;
    CellModel model = stored.model();
    ASSERT_EQ(model.pins.size(), 3u);
    EXPECT_EQ(model.pins[0].name, "D");
    EXPECT_FALSE(model.pins[0].clock);
    EXPECT_EQ(model.pins[1].name, "GATE_N");
    EXPECT_TRUE(model.pins[1].clock);
    EXPECT_DOUBLE_EQ(model.pins[1].rise_capacitance, 0.0019);
    EXPECT_DOUBLE_EQ(model.pins[0].max_transition, 1.5);
    const PinModel& q = model.pins[2];
    EXPECT_EQ(q.function, "IQ");
    ASSERT_EQ(q.timing.size(), 2u);
    EXPECT_EQ(q.timing[0].related_pin, "GATE_N");
    EXPECT_EQ(q.timing[0].timing_type, "falling_edge");
    EXPECT_EQ(q.timing[0].timing_sense, "non_unate");
    EXPECT_EQ(q.timing[1].related_pin, "D");
    EXPECT_EQ(q.timing[1].timing_type, "combinational");
    EXPECT_EQ(q.timing[1].timing_sense, "positive_unate");
    for (const auto& arc : q.timing) EXPECT_EQ(arc.tables.size(), 4u);
    // each arc and edge has its own stored table: GATE_N rise 0.1, fall 0.2, D rise 0.3, fall 0.4
    EXPECT_DOUBLE_EQ(q.timing[0].tables.at("cell_fall").values[0][0], 0.2);
    EXPECT_DOUBLE_EQ(q.timing[1].tables.at("cell_rise").values[0][0], 0.3);
    EXPECT_DOUBLE_EQ(q.timing[1].tables.at("fall_transition").values[1][1], 0.04 + 0.9);

    // the written cell
    liberty::Group library = liberty::parse_string(liberty::write(build_library(
        liberty::parse_file(source + "/tests/cases/library/kit_header.lib"), "ot_setuphold__tt", {model})), "written");
    const liberty::Node* cell = library.find_group("cell", dlxtn_1);
    ASSERT_NE(cell, nullptr);
    const liberty::Node* storage = cell->find_group("latch", "IQ");
    ASSERT_NE(storage, nullptr);
    EXPECT_EQ(storage->simple_value("enable")->text, "!GATE_N");
    EXPECT_EQ(storage->simple_value("data_in")->text, "D");
    EXPECT_EQ(cell->find_group("pin", "GATE_N")->simple_value("clock")->text, "true");
    EXPECT_EQ(cell->find_group("pin", "D")->simple_value("clock"), nullptr);
    EXPECT_EQ(cell->find_group("pin", "Q")->simple_value("function")->text, "IQ");
    auto timings = cell->find_group("pin", "Q")->groups("timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(timings[1]->simple_value("timing_type")->text, "combinational");
    EXPECT_EQ(timings[1]->simple_value("timing_sense")->text, "positive_unate");
}

TEST(LatchCell, MissingDataArcTableFails) {
    StoredLatch stored;
    fs::remove(result_path(stored.config.build, dlxtn_1, "tt_025C_1v80", "delay.D.Q.fall.transition"));
    EXPECT_THROW(stored.model(), std::runtime_error);
}
