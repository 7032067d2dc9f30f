#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include "characterize/library.h"
#include "common/config.h"
#include "conditioned_models.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;
using namespace otsh;
using conditioned_models::Condition;

namespace {

const std::string source = OTSH_SOURCE_DIR;
const std::string cases = source + "/tests/cases/library/";

std::string instance_of(const std::string& cell) { return cell == conditioned_models::sdfxtp_2 ? "scan" : "enable"; }

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// one SETUPHOLD line of an SDF file
struct SdfCheck {
    int line = 0;
    std::string cell, instance, pin, cond, edge;
};

// every SETUPHOLD of the file; a SETUPHOLD line of another form throws
std::vector<SdfCheck> sdf_checks(const fs::path& path) {
    static const std::regex celltype(R"re(^\s*\(CELLTYPE "(\w+)"\)\s*$)re");
    static const std::regex instance(R"(^\s*\(INSTANCE (\w+)\)\s*$)");
    static const std::regex check(
        R"(^\s*\(SETUPHOLD \(COND (\S+) \((posedge|negedge) (\w+)\)\) \(posedge CLK\) \(-?[0-9.]+\) \(-?[0-9.]+\)\)\s*$)");
    std::istringstream in(read_text(path));
    std::vector<SdfCheck> checks;
    std::string line, cell, name;
    std::smatch m;
    for (int number = 1; std::getline(in, line); ++number) {
        if (std::regex_match(line, m, celltype)) cell = m[1];
        if (std::regex_match(line, m, instance)) name = m[1];
        if (line.find("SETUPHOLD") == std::string::npos) continue;
        if (!std::regex_match(line, m, check))
            throw std::runtime_error(path.string() + " line " + std::to_string(number) + " is not read: " + line);
        checks.push_back({number, cell, name, m[3], m[1], m[2]});
    }
    if (checks.empty()) throw std::runtime_error(path.string() + " holds no SETUPHOLD");
    return checks;
}

// a Warning 192 of read_sdf
struct NotFound {
    int line = 0;
    std::string cell, pin, role;
    auto tied() const { return std::tie(line, cell, pin, role); }
    bool operator<(const NotFound& other) const { return tied() < other.tied(); }
    bool operator==(const NotFound& other) const { return tied() == other.tied(); }
};

std::ostream& operator<<(std::ostream& out, const NotFound& warning) {
    return out << "line " << warning.line << " " << warning.cell << " " << warning.pin << " " << warning.role;
}

// sta's output, line by line: the read_sdf warnings, the rows of the count table and the listed
// checks as "ROLE INSTANCE PIN COND"
struct StaReport {
    int status = -1;
    std::string output;
    bool sdf_read = false;
    std::set<NotFound> not_found;
    std::map<std::string, std::array<int, 3>> rows;  // setup, hold, total: total, annotated, not annotated
    std::set<std::string> annotated, unannotated;
    std::vector<std::string> unparsed;
};

StaReport parse(int status, const std::string& output, const fs::path& sdf) {
    static const std::regex warning(R"(^Warning 192: (\S+) line (\d+), cell (\w+) (\w+) -> CLK (setup|hold) check not found\.$)");
    static const std::regex row(R"(^(?:cell (setup|hold) arcs)?\s+(\d+)\s+(\d+)\s+(\d+)$)");
    static const std::regex listed(R"(^ (setup|hold) +(\w+)/CLK -> (\w+)/(\w+) (\S*)$)");
    static const std::regex rule("^-{64}$");
    const std::set<std::string> fixed = {
        "read_sdf " + sdf.string(),
        "                                                          Not   ",
        "Check type                        Total    Annotated   Annotated",
        "",
    };
    StaReport report;
    report.status = status;
    report.output = output;
    std::istringstream in(output);
    std::string line;
    std::set<std::string>* list = nullptr;
    std::smatch m;
    while (std::getline(in, line)) {
        if (line == "read_sdf done") {
            report.sdf_read = true;
        } else if (line == "Annotated Arcs") {
            list = &report.annotated;
        } else if (line == "Unannotated Arcs") {
            list = &report.unannotated;
        } else if (std::regex_match(line, m, warning) && m[1] == sdf.string()) {
            report.not_found.insert({std::stoi(m[2]), m[3], m[4], m[5]});
        } else if (std::regex_match(line, m, row)) {
            std::string name = m[1].matched ? m[1].str() : "total";
            if (report.rows.count(name)) report.unparsed.push_back(line);
            report.rows[name] = {std::stoi(m[2]), std::stoi(m[3]), std::stoi(m[4])};
        } else if (list && std::regex_match(line, m, listed) && m[2] == m[3]) {
            list->insert(m[1].str() + " " + m[2].str() + " " + m[4].str() + " " + m[5].str());
        } else if (!fixed.count(line) && !std::regex_match(line, rule)) {
            report.unparsed.push_back(line);
        }
    }
    return report;
}

// sta on the conditioned netlist with a library of these pins and one SDF file
StaReport run_sta(const std::vector<Condition>& pins, const fs::path& sdf, const std::string& label) {
    if (std::system("command -v sta > /dev/null 2>&1") != 0) throw std::runtime_error("sta is not on PATH");
    static liberty::Group kit = liberty::parse_file(load_config(source + "/config/sky130_fd_sc_hd.toml")
                                                        .corner("tt_025C_1v80")
                                                        .kit_lib);
    fs::path dir = fs::temp_directory_path() / ("otsh-conditioned-sta-" + std::to_string(::getpid()));
    fs::create_directories(dir);
    fs::path library = dir / (label + ".lib");
    fs::path log = dir / (label + ".log");
    liberty::write_file(build_library(kit, "ot_setuphold__tt_025C_1v80", conditioned_models::cells(pins)),
                        library.string());

    std::string command = "cd '" + source + "' && CONDITIONED_LIBERTY='" + library.string() + "' CONDITIONED_SDF='" +
                          sdf.string() +
                          "' timeout 60 sta -no_init -no_splash -exit tests/cases/library/conditioned_sdf.tcl > '" +
                          log.string() + "' 2>&1";
    int status = std::system(command.c_str());
    std::string output = read_text(log);
    fs::remove_all(dir);
    return parse(WIFEXITED(status) ? WEXITSTATUS(status) : -1, output, sdf);
}

// "ROLE INSTANCE PIN COND" of both roles of each pin
std::set<std::string> listed_checks(const std::vector<Condition>& pins) {
    std::set<std::string> lines;
    for (const auto& pin : pins)
        for (const char* role : {"setup", "hold"})
            lines.insert(std::string(role) + " " + instance_of(pin.cell) + " " + pin.pin + " " + pin.sdf_cond);
    return lines;
}

// the read_sdf warnings that each of these SDF lines gives, one a role
std::set<NotFound> not_found_at(const std::vector<SdfCheck>& checks) {
    std::set<NotFound> warnings;
    for (const auto& check : checks)
        for (const char* role : {"setup", "hold"}) warnings.insert({check.line, check.cell, check.pin, role});
    return warnings;
}

void expect_clean_run(const StaReport& report) {
    EXPECT_EQ(report.status, 0) << report.output;
    EXPECT_TRUE(report.sdf_read) << report.output;
    EXPECT_TRUE(report.unparsed.empty()) << "first line not parsed: " << report.unparsed.front() << "\n" << report.output;
    ASSERT_EQ(report.rows.size(), 3u) << report.output;
}

}  // namespace

