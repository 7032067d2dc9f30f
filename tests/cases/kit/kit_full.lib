library ("kit_full") {
    lu_table_template ("del_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.1, 0.3");
        index_2("0.01, 0.03");
    }
    lu_table_template ("del_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.1, 0.3, 0.9");
        index_2("0.01, 0.03, 0.09");
    }
    lu_table_template ("pulse_2") {
        variable_1 : related_pin_transition;
        index_1("0.1, 0.5");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.1, 0.3");
        index_2("0.1, 0.3");
    }
    cell ("c") {
        pin ("CLK") {
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_2") {
                    index_1("0.1, 0.5");
                    values("0.20, 0.30");
                }
                rise_constraint ("pulse_2") {
                    index_1("0.1, 0.5");
                    values("0.25, 0.35");
                }
            }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.20, 0.30", "0.40, 0.50");
                }
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.10, 0.20", "0.30, 0.40");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.04, 0.05", "0.06, 0.08");
                }
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.05, 0.06", "0.07, 0.08");
                }
            }
        }
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_3_3") {
                    index_1("0.1, 0.3, 0.9");
                    index_2("0.01, 0.03, 0.09");
                    values("1.0, 2.0, 4.0", "3.0, 5.0, 8.0", "6.0, 9.0, 15.0");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.03");
                    values("0.5, 1.0", "1.5, 2.5");
                }
            }
        }
    }
}
