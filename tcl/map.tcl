# Yosys: map one design onto one Liberty library (run with yosys -c)
yosys -import

set liberty $::env(MAP_LIBERTY)
set design $::env(MAP_DESIGN)
set top $::env(MAP_TOP)
set netlist $::env(MAP_NETLIST)

# Read
read_liberty -lib $liberty
read_verilog $design

# Generic synthesis
# Yosys's own ABC run inside synth and the default script of abc -liberty both
# start with scorr, which warns on every design once its flops are taken out.
# We skip the first and give the second a script without scorr to keep the log
# free of warnings that say nothing about the library.
synth -top $top -noabc

# Flops, then logic
dfflibmap -liberty $liberty
abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put}

# Clean up and check
opt_clean -purge
check
stat -liberty $liberty

# Gate-level netlist
write_verilog -noexpr -noattr $netlist
