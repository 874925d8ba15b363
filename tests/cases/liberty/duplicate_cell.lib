/* Two cells of one name, as left by a hand edit */
library ("hostile_duplicate_cell") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("hostile_inv") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
    }
    cell ("hostile_buf") {
        area : 5.0;
    }
    cell ("hostile_inv") {
        area : 7.5;
        pin ("A") {
            direction : input;
            capacitance : 0.004;
        }
    }
}
