library ("compare_case") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("case__inv") {
        pin ("A") {
            capacitance : 0.0040000000;
            direction : "input";
            fall_capacitance : 0.0038000000;
            rise_capacitance : 0.0042000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("case__nor") {
        pin ("A") {
            capacitance : 0.0020000000;
            fall_capacitance : 0.0019000000;
            rise_capacitance : 0.0021000000;
        }
        pin ("B") {
            capacitance : 0.0025000000;
            fall_capacitance : 0.0024000000;
            rise_capacitance : 0.0026000000;
        }
    }
    cell ("case__ebuf") {
        pin ("Z") {
            capacitance : 0.0030000000;
            direction : "output";
        }
    }
}
