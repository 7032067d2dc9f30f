library ("huge") {
    cell ("a") {
        pin ("Q") {
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.005, 0.05");
                    values("0.30, 0.31, 0.32", \
                        "0.40, 1e400, 0.42");
                }
            }
        }
    }
}
