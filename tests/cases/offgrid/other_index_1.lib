library ("offgrid_other_index_1") {
    lu_table_template ("vio_3_3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_3_3") {
                    index_1("0.01, 0.6, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.070, 0.110, 0.190", "0.050, 0.100, 0.170", "0.020, 0.060, 0.150");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint ("vio_3_3") {
                    index_1("0.01, 0.6, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.030, -0.020, 0.010", "-0.040, -0.025, 0.000", "-0.060, -0.035, 0.040");
                }
            }
        }
    }
}
