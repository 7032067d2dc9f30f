#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "characterize/subckt.h"
#include "common/config.h"
#include "spice/runner.h"
#include "sim_bench.h"

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::source;

namespace {

const std::string dfrtp_1 = "sky130_fd_sc_hd__dfrtp_1";
const std::string dfsbp_1 = "sky130_fd_sc_hd__dfsbp_1";

const Config& main_config() {
    static Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    return config;
}

// the clear or preset pin, active low in both cells
std::string async_pin(const CellConfig& cell) {
    std::string function = cell.clear.empty() ? cell.preset : cell.clear;
    if (function.size() < 2 || function[0] != '!') throw std::runtime_error(cell.name + ": not an active-low pin");
    return function.substr(1);
}

// one hand-written deck of a flop at tt
struct FlopCase {
    std::string cell;
    bool stored = false;        // IQ put in by .ic
    bool clock_high = false;    // CLK held for the whole run
    bool master = false;        // .ic on master_nodes as well as state_nodes
    double async_fall = 0;      // s, the clear or preset falls here; 0 keeps it inactive
    double end = 5e-9;          // s

    std::string label() const {
        return cell.substr(cell.rfind("__") + 2) + (stored ? " IQ1" : " IQ0") + (clock_high ? " CLK1" : " CLK0") +
               (master ? " state+master" : " state") + (async_fall > 0 ? " async" : "");
    }
};

// times at which Q (and Q_N) are read
const double before_fall = 0.95e-9, async_fall = 1e-9, ramp = 50e-12;

spice::Deck flop_deck(const FlopCase& c) {
    const Config& config = main_config();
    const CellConfig& cell = config.cell(c.cell);
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    double vdd = corner.vdd;
    std::string async = async_pin(cell);
    bool two_outputs = cell.functions.count("Q_N") > 0;

    // nets of the ports
    std::map<std::string, std::string> nets = {{"CLK", "clk"}, {"D", "d"},    {async, "async"}, {"VGND", "0"},
                                               {"VNB", "0"},   {"VPB", "vdd"}, {"VPWR", "vdd"},  {"Q", "q"},
                                               {"Q_N", "q_n"}};
    std::string instance = "xcell";
    for (const auto& port : subckt_ports(netlist, cell.name)) {
        auto net = nets.find(port);
        if (net == nets.end()) throw std::runtime_error(cell.name + ": port " + port + " has no net in the test");
        instance += " " + net->second;
    }
    instance += " " + cell.name;

    // the stored value on the configuration's nodes
    std::map<std::string, std::string> nodes = cell.state_nodes;
    if (c.master) nodes.insert(cell.master_nodes.begin(), cell.master_nodes.end());
    if (cell.state_nodes.empty() || (c.master && cell.master_nodes.empty()))
        throw std::runtime_error(cell.name + ": no state or master nodes in the configuration");
    std::string initial = ".ic";
    for (const auto& [node, level] : nodes) {
        bool high = (level == "IQ") == c.stored;
        if (level != "IQ" && level != "!IQ") throw std::runtime_error(cell.name + ": node level " + level);
        initial += " v(xcell." + node + ")=" + (high ? std::to_string(vdd) : std::string("0"));
    }

    std::ostringstream deck;
    deck.precision(12);
    deck << "* " << c.label() << ", written apart from the templates\n"
         << ".lib \"" << config.models << "\" " << corner.process << "\n"
         << ".include \"" << netlist << "\"\n"
         << ".temp " << corner.temp << "\n"
         << "vsupply vdd 0 " << vdd << "\n"
         << "vclock clk 0 " << (c.clock_high ? vdd : 0.0) << "\n"
         << "vdata d 0 " << (c.stored ? 0.0 : vdd) << "\n";
    if (c.async_fall > 0)
        deck << "vasync async 0 pwl(0 " << vdd << " " << c.async_fall << " " << vdd << " " << c.async_fall + ramp
             << " 0)\n";
    else
        deck << "vasync async 0 " << vdd << "\n";
    deck << instance << "\n"
         << "cq q 0 5f\n";
    if (two_outputs) deck << "cq_n q_n 0 5f\n";
    deck << initial << "\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "option noinit\n"
         << "save q" << (two_outputs ? " q_n" : "") << "\n"
         << "tran 5p " << c.end << " 0 5p\n";

    std::vector<std::string> names;
    auto find = [&](const std::string& name, const std::string& node, double time) {
        deck << "meas tran " << name << " find v(" << node << ") at=" << time << " > /dev/null\n";
        names.push_back(name);
    };
    find("q_start", "q", 0);
    find("q_50ps", "q", 50e-12);
    find("q_200ps", "q", 200e-12);
    find("q_before", "q", before_fall);
    find("q_end", "q", c.end);
    if (two_outputs) {
        find("q_n_before", "q_n", before_fall);
        find("q_n_end", "q_n", c.end);
    }
    deck << "meas tran q_min min v(q) from=0 to=" << c.end << " > /dev/null\n"
         << "meas tran q_max max v(q) from=0 to=" << c.end << " > /dev/null\n";
    names.push_back("q_min");
    names.push_back("q_max");
    // Q's rise through half vdd after the preset, where it starts low
    if (c.async_fall > 0 && !c.stored) {
        deck << "meas tran q_half when v(q)=" << vdd / 2 << " rise=1 from=" << c.async_fall << " > /dev/null\n";
        names.push_back("q_half");
    }
    for (const auto& name : names) deck << "echo " << name << " = $&" << name << "\n";
    deck << ".endc\n.end\n";
    return {c.label(), deck.str()};
}

std::vector<spice::RunOutcome> run_cases(const std::vector<FlopCase>& cases, const std::string& name) {
    for (const auto& cell : {dfrtp_1, dfsbp_1}) {
        std::string netlist = sim::netlist_folder() + "/" + cell + ".spice";
        if (!fs::exists(netlist)) throw std::runtime_error(netlist + " is missing");
    }
    std::vector<spice::Deck> decks;
    for (const auto& c : cases) decks.push_back(flop_deck(c));
    spice::RunOptions options;
    fs::path dir = fs::temp_directory_path() / ("otsh-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    options.build_dir = dir.string();
    options.workers = 2;
    options.use_cache = false;
    auto outcomes = spice::run_decks(decks, options);
    fs::remove_all(dir);
    return outcomes;
}

std::string volts(double v) {
    char text[16];
    std::snprintf(text, sizeof text, "%.3f", v);
    return text;
}

}  // namespace

// dfsbp_1 at tt with SET_B falling at 1 ns and held low to 5 ns, from either stored value with
// CLK held low or high and D opposite the stored value. Q must hold the stored value at 0.95 ns,
// so that a deck which never stored it fails, and must end high with Q_N low. This is the state
// behind clear_preset_var1 H and clear_preset_var2 L.
TEST(PresetState, SetBLowGivesQHighAndQNLow) {
    const CellConfig& cell = main_config().cell(dfsbp_1);
    ASSERT_EQ(cell.preset, "!SET_B");
    ASSERT_EQ(cell.clear_preset_var1, "H");
    ASSERT_EQ(cell.clear_preset_var2, "L");
    double vdd = main_config().corner("tt_025C_1v80").vdd;

    std::vector<FlopCase> cases;
    for (bool stored : {false, true})
        for (bool clock_high : {false, true}) {
            FlopCase c;
            c.cell = dfsbp_1;
            c.stored = stored;
            c.clock_high = clock_high;
            // with CLK high the slave is transparent and takes its level from the master
            c.master = clock_high;
            c.async_fall = async_fall;
            cases.push_back(c);
        }
    auto outcomes = run_cases(cases, "preset-state");
    ASSERT_EQ(outcomes.size(), cases.size());

    for (size_t k = 0; k < cases.size(); ++k) {
        const FlopCase& c = cases[k];
        const auto& outcome = outcomes[k];
        ASSERT_TRUE(outcome.ok) << c.label() << ": " << outcome.error;
        double q_before = outcome.get("q_before"), q_n_before = outcome.get("q_n_before");
        double q_end = outcome.get("q_end"), q_n_end = outcome.get("q_n_end");
        std::cout << c.label() << ": Q, Q_N at 0.95 ns " << volts(q_before) << ", " << volts(q_n_before)
                  << " V, at 5 ns " << volts(q_end) << ", " << volts(q_n_end) << " V";
        if (outcome.has("q_half"))
            std::cout << ", Q through vdd/2 " << (outcome.get("q_half") - async_fall) * 1e12 << " ps after SET_B starts";
        std::cout << "\n";

        // the stored value
        if (c.stored) {
            EXPECT_GT(q_before, 0.9 * vdd) << c.label();
            EXPECT_LT(q_n_before, 0.1 * vdd) << c.label();
        } else {
            EXPECT_LT(q_before, 0.1 * vdd) << c.label();
            EXPECT_GT(q_n_before, 0.9 * vdd) << c.label();
        }

        // SET_B low
        EXPECT_GT(q_end, 0.9 * vdd) << c.label();
        EXPECT_LT(q_n_end, 0.1 * vdd) << c.label();
    }
}

namespace {

// both cells and both stored values with CLK held high, with or without the master's .ic
std::vector<FlopCase> clock_high_cases(bool master) {
    std::vector<FlopCase> cases;
    for (const auto& cell : {dfrtp_1, dfsbp_1})
        for (bool stored : {false, true}) {
            FlopCase c;
            c.cell = cell;
            c.stored = stored;
            c.clock_high = true;
            c.master = master;
            cases.push_back(c);
        }
    return cases;
}

}  // namespace

// dfrtp_1 and dfsbp_1 at tt with CLK held high for 5 ns, D opposite the stored value and the
// clear or preset inactive. With .ic on the state and master nodes Q keeps the stored value for
// the whole run.
TEST(MasterNodes, HoldTheStoredValueWithClockHigh) {
    double vdd = main_config().corner("tt_025C_1v80").vdd;
    std::vector<FlopCase> cases = clock_high_cases(true);
    auto outcomes = run_cases(cases, "master-nodes");
    ASSERT_EQ(outcomes.size(), cases.size());

    for (size_t k = 0; k < cases.size(); ++k) {
        const FlopCase& c = cases[k];
        const auto& outcome = outcomes[k];
        ASSERT_TRUE(outcome.ok) << c.label() << ": " << outcome.error;
        std::cout << c.label() << ": Q from " << volts(outcome.get("q_min")) << " to " << volts(outcome.get("q_max"))
                  << " V over 5 ns, " << volts(outcome.get("q_end")) << " V at 5 ns\n";
        if (c.stored) {
            EXPECT_GT(outcome.get("q_min"), 0.9 * vdd) << c.label();
        } else {
            EXPECT_LT(outcome.get("q_max"), 0.1 * vdd) << c.label();
        }
    }
}

// The same benches with .ic on the state nodes alone, the failure that master_nodes mend. With
// CLK high the slave is transparent, and the master, which nothing sets, settles in the
// operating point. In our runs Q of dfrtp_1 stored high and Q of dfsbp_1 stored low went to D's
// level within 5 ns, while the other two stored values held. The two that went are asserted.
TEST(MasterNodes, StateNodesAloneWithClockHigh) {
    double vdd = main_config().corner("tt_025C_1v80").vdd;
    std::vector<FlopCase> cases = clock_high_cases(false);
    auto outcomes = run_cases(cases, "state-nodes");
    ASSERT_EQ(outcomes.size(), cases.size());

    for (size_t k = 0; k < cases.size(); ++k) {
        const FlopCase& c = cases[k];
        const auto& outcome = outcomes[k];
        ASSERT_TRUE(outcome.ok) << c.label() << ": " << outcome.error;
        std::cout << c.label() << ": Q at 0, 0.05, 0.2, 0.95 and 5 ns " << volts(outcome.get("q_start")) << ", "
                  << volts(outcome.get("q_50ps")) << ", " << volts(outcome.get("q_200ps")) << ", "
                  << volts(outcome.get("q_before")) << ", " << volts(outcome.get("q_end")) << " V, from "
                  << volts(outcome.get("q_min")) << " to " << volts(outcome.get("q_max")) << " V\n";
    }

    // the stored value lost
    EXPECT_EQ(cases[1].cell, dfrtp_1);
    EXPECT_TRUE(cases[1].stored);
    EXPECT_LT(outcomes[1].get("q_end"), 0.1 * vdd);
    EXPECT_EQ(cases[2].cell, dfsbp_1);
    EXPECT_FALSE(cases[2].stored);
    EXPECT_GT(outcomes[2].get("q_end"), 0.9 * vdd);
}
