library ("max_transition_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    lu_table_template ("constraint_3_3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("delay_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : "true";
            capacitance : 0.002;
            max_transition : 1.5;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.6, 1.5");
                    values("0.07, 0.18, 0.25", \
                        "0.01, 0.10, 0.16", \
                        "-0.01, 0.08, 0.14");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("delay_3_3") {
                    index_1("0.01, 0.4, 1.5");
                    index_2("0.0005, 0.02, 0.5");
                    values("0.30, 0.40, 1.20", \
                        "0.39, 0.49, 1.29", \
                        "0.52, 0.62, 1.42");
                }
            }
        }
    }
}
