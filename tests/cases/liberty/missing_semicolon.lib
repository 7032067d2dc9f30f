library ("missing") {
    time_unit : "1ns";
    cell ("a") {
        area : 1.5
        pin ("X") {
            direction : "input";
        }
    }
}
