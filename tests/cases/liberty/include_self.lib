/* The file includes itself */
library ("hostile_include_self") {
    time_unit : "1ns";
    include_file(include_self.lib);
}