// Each conditioned check of the SDF meets the group whose sdf_cond is its COND. OpenSTA counts a
// check as annotated only when both its arcs (the posedge and the negedge line) are, so the
// annotated count of each role is half the SDF's SETUPHOLD lines.
TEST(ConditionedSta, EveryConditionedCheckIsAnnotated) {
    fs::path sdf = cases + "conditioned.sdf";
    std::vector<SdfCheck> checks = sdf_checks(sdf);
    std::set<std::string> in_sdf;
    for (const auto& check : checks) in_sdf.insert(check.instance + " " + check.pin + " " + check.cond + " " + check.edge);
    std::set<std::string> expected;
    for (const auto& pin : conditioned_models::conditions())
        for (const char* edge : {"posedge", "negedge"})
            expected.insert(instance_of(pin.cell) + " " + pin.pin + " " + pin.sdf_cond + " " + edge);
    ASSERT_EQ(in_sdf, expected);
    ASSERT_EQ(checks.size(), 10u);

    StaReport report = run_sta(conditioned_models::conditions(), sdf, "annotated");
    std::cout << report.output;
    expect_clean_run(report);
    EXPECT_TRUE(report.not_found.empty()) << report.output;
    int per_role = (int)checks.size() / 2;
    EXPECT_EQ(report.rows["setup"], (std::array<int, 3>{per_role, per_role, 0})) << report.output;
    EXPECT_EQ(report.rows["hold"], (std::array<int, 3>{per_role, per_role, 0})) << report.output;
    EXPECT_EQ(report.rows["total"], (std::array<int, 3>{2 * per_role, 2 * per_role, 0})) << report.output;
    EXPECT_EQ(report.annotated, listed_checks(conditioned_models::conditions())) << report.output;
    EXPECT_TRUE(report.unannotated.empty()) << report.output;
}

