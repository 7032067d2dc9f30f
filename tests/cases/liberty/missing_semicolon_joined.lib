library ("missing") {
    time_unit : "1ns";
    cell ("a") {
        area : 1.5 cell_footprint : "a";
        pin ("X") {
            direction : "input";
        }
    }
}
