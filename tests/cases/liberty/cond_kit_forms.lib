/* Own case for the condition tests, numbers made up: a when and an sdf_cond of every form the kits use, in every group that the kits put them in */
library ("cond_kit_forms") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);

    cell ("cond_inv") {
        area : 1.0;
        leakage_power () {
            value : 0.001;
            when : "A";
        }
        leakage_power () {
            value : 0.002;
            when : "!A";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                related_pin : "A";
                when : "(A)";
                rise_power ("scalar") {
                    values ("0.002");
                }
                fall_power ("scalar") {
                    values ("0.002");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "(!A)";
                rise_power ("scalar") {
                    values ("0.002");
                }
                fall_power ("scalar") {
                    values ("0.002");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                sdf_cond : "A==1'b1";
                when : "A";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.05");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                sdf_cond : "A==1'b0";
                when : "!A";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.05");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
        }
    }

    cell ("cond_a21bo") {
        area : 2.0;
        leakage_power () {
            value : 0.003;
            when : "!A1&!A2&!B1_N";
        }
        leakage_power () {
            value : 0.004;
            when : "A1&!A2&B1_N";
        }
        leakage_power () {
            value : 0.005;
            when : "A1&A2&B1_N";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                related_pin : "A1";
                when : "(A2&!B1_N)";
                rise_power ("scalar") {
                    values ("0.002");
                }
                fall_power ("scalar") {
                    values ("0.002");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "(!A2&B1_N)";
                rise_power ("scalar") {
                    values ("0.002");
                }
                fall_power ("scalar") {
                    values ("0.002");
                }
            }
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B1_N") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A1&A2) | (!B1_N)";
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                sdf_cond : "A2==1'b1&&B1_N==1'b1";
                when : "(A2&B1_N)";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.05");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                sdf_cond : "A2==1'b1&&B1N==1'b0";
                when : "(A2&!B1_N)";
                cell_rise ("scalar") {
                    values ("0.1");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.05");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
        }
    }
}
