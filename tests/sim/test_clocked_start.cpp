#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>

#include "characterize/race.h"
#include "characterize/setuphold.h"
#include "common/config.h"
#include "liberty/reader.h"
#include "liberty/table.h"
#include "liberty/tree.h"
#include "sim_bench.h"

// A cell in a chip has a clock history: its old value was stored by a clock edge, and its inputs
// reached their levels by edges after that. Benches written apart from the template search
// one constraint each from such a start and hold it against the written library of the samples
// (samples/CORNER.lib, written by the main job) at the off-grid bound of verify offgrid. Each
// deck bisects to the configuration's resolution inside its own .control block.

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::fill;
using otsh::sim::read_text;
using otsh::sim::seconds;
using otsh::sim::source;

namespace {

// PWL corners of a clock that starts low and has a rising edge with its 50 % point at each time
// in `rises`, falling again half a period later, except after the last: full ramps of `ramp`.
std::string clock_pwl(const std::vector<double>& rises, double half_period, double ramp, double vdd) {
    std::string text = "0 0";
    for (size_t k = 0; k < rises.size(); ++k) {
        double r = rises[k];
        text += " " + seconds(r - ramp / 2) + " 0 " + seconds(r + ramp / 2) + " " + seconds(vdd);
        if (k + 1 < rises.size()) {
            double f = r + half_period;
            text += " " + seconds(f - ramp / 2) + " " + seconds(vdd) + " " + seconds(f + ramp / 2) + " 0";
        }
    }
    return text;
}

// The fields that every bench here fills alike: the models, the corner, the cell's netlist and
// the supply and its half, with the bench's own fields added.
std::map<std::string, std::string> bench_fields(const Config& config, const Corner& corner, const std::string& netlist,
                                                std::map<std::string, std::string> own) {
    std::map<std::string, std::string> fields = {{"models", config.models},         {"process", corner.process},
                                                 {"netlist", netlist},              {"temp", seconds(corner.temp)},
                                                 {"vdd", seconds(corner.vdd)},      {"half_vdd", seconds(corner.vdd / 2)}};
    for (auto& [name, value] : own)
        if (!fields.emplace(name, value).second) throw std::logic_error("field " + name + " is filled twice");
    return fields;
}

// the written value (ps) at the slews, and the off-grid bound about it
struct Written {
    double value_ps = 0, bound_ps = 0;
};

Written written_value(const Config& config, const std::string& corner, const std::string& cell,
                      const std::string& pin, const std::string& timing_type, const std::string& table_type,
                      const std::optional<std::string>& when, double clock_slew, double data_slew) {
    std::string path = source + "/samples/" + corner + ".lib";
    if (!fs::exists(path)) throw std::runtime_error(path + " is missing");
    liberty::Group library = liberty::parse_file(path);
    liberty::Table2 table = liberty::lookup_table(library, cell, pin, "CLK", timing_type, table_type, when);
    Written w;
    w.value_ps = 1e3 * liberty::bilinear(table, clock_slew, data_slew);
    w.bound_ps = offgrid_bound_ps(config.verify, w.value_ps);
    return w;
}

// The end (ps) that a hand-written deck bisected, after its bracket check and, where it names
// one, its check that the storing edge stored the old value; a failure where either is wrong.
void expect_against_written(const spice::RunOutcome& run, const std::string& stored, const std::string& end,
                            const Written& written, const std::string& what) {
    ASSERT_TRUE(run.ok) << run.error;
    ASSERT_TRUE(run.has("low_passes") && run.has("high_passes") && run.has(end)) << "a value is missing";
    if (!stored.empty()) {
        ASSERT_TRUE(run.has(stored)) << stored << " is missing";
        ASSERT_EQ(run.get(stored), 1) << "the storing edge did not store the old value (" << stored << ")";
    }
    ASSERT_EQ(run.get("low_passes"), 0) << "the bracket's low end passes";
    ASSERT_EQ(run.get("high_passes"), 1) << "the bracket's high end fails";
    double end_ps = run.get(end) * 1e12;
    std::cout << what << " " << end_ps << " ps, written " << written.value_ps << " ps, bound " << written.bound_ps
              << " ps\n";
    EXPECT_LE(std::abs(end_ps - written.value_ps), written.bound_ps)
        << end << " " << end_ps << " ps against the written " << written.value_ps << " ps";
}

}  // namespace

