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
#include "enable_models.h"
#include "characterize/library.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

const std::string source = OTSH_SOURCE_DIR;
using async_models::dfrtp_1;
using async_models::dfsbp_1;
using enable_models::edfxtp_1;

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

// synth/mapping.tcl on one design of tests/cases/mapping, with a library of our writer
Mapping map_design(const std::vector<CellModel>& cells, const std::string& design, const std::string& reference,
                   int registers, const std::string& label) {
    if (std::system("command -v yosys > /dev/null 2>&1") != 0) throw std::runtime_error("yosys is not on PATH");
    liberty::Group kit = liberty::parse_file(source + "/tests/cases/library/kit_header.lib");
    fs::path dir = fs::temp_directory_path() / ("otsh-async-mapping-" + std::to_string(::getpid()) + "-" + label);
    fs::create_directories(dir);
    fs::path library = dir / "library.lib";
    liberty::write_file(build_library(kit, "ot_setuphold__tt", cells), library.string());

    std::string cases = source + "/tests/cases/mapping";
    std::string command = "cd '" + source + "' && TMPDIR=/tmp MAPPING_LIBERTY='" + library.string() +
                          "' MAPPING_VERILOG='" + cases + "/" + design + "' MAPPING_REFERENCE='" + cases + "/" +
                          reference + "' MAPPING_REGISTERS=" + std::to_string(registers) + " MAPPING_OUTPUT='" +
                          dir.string() + "' timeout 60 yosys -q -l '" + (dir / "yosys.log").string() +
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

// async.v, with dfrtp_1 and dfsbp_1
Mapping map_async(const CellModel& clear_cell, const std::string& label) {
    return map_design({clear_cell, preset_model()}, "async.v", "reference_async.v", 8, label);
}

// enable.v, with edfxtp_1 alone
Mapping map_enable(const CellModel& enable_cell, const std::string& label) {
    return map_design({enable_cell}, "enable.v", "reference_enable.v", 6, label);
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

// the outputs of every $_NOT_ on one net
std::set<std::string> inverted(const std::vector<Instance>& cells, const std::string& net) {
    std::set<std::string> outputs;
    for (const auto& cell : cells)
        if (cell.type == "$_NOT_" && cell.pins.count("A") && cell.pins.at("A") == net && cell.pins.count("Y"))
            outputs.insert(cell.pins.at("Y"));
    return outputs;
}

// the net on one pin of every cell of a type, by the net on its Q
std::map<std::string, std::string> by_output(const std::vector<Instance>& cells, const std::string& type,
                                             const std::string& pin) {
    std::map<std::string, std::string> found;
    for (const auto& cell : cells) {
        if (cell.type != type) continue;
        auto q = cell.pins.find("Q");
        auto it = cell.pins.find(pin);
        found[q == cell.pins.end() ? "" : q->second] = it == cell.pins.end() ? "" : it->second;
    }
    return found;
}

// the gold and gate nets of every unproven $equiv cell, sorted
std::vector<std::string> unproven(const std::string& log) {
    static const std::regex line(R"(  Unproven \$equiv \S+: (.*))");
    std::vector<std::string> pairs;
    for (auto it = std::sregex_iterator(log.begin(), log.end(), line); it != std::sregex_iterator(); ++it)
        pairs.push_back((*it)[1]);
    std::sort(pairs.begin(), pairs.end());
    return pairs;
}

std::string equiv_pair(const std::string& net, int bit) {
    return "\\" + net + "_gold [" + std::to_string(bit) + "] \\" + net + "_gate [" + std::to_string(bit) + "]";
}

const std::vector<std::string> word = {"word[0]", "word[1]", "word[2]", "word[3]"};
const std::vector<std::string> flag = {"flag[0]", "flag[1]"};
const std::vector<std::string> enabled = {"flag[0]", "flag[1]", "word[0]", "word[1]", "word[2]", "word[3]"};

}  // namespace

TEST(AsyncMapping, ClearAndPresetMapOntoTheirCellsAndProve) {
    Mapping run = map_async(clear_model("!RESET_B"), "right");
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
    Mapping run = map_async(clear_model("RESET_B"), "wrong");
    EXPECT_EQ(run.status, 1) << summary(run.log);
    EXPECT_TRUE(has(run.log, "mapped 4 $_DFF_PP0_ cells to \\" + dfrtp_1 + " cells.")) << summary(run.log);
    EXPECT_TRUE(has(run.log, "mapped 4 $_DFF_PN1_ cells to \\" + dfsbp_1 + " cells.")) << summary(run.log);

    // every RESET_B behind its own inverter of rst_n
    std::vector<Instance> mapped = instances(run.mapped);
    std::map<std::string, int> count = counts(mapped);
    EXPECT_EQ(count[dfrtp_1], 4) << run.mapped;
    EXPECT_EQ(count["$_NOT_"], 4) << run.mapped;
    std::set<std::string> inverted_reset = inverted(mapped, "rst_n");
    std::vector<std::string> resets = nets(mapped, dfrtp_1, "RESET_B");
    EXPECT_EQ(std::set<std::string>(resets.begin(), resets.end()).size(), 4u) << run.mapped;
    for (const auto& net : resets) EXPECT_TRUE(inverted_reset.count(net)) << net << "\n" << run.mapped;
    EXPECT_EQ(nets(mapped, dfsbp_1, "SET_B"), four("set_n")) << run.mapped;

    // proof
    EXPECT_TRUE(has(run.log, "Of those cells 4 are proven and 4 are unproven.")) << summary(run.log);
    std::vector<std::string> expected;
    for (int k = 0; k < 4; ++k) expected.push_back(equiv_pair("low", k));
    EXPECT_EQ(unproven(run.log), expected) << summary(run.log);
    EXPECT_TRUE(has(run.log, "ERROR: Found 4 unproven $equiv cells in 'equiv_status -assert'.")) << summary(run.log);
    EXPECT_FALSE(has(run.log, "Equivalence successfully proven!")) << summary(run.log);
}

TEST(EnableMapping, EnableRegistersMapOntoEdfxtpAndProve) {
    Mapping run = map_enable(enable_models::enable_flop(), "enable");
    EXPECT_EQ(run.status, 0) << summary(run.log);
    EXPECT_FALSE(has_warning(run.log)) << summary(run.log);
    EXPECT_FALSE(has(run.log, "ERROR")) << summary(run.log);

    // before dfflibmap
    std::map<std::string, int> before = counts(instances(run.before));
    EXPECT_EQ(before["$_DFFE_PP_"], 4) << run.before;
    EXPECT_EQ(before["$_DFFE_PN_"], 2) << run.before;

    // after dfflibmap
    EXPECT_TRUE(has(run.log, "is a direct match for cell type $_DFFE_PP_.")) << summary(run.log);
    EXPECT_TRUE(has(run.log, "mapped 6 $_DFFE_PP_ cells to \\" + edfxtp_1 + " cells.")) << summary(run.log);
    std::vector<Instance> mapped = instances(run.mapped);
    std::map<std::string, int> count = counts(mapped);
    EXPECT_EQ(count[edfxtp_1], 6) << run.mapped;
    EXPECT_EQ(nets(mapped, edfxtp_1, "CLK"), std::vector<std::string>(6, "clk")) << run.mapped;
    for (const auto& [type, number] : count)
        EXPECT_TRUE(type == edfxtp_1 || logic_gates.count(type)) << type << " " << number;

    // word's DE on load, flag's DE each behind its own inverter of hold_n
    ASSERT_EQ(nets(mapped, edfxtp_1, "Q"), enabled) << run.mapped;
    std::map<std::string, std::string> enables = by_output(mapped, edfxtp_1, "DE");
    for (const auto& net : word) EXPECT_EQ(enables[net], "load") << net << "\n" << run.mapped;
    std::set<std::string> inverted_hold = inverted(mapped, "hold_n");
    EXPECT_EQ(inverted_hold.size(), 2u) << run.mapped;
    for (const auto& net : flag) EXPECT_TRUE(inverted_hold.count(enables[net])) << net << "\n" << run.mapped;
    EXPECT_NE(enables["flag[0]"], enables["flag[1]"]) << run.mapped;
    EXPECT_EQ(count["$_NOT_"], 2) << run.mapped;

    // proof
    EXPECT_TRUE(has(run.log, "Of those cells 6 are proven and 0 are unproven.")) << summary(run.log);
    EXPECT_TRUE(has(run.log, "Equivalence successfully proven!")) << summary(run.log);
}

// With DE's sense swapped in next_state, Yosys 0.69 takes edfxtp_1 for a $_DFFE_PN_ and
// still maps all six registers: dfflegalize puts each of word's four $_DFFE_PP_ behind its
// own $_NOT_ on load, and flag's two $_DFFE_PN_ go on hold_n with no inverter. Each DE is
// thus the inverse of the design's enable, and the proof, which models the cell as loaded
// on a high DE, leaves all six registers unproven.
TEST(EnableMapping, EnableOfTheSwappedSenseMapsBehindInvertersAndFailsTheProof) {
    Mapping run = map_enable(enable_models::enable_flop("(D&!DE) | (IQ&DE)"), "swapped");
    EXPECT_EQ(run.status, 1) << summary(run.log);
    EXPECT_TRUE(has(run.log, "is a direct match for cell type $_DFFE_PN_.")) << summary(run.log);
    EXPECT_TRUE(has(run.log, "mapped 6 $_DFFE_PN_ cells to \\" + edfxtp_1 + " cells.")) << summary(run.log);

    // word's DE each behind its own inverter of load, flag's DE on hold_n
    std::vector<Instance> mapped = instances(run.mapped);
    std::map<std::string, int> count = counts(mapped);
    EXPECT_EQ(count[edfxtp_1], 6) << run.mapped;
    EXPECT_EQ(count["$_NOT_"], 4) << run.mapped;
    ASSERT_EQ(nets(mapped, edfxtp_1, "Q"), enabled) << run.mapped;
    std::map<std::string, std::string> enables = by_output(mapped, edfxtp_1, "DE");
    std::set<std::string> inverted_load = inverted(mapped, "load");
    EXPECT_EQ(inverted_load.size(), 4u) << run.mapped;
    std::set<std::string> word_enables;
    for (const auto& net : word) {
        EXPECT_TRUE(inverted_load.count(enables[net])) << net << "\n" << run.mapped;
        word_enables.insert(enables[net]);
    }
    EXPECT_EQ(word_enables.size(), 4u) << run.mapped;
    for (const auto& net : flag) EXPECT_EQ(enables[net], "hold_n") << net << "\n" << run.mapped;

    // proof
    EXPECT_TRUE(has(run.log, "Of those cells 0 are proven and 6 are unproven.")) << summary(run.log);
    std::vector<std::string> expected;
    for (int k = 0; k < 2; ++k) expected.push_back(equiv_pair("flag", k));
    for (int k = 0; k < 4; ++k) expected.push_back(equiv_pair("word", k));
    EXPECT_EQ(unproven(run.log), expected) << summary(run.log);
    EXPECT_TRUE(has(run.log, "ERROR: Found 6 unproven $equiv cells in 'equiv_status -assert'.")) << summary(run.log);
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
