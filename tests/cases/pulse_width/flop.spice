* Stand-in for sky130_fd_sc_hd__dfrtp_1 built from controlled sources, with latches that never
* regenerate, so a pulse that ends early leaves Q at a level between the rails. Q carries a
* glitch of glitch times the supply toward the other rail for about 25 ps after every fast
* fall of CLK.
.param glitch=0

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q

* Smooth gates (tanh over 50 mV), so that no gate opens on whichever step crosses its threshold.
* The master closes above 30% of the supply and the slave opens above 70%, so that a slow clock
* never opens both at once.
.func above(x, share) {0.5 * (1 + tanh((x - share * v(VPWR)) / 0.05))}
.func high(x) {above(x, 0.5)}

* master follows D while CLK is low (1 kOhm), slave follows the master while CLK is high (5 kOhm),
* and RESET_B low clears both (5 kOhm)
Bmaster VGND m I = (v(D) - v(m)) * 1e-3 * (1 - above(v(CLK), 0.3)) - v(m) * 2e-4 * (1 - high(v(RESET_B)))
Cmaster m VGND 10f
Bslave VGND s I = (v(m) - v(s)) * 2e-4 * above(v(CLK), 0.7) - v(s) * 2e-4 * (1 - high(v(RESET_B)))
Cslave s VGND 10f

* Q follows the slave through 2 kOhm
Bbuffer VGND qs I = (v(s) - v(qs)) * 5e-4
Cbuffer qs VGND 10f

* one-shot after a fall of CLK: k lags the inverted clock by 50 ps
Bshot VGND k I = (v(VPWR) - v(CLK) - v(k)) * 2e-4
Cshot k VGND 10f
BQ Q VGND V = v(qs) + {glitch} * v(VPWR) * high(v(VPWR) - v(CLK) - v(k)) * (1 - 2 * high(v(qs)))
.ends
