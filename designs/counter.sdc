# Clock of designs/counter.v
create_clock -name clk -period 10 [get_ports clk]
