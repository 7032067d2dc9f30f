library ("unclosed") {
    time_unit : "1ns";
    cell ("a") {
        area : 1;
    }
    cell ("b") {
        area : 2;
        pin ("X") {
            direction : "input";
        }
