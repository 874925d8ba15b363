/* Library header in picoseconds and femtofarads, own input for the unit tests */
library ("vilscale_header_ps") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "ff");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.75;
}
