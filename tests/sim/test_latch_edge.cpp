#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <sstream>

#include "common/config.h"
#include "spice/runner.h"
#include "sim_bench.h"

namespace fs = std::filesystem;
using namespace otsh;
using otsh::sim::source;

// dlxtn_1 at tt, written apart from the template. The latch opens with GATE_N low and D rises
// at 0.5 ns; GATE_N rises at 2 ns, D falls at 3 ns, GATE_N falls at 4 ns. Q must follow D
// before 2 ns, hold its high level from 2 to 4 ns although D is low, and fall after 4 ns.
TEST(LatchEdge, GateNRisingStoresAndFallingOpens) {
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const CellConfig& cell = config.cell("sky130_fd_sc_hd__dlxtn_1");
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string netlist = sim::netlist_folder() + "/" + cell.name + ".spice";
    ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing";
    double vdd = corner.vdd;

    std::ostringstream deck;
    deck.precision(12);
    deck << "* latch storing edge\n"
         << ".lib \"" << config.models << "\" " << corner.process << "\n"
         << ".include \"" << netlist << "\"\n"
         << ".temp " << corner.temp << "\n"
         << "vsupply vdd 0 " << vdd << "\n"
         << "xcell d gate_n 0 0 vdd vdd q " << cell.name << "\n"
         << "vgate gate_n 0 pwl(0 0 2n 0 2.1n " << vdd << " 4n " << vdd << " 4.1n 0)\n"
         << "vd d 0 pwl(0 0 0.5n 0 0.6n " << vdd << " 3n " << vdd << " 3.1n 0)\n"
         << "cq q 0 5f\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "option noinit\n"
         << "save d gate_n q\n"
         << "tran 5p 6n 0 5p\n";
    for (const auto& [name, time] : std::vector<std::pair<std::string, std::string>>{
             {"before_d", "0.45n"}, {"open", "1.95n"}, {"closed", "3.95n"}, {"reopened", "6n"}})
        deck << "meas tran q_" << name << " find v(q) at=" << time << " > /dev/null\n"
             << "echo q_" << name << " = $&q_" << name << "\n";
    deck << ".endc\n.end\n";

    spice::RunOptions options;
    fs::path dir = fs::temp_directory_path() / ("otsh-latch-edge-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    options.build_dir = dir.string();
    options.workers = 1;
    options.use_cache = false;
    auto outcome = spice::run_decks({{"latch edge", deck.str()}}, options).at(0);
    ASSERT_TRUE(outcome.ok) << outcome.error;
    fs::remove_all(dir);

    EXPECT_LT(outcome.get("q_before_d"), 0.1 * vdd);
    EXPECT_GT(outcome.get("q_open"), 0.9 * vdd);
    EXPECT_GT(outcome.get("q_closed"), 0.9 * vdd);
    EXPECT_LT(outcome.get("q_reopened"), 0.1 * vdd);
    std::cout << "Q at 0.45, 1.95, 3.95 and 6 ns: " << outcome.get("q_before_d") << ", " << outcome.get("q_open")
              << ", " << outcome.get("q_closed") << ", " << outcome.get("q_reopened") << " V\n";
}
