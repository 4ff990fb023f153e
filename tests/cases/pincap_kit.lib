library ("pincap_case") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("case__inv") {
        pin ("A") {
            capacitance : 0.0044590000;
            direction : "input";
            fall_capacitance : 0.0042760000;
            rise_capacitance : 0.0046420000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("case__nand") {
        pin ("A") {
            capacitance : 0.0023000000;
            fall_capacitance : 0.0022000000;
            rise_capacitance : 0.0024000000;
        }
        pin ("B") {
            capacitance : 0.0021000000;
            fall_capacitance : 0.0020000000;
        }
    }
}
