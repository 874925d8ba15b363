* vilscale second method for the input capacitance of @cell@ at @corner@: RC delay behind a resistor
.lib "@models@" @section@
.include "@netlist@"
.param vdd=@vdd@
.temp @temp@

VVPWR VPWR 0 {vdd}
VVPB VPB 0 {vdd}
VVGND VGND 0 0
VVNB VNB 0 0
Vsource source 0 pwl(0 0 50p 0 51p {vdd} @stop@ {vdd})
Rdrive source @pin@ @resistance@
@quiet@
Xdut @ports@ @cell@
@loads@

.control
save v(source) v(@pin@)
tran 0.05p @stop@ 0 0.5p
meas tran rc_delay trig v(source) val=@half@ rise=1 targ v(@pin@) val=@half@ rise=1
echo "vs.rc_delay = $&rc_delay"
quit
.endc
.end
