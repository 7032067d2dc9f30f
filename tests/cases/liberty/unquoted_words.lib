/* Unquoted words that begin with a digit or hold a dot or a dash. */
library (unquoted_words) {
    revision : 1.0.0;
    date : 2020-10-01;
    operating_conditions (deep_sleep_lfclk_max_-40) {
        process : 1;
        temperature : -40;
        voltage : 1.60;
    }
    default_operating_conditions : deep_sleep_lfclk_max_-40;
    wire_load ("0_1k") {
        resistance : 0;
        capacitance : 1;
        area : 0;
        slope : 1;
        fanout_length (1, 2.0);
    }
    wire_load_selection (area_sel) {
        wire_load_from_area (0, 1000, 0_1k);
    }
    default_wire_load_selection : area_sel;
}