// dfxtp_4's D-falling setup at ss_100C_1v60 with 0.040625 ns slews. The clock runs five 4 ns
// cycles before the race's rising edge, with D high throughout, so the old value 1 is stored by
// the first edge and kept by the next four. t_ref has D falling 2 ns before the race's edge. A
// trial passes when Q falls within t_ref * (1 + pushout) of the clock, ends within the glitch
// share of 0 V and crosses its threshold once after the race's edge.
TEST(ClockedStart, DfxtpFallingSetupWithARunningClockAtSs) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dfxtp_4");
    const Corner& corner = config.corner("ss_100C_1v60");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    const double slew = 0.040625e-9, vdd = corner.vdd;
    const double ramp = slew / 0.6;  // the kit's 20 to 80 % slew thresholds
    std::vector<double> rises = {2e-9, 6e-9, 10e-9, 14e-9, 18e-9, 22e-9};
    const double t_race = rises.back();
    std::string deck = fill(read_text(source + "/tests/cases/setuphold/clocked_start_dfxtp.spice"),
                            bench_fields(config, corner, netlist,
                                         {{"settled", seconds(vdd * config.criteria.glitch)},
                                          {"clock", clock_pwl(rises, 2e-9, ramp, vdd)},
                                          {"ramp", seconds(ramp)},
                                          {"t_race", seconds(t_race)},
                                          {"pushout", seconds(config.criteria.pushout)},
                                          {"resolution", seconds(config.criteria.resolution)},
                                          {"stop", seconds(t_race + 2e-9)}}));
    ASSERT_FALSE(HasFailure()) << "the deck's fields do not match its text";
    auto run = sim::run_deck("clocked", "dfxtp_ss", deck);
    ASSERT_TRUE(run.ok) << run.error;
    ASSERT_TRUE(run.has("t_ref") && run.has("low_passes") && run.has("high_passes") && run.has("setup"))
        << "a value is missing";
    ASSERT_EQ(run.get("low_passes"), 0) << "the bracket's low end passes";
    ASSERT_EQ(run.get("high_passes"), 1) << "the bracket's high end fails";
    double setup_ps = run.get("setup") * 1e12;
    Written w = written_value(config, corner.name, cell.name, "D", "setup_rising", "fall_constraint", std::nullopt,
                              0.040625, 0.040625);
    std::cout << "t_ref " << run.get("t_ref") * 1e12 << " ps; setup from a running clock " << setup_ps
              << " ps, written " << w.value_ps << " ps, bound " << w.bound_ps << " ps\n";
    EXPECT_LE(std::abs(setup_ps - w.value_ps), w.bound_ps)
        << "setup " << setup_ps << " ps against the written " << w.value_ps << " ps";
}

