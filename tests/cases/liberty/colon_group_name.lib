/* A colon inside an unquoted group name, as CCS noise libraries write it */
library ("hostile_colon") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    voltage_unit : "1V";
    cell ("hostile_inv") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            input_ccb (ccs_input_ccb_colon:a) {
                related_ccb_node : "VPWR";
            }
        }
    }
}
