#pragma once
// Cell models of the scan and enable flops, whose setup and hold groups carry when and sdf_cond,
// for tests of the tools that read the written library. Capacitances, areas and tables are made up.
#include <string>
#include <vector>

#include "async_models.h"
#include "characterize/model.h"

namespace conditioned_models {

inline const std::string sdfxtp_2 = "sky130_fd_sc_hd__sdfxtp_2";
inline const std::string edfxtp_1 = "sky130_fd_sc_hd__edfxtp_1";

// a constrained pin of a cell and its side state, as when and as sdf_cond
struct Condition {
    std::string cell, pin, when, sdf_cond;
};

// the pins that the characteriser conditions, in the strings it writes
inline std::vector<Condition> conditions() {
    return {
        {sdfxtp_2, "D", "!SCE", "!SCE"},
        {sdfxtp_2, "SCD", "SCE", "SCE"},
        {sdfxtp_2, "SCE", "D&!SCD|!D&SCD", "D&!SCD|!D&SCD"},
        {edfxtp_1, "D", "DE", "DE"},
        {edfxtp_1, "DE", "D&!Q|!D&Q", "D&!Q|!D&Q"},
    };
}

// a 2 by 2 constraint table whose four values all differ
inline otsh::LutTable constraint_table(double base) {
    otsh::LutTable t;
    t.variable_1 = "related_pin_transition";
    t.variable_2 = "constrained_pin_transition";
    t.index_1 = {0.01, 1.5};
    t.index_2 = {0.01, 1.5};
    t.values = {{base, base + 0.011}, {base + 0.023, base + 0.037}};
    return t;
}

// a setup_rising or hold_rising group against CLK under one side state
inline otsh::ArcModel constraint_arc(const std::string& timing_type, const std::string& when,
                                     const std::string& sdf_cond, double base) {
    otsh::ArcModel arc;
    arc.related_pin = "CLK";
    arc.timing_type = timing_type;
    arc.when = when;
    arc.sdf_cond = sdf_cond;
    arc.tables["rise_constraint"] = constraint_table(base);
    arc.tables["fall_constraint"] = constraint_table(base + 0.05);
    return arc;
}

inline otsh::PinModel input(const std::string& name, double capacitance, bool clock = false) {
    return {name, "input", clock, capacitance, capacitance, capacitance + 0.0001, 1.5, "", {}};
}

// The two cells with their ff groups, a CLK to Q arc and, on each conditioned pin, the setup
// and hold groups under its strings. Every table of both cells holds its own values.
inline std::vector<otsh::CellModel> cells(const std::vector<Condition>& pins = conditions()) {
    otsh::CellModel scan;
    scan.name = sdfxtp_2;
    scan.area = 26.2752;
    scan.storage = "ff";
    scan.clocked_on = "CLK";
    scan.next_state = "(D&!SCE) | (SCD&SCE)";
    scan.pins = {input("CLK", 0.0018, true), input("D", 0.0017), input("SCD", 0.0018), input("SCE", 0.0034),
                 {"Q", "output", false, 0, 0, 0, 0, "IQ", {async_models::clock_arc()}}};

    otsh::CellModel enable;
    enable.name = edfxtp_1;
    enable.area = 30.0288;
    enable.storage = "ff";
    enable.clocked_on = "CLK";
    enable.next_state = "(D&DE) | (IQ&!DE)";
    enable.pins = {input("CLK", 0.0018, true), input("D", 0.0019), input("DE", 0.0024),
                   {"Q", "output", false, 0, 0, 0, 0, "IQ", {async_models::clock_arc()}}};

    double base = 0.1;
    for (const auto& condition : pins) {
        otsh::CellModel& cell = condition.cell == sdfxtp_2 ? scan : enable;
        for (auto& pin : cell.pins) {
            if (pin.name != condition.pin) continue;
            pin.timing.push_back(constraint_arc("setup_rising", condition.when, condition.sdf_cond, base));
            pin.timing.push_back(constraint_arc("hold_rising", condition.when, condition.sdf_cond, -base));
        }
        base += 0.1;
    }
    return {scan, enable};
}

}  // namespace conditioned_models