// edfxtp_1's DE-falling setup with D high and Q low at tt_025C_1v80, on the grid point (0.255,
// 1.25) ns of the written table. A clock edge stores 0 with D low and DE high; D then rises by a
// real edge whose ramp ends 2 ns before the race's clock ramp starts, and DE falls setup before
// the race's edge and stays low. A trial passes when Q stays within the glitch share of 0 V from
// the race's clock ramp on and ends below half the supply; a lost race stores D and raises Q.
TEST(ClockedStart, EdfxtpDEFallingSetupAfterARealEdgeOfD) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__edfxtp_1");
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    const double clock_slew = 0.255e-9, data_slew = 1.25e-9, vdd = corner.vdd;
    const double clock_ramp = clock_slew / 0.6, data_ramp = data_slew / 0.6;
    // storing edge at 1 ns, the clock low again at 3 ns, the race's edge at 9 ns
    std::vector<double> rises = {1e-9, 9e-9};
    const double t_race = rises.back();
    double d_end = t_race - clock_ramp / 2 - 2e-9;
    std::string deck = fill(read_text(source + "/tests/cases/setuphold/clocked_start_edfxtp.spice"),
                            bench_fields(config, corner, netlist,
                                         {{"glitch", seconds(vdd * config.criteria.glitch)},
                                          {"clock", clock_pwl(rises, 2e-9, clock_ramp, vdd)},
                                          {"d_start", seconds(d_end - data_ramp)},
                                          {"d_end", seconds(d_end)},
                                          {"data_ramp", seconds(data_ramp)},
                                          {"t_race", seconds(t_race)},
                                          {"window_from", seconds(t_race - clock_ramp / 2)},
                                          {"resolution", seconds(config.criteria.resolution)},
                                          {"stop", seconds(t_race + 3e-9)}}));
    ASSERT_FALSE(HasFailure()) << "the deck's fields do not match its text";
    auto run = sim::run_deck("clocked", "edfxtp_tt", deck);
    Written w = written_value(config, corner.name, cell.name, "DE", "setup_rising", "fall_constraint",
                              std::string("D&!Q|!D&Q"), 0.255, 1.25);
    expect_against_written(run, "stored_low", "setup", w, "setup after a real edge of D");
}

// edfxtp_1's DE-falling hold with D low and Q high at tt_025C_1v80, on the grid point (0.255,
// 1.5) ns of the written table. A clock edge stores 1 with D and DE high; the clock's return ramp
// starts store_time after that edge's 50 % point. D then falls by a real edge of the data slew
// from the end of the clock's return, DE's leading (falling) ramp starts input_lead after D's
// ramp ends, and the race's clock ramp starts select_lead after DE's ramp ends, as a chip's data
// pin settles before its enable moves. DE rises again at the hold. A trial passes when Q stays
// within the glitch share of the supply from DE's falling edge on and ends above half the supply;
// a lost race stores D and drops Q.
TEST(ClockedStart, EdfxtpDEFallingHoldWithDSettledBeforeDE) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__edfxtp_1");
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    const double clock_slew = 0.255e-9, data_slew = 1.5e-9, vdd = corner.vdd;
    const double clock_ramp = clock_slew / 0.6, data_ramp = data_slew / 0.6;
    const Criteria& criteria = config.criteria;
    const double t_store = 1e-9;
    const double back_end = t_store + criteria.store_time + clock_ramp;
    const double d_end = back_end + data_ramp;
    const double de_fall = d_end + criteria.input_lead;
    const double t_race = de_fall + data_ramp + criteria.select_lead + clock_ramp / 2;
    const double hold_low = -1.5e-9, hold_high = 0.5e-9;
    std::vector<double> rises = {t_store, t_race};
    std::string deck = fill(read_text(source + "/tests/cases/setuphold/clocked_start_edfxtp_hold.spice"),
                            bench_fields(config, corner, netlist,
                                         {{"glitch", seconds(vdd * criteria.glitch)},
                                          {"clock", clock_pwl(rises, criteria.store_time + clock_ramp / 2, clock_ramp, vdd)},
                                          {"back_end", seconds(back_end)},
                                          {"d_start", seconds(back_end)},
                                          {"d_end", seconds(d_end)},
                                          {"de_fall", seconds(de_fall)},
                                          {"watch_from", seconds(de_fall)},
                                          {"data_ramp", seconds(data_ramp)},
                                          {"t_race", seconds(t_race)},
                                          {"hold_low", seconds(hold_low)},
                                          {"hold_high", seconds(hold_high)},
                                          {"resolution", seconds(criteria.resolution)},
                                          {"stop", seconds(t_race + hold_high + data_ramp / 2 + 2e-9)}}));
    ASSERT_FALSE(HasFailure()) << "the deck's fields do not match its text";
    auto run = sim::run_deck("clocked", "edfxtp_hold_tt", deck);
    Written w = written_value(config, corner.name, cell.name, "DE", "hold_rising", "rise_constraint",
                              std::string("D&!Q|!D&Q"), 0.255, 1.5);
    expect_against_written(run, "stored_high", "hold", w, "hold with D settled before DE");
}

