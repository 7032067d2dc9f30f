library (unquoted_words) {
    revision : 1.0.0;
    operating_conditions (deep_sleep_lfclk_max_-40) {
        temperature : -40;
    }
    default_operating_conditions : -deep_sleep_lfclk_max_-40;
}
