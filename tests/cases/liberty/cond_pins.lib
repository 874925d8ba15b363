/* Own case for the condition tests, numbers made up: conditions that name bus bits, a whole bus, bundle members and pg pins */
library ("cond_pins") {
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
    type ("cond_bus2") {
        base_type : "array";
        data_type : "bit";
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
        downto : "true";
    }

    cell ("cond_mux") {
        area : 3.0;
        leakage_power () {
            value : 0.001;
            when : "D[1] & !D[0]";
        }
        leakage_power () {
            value : 0.002;
            when : "S0 | S1";
        }
        leakage_power () {
            value : 0.003;
            when : "VPWR & !S";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        bus ("D") {
            bus_type : "cond_bus2";
            direction : "input";
            capacitance : 0.002;
            pin ("D[0]") {
                capacitance : 0.002;
            }
        }
        bundle ("S") {
            members ("S0", "S1");
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(D[0] & !S0) | (D[1] & S0)";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                sdf_cond : "S0==1'b0 && D[1]==1'b1";
                when : "!S0 & D";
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
