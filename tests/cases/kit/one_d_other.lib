library ("one_d_other") {
    lu_table_template ("constraint_3") {
        variable_1 : related_pin_transition;
        index_1("0.2, 0.4, 0.8");
    }
    cell ("c") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3") {
                    index_1("0.2, 0.4, 0.8");
                    values("0.3, 0.5, 0.6");
                }
            }
        }
    }
}
