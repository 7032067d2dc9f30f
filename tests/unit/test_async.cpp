#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>

#include "async_models.h"
#include "characterize/delay.h"
#include "characterize/library.h"
#include "characterize/parts.h"
#include "characterize/pincap.h"
#include "characterize/race.h"
#include "characterize/store.h"
#include "common/config.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/writer.h"
#include "standin.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;
using async_models::dfrtp_1;
using async_models::dfsbp_1;

const Config& main_config() {
    static Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    return config;
}

// the configured cells, with the extracted netlists' port order so that no netlist is read
CellConfig clear_cell() {
    CellConfig cell = main_config().cell(dfrtp_1);
    cell.ports = {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"};
    return cell;
}

CellConfig preset_cell() {
    CellConfig cell = main_config().cell(dfsbp_1);
    cell.ports = {"CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"};
    return cell;
}

CellPorts ports_of(const CellConfig& cell) { return cell_ports(cell, ""); }

const DelayArc& find_arc(const std::vector<DelayArc>& arcs, const std::string& input, const std::string& output) {
    for (const auto& arc : arcs)
        if (arc.input == input && arc.output == output) return arc;
    throw std::runtime_error("no arc from " + input + " to " + output);
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// side levels

TEST(SideLevels, FromTheClearAndPreset) {
    EXPECT_EQ(side_levels(clear_cell()), (std::map<std::string, bool>{{"RESET_B", true}}));
    EXPECT_EQ(side_levels(preset_cell()), (std::map<std::string, bool>{{"SET_B", true}}));
    EXPECT_TRUE(side_levels(main_config().cell("dfxtp_4")).empty());

    CellConfig cell = standin::flop("standin_ff");
    cell.clear = "CLR";
    EXPECT_EQ(side_levels(cell), (std::map<std::string, bool>{{"CLR", false}}));
    cell.preset = "!SET_B";
    EXPECT_EQ(side_levels(cell), (std::map<std::string, bool>{{"CLR", false}, {"SET_B", true}}));

    cell = standin::flop("standin_ff");
    cell.clear = "!A&B";
    EXPECT_THROW(side_levels(cell), std::runtime_error);
    cell.clear = "!RESET_B";
    cell.preset = "RESET_B";
    EXPECT_THROW(side_levels(cell), std::runtime_error);
}

TEST(SideLevels, HeldInRacesClockArcsAndPinCapacitanceBenches) {
    std::vector<Race> races = races_of(clear_cell());
    ASSERT_EQ(races.size(), 2u);
    for (const auto& race : races) EXPECT_EQ(race.side, (std::map<std::string, int>{{"RESET_B", 1}}));
    for (const auto& race : races_of(main_config().cell("dfxtp_4"))) EXPECT_TRUE(race.side.empty());

    int clock_arcs = 0;
    for (const auto& arc : delay_arcs(clear_cell())) {
        if (arc.input != "CLK") continue;
        ++clock_arcs;
        EXPECT_TRUE(arc.holds.at("RESET_B")) << arc.label();
    }
    EXPECT_EQ(clock_arcs, 2);

    CellConfig cell = clear_cell();
    CellPorts ports = ports_of(cell);
    PincapState clock = pincap_state(cell, ports, "CLK");
    EXPECT_TRUE(clock.holds.at("RESET_B"));
    EXPECT_FALSE(clock.holds.at("D"));
    EXPECT_FALSE(clock.iq);
    PincapState data = pincap_state(cell, ports, "D");
    EXPECT_TRUE(data.holds.at("RESET_B"));
    EXPECT_FALSE(data.holds.at("CLK"));
    // the clear's own bench stores the value that the clear forces
    PincapState reset = pincap_state(cell, ports, "RESET_B");
    EXPECT_FALSE(reset.iq);
    EXPECT_EQ(reset.holds.count("RESET_B"), 0u);
    EXPECT_FALSE(reset.holds.at("CLK"));

    cell = preset_cell();
    PincapState set = pincap_state(cell, ports_of(cell), "SET_B");
    EXPECT_TRUE(set.iq);
    EXPECT_TRUE(pincap_state(cell, ports_of(cell), "D").holds.at("SET_B"));
}

// clear and preset arcs

TEST(AsyncArcs, ClearCell) {
    std::vector<DelayArc> arcs = async_arcs(clear_cell());
    ASSERT_EQ(arcs.size(), 1u);
    const DelayArc& arc = arcs[0];
    EXPECT_EQ(arc.input, "RESET_B");
    EXPECT_EQ(arc.input_edge, Edge::fall);
    EXPECT_EQ(arc.output, "Q");
    EXPECT_EQ(arc.output_edge, Edge::fall);
    EXPECT_EQ(arc.timing_type, "clear");
    EXPECT_EQ(arc.timing_sense, "positive_unate");
    EXPECT_TRUE(arc.iq_before);
    EXPECT_EQ(arc.holds, (std::map<std::string, bool>{{"CLK", false}, {"D", true}}));
    EXPECT_EQ(arc.label(), "RESET_B/Q/fall");

    // every delay arc: two clock arcs, then the clear arc
    std::vector<DelayArc> all = delay_arcs(clear_cell());
    ASSERT_EQ(all.size(), 3u);
    EXPECT_EQ(all[2].label(), "RESET_B/Q/fall");

    // an active-high clear rises into its active level
    CellConfig high = clear_cell();
    high.clear = "RESET_B";
    EXPECT_EQ(async_arcs(high).at(0).input_edge, Edge::rise);
    EXPECT_EQ(async_arcs(high).at(0).timing_sense, "negative_unate");
}

TEST(AsyncArcs, PresetCellWithTwoOutputs) {
    std::vector<DelayArc> arcs = async_arcs(preset_cell());
    ASSERT_EQ(arcs.size(), 2u);
    const DelayArc& q = find_arc(arcs, "SET_B", "Q");
    EXPECT_EQ(q.input_edge, Edge::fall);
    EXPECT_EQ(q.output_edge, Edge::rise);
    EXPECT_EQ(q.timing_type, "preset");
    EXPECT_EQ(q.timing_sense, "negative_unate");
    EXPECT_FALSE(q.iq_before);
    EXPECT_EQ(q.holds, (std::map<std::string, bool>{{"CLK", false}, {"D", false}}));

    // the kit files SET_B to Q_N under clear
    const DelayArc& q_n = find_arc(arcs, "SET_B", "Q_N");
    EXPECT_EQ(q_n.input_edge, Edge::fall);
    EXPECT_EQ(q_n.output_edge, Edge::fall);
    EXPECT_EQ(q_n.timing_type, "clear");
    EXPECT_EQ(q_n.timing_sense, "positive_unate");
    EXPECT_FALSE(q_n.iq_before);
    EXPECT_EQ(q_n.holds, (std::map<std::string, bool>{{"CLK", false}, {"D", false}}));

    EXPECT_EQ(delay_arcs(preset_cell()).size(), 6u);
}

TEST(AsyncArcs, NoneWithoutClearOrPreset) {
    EXPECT_TRUE(async_arcs(main_config().cell("dfxtp_4")).empty());
    EXPECT_TRUE(async_arcs(main_config().cell("dlxtn_1")).empty());
}

// clear and preset arcs on stand-ins

namespace {

const std::vector<double> slews = {0.01, 0.05};
const std::vector<double> loads = {0.001, 0.01};

CellConfig standin_clear() {
    CellConfig cell = standin::flop("standin_clear");
    cell.clear = "!RESET_B";
    return cell;
}

CellConfig standin_preset() {
    CellConfig cell = standin::flop("standin_preset");
    cell.preset = "!SET_B";
    return cell;
}

spice::Deck standin_deck(const CellConfig& cell) {
    std::vector<DelayArc> arcs = async_arcs(cell);
    if (arcs.size() != 1) throw std::runtime_error(cell.name + ": not one asynchronous arc");
    return delay_deck(read_text_file(source + "/templates/delay.sp"), cell, standin::bench(), arcs[0], slews, loads,
                      {});
}

}  // namespace

// Q of standin_clear falls through 80, 50, 20% at 220, 250, 310 ps once RESET_B is low; the
// RESET_B ramp begins at 50 ps and lasts slew / 0.6
TEST(AsyncDeck, StandInClear) {
    spice::Deck deck = standin_deck(standin_clear());
    EXPECT_TRUE(has(deck.text, "vin reset_b 0 pwl(0 1.8 1e-9 1.8 1.01e-9 0)")) << deck.text;
    EXPECT_TRUE(has(deck.text, "vhold_clk clk 0 0\n")) << deck.text;
    EXPECT_TRUE(has(deck.text, "vhold_d d 0 1.8\n")) << deck.text;
    EXPECT_TRUE(has(deck.text, "trig v(reset_b) val=0.9 fall=1 targ v(q) val=0.9 fall=1")) << deck.text;
    DelayTables tables = parse_delay(standin::run(deck, "clear"), deck.label, slews, loads, {});
    for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 2; ++j) {
            EXPECT_NEAR(tables.delay.values[i][j], 0.250 - 0.050 - 0.5 * slews[i] / 0.6, 2e-6);
            EXPECT_NEAR(tables.transition.values[i][j], 0.310 - 0.220, 2e-6);
        }
}

// Q of standin_preset rises through 20, 50, 80% at 225, 270, 345 ps once SET_B is low
TEST(AsyncDeck, StandInPreset) {
    spice::Deck deck = standin_deck(standin_preset());
    EXPECT_TRUE(has(deck.text, "vin set_b 0 pwl(0 1.8 1e-9 1.8 1.01e-9 0)")) << deck.text;
    EXPECT_TRUE(has(deck.text, "vhold_d d 0 0\n")) << deck.text;
    EXPECT_TRUE(has(deck.text, "trig v(set_b) val=0.9 fall=1 targ v(q) val=0.9 rise=1")) << deck.text;
    DelayTables tables = parse_delay(standin::run(deck, "preset"), deck.label, slews, loads, {});
    for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 2; ++j) {
            EXPECT_NEAR(tables.delay.values[i][j], 0.270 - 0.050 - 0.5 * slews[i] / 0.6, 2e-6);
            EXPECT_NEAR(tables.transition.values[i][j], 0.345 - 0.225, 2e-6);
        }
}

