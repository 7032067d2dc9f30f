library ("ours") {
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
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.02");
                    values("1.1, 1.5", "2.0, 2.5");
                }
            }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2") {
                    index_1("0.1");
                    index_2("0.1, 0.3");
                    values("0.13, 0.20");
                }
            }
        }
    }
}
