#include <gtest/gtest.h>

#include <stdexcept>
#include <string>
#include <vector>

#include "characterize/subckt.h"

using otsh::subckt_ports;

namespace {

const std::string netlist = std::string(OTSH_SOURCE_DIR) + "/tests/cases/subckt/ports.spice";

using Ports = std::vector<std::string>;

}  // namespace

TEST(SubcktPorts, OneLine) {
    EXPECT_EQ(subckt_ports(netlist, "one_line"), (Ports{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"}));
}

TEST(SubcktPorts, ContinuationsWithAndWithoutASpaceAndAnyCase) {
    Ports expected{"A", "B", "C", "D", "E"};
    EXPECT_EQ(subckt_ports(netlist, "upper_case"), expected);
    EXPECT_EQ(subckt_ports(netlist, "UPPER_CASE"), expected);
}

TEST(SubcktPorts, ParametersEndTheList) {
    EXPECT_EQ(subckt_ports(netlist, "with_params"), (Ports{"A", "B"}));
    EXPECT_EQ(subckt_ports(netlist, "params_on_continuation"), (Ports{"A", "B"}));
}

TEST(SubcktPorts, MissingCellOrFileFails) {
    EXPECT_THROW(subckt_ports(netlist, "one_lin"), std::runtime_error);
    EXPECT_THROW(subckt_ports(netlist, "nokit_cell"), std::runtime_error);
    EXPECT_THROW(subckt_ports(netlist + ".missing", "one_line"), std::runtime_error);
}

#include "characterize/thresholds.h"
#include "liberty/header.h"

TEST(Thresholds, OutOfRangeHeaderFails) {
    liberty::Header header;
    header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1.0;
    EXPECT_NO_THROW(otsh::thresholds_of(header));
    auto bad = header;
    bad.slew_derate_from_library = 0;
    EXPECT_THROW(otsh::thresholds_of(bad), std::runtime_error);
    bad = header;
    bad.slew_lower_threshold_pct_fall = 80;
    bad.slew_upper_threshold_pct_fall = 20;
    EXPECT_THROW(otsh::thresholds_of(bad), std::runtime_error);
    bad = header;
    bad.output_threshold_pct_rise = 100;
    EXPECT_THROW(otsh::thresholds_of(bad), std::runtime_error);
}
