library ("ours_misordered") {
    lu_table_template ("del_swapped") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1("0.01, 0.03");
        index_2("0.1, 0.3");
    }
    lu_table_template ("del_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.1, 0.3");
        index_2("0.01, 0.03");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.1, 0.3");
        index_2("0.1, 0.3");
    }
    cell ("c") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.22, 0.33", "0.44, 0.55");
                }
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.11, 0.22", "0.33, 0.44");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.048, 0.06", "0.072, 0.096");
                }
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.06, 0.072", "0.084, 0.096");
                }
            }
        }
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("del_swapped") {
                    index_1("0.02, 0.06");
                    index_2("0.2, 0.6");
                    values("2.75, 4.75", "5.75, 9.25");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.03");
                    values("0.55, 1.0", "1.5, 2.5");
                }
            }
        }
    }
}
