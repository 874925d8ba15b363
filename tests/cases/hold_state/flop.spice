* Stand-in for sky130_fd_sc_hd__dfrtp_1 built from controlled sources. Its data path is slower
* while Q is low (rlow) than while Q is high (rhigh), so the two prior states of Q need different
* holds, and Q carries a glitch of glitch times the supply, flat from 180 to 220 ps after the
* clock under test and gone 20 ps either side, so every time step of 20 ps or less sees its peak.
.param glitch=0 rlow=3k rhigh=1k

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q

* The gates are smooth (tanh over 50 mV) rather than switches, because a switch opens on
* whichever time step crosses its threshold and so moves the hold by up to a step.
.func high(x) {0.5 * (1 + tanh((x - 0.5 * v(VPWR)) / 0.05))}

* data path
Bpath VGND dd I = (v(D) - v(dd)) / ({rlow} + ({rhigh} - {rlow}) * high(v(s)))
Cpath dd VGND 10f

* master follows the data while CLK is low, through 100 Ohm
Bmaster VGND m I = (v(dd) - v(m)) * 0.01 * (1 - high(v(CLK)))
Cmaster m VGND 10f

* slave follows the master while CLK is high, through 10 kOhm, and RESET_B low clears it
Bslave VGND s I = (v(m) - v(s)) * 1e-4 * high(v(CLK))
Breset s VGND I = v(s) * 0.01 * (1 - high(v(RESET_B)))
Cslave s VGND 10f

* Q with its glitch toward the other rail
BQ Q VGND V = v(s) + {glitch} * v(VPWR) * min(1, max(0, (40p - abs(time - {tclk} - 200p)) / 20p))
+ * (1 - 2 * high(v(s)))
.ends