// pins that the netlist lacks

namespace {

std::string ports_error(const CellConfig& cell) {
    try {
        cell_ports(cell, standin::bench().netlist);
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "";
}

}  // namespace

TEST(AsyncPorts, ClearNamingAMissingPinFails) {
    CellConfig cell = standin_clear();
    EXPECT_NO_THROW(cell_ports(cell, standin::bench().netlist));
    cell.clear = "!RESET_X";
    std::string error = ports_error(cell);
    EXPECT_TRUE(has(error, "standin_clear: clear \"!RESET_X\" names RESET_X")) << error;
    EXPECT_TRUE(has(error, "standin.spice")) << error;
    EXPECT_TRUE(has(error, "(inputs CLK D RESET_B)")) << error;
    EXPECT_THROW(standin_deck(cell), std::runtime_error);

    cell = standin_preset();
    cell.preset = "!RESET_B";
    error = ports_error(cell);
    EXPECT_TRUE(has(error, "preset \"!RESET_B\" names RESET_B")) << error;
}

TEST(AsyncPorts, ConstrainedOrClockNamingAMissingPinFails) {
    CellConfig cell = standin::flop("standin_ff");
    cell.constrained = {"D", "SCD"};
    std::string error = ports_error(cell);
    EXPECT_TRUE(has(error, "standin_ff: constrained \"SCD\" names SCD")) << error;
    EXPECT_TRUE(has(error, "(inputs CLK D)")) << error;

    cell = standin::flop("standin_ff");
    cell.clocked_on = "!CLK_N";
    error = ports_error(cell);
    EXPECT_TRUE(has(error, "clocked_on \"!CLK_N\" names CLK_N")) << error;
}

// the written ff group and timing groups

namespace {

using async_models::delay_table;

CellModel clear_model() {
    CellModel cell = async_models::clear_flop();
    ArcModel clear_arc;
    clear_arc.related_pin = "RESET_B";
    clear_arc.timing_type = "clear";
    clear_arc.timing_sense = "positive_unate";
    clear_arc.tables["cell_fall"] = delay_table(0.41);
    clear_arc.tables["fall_transition"] = delay_table(0.044);
    cell.pins[3].timing = {async_models::clock_arc(), clear_arc};
    return cell;
}

liberty::Group kit() { return liberty::parse_file(source + "/tests/cases/library/kit_header.lib"); }

}  // namespace

TEST(AsyncLibrary, ClearPresetAndVariablesInTheFfGroup) {
    CellModel model = clear_model();
    model.preset = "!SET_B";
    model.clear_preset_var1 = "H";
    model.clear_preset_var2 = "L";
    std::string text = liberty::write(build_library(kit(), "ot_setuphold__tt", {model}));
    EXPECT_TRUE(has(text, "clear : \"!RESET_B\";")) << text;
    EXPECT_TRUE(has(text, "preset : \"!SET_B\";")) << text;
    liberty::Group library = liberty::parse_string(text, "written");
    const liberty::Node* ff = library.find_group("cell", dfrtp_1)->find_group("ff", "IQ");
    ASSERT_NE(ff, nullptr);
    EXPECT_EQ(ff->simple_value("clear")->text, "!RESET_B");
    EXPECT_EQ(ff->simple_value("preset")->text, "!SET_B");
    EXPECT_EQ(ff->simple_value("clear_preset_var1")->text, "H");
    EXPECT_EQ(ff->simple_value("clear_preset_var2")->text, "L");
    EXPECT_EQ(ff->simple_value("next_state")->text, "D");

    // a clear alone writes neither the preset nor the variables
    liberty::Group clear_only = build_library(kit(), "ot_setuphold__tt", {clear_model()});
    ff = clear_only.find_group("cell", dfrtp_1)->find_group("ff", "IQ");
    EXPECT_EQ(ff->simple_value("clear")->text, "!RESET_B");
    EXPECT_EQ(ff->simple_value("preset"), nullptr);
    EXPECT_EQ(ff->simple_value("clear_preset_var1"), nullptr);
}

TEST(AsyncLibrary, ClockAndClearTimingGroupsOnQ) {
    liberty::Group library = liberty::parse_string(
        liberty::write(build_library(kit(), "ot_setuphold__tt", {clear_model()})), "written");
    const liberty::Node* q = library.find_group("cell", dfrtp_1)->find_group("pin", "Q");
    ASSERT_NE(q, nullptr);
    auto timings = q->groups("timing");
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_EQ(timings[0]->simple_value("related_pin")->text, "CLK");
    EXPECT_EQ(timings[0]->simple_value("timing_type")->text, "rising_edge");
    EXPECT_EQ(timings[0]->groups("cell_rise").size(), 1u);
    EXPECT_EQ(timings[1]->simple_value("related_pin")->text, "RESET_B");
    EXPECT_EQ(timings[1]->simple_value("timing_type")->text, "clear");
    EXPECT_EQ(timings[1]->simple_value("timing_sense")->text, "positive_unate");
    EXPECT_EQ(timings[1]->groups("cell_fall").size(), 1u);
    EXPECT_EQ(timings[1]->groups("fall_transition").size(), 1u);
    EXPECT_TRUE(timings[1]->groups("cell_rise").empty());
    EXPECT_TRUE(timings[1]->groups("rise_transition").empty());
    auto clear_fall = liberty::lookup_table(library, dfrtp_1, "Q", "RESET_B", "clear", "cell_fall");
    EXPECT_DOUBLE_EQ(clear_fall.values[1][1], 0.41 + 0.9);
    auto clock_fall = liberty::lookup_table(library, dfrtp_1, "Q", "CLK", "rising_edge", "cell_fall");
    EXPECT_DOUBLE_EQ(clock_fall.values[1][1], 0.32 + 0.9);
}

// the cell from stored parts

namespace {

struct StoredClear {
    Config config;
    CellConfig cell;
    fs::path build;

