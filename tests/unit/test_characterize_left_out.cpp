#include <gtest/gtest.h>

#include <sstream>
#include <stdexcept>

#include "characterize/flow.h"

namespace {
const std::string dfxtp_4 = "sky130_fd_sc_hd__dfxtp_4";
const std::string dfxtp_1 = "sky130_fd_sc_hd__dfxtp_1";
const std::string why = "D/rise: setup and hold points failed:\n  point 3,4: no setup_end within 8 doublings";

std::vector<otsh::PendingRow> pending(const std::string& name) {
    return otsh::read_pending(std::string(OTSH_SOURCE_DIR) + "/tests/cases/characterize/" + name);
}

otsh::Config two_cells() {
    otsh::Config config;
    config.cells.resize(2);
    config.cells[0].name = dfxtp_4;
    config.cells[1].name = dfxtp_1;
    return config;
}

otsh::Corner ss() {
    otsh::Corner corner;
    corner.name = "ss_100C_1v60";
    return corner;
}

// a stand-in for assemble_cell: the named cells have a failed point
std::function<otsh::CellModel(const otsh::CellConfig&)> failing(std::set<std::string> names) {
    return [names](const otsh::CellConfig& cell) {
        if (names.count(cell.name)) throw std::runtime_error(why);
        otsh::CellModel model;
        model.name = cell.name;
        return model;
    };
}

// the left-out selected cells and corners of one corner, judged against a pending list
int judge(const std::set<std::string>& selected, const std::set<std::string>& failed, const std::string& list,
          std::string& printed, size_t* written = nullptr) {
    std::ostringstream out;
    otsh::CornerCells library = otsh::corner_cells(two_cells(), ss(), selected, failing(failed), out);
    if (written) *written = library.models.size();
    int failures = otsh::judge_left_out(library.left_out, pending(list), out);
    printed = out.str();
    return failures;
}
}  // namespace

TEST(LeftOut, SelectedFailedCellNotListedFails) {
    std::string printed;
    size_t written = 0;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4}, "pending_none", printed, &written), 1) << printed;
    EXPECT_EQ(written, 1u);
    EXPECT_NE(printed.find("FAILED " + dfxtp_4 + " at ss_100C_1v60 left out and not on the pending list as "
                           "ot-setuphold:cell:" + dfxtp_4 + "/ss_100C_1v60: " + why),
              std::string::npos)
        << printed;
}

TEST(LeftOut, SelectedFailedCellListedWithItsCornerPasses) {
    std::string printed;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4}, "pending_cell_corner", printed), 0) << printed;
    EXPECT_NE(printed.find(dfxtp_4 + " at ss_100C_1v60 left out, pending as ot-setuphold:cell:" + dfxtp_4 + "/ss_100C_1v60"),
              std::string::npos)
        << printed;
    EXPECT_NE(printed.find("no setup_end within 8 doublings): " + why), std::string::npos) << printed;
    EXPECT_EQ(printed.find("FAILED"), std::string::npos) << printed;
}

// a row without a corner would excuse the configured cell at every corner, so it excuses nothing
TEST(LeftOut, BareCellRowDoesNotExcuseAConfiguredCell) {
    std::string printed;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4}, "pending_cell", printed), 1) << printed;
    EXPECT_NE(printed.find("FAILED " + dfxtp_4 + " at ss_100C_1v60 left out and not on the pending list as "
                           "ot-setuphold:cell:" + dfxtp_4 + "/ss_100C_1v60"),
              std::string::npos)
        << printed;
    EXPECT_NE(printed.find("the row ot-setuphold:cell:" + dfxtp_4 + " names no corner"), std::string::npos) << printed;
}

TEST(LeftOut, UnselectedFailedCellDoesNotFail) {
    std::string printed;
    size_t written = 0;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_1}, "pending_none", printed, &written), 0) << printed;
    EXPECT_EQ(written, 1u);
    EXPECT_NE(printed.find(dfxtp_1 + " (not selected) left out of ss_100C_1v60"), std::string::npos) << printed;
}

