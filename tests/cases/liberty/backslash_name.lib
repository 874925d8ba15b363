library ("hostile_backslash") {
  /* A cell name with a backslash that escapes nothing, in the writer's own layout */
  time_unit : "1ns";
  capacitive_load_unit(1, "pf");

  cell ("nokit\inv_1") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
  }
}
