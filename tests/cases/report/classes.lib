library ("classes") {
    cell ("flop") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            clock : "true";
        }
        pin ("D") {
            direction : input;
        }
        pin ("RESET_B") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
    cell ("latch") {
        latch ("IQ", "IQ_N") {
            enable : "!GATE_N";
            data_in : "D";
        }
        pin ("GATE_N") {
            direction : input;
            clock : "true";
        }
        pin ("D") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
