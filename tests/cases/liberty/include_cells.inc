/* Cells read into include_main.lib */
cell ("hostile_inv") {
    area : 3.75;
    pin ("A") {
        direction : input;
        capacitance : 0.002;
    }
}
cell ("hostile_buf") {
    area : 7.5;
}
