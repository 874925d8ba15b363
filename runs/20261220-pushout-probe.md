# Run 20261220-pushout-probe

Clock-to-Q of hd dfrtp_1 at its pass-fail setup time, against a relaxed skew.

| item | value |
|---|---|
| command | `python studies/pushout_probe.py 20261220-pushout-probe` |
| corner | tt_025C_1v80, extracted netlist (`parasitics = "c"`) |
| point | setup_rising, D rising, CLK and D slews 0.5 ns, Q load 9.3508 fF |
| machine | 8 cores, one ngspice thread |

| figure | value |
|---|---|
| setup time, pass-fail criterion | 84.84 ps |
| clock-to-Q at a skew of -2 ns | 506.88 ps |
| clock-to-Q at the setup time | 967.57 ps |
| ratio | 1.909 |

At the pass-fail setup time the clock-to-Q delay is almost twice its relaxed
value, already at the nominal supply. A path timed with this setup time and
the relaxed clock-to-Q table is optimistic by about 460 ps at this point.
