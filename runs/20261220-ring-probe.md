# Run 20261220-ring-probe

CPU time of one 31-stage hd inv_1 ring transient, as the planned RO decks
would run it.

| item | value |
|---|---|
| command | `python studies/ring_probe.py 20261220-ring-probe` |
| corner | tt_025C_1v80, extracted netlist (`parasitics = "c"`), no mismatch |
| length | 9 periods (3 of settling, 5 measured, one spare) |
| machine | 8 cores, one ngspice thread, other jobs running |

| figure | value |
|---|---|
| period | 2.3372 ns |
| 20-80 edge at a stage | 40.40 ps |
| step (a fiftieth of the full-swing edge) | 1.351 ps |
| CPU time, 5 ps step, 30 ns | 8.5 s |
| CPU time, 1.351 ps step, 9 periods | 13.7 s |

Loading the models alone takes 5.4 to 5.5 s of CPU (two runs of a deck with
only the `.lib` line, same machine), so one transient at the project's step
rule costs about 8 s when a control loop shares the models.
