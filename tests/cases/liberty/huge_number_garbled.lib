library (huge_numbers) {
    default_max_capacitance : 1e+400x;
}
