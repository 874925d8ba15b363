/* Input for the refusal test of vilscale map only, with made-up table values */
library ("mc_garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.8;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.5");
        index_2("0.001, 0.05");
    }
    cell ("mc_inv_1") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.3", "0.09, 0.4");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.2", "0.08, 0.3");
                }
            }
        }
    }

    cell ("mc_a21oi_1") {
        area : 5.0;
        pin ("A1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.3", "0.09, 0.4");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.2", "0.08, 0.3");