    StoredClear() {
        config = main_config();
        build = fs::temp_directory_path() / ("otsh-async-" + std::to_string(::getpid()));
        fs::remove_all(build);
        config.build = build.string();
        cell = clear_cell();
        const std::string corner = "tt_025C_1v80";
        double base = 0.1;
        for (const auto& arc : delay_arcs(cell)) {
            std::string part = "delay." + arc.input + "." + arc.output + "." + edge_name(arc.output_edge);
            if (arc.timing_type == "clear") {
                // four side states: the third (CLK1_D1) is slowest at the first point only
                double states[4] = {0.3, 0.25, 0.2, 0.28};
                auto decks = async_side_states(cell, arc);
                for (size_t k = 0; k < decks.size(); ++k) {
                    LutTable delay = delay_table(states[k]), transition = delay_table(states[k] / 10);
                    if (k == 2) {
                        delay.values[0][0] = 0.4;
                        transition.values[0][0] = 0.011;
                    }
                    std::string name = part + "." + decks[k].state;
                    save_table(result_path(config.build, cell.name, corner, name + ".delay"), delay);
                    save_table(result_path(config.build, cell.name, corner, name + ".transition"), transition);
                }
                continue;
            }
            save_table(result_path(config.build, cell.name, corner, part + ".delay"), delay_table(base));
            save_table(result_path(config.build, cell.name, corner, part + ".transition"), delay_table(base / 10));
            base += 0.1;
        }
        for (const char* pin : {"CLK", "D", "RESET_B"})
            save_values(result_path(config.build, cell.name, corner, std::string("pincap.") + pin),
                        {{"capacitance", 0.0018}, {"rise_capacitance", 0.0019}, {"fall_capacitance", 0.0017}});
    }
    ~StoredClear() { fs::remove_all(build); }

