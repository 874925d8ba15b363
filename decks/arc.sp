* vilscale delay and transition deck for @cell@ at @corner@
.lib "@models@" @section@
.include "@netlist@"
.param vdd=@vdd@ ramp=100p cload=1f tail=1n
.temp @temp@

VVPWR VPWR 0 {vdd}
VVPB VPB 0 {vdd}
VVGND VGND 0 0
VVNB VNB 0 0
@sources@
Xdut @ports@ @cell@
Cload @output@ 0 {cload}

.control
save @saved@
@points@
quit
.endc
.end
