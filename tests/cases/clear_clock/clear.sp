* clear arc of @cell@ with the clock @clock_state@ and D @data_state@ at the reset's fall, tt 1.8 V 25 C
.lib "@models@" tt
.include "@netlist@"
.temp 25

* supplies
VVPWR VPWR 0 1.8
VVPB VPB 0 1.8
VVGND VGND 0 0
VVNB VNB 0 0

* Q is cleared from the start, captures a one on the clock edge at 0.5 ns,
* keeps it through the edge at 1.5 ns, and is cleared again by the reset's
* fall 1.5 ns after that edge, with the clock high or low again
VRESET_B RESET_B 0 pwl(0 0 0.1n 0 0.2n 1.8 @reset_fall@ 1.8 @reset_low@ 0)
VCLK CLK 0 pwl(0 0 0.5n 0 0.6n 1.8 1.1n 1.8 1.2n 0 1.5n 0 1.6n 1.8 2.1n 1.8 2.2n @clock_end@)
VD D 0 pwl(0 1.8 1.7n 1.8 1.8n @data_end@)

Xdut @ports@ @cell@
Cload Q 0 @load@

.control
set num_threads=1
save v(Q) v(RESET_B)
tran 1p @stop@ 0 1p
meas tran prepared find v(Q) at=@reset_fall@
meas tran cell_fall trig v(RESET_B) val=@delay_level@ fall=1 targ v(Q) val=@delay_level@ fall=1
meas tran fall_transition trig v(Q) val=@upper_level@ fall=1 targ v(Q) val=@lower_level@ fall=1
let final = v(Q)[length(v(Q)) - 1]
echo "vs.prepared = $&prepared"
echo "vs.cell_fall = $&cell_fall"
echo "vs.fall_transition = $&fall_transition"
echo "vs.final = $&final"
quit
.endc
.end
