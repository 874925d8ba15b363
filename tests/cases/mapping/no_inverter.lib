/* Input for the refusal test of vilscale map only, with made-up table values */
library ("mc_no_inverter") {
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
    cell ("mc_buf_1") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.3", "0.09, 0.4");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.2", "0.08, 0.3");
                }
            }
        }
    }

    cell ("mc_einvp_1") {
        area : 7.5;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("TE") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Z") {
            direction : output;
            function : "!A";
            three_state : "!TE";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    values("0.03, 0.4", "0.1, 0.5");
                }
                cell_fall ("delay_2x2") {
                    values("0.02, 0.3", "0.09, 0.4");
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
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.3", "0.09, 0.4");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.2", "0.08, 0.3");
                }
            }
            timing () {
                related_pin : "B1";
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

    cell ("mc_dfrtp_1") {
        area : 25.0;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    values("0.02, 0.3", "0.09, 0.4");
                }
                cell_fall ("delay_2x2") {
                    values("0.01, 0.2", "0.08, 0.3");
                }
            }
        }
    }
}