TEST(LeftOut, UnselectedWholeCellStaysInTheLibrary) {
    std::string printed;
    size_t written = 0;
    EXPECT_EQ(judge({dfxtp_4}, {}, "pending_none", printed, &written), 0) << printed;
    EXPECT_EQ(written, 2u);
    EXPECT_EQ(printed, "");
}

TEST(LeftOut, EachSelectedCellIsJudged) {
    // both selected and one failed, once each way round: only dfxtp_4 is listed
    std::string printed;
    EXPECT_EQ(judge({dfxtp_4, dfxtp_1}, {dfxtp_1}, "pending_cell_corner", printed), 1) << printed;
    EXPECT_NE(printed.find("FAILED " + dfxtp_1), std::string::npos) << printed;
    EXPECT_EQ(judge({dfxtp_4, dfxtp_1}, {dfxtp_4}, "pending_cell_corner", printed), 0) << printed;
}

TEST(LeftOut, RowsOfOtherNamesDoNotExcuse) {
    // another cell, a prefix of the name, signoff's own key, an arc key, another corner
    std::string printed;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4}, "pending_none", printed), 1) << printed;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4}, "pending_arc", printed), 1) << printed;
    std::ostringstream out;
    auto item = otsh::left_out_cell(dfxtp_4, "tt_025C_1v80", why);
    EXPECT_EQ(otsh::judge_left_out({item}, pending("pending_cell_corner"), out), 1) << out.str();
}

TEST(LeftOut, CornerWithNoWholeCell) {
    std::string printed;
    size_t written = 9;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4, dfxtp_1}, "pending_none", printed, &written), 1) << printed;
    EXPECT_EQ(written, 0u);
    EXPECT_NE(printed.find("FAILED ss_100C_1v60 left out and not on the pending list as ot-setuphold:corner:ss_100C_1v60"),
              std::string::npos)
        << printed;
    // a listed cell doesn't stand for its corner, and a listed corner does
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4, dfxtp_1}, "pending_cell", printed), 1) << printed;
    EXPECT_EQ(judge({dfxtp_4}, {dfxtp_4, dfxtp_1}, "pending_corner", printed), 0) << printed;
    EXPECT_NE(printed.find("ss_100C_1v60 left out, pending as ot-setuphold:corner:ss_100C_1v60"), std::string::npos) << printed;
}

TEST(LeftOut, NothingLeftOutNeedsNoRow) {
    std::ostringstream out;
    EXPECT_EQ(otsh::judge_left_out({}, {}, out), 0);
    EXPECT_EQ(out.str(), "");
}

// a cell that the configuration leaves out of one corner: out of that corner's library, in the
// others, and excused only by its pending row
TEST(LeftOut, ConfiguredLeftOutCellNeedsItsPendingRow) {
    otsh::Config config = two_cells();
    config.cells[0].left_out["ss_100C_1v60"] = "ss kit median missed";
    otsh::Corner tt;
    tt.name = "tt_025C_1v80";
    for (const char* list : {"pending_none", "pending_cell_corner"}) {
        std::ostringstream out;
        otsh::CornerCells at_ss = otsh::corner_cells(config, ss(), {dfxtp_4}, failing({}), out);
        ASSERT_EQ(at_ss.models.size(), 1u);
        EXPECT_EQ(at_ss.models[0].name, dfxtp_1);
        int failures = otsh::judge_left_out(at_ss.left_out, pending(list), out);
        EXPECT_EQ(failures, std::string(list) == "pending_none" ? 1 : 0) << out.str();
        EXPECT_NE(out.str().find("left out by the configuration: ss kit median missed"), std::string::npos) << out.str();
    }
    std::ostringstream out;
    otsh::CornerCells at_tt = otsh::corner_cells(config, tt, {dfxtp_4}, failing({}), out);
    EXPECT_EQ(at_tt.models.size(), 2u);
    EXPECT_TRUE(at_tt.left_out.empty());
    EXPECT_EQ(config.cells[0].left_out_at("ss_100C_1v60"), "ss kit median missed");
    EXPECT_EQ(config.cells[0].left_out_at("tt_025C_1v80"), "");
}
