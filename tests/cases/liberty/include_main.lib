/* The cells come from another file, named relative to the working directory */
library ("hostile_include") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("hostile_first") {
        area : 1.25;
    }
    include_file(include_cells.inc);
    cell ("hostile_last") {
        area : 2.5;
    }
}
