# OpenSTA: time the mapped netlist against the library it was mapped onto
read_liberty $::env(MAP_LIBERTY)
read_verilog $::env(MAP_NETLIST)
link_design $::env(MAP_TOP)
read_sdc $::env(MAP_SDC)

report_checks -path_delay max -digits 3
