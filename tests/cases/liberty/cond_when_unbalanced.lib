/* Own case for the condition tests, numbers made up: the when of cell cond_bad is unbalanced */
library ("cond_when_unbalanced") {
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

    cell ("cond_keep") {
        area : 1.0;
        leakage_power () {
            value : 0.001;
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
        }
    }

    cell ("cond_bad") {
        area : 1.0;
        leakage_power () {
            value : 0.001;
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
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                sdf_cond : "A==1'b1";
                when : "(A & !A";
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
