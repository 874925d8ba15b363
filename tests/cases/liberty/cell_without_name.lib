/* A cell group with no name between its parentheses */
library ("hostile_unnamed_cell") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("hostile_inv") {
        area : 3.75;
    }
    cell () {
        area : 7.5;
        pin ("A") {
            direction : input;
            capacitance : 0.004;
        }
    }
}