// A check whose negedge line is missing is counted as not annotated, so that the count above
// sees a missing line.
TEST(ConditionedSta, CheckWithOneEdgeIsNotAnnotated) {
    std::istringstream in(read_text(cases + "conditioned.sdf"));
    fs::path sdf = fs::temp_directory_path() / ("otsh-conditioned-one-edge-" + std::to_string(::getpid()) + ".sdf");
    {
        std::ofstream out(sdf);
        for (std::string line; std::getline(in, line);)
            if (line.find("(COND !SCE (negedge D))") == std::string::npos) out << line << "\n";
    }
    ASSERT_EQ(sdf_checks(sdf).size(), 9u);
    StaReport report = run_sta(conditioned_models::conditions(), sdf, "one_edge");
    fs::remove(sdf);
    std::cout << report.output;
    expect_clean_run(report);
    EXPECT_TRUE(report.not_found.empty()) << report.output;
    EXPECT_EQ(report.rows["setup"], (std::array<int, 3>{5, 4, 1})) << report.output;
    EXPECT_EQ(report.rows["hold"], (std::array<int, 3>{5, 4, 1})) << report.output;
    EXPECT_EQ(report.unannotated, (std::set<std::string>{"hold scan D !SCE", "setup scan D !SCE"})) << report.output;
}

// OpenSTA matches COND with sdf_cond as text, blanks aside. A COND that is another pin's string, a
// part of the right one, or the right function in another order meets no group: read_sdf gives
// Warning 192 for the setup and the hold of each such line, and the check is not annotated.
TEST(ConditionedSta, CondOfAnotherStringIsNotAnnotated) {
    fs::path sdf = cases + "conditioned_mismatch.sdf";
    std::vector<SdfCheck> checks = sdf_checks(sdf);
    for (const auto& check : checks)
        for (const auto& pin : conditioned_models::conditions()) {
            if (pin.cell == check.cell && pin.pin == check.pin) {
                ASSERT_NE(check.cond, pin.sdf_cond) << check.line;
            }
        }
    ASSERT_EQ(checks.size(), 10u);

    StaReport report = run_sta(conditioned_models::conditions(), sdf, "mismatch");
    std::cout << report.output;
    expect_clean_run(report);
    EXPECT_EQ(report.not_found, not_found_at(checks)) << report.output;
    EXPECT_EQ(report.rows["setup"], (std::array<int, 3>{5, 0, 5})) << report.output;
    EXPECT_EQ(report.rows["hold"], (std::array<int, 3>{5, 0, 5})) << report.output;
    EXPECT_TRUE(report.annotated.empty()) << report.output;
    EXPECT_EQ(report.unannotated, listed_checks(conditioned_models::conditions())) << report.output;
}

// the same from the library's side: sdfxtp_2's D written with SCD's sdf_cond
TEST(ConditionedSta, WrongSdfCondIsNotAnnotated) {
    std::vector<Condition> pins = conditioned_models::conditions();
    pins[0].sdf_cond = "SCE";
    fs::path sdf = cases + "conditioned.sdf";
    std::vector<SdfCheck> d_lines;
    for (const auto& check : sdf_checks(sdf))
        if (check.instance == "scan" && check.pin == "D") d_lines.push_back(check);
    ASSERT_EQ(d_lines.size(), 2u);

    StaReport report = run_sta(pins, sdf, "wrong_sdf_cond");
    std::cout << report.output;
    expect_clean_run(report);
    EXPECT_EQ(report.not_found, not_found_at(d_lines)) << report.output;
    EXPECT_EQ(report.rows["setup"], (std::array<int, 3>{5, 4, 1})) << report.output;
    EXPECT_EQ(report.rows["hold"], (std::array<int, 3>{5, 4, 1})) << report.output;
    EXPECT_EQ(report.unannotated, (std::set<std::string>{"hold scan D SCE", "setup scan D SCE"})) << report.output;
}

// OpenSTA 3.1.0 does not take a group's when in place of a missing sdf_cond: the group meets no
// conditioned check.
TEST(ConditionedSta, WhenAloneMeetsNoCond) {
    std::vector<Condition> pins = conditioned_models::conditions();
    pins[1].sdf_cond = "";
    fs::path sdf = cases + "conditioned.sdf";
    std::vector<SdfCheck> scd_lines;
    for (const auto& check : sdf_checks(sdf))
        if (check.instance == "scan" && check.pin == "SCD") scd_lines.push_back(check);
    ASSERT_EQ(scd_lines.size(), 2u);

    StaReport report = run_sta(pins, sdf, "when_alone");
    std::cout << report.output;
    expect_clean_run(report);
    EXPECT_EQ(report.not_found, not_found_at(scd_lines)) << report.output;
    EXPECT_EQ(report.rows["total"], (std::array<int, 3>{10, 8, 2})) << report.output;
    EXPECT_EQ(report.unannotated, (std::set<std::string>{"hold scan SCD ", "setup scan SCD "})) << report.output;
}
