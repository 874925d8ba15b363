/* Made-up scalar tables for the path tests; no figure comes from a simulation. */
library (path_small) {
  define (vilscale_constraint_criterion, library, string);
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  default_operating_conditions : "tt_025C_1v80";
  vilscale_constraint_criterion : "pass_fail";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  cell (sky130_fd_sc_hd__inv_8) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.03"); }
        cell_fall (scalar) { values ("0.04"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__a21oi_2) {
    area : 10.0;
    pin (A1) {
      direction : input;
      capacitance : 0.004;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.08"); }
        cell_fall (scalar) { values ("0.06"); }
        fall_transition (scalar) { values ("0.04"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.08"); }
        cell_fall (scalar) { values ("0.06"); }
        fall_transition (scalar) { values ("0.04"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.08"); }
        cell_fall (scalar) { values ("0.06"); }
        fall_transition (scalar) { values ("0.04"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__dfrtp_1) {
    area : 25.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.2"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.05"); }
        fall_constraint (scalar) { values ("-0.1"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.4"); }
        rise_transition (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.35"); }
        fall_transition (scalar) { values ("0.08"); }
      }
    }
  }
}
