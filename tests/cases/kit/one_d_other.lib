library ("one_d_other") {
    cell ("c") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("t") {
                    index_1("0.2, 0.4, 0.8");
                    values("0.3, 0.5, 0.6");
                }
            }
        }
    }
}
