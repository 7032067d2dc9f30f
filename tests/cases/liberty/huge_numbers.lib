/* Numbers outside the range of a double, kept as written. */
library (huge_numbers) {
    default_max_capacitance : 1e400;
    default_leakage_power_density : -2.5E+309;
    nom_temperature : 1.0e-400;
    cell (a) {
        pin (X) {
            direction : input;
            max_transition : 123456789012345678901234567890e300;
        }
    }
}