    CellModel model() {
        liberty::Header header;
        PartContext context{config, cell, config.corner("tt_025C_1v80"), header, ""};
        CellModel model;
        add_delay_parts(context, model);
        return model;
    }
};

}  // namespace

TEST(AsyncCell, ClearArcHasTwoTablesFromStoredParts) {
    StoredClear stored;
    CellModel model = stored.model();
    ASSERT_EQ(model.pins.size(), 4u);
    EXPECT_EQ(model.pins[2].name, "RESET_B");
    EXPECT_FALSE(model.pins[2].clock);
    const PinModel& q = model.pins[3];
    ASSERT_EQ(q.timing.size(), 2u);
    EXPECT_EQ(q.timing[0].related_pin, "CLK");
    EXPECT_EQ(q.timing[0].tables.size(), 4u);
    EXPECT_EQ(q.timing[1].related_pin, "RESET_B");
    EXPECT_EQ(q.timing[1].timing_type, "clear");
    EXPECT_EQ(q.timing[1].timing_sense, "positive_unate");
    ASSERT_EQ(q.timing[1].tables.size(), 2u);
    // the slowest side state at each point, with its own transition: CLK1_D1 at the first
    // point, CLK0_D1 (0.3 and above) elsewhere
    EXPECT_DOUBLE_EQ(q.timing[1].tables.at("cell_fall").values[0][0], 0.4);
    EXPECT_DOUBLE_EQ(q.timing[1].tables.at("fall_transition").values[0][0], 0.011);
    EXPECT_DOUBLE_EQ(q.timing[1].tables.at("cell_fall").values[1][1], 0.3 + 0.9);
    EXPECT_DOUBLE_EQ(q.timing[1].tables.at("fall_transition").values[1][1], 0.03 + 0.9);
}

TEST(AsyncCell, MissingClearArcTableFails) {
    StoredClear stored;
    fs::remove(result_path(stored.config.build, dfrtp_1, "tt_025C_1v80", "delay.RESET_B.Q.fall.CLK1_D0.transition"));
    EXPECT_THROW(stored.model(), std::runtime_error);
}

// decks that --only selects

namespace {

std::vector<Job> jobs_of(const CellConfig& cell, const std::string& only) {
    const Config& config = main_config();
    static liberty::Header header = [] {
        liberty::Header h;
        h.input_threshold_pct_rise = h.input_threshold_pct_fall = 50;
        h.output_threshold_pct_rise = h.output_threshold_pct_fall = 50;
        h.slew_lower_threshold_pct_rise = h.slew_lower_threshold_pct_fall = 20;
        h.slew_upper_threshold_pct_rise = h.slew_upper_threshold_pct_fall = 80;
        h.slew_derate_from_library = 1;
        return h;
    }();
    PartContext context{config, cell, config.corner("tt_025C_1v80"), header, ""};
    return delay_jobs(context, parse_only(only));
}

std::vector<std::string> labels(const std::vector<Job>& jobs) {
    std::vector<std::string> names;
    for (const auto& job : jobs) names.push_back(job.deck.label);
    return names;
}

}  // namespace

TEST(AsyncJobs, OnlyTheClearPinSelectsItsArcAndCapacitance) {
    const std::string at = dfrtp_1 + "/tt_025C_1v80/";
    const std::string clear = at + "RESET_B/Q/fall/";
    EXPECT_EQ(labels(jobs_of(clear_cell(), at + "RESET_B")),
              (std::vector<std::string>{clear + "CLK0_D1", clear + "CLK0_D0", clear + "CLK1_D1", clear + "CLK1_D0",
                                        at + "RESET_B/capacitance"}));
    EXPECT_EQ(labels(jobs_of(clear_cell(), at + "RESET_B/rise")), std::vector<std::string>{});
    EXPECT_EQ(labels(jobs_of(clear_cell(), at + "Q")),
              (std::vector<std::string>{at + "CLK/Q/rise", at + "CLK/Q/fall", clear + "CLK0_D1", clear + "CLK0_D0",
                                        clear + "CLK1_D1", clear + "CLK1_D0"}));
}

TEST(AsyncJobs, EachOutputGetsItsOwnLoadAxis) {
    const std::string at = dfsbp_1 + "/tt_025C_1v80/";
    std::vector<Job> jobs = jobs_of(preset_cell(), at + "SET_B");
    std::vector<std::string> expected;
    for (const char* arc : {"SET_B/Q/rise/", "SET_B/Q_N/fall/"})
        for (const char* state : {"CLK0_D0", "CLK0_D1", "CLK1_D0", "CLK1_D1"}) expected.push_back(at + arc + state);
    expected.push_back(at + "SET_B/capacitance");
    ASSERT_EQ(labels(jobs), expected);
    jobs.erase(jobs.begin() + 1, jobs.begin() + 4);
    EXPECT_TRUE(has(jobs[0].deck.text, "set loads = ( 5e-16 1.31655e-15 3.46659e-15 9.12787e-15 2.40345e-14 "
                                       "6.32852e-14 1.66636e-13 )"))
        << jobs[0].deck.text;
    EXPECT_TRUE(has(jobs[1].deck.text, "set loads = ( 5e-16 1.33177e-15 3.54724e-15 9.44822e-15 2.51658e-14 "
                                       "6.70301e-14 1.78538e-13 )"))
        << jobs[1].deck.text;
    EXPECT_EQ(jobs[1].points, 49);
}
