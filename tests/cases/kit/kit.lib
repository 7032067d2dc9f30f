library ("kit") {
    cell ("c") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("t") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.03");
                    values("1.0, 2.0", "3.0, 5.0");
                }
            }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("t") {
                    index_1("0.1, 0.3");
                    index_2("0.1, 0.3");
                    values("0.10, 0.20", "0.30, 0.40");
                }
            }
        }
    }
}
