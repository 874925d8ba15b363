/* The included file does not exist */
library ("hostile_include_missing") {
    time_unit : "1ns";
    cell ("hostile_first") {
        area : 1.25;
    }
    include_file(include_absent.inc);
}
