* vilscale setup and hold deck for @cell@ at @corner@
.lib "@models@" @section@
.include "@netlist@"
.temp @temp@

* point and skew, set by the control script
.param vdd=@vdd@ skew=0 tclk=1n
.param rclk=10p rdata=10p rprep=10p cfrac=0.5 dfrac=0.5
.param dprep=0 dbefore=0 dafter=0
.param release=10p capture=20p drop=30p move=40p

* supplies and idle inputs
VVPWR VPWR 0 {vdd}
VVPB VPB 0 {vdd}
VVGND VGND 0 0
VVNB VNB 0 0
@idle@

* reset pulse, capture of the prepared state, edge under test
V@reset@ @reset@ 0 pwl(0 0 {release} 0 {release+rprep} {vdd})
V@clock@ @clock@ 0 pwl(0 0 {capture} 0 {capture+rprep} {vdd} {drop} {vdd} {drop+rprep} 0
+ {tclk-cfrac*rclk} 0 {tclk+(1-cfrac)*rclk} {vdd})
V@data@ @data@ 0 pwl(0 {dprep*vdd} {move} {dprep*vdd} {move+rprep} {dbefore*vdd}
+ {tclk+skew-dfrac*rdata} {dbefore*vdd} {tclk+skew+(1-dfrac)*rdata} {dafter*vdd})

Xdut @ports@ @cell@
Cload @output@ 0 @load@

.control
save v(@output@)
@script@
quit
.endc
.end
