library ("one_d") {
    lu_table_template ("constraint_3") {
        variable_1 : related_pin_transition;
        index_1("0.1, 0.3, 0.6");
    }
    cell ("c") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3") {
                    index_1("0.1, 0.3, 0.6");
                    values("0.10, 0.20, 0.50");
                }
            }
        }
    }
}
