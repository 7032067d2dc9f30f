library ("garbled") {
    cell ("a") {
        pin ("X") {
            capacitance : -0.00.17;
        }
    }
}
