library ("ours_swapped") {
    lu_table_template ("del_swapped") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1("0.01, 0.03");
        index_2("0.1, 0.3");
    }
    lu_table_template ("vio_swapped") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1("0.1, 0.3");
        index_2("0.1, 0.3");
    }
    cell ("c") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint ("vio_swapped") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.20, 0.40", "0.30, 0.50");
                }
                rise_constraint ("vio_swapped") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.10, 0.30", "0.20, 0.40");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("vio_swapped") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.04, 0.06", "0.05, 0.08");
                }
                rise_constraint ("vio_swapped") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.05, 0.07", "0.06, 0.08");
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
                    values("2.75, 5.75", "4.75, 9.25");
                }
                rise_transition ("del_swapped") {
                    index_1("0.01, 0.03");
                    index_2("0.1, 0.3");
                    values("0.5, 1.5", "1.0, 2.5");
                }
            }
        }
    }
}
