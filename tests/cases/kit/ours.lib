library ("ours") {
    cell ("c") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("t") {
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
                rise_constraint ("t") {
                    index_1("0.1");
                    index_2("0.1, 0.3");
                    values("0.13, 0.20");
                }
            }
        }
    }
}
