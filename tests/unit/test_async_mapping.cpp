#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "async_models.h"
#include "characterize/library.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;
using async_models::dfrtp_1;
using async_models::dfsbp_1;

// no timing tables: dfflibmap reads only the ff group and the pins
CellModel clear_model(const std::string& clear) { return async_models::clear_flop(clear); }

CellModel preset_model() { return async_models::preset_flop(); }

struct Instance {
    std::string type, name;
    std::map<std::string, std::string> pins;
};

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The cells of a flat netlist from write_verilog -noexpr -noattr, one pin connection a
// line. A line of any other form than that writer gives throws.
std::vector<Instance> instances(const std::string& text) {
    static const std::regex skipped(
        R"(^$|^/\*.*\*/$|^module \S+\(.*\);$|^endmodule$|^  (input|output|inout|wire|assign) .*;$)");
    static const std::regex open(R"(^  \\?([^ )\\]\S*) +(.*) \($)");
    static const std::regex connection(R"(^    \.(\w+)\((.*)\),?$)");
    std::vector<Instance> cells;
    std::istringstream lines(text);
    std::string line;
    std::smatch match;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (inside && std::regex_match(line, match, connection)) {
            cells.back().pins[match[1]] = match[2];
        } else if (inside && line == "  );") {
            inside = false;
        } else if (!inside && std::regex_match(line, match, open)) {
            cells.push_back({match[1], match[2], {}});
            inside = true;
        } else if (inside || !std::regex_match(line, skipped)) {
            throw std::runtime_error("garbled netlist line: " + line);
        }
    }
    if (inside) throw std::runtime_error("cell " + cells.back().name + " is not closed");
    return cells;
}

struct Mapping {
    int status = -1;
    std::string log, before, mapped;
};

// synth/mapping.tcl on the design, with our library of dfrtp_1 and dfsbp_1
Mapping map_design(const CellModel& clear_cell, const std::string& label) {
    if (std::system("command -v yosys > /dev/null 2>&1") != 0) throw std::runtime_error("yosys is not on PATH");
    liberty::Group kit = liberty::parse_file(source + "/tests/cases/library/kit_header.lib");
    fs::path dir = fs::temp_directory_path() / ("otsh-async-mapping-" + std::to_string(::getpid()) + "-" + label);
    fs::create_directories(dir);
    fs::path library = dir / "library.lib";
    liberty::write_file(build_library(kit, "ot_setuphold__tt", {clear_cell, preset_model()}), library.string());

    std::string cases = source + "/tests/cases/mapping";
    std::string command = "cd '" + source + "' && TMPDIR=/tmp MAPPING_LIBERTY='" + library.string() +
                          "' MAPPING_VERILOG='" + cases + "/async.v' MAPPING_REFERENCE='" + cases +
                          "/reference_async.v' MAPPING_REGISTERS=8 MAPPING_OUTPUT='" + dir.string() +
                          "' timeout 60 yosys -q -l '" + (dir / "yosys.log").string() +
                          "' -c synth/mapping.tcl > '" + (dir / "yosys.out").string() + "' 2>&1";
    int status = std::system(command.c_str());
    Mapping run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.log = read_text(dir / "yosys.log") + read_text(dir / "yosys.out");
    if (fs::exists(dir / "before.v")) run.before = read_text(dir / "before.v");
    if (fs::exists(dir / "mapped.v")) run.mapped = read_text(dir / "mapped.v");
    fs::remove_all(dir);
    return run;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bool has_warning(std::string log) {
    std::transform(log.begin(), log.end(), log.begin(), [](unsigned char c) { return std::tolower(c); });
    return has(log, "warning");
}

// the log lines that name a mapping, a warning, an error or the proof
std::string summary(const std::string& log) {
    static const std::regex line(R"([^\n]*(mapped \d+ |[Ww]arning|ERROR|proven)[^\n]*)");
    std::string lines;
    for (auto it = std::sregex_iterator(log.begin(), log.end(), line); it != std::sregex_iterator(); ++it)
        lines += it->str() + "\n";
    return lines;
}

std::map<std::string, int> counts(const std::vector<Instance>& cells) {
    std::map<std::string, int> count;
    for (const auto& cell : cells) count[cell.type]++;
    return count;
}

const std::set<std::string> logic_gates = {"$_BUF_",    "$_NOT_",   "$_AND_", "$_NAND_", "$_OR_",   "$_NOR_",
                                           "$_XOR_",    "$_XNOR_",  "$_MUX_", "$_NMUX_", "$_AOI3_", "$_OAI3_",
                                           "$_ANDNOT_", "$_ORNOT_", "$_AOI4_", "$_OAI4_"};

// the nets on a pin of every cell of one type, sorted
std::vector<std::string> nets(const std::vector<Instance>& cells, const std::string& type, const std::string& pin) {
    std::vector<std::string> found;
    for (const auto& cell : cells) {
        if (cell.type != type) continue;
        auto it = cell.pins.find(pin);
        found.push_back(it == cell.pins.end() ? "" : it->second);
    }
    std::sort(found.begin(), found.end());
    return found;
}

const std::vector<std::string> low = {"low[0]", "low[1]", "low[2]", "low[3]"};
const std::vector<std::string> high = {"high[0]", "high[1]", "high[2]", "high[3]"};
std::vector<std::string> four(const std::string& net) { return {net, net, net, net}; }

}  // namespace

