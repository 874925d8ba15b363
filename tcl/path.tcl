# Short timed path in OpenSTA, driven by vilscale path through the environment

proc setting {name} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
  return $::env($name)
}

proc section {name} {
  puts "== vilscale section $name"
}

set late [setting VILSCALE_LATE]
set early [setting VILSCALE_EARLY]
set netlist [setting VILSCALE_NETLIST]
set design [setting VILSCALE_DESIGN]
set sdf [setting VILSCALE_SDF]

# libraries
# OpenSTA warns when a second library of the same name is read, so one file
# given for both analyses is read once and serves both.
if {[file normalize $late] eq [file normalize $early]} {
  read_liberty $late
} else {
  read_liberty -max $late
  read_liberty -min $early
}
read_verilog $netlist
link_design $design

if {[setting VILSCALE_STEP] eq "sdf"} {
  read_sdf $sdf
  section sdf
  report_annotated_delay
  exit
}

set_operating_conditions -analysis_type on_chip_variation
read_spef -pin_cap_included [setting VILSCALE_SPEF]

# clock and inputs
set clock [setting VILSCALE_CLOCK]
create_clock -name $clock -period [setting VILSCALE_PERIOD] [get_ports $clock]
set_propagated_clock [get_clocks $clock]
set_input_transition [setting VILSCALE_SLEW] [all_inputs]
foreach {port level} [setting VILSCALE_CASES] {
  set_case_analysis $level [get_ports $port]
}

# arrival and slack at the capture D pin
set endpoint [get_pins [setting VILSCALE_ENDPOINT]]
foreach edge {rise fall} {
  foreach delay {max min} {
    section "$delay $edge"
    report_checks -${edge}_to $endpoint -path_delay $delay -format json
    report_checks -${edge}_to $endpoint -path_delay $delay -format full_clock_expanded -fields {slew cap} -digits 4
  }
}

write_sdf -no_timestamp -no_version $sdf
section written
