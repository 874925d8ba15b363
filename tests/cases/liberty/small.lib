/* Small library for the reader and writer tests */
library ("vilscale_small") {
    define(char_note, cell, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_wire_load_mode : top
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "typical";
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.01, 0.1");
    }
    lu_table_template ("setup_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.05, 0.5");
        index_2("0.05, 0.5");
    }

    cell ("small_inv") {
        area : 3.5;
        char_note : "made up \"for\" tests";
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.02, 0.05, 0.30", \
                           "0.04, 0.08, 0.35", \
                           "0.20, 0.26, 0.60");
                }
                cell_fall ("delay_3x3") {
                    values("0.015, 0.04, 0.25", \
                           "0.03, 0.07, 0.30", \
                           "0.18, 0.22, 0.50");
                }
                rise_transition ("delay_3x3") {
                    values("0.01, 0.04, 0.40", \
                           "0.05, 0.09, 0.45", \
                           "0.30, 0.35, 0.70");
                }
                fall_transition ("delay_3x3") {
                    values("0.01, 0.03, 0.30", \
                           "0.04, 0.07, 0.33", \
                           "0.25, 0.28, 0.55");
                }
            }
        }
    }

    cell ("small_dff") {
        area : 20.0;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("setup_2x2") {
                    index_1("0.05, 0.5");
                    index_2("0.05, 0.5");
                    values("0.06, 0.11", "0.04, 0.09");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("setup_2x2") {
                    values("-0.03, 0.02", "-0.01, 0.04");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.05;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("scalar") {
                    values("0.3");
                }
                cell_fall ("scalar") {
                    values("0.28");
                }
                rise_transition ("scalar") {
                    values("0.05");
                }
                fall_transition ("scalar") {
                    values("0.04");
                }
            }
        }
    }
}