// edfxtp_1's DE-rising setup with D low and Q high at tt_025C_1v80, on the grid point (1.5,
// 0.255) ns of the written table. A clock edge stores 1 with D and DE high. DE's falling ramp,
// of the data slew, starts at the clock's return, and D's falling ramp starts input_lead after
// DE's ramp ends, so that DE is low, holding Q, while D changes, as in a chip whose enable is low
// until it rises before the clock. The race's ramps start no sooner than input_lead after D's
// ramp ends, select_lead after DE's and open_time after the clock's return. t_ref has DE's
// rising ramp end select_lead before the clock's ramp starts. A trial passes when Q falls within
// t_ref * (1 + pushout) of the clock, crosses half the supply once from the race's start on and
// ends within the glitch share of 0 V.
TEST(ClockedStart, EdfxtpDERisingSetupWithDEHeldLowWhileDFalls) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__edfxtp_1");
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    const double clock_slew = 1.5e-9, data_slew = 0.255e-9, vdd = corner.vdd;
    const double clock_ramp = clock_slew / 0.6, data_ramp = data_slew / 0.6;
    const Criteria& criteria = config.criteria;
    // the storing edge's ramp starts 0.5 ns in; the clock's return ramp starts store_time after
    // its 50 % point, or 1 ps after its ramp ends where that is later
    const double t_store = 0.5e-9 + clock_ramp / 2;
    const double back_start = std::max(t_store + criteria.store_time, t_store + clock_ramp / 2 + 1e-12);
    const double back_end = back_start + clock_ramp;
    const double de_fall = back_start;
    const double d_start = de_fall + data_ramp + criteria.input_lead;
    const double d_end = d_start + data_ramp;
    const double race_start = std::max({d_end + criteria.input_lead, de_fall + data_ramp + criteria.select_lead,
                                        back_end + criteria.open_time});
    const double clock_start = race_start + data_ramp + criteria.select_lead;
    const double t_clock = clock_start + clock_ramp / 2;
    const double setup_low = 0, setup_high = 0.5e-9;
    ASSERT_GE(t_clock - setup_high - data_ramp / 2, race_start) << "the bracket's high end starts before race_start";
    std::string clock = "0 0 " + seconds(t_store - clock_ramp / 2) + " 0 " + seconds(t_store + clock_ramp / 2) + " " +
                        seconds(vdd) + " " + seconds(back_start) + " " + seconds(vdd) + " " + seconds(back_end) +
                        " 0 " + seconds(clock_start) + " 0 " + seconds(clock_start + clock_ramp) + " " + seconds(vdd);
    std::string deck = fill(read_text(source + "/tests/cases/setuphold/clocked_start_edfxtp_de_rise.spice"),
                            bench_fields(config, corner, netlist,
                                         {{"settled", seconds(vdd * criteria.glitch)},
                                          {"clock", clock},
                                          {"back_end", seconds(back_end)},
                                          {"de_fall", seconds(de_fall)},
                                          {"d_start", seconds(d_start)},
                                          {"d_end", seconds(d_end)},
                                          {"data_ramp", seconds(data_ramp)},
                                          {"race_start", seconds(race_start)},
                                          {"t_clock", seconds(t_clock)},
                                          {"t_de_ample", seconds(race_start + data_ramp / 2)},
                                          {"setup_low", seconds(setup_low)},
                                          {"setup_high", seconds(setup_high)},
                                          {"pushout", seconds(criteria.pushout)},
                                          {"resolution", seconds(criteria.resolution)},
                                          {"stop", seconds(t_clock + clock_ramp / 2 + 2e-9)}}));
    ASSERT_FALSE(HasFailure()) << "the deck's fields do not match its text";
    auto run = sim::run_deck("clocked", "edfxtp_de_rise_tt", deck);
    ASSERT_TRUE(run.ok) << run.error;
    ASSERT_TRUE(run.has("t_ref")) << "t_ref is missing";
    std::cout << "t_ref " << run.get("t_ref") * 1e12 << " ps\n";
    Written w = written_value(config, corner.name, cell.name, "DE", "setup_rising", "rise_constraint",
                              std::string("D&!Q|!D&Q"), 1.5, 0.255);
    expect_against_written(run, "stored_high", "setup", w, "setup with DE held low while D falls");
}