TEST(AsyncMapping, ClearAndPresetMapOntoTheirCellsAndProve) {
    Mapping run = map_design(clear_model("!RESET_B"), "right");
    EXPECT_EQ(run.status, 0) << summary(run.log);
    EXPECT_FALSE(has_warning(run.log)) << summary(run.log);
    EXPECT_FALSE(has(run.log, "ERROR")) << summary(run.log);

    // before dfflibmap
    std::map<std::string, int> before = counts(instances(run.before));
    EXPECT_EQ(before["$_DFF_PN0_"], 4) << run.before;
    EXPECT_EQ(before["$_DFF_PN1_"], 4) << run.before;

    // after dfflibmap
    std::vector<Instance> mapped = instances(run.mapped);
    std::map<std::string, int> count = counts(mapped);
    EXPECT_TRUE(has(run.log, "mapped 4 $_DFF_PN0_ cells to \\" + dfrtp_1 + " cells.")) << summary(run.log);
    EXPECT_TRUE(has(run.log, "mapped 4 $_DFF_PN1_ cells to \\" + dfsbp_1 + " cells.")) << summary(run.log);
    EXPECT_EQ(count[dfrtp_1], 4) << run.mapped;
    EXPECT_EQ(count[dfsbp_1], 4) << run.mapped;
    EXPECT_EQ(nets(mapped, dfrtp_1, "Q"), low) << run.mapped;
    EXPECT_EQ(nets(mapped, dfrtp_1, "RESET_B"), four("rst_n")) << run.mapped;
    EXPECT_EQ(nets(mapped, dfrtp_1, "CLK"), four("clk")) << run.mapped;
    EXPECT_EQ(nets(mapped, dfsbp_1, "Q"), high) << run.mapped;
    EXPECT_EQ(nets(mapped, dfsbp_1, "SET_B"), four("set_n")) << run.mapped;
    EXPECT_EQ(nets(mapped, dfsbp_1, "CLK"), four("clk")) << run.mapped;
    EXPECT_EQ(count["$_NOT_"], 0) << run.mapped;
    for (const auto& [type, number] : count)
        EXPECT_TRUE(type == dfrtp_1 || type == dfsbp_1 || logic_gates.count(type)) << type << " " << number;

    // proof
    EXPECT_TRUE(has(run.log, "Of those cells 8 are proven and 0 are unproven.")) << summary(run.log);
    EXPECT_TRUE(has(run.log, "Equivalence successfully proven!")) << summary(run.log);
}

