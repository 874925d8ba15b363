* vilscale input capacitance deck for @cell@ at @corner@
.lib "@models@" @section@
.include "@netlist@"
.param vdd=@vdd@ ramp=@ramp@ @parameters@
.temp @temp@

VVPWR VPWR 0 {vdd}
VVPB VPB 0 {vdd}
VVGND VGND 0 0
VVNB VNB 0 0
@sources@
Xdut @ports@ @cell@
@loads@

.control
save @saved@
@points@
quit
.endc
.end
