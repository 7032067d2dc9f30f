#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdio>
#include <filesystem>

#include "characterize/delay.h"
#include "characterize/flow.h"
#include "characterize/pincap.h"
#include "common/config.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;
using namespace otsh;

// Each written input capacitance at tt against a second simulation of another kind: the
// small-signal Im(Y)/omega averaged over the swing, in the same state. The two agree within
// 1% here, so 2% catches a wrong swing, a doubled charge or a swapped pin.
TEST(WrittenCapacitance, AgreesWithSmallSignalAtTt) {
    const std::string source = OTSH_SOURCE_DIR;
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    const Corner& corner = config.corner("tt_025C_1v80");
    std::string lib = source + "/" + library_path(config, corner.name);
    ASSERT_TRUE(fs::exists(lib)) << lib << " is missing: characterize first";
    liberty::Group library = liberty::parse_file(lib);

    int compared = 0;
    for (const auto* cell_group : library.groups("cell")) {
        const CellConfig& cell = config.cell(cell_group->name());
        std::string netlist = netlist_path(config, cell.name);
        CellBench bench{config.models, netlist, corner};
        CellPorts ports = cell_ports(cell, netlist);
        for (const auto& pin : ports.inputs) {
            const liberty::Node* pin_group = cell_group->find_group("pin", pin);
            ASSERT_NE(pin_group, nullptr) << cell.name << " has no pin " << pin;
            const liberty::Value* written = pin_group->simple_value("capacitance");
            ASSERT_NE(written, nullptr) << cell.name << "/" << pin << " has no capacitance";

            PincapState state = pincap_state(cell, ports, pin);
            spice::Deck deck = pincap_ac_deck(read_text_file(source + "/templates/pincap_ac.sp"), cell, bench, pin, state);
            spice::RunOptions options;
            options.build_dir = (fs::temp_directory_path() / ("otsh-cap-" + std::to_string(::getpid()))).string();
            options.use_cache = false;
            double second = parse_pincap_ac(spice::run_decks({deck}, options).at(0), deck.label);
            double value = liberty::to_number(written->text);
            std::printf("%s/%s: written %.6g pF, small-signal %.6g pF, %+.2f%%\n", cell.name.c_str(), pin.c_str(), value,
                        second, 100 * (value - second) / second);
            EXPECT_NEAR(value, second, 0.02 * second) << cell.name << "/" << pin << ": written " << value
                                                      << " pF, small-signal " << second << " pF";
            ++compared;
        }
    }
    EXPECT_GT(compared, 0);
}
