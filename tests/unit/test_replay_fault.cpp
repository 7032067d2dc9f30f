#include <gtest/gtest.h>

#include <regex>
#include <string>

#include <toml++/toml.hpp>

#include "characterize/grid_points.h"
#include "characterize/parts.h"
#include "common/config.h"

namespace {

const std::string source = OTSH_SOURCE_DIR;

// the build and command lines of one planted fault of the CI sample's sign-off
struct Fault {
    std::string build, command;
};

Fault fault(const std::string& name) {
    toml::table config = toml::parse_file(source + "/signoff/setuphold.toml");
    const toml::array* faults = config["fault"].as_array();
    if (!faults) throw std::runtime_error("signoff/setuphold.toml lists no [[fault]]");
    for (const auto& entry : *faults) {
        const toml::table* table = entry.as_table();
        if (table && (*table)["name"].value_or(std::string()) == name)
            return {(*table)["build"].value_or(std::string()), (*table)["command"].value_or(std::string())};
    }
    throw std::runtime_error("signoff/setuphold.toml has no fault " + name);
}

std::string option(const std::string& line, const std::string& name) {
    std::smatch match;
    if (!std::regex_search(line, match, std::regex(name + " (\\S+)"))) return "";
    return match[1];
}

}  // namespace

TEST(Only, ReplayFormAsksForReplaysPoint) {
    otsh::OnlySpec only = otsh::parse_only("sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/D/rise/replay");
    EXPECT_TRUE(only.replay);
    EXPECT_FALSE(only.has_point);
    otsh::Grid grid;
    grid.clock_slews = {0.01, 0.1, 0.3, 0.5, 1.0, 1.5};
    grid.data_slews = {0.01, 0.2, 0.5, 1.5};
    std::vector<otsh::Point> points = otsh::only_points(only, grid);
    ASSERT_EQ(points.size(), 1u);
    otsh::Point at = otsh::replay_point(grid);
    EXPECT_EQ(points[0].row, at.row);
    EXPECT_EQ(points[0].col, at.col);
    EXPECT_TRUE(otsh::only_points(otsh::parse_only("dfxtp_4/tt_025C_1v80/D/rise"), grid).empty());
    EXPECT_THROW(otsh::parse_only("dfxtp_4/tt_025C_1v80/D/replay"), std::runtime_error);
}

// The push-out fault re-runs the point that verify replay then simulates, on the committed axes:
// its build asks the tool for replay's point rather than naming one.
TEST(PushoutFault, RebuildsReplaysPointOnTheCommittedAxes) {
    Fault pushout = fault("pushout_x1000");
    std::string selected = option(pushout.build, "--only");
    ASSERT_FALSE(selected.empty()) << pushout.build;
    otsh::OnlySpec only = otsh::parse_only(selected);
    EXPECT_TRUE(only.replay) << selected << " names a point instead of asking for replay's";

    // verify replay runs on the same cell and corner
    EXPECT_EQ(option(pushout.command, "--cells"), only.cell) << pushout.command;
    EXPECT_EQ(option(pushout.command, "--corners"), only.corner) << pushout.command;
    EXPECT_NE(pushout.command.find("verify replay"), std::string::npos) << pushout.command;

    otsh::Config config = otsh::load_config(source + "/config/sky130_fd_sc_hd.toml");
    const otsh::Grid& grid = config.grid(only.corner, only.cell);
    std::vector<otsh::Point> rebuilt = otsh::only_points(only, grid);
    otsh::Point replayed = otsh::replay_point(grid);
    ASSERT_EQ(rebuilt.size(), 1u);
    EXPECT_EQ(rebuilt[0].row, replayed.row);
    EXPECT_EQ(rebuilt[0].col, replayed.col);
}
