* vilscale 31-stage ring of @cell@ at @corner@, timing probe
.lib "@models@" @section@
.include "@netlist@"
.param vdd=@vdd@
.temp @temp@

VVPWR VPWR 0 {vdd}
VVGND VGND 0 0
@stages@
.ic v(n0)=0

.control
save n0
tran @step@ @stop@ 0 @step@
meas tran first when v(n0)=@half@ rise=3
meas tran last when v(n0)=@half@ rise=8
meas tran edge trig v(n0) val=@low@ rise=4 targ v(n0) val=@high@ rise=4
let period = (last - first) / 5
echo "vs.period = $&period"
echo "vs.edge = $&edge"
quit
.endc
.end