namespace {

// The search deck of one race of dfxtp_4 at ss and (0.01, 0.01) ns, where the clock ramp gives the
// slave the least time, ends only: once as written and once with .ic holding the slave at the
// opposite of the old value before the storing edge (added here, never by the product).
struct FromBothValues {
    PointResult plain, held;
};

FromBothValues ends_from_both_values(const Config& config, const std::string& label) {
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dfxtp_4");
    const Corner& corner = config.corner("ss_100C_1v60");
    BenchOptions options = sim::bench_options(config, cell, corner);
    if (!fs::exists(options.netlist)) throw std::runtime_error(options.netlist + " is missing");
    Grid grid;
    grid.clock_slews = {0.01};
    grid.data_slews = {0.01};
    SearchScope scope;
    scope.knee = false;
    scope.contours = false;
    for (const Race& race : races_of(cell)) {
        if (race.label() != cell.name + "/" + label) continue;
        std::string text = search_deck(race, corner, grid, options, {}, scope).text;
        std::string opposite = ".ic";
        for (const auto& [node, meaning] : cell.state_nodes) {
            int level = meaning == cell.iq ? 1 - race.stored_old : race.stored_old;
            opposite += " v(xdut." + node + ")=" + seconds(level ? corner.vdd : 0);
        }
        size_t at = text.find("\n.control\n");
        if (at == std::string::npos) throw std::runtime_error("no .control line in the deck");
        std::string forced = text.substr(0, at + 1) + opposite + text.substr(at);
        std::string name = label;
        for (char& c : name)
            if (c == '/') c = '_';
        auto plain = sim::run_deck("opposite", name + "_plain", text);
        auto held = sim::run_deck("opposite", name + "_held", forced);
        if (!plain.ok) throw std::runtime_error(plain.error);
        if (!held.ok) throw std::runtime_error(held.error);
        FromBothValues both{read_search(plain, grid, {}, 0, scope).at(0), read_search(held, grid, {}, 0, scope).at(0)};
        std::cout << label << ": setup_end " << both.plain.setup_end * 1e12 << " and " << both.held.setup_end * 1e12
                  << " ps, hold_end " << both.plain.hold_end * 1e12 << " and " << both.held.hold_end * 1e12
                  << " ps, t_ref " << both.plain.t_ref * 1e12 << " and " << both.held.t_ref * 1e12 << " ps\n";
        return both;
    }
    throw std::runtime_error("no race " + label);
}

}  // namespace

// The history must store the old value by its own clock edge, whatever the operating point left in
// the slave: both decks of each D race find their ends, the history check passing in every trial.
TEST(ClockedStart, HistoryStoresTheOldValueWhateverTheOperatingPointHolds) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    for (const std::string label : {"D/rise", "D/fall"}) {
        FromBothValues both = ends_from_both_values(config, label);
        EXPECT_TRUE(both.plain.ok) << label << ": " << both.plain.problem;
        EXPECT_TRUE(both.held.ok) << label << " from the opposite value: " << both.held.problem;
    }
}

// A listed miss (signoff/pending): the ends should not depend on the value that the slave held
// before the storing edge. For D rising the hold_end differs by two resolution steps: in runs of
// this test at commit 26f3114 it was -53.96 ps as written and -53.47 ps from the opposite value
// (setup_end 142.09 and 141.85 ps).
TEST(ClockedStart, EndsDoNotDependOnTheValueHeldBeforeTheStoringEdge) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    FromBothValues both = ends_from_both_values(config, "D/rise");
    ASSERT_TRUE(both.plain.ok && both.held.ok) << both.plain.problem << both.held.problem;
    EXPECT_NEAR(both.plain.setup_end, both.held.setup_end, config.criteria.resolution);
    EXPECT_NEAR(both.plain.hold_end, both.held.hold_end, config.criteria.resolution);
}
