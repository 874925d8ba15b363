library ("nokit_small") {
  /* a two-cell library of our own for the comparison tests */
  define(vilscale_run, library, string);
  time_unit : "1ns";
  vilscale_run : "first";
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2");
    index_2("1, 2");
  }
  cell ("nokit__inv_1") {
    area : 3.75;
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.1");
          values("0.020, 0.400", "0.090, 0.610");
        }
      }
    }
  }
}
