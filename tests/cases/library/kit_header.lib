library ("nokit_tt") {
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    operating_conditions ("tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25;
    }
    default_operating_conditions : "tt";
    wire_load ("Small") {
        capacitance : 1.0;
    }
    default_wire_load : "Small";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("kit_cell") {
        area : 1.0;
    }
}
