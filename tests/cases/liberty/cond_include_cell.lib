library (t) {
  cell (c2) {
    pin (A) { direction : input; }
    include_file(cond_include_pins.lib);
  }
}
