/* Bus and bundle pins named with brackets, in the layout of the SRAM macros. */
library (bus_pins) {
    type (data) {
        base_type : array;
        data_type : bit;
        bit_width : 32;
        bit_from : 31;
        bit_to : 0;
        downto : true;
    }
    cell (sram) {
        bus(din0){
            bus_type  : data;
            direction  : input;
            pin(din0[31:0]){
                capacitance : 0.0069;
            }
        }
        bus (X) {
            bus_type : data;
            direction : output;
            pin (X[0]) {
                max_capacitance : 0.1;
            }
            pin (X[1]) {
                max_capacitance : 0.2;
            }
        }
        bundle (Q) {
            members (Q0, Q1);
            direction : output;
            pin (Q0) {
                max_capacitance : 0.1;
                related_ground_pin : u1/VGND;
            }
        }
    }
}
