#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "async_models.h"
#include "characterize/library.h"
#include "common/config.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;
using async_models::dfsbp_1;

CellModel preset_model(const std::string& var1, const std::string& var2) {
    CellModel cell = async_models::preset_flop(var1, var2);
    cell.pins[3].timing = {async_models::clock_arc()};
    return cell;
}

struct StaRun {
    int status = -1;
    std::string output;
};

// sta on the test's Tcl script with the written library, its output and error streams together
StaRun read_with_sta(const CellModel& cell, const std::string& label) {
    if (std::system("command -v sta > /dev/null 2>&1") != 0) throw std::runtime_error("sta is not on PATH");
    static liberty::Group kit = liberty::parse_file(load_config(source + "/config/sky130_fd_sc_hd.toml")
                                                        .corner("tt_025C_1v80")
                                                        .kit_lib);
    fs::path dir = fs::temp_directory_path() / ("otsh-clear-preset-sta-" + std::to_string(::getpid()));
    fs::create_directories(dir);
    fs::path library = dir / (label + ".lib");
    fs::path log = dir / (label + ".log");
    liberty::write_file(build_library(kit, "ot_setuphold__tt_025C_1v80", {cell}), library.string());

    std::string command = "cd '" + source + "' && CLEAR_PRESET_LIBERTY='" + library.string() +
                          "' CLEAR_PRESET_CELL=" + cell.name +
                          " timeout 60 sta -no_init -no_splash -exit tests/cases/library/clear_preset_var.tcl > '" +
                          log.string() + "' 2>&1";
    int status = std::system(command.c_str());
    StaRun run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream in(log);
    std::ostringstream text;
    text << in.rdbuf();
    run.output = text.str();
    fs::remove_all(dir);
    return run;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// the script's lines when the cell is found; IQ and IQ_N are the ff group's own pins in OpenSTA
const std::string found = "cell ot_setuphold__tt_025C_1v80/" + dfsbp_1 + "\npins CLK D IQ IQ_N Q Q_N SET_B\n";

}  // namespace

// OpenSTA 3.1.0 gives Tcl no command that returns clear_preset_var1 or clear_preset_var2, so
// the values cannot be read back. What we can show is that the reader takes our H and L
// without a word, and that it flags a value outside L, H and X (here N) with warning 1282.
TEST(ClearPresetSta, PresetFlopReadsWithoutWarning) {
    StaRun run = read_with_sta(preset_model("H", "L"), "h_l");
    std::cout << run.output;
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_FALSE(has(run.output, "Warning")) << run.output;
    EXPECT_FALSE(has(run.output, "Error")) << run.output;
    EXPECT_TRUE(has(run.output, found)) << run.output;
}

TEST(ClearPresetSta, ValueOutsideLHXIsFlagged) {
    StaRun run = read_with_sta(preset_model("N", "L"), "n_l");
    std::cout << run.output;
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_TRUE(has(run.output, "Warning 1282")) << run.output;
    EXPECT_TRUE(has(run.output, "attribute clear_preset_var1 value N not recognized")) << run.output;
    EXPECT_FALSE(has(run.output, "clear_preset_var2")) << run.output;
    EXPECT_TRUE(has(run.output, found)) << run.output;
}