// With the clear written as RESET_B, active high, Yosys 0.69 still maps the four reset
// registers onto dfrtp_1: dfflegalize turns each $_DFF_PN0_ into a $_DFF_PP0_ behind a
// $_NOT_ on rst_n, and dfflibmap maps those. Only the proof, which models the cell as
// cleared on a low RESET_B, catches it: the four registers of low stay unproven and
// equiv_status -assert ends Yosys with status 1.
TEST(AsyncMapping, ClearOfTheWrongSenseMapsBehindAnInverterAndFailsTheProof) {
    Mapping run = map_design(clear_model("RESET_B"), "wrong");
    EXPECT_EQ(run.status, 1) << summary(run.log);
    EXPECT_TRUE(has(run.log, "mapped 4 $_DFF_PP0_ cells to \\" + dfrtp_1 + " cells.")) << summary(run.log);
    EXPECT_TRUE(has(run.log, "mapped 4 $_DFF_PN1_ cells to \\" + dfsbp_1 + " cells.")) << summary(run.log);

    // every RESET_B behind its own inverter of rst_n
    std::vector<Instance> mapped = instances(run.mapped);
    std::map<std::string, int> count = counts(mapped);
    EXPECT_EQ(count[dfrtp_1], 4) << run.mapped;
    EXPECT_EQ(count["$_NOT_"], 4) << run.mapped;
    std::set<std::string> inverted;
    for (const auto& cell : mapped)
        if (cell.type == "$_NOT_" && cell.pins.at("A") == "rst_n") inverted.insert(cell.pins.at("Y"));
    std::vector<std::string> resets = nets(mapped, dfrtp_1, "RESET_B");
    EXPECT_EQ(std::set<std::string>(resets.begin(), resets.end()).size(), 4u) << run.mapped;
    for (const auto& net : resets) EXPECT_TRUE(inverted.count(net)) << net << "\n" << run.mapped;
    EXPECT_EQ(nets(mapped, dfsbp_1, "SET_B"), four("set_n")) << run.mapped;

    // proof
    EXPECT_TRUE(has(run.log, "Of those cells 4 are proven and 4 are unproven.")) << summary(run.log);
    static const std::regex unproven_line(R"(  Unproven \$equiv \S+: (.*))");
    std::vector<std::string> unproven;
    auto end = std::sregex_iterator();
    for (auto it = std::sregex_iterator(run.log.begin(), run.log.end(), unproven_line); it != end; ++it)
        unproven.push_back((*it)[1]);
    std::sort(unproven.begin(), unproven.end());
    std::vector<std::string> expected;
    for (int k = 0; k < 4; ++k)
        expected.push_back("\\low_gold [" + std::to_string(k) + "] \\low_gate [" + std::to_string(k) + "]");
    EXPECT_EQ(unproven, expected) << summary(run.log);
    EXPECT_TRUE(has(run.log, "ERROR: Found 4 unproven $equiv cells in 'equiv_status -assert'.")) << summary(run.log);
    EXPECT_FALSE(has(run.log, "Equivalence successfully proven!")) << summary(run.log);
}

TEST(AsyncMapping, NetlistReaderRejectsGarbledAndOpenCells) {
    std::string cell = "  sky130_fd_sc_hd__dfrtp_1 _13_ (\n    .CLK(clk),\n    .RESET_B(rst_n)\n  );\n";
    std::vector<Instance> cells = instances("module mapping(clk, rst_n);\n  input clk;\n" + cell + "endmodule\n");
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells[0].type, dfrtp_1);
    EXPECT_EQ(cells[0].pins.at("RESET_B"), "rst_n");
    EXPECT_THROW(instances("module mapping(clk);\n  always @(posedge clk)\n" + cell), std::runtime_error);
    EXPECT_THROW(instances(cell.substr(0, cell.size() - 5)), std::runtime_error);
    EXPECT_THROW(instances("  sky130_fd_sc_hd__dfrtp_1 _13_ (\n    CLK(clk),\n  );\n"), std::runtime_error);
}
