library (bus_pins) {
    cell (sram) {
        bus (din0) {
            bus_type : data;
            pin (din0[31:0) {
                capacitance : 0.0069;
            }
        }
    }
}
