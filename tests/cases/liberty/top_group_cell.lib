/* A cell cut out of a library, with no library group around it */
cell ("hostile_inv") {
    area : 3.75;
    pin ("A") {
        direction : input;
        capacitance : 0.002;
    }
}
