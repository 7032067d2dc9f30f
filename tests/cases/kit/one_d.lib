library ("one_d") {
    cell ("c") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("t") {
                    index_1("0.1, 0.3, 0.6");
                    values("0.10, 0.20, 0.50");
                }
            }
        }
    }
}
