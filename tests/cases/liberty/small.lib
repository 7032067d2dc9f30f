/* A two-cell library in the layout of the kit's files, with the
   constructs the reader must take: comments, line continuations,
   escapes, bare words, signed and exponent numbers. */
library ("small_tt") {
    define(sim_opt,timing,string);
    define(sdf_note,pin,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    default_max_transition : 1.5e+00;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25;
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("small_dff") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 1.0e-3;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.0569316, 0.1747214", \
                        "-0.0144714, -0.5");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.1045391, 0.3187643", "-0.0059264, 0.2021953")
                }
            }
        }
        pin ("CLK") { direction : input; clock : true;
            capacitance : 0.0017; }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            sdf_note : "a \"quoted\" word and a long \
line";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("scalar") {
                    values("0.3");
                }
            }
        };
    }
    cell (small_fill) {
        area : 1;
    }
}
