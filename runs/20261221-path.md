# Run 20261221-path: the short timed path against OpenSTA

Run on 2026-12-21 from 13:46 to 13:51 UTC with `vilscale path` at commit cdb217c012a243a5cabc7a8dea3d7c4e5f8d4ba7, on a machine of 8 processors (AMD EPYC) with every process pinned to CPU 7. The load average (1, 5 and 15 minutes) was 9.07 9.97 10.00 at the start and 10.98 10.60 10.27 at the end.

The library is our own merged sample library at tt_025C_1v80, built in a scratch clone of the branch that adds hd a21oi_2, at its commit a0e9054. There `make setup`, `vilscale netlist` and `vilscale models` ran on the four sample cells, then `vilscale char --corner tt_025C_1v80 --run 20261221-path-library --jobs 1` on the same cells and `scripts/merge_sample` on them. Its constraint criterion is `pass_fail`. The same file was given as the late and the early library.

| input | content hash (SHA-256) |
|---|---|
| vilscale_merged__tt_025C_1v80.lib | 78a6d38feb7df8e5 |
| the model copy, build/models/sky130.lib.spice | 39ac28a70f700f01 |
| sky130_fd_sc_hd__a21oi_2.spice | 58dcf63097aae51f |
| sky130_fd_sc_hd__dfrtp_1.spice | 53869dea9d606171 |
| sky130_fd_sc_hd__inv_8.spice | 6ec7ee66d24855f8 |
| designs/path_short.v | e52a58986da12aae |
| decks/path.sp | 5e4a0645a3043f19 |
| tcl/path.tcl | 8ec6a7ec5a5b2838 |

The command, run from the worktree with CLONE standing for the scratch clone:

    taskset -c 7 build/venv/bin/vilscale path \
      --late CLONE/build/liberty/tt_025C_1v80/vilscale_merged__tt_025C_1v80.lib \
      --early CLONE/build/liberty/tt_025C_1v80/vilscale_merged__tt_025C_1v80.lib \
      --extracted CLONE/build/extracted --models CLONE/build/models/sky130.lib.spice \
      --out CLONE/build/path2 --jobs 1

The clock period is 2 ns, every input ramp has a slew of 0.1 ns, and every net carries 5 fF of wire capacitance. Both sta sessions printed no warning and no error, and the second one annotated all 25 arcs from the written SDF.

## Figures

| figure | data at D | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|
| arrival max | rise | 685.9 | 691.4 | 0.81% |
| arrival min | rise | 685.9 | 686.3 | 0.06% |
| setup slack | rise | 1324.0 | 1307.2 | -1.27% |
| hold slack | rise | 659.9 | 681.9 | 3.34% |
| arrival max | fall | 622.5 | 611.3 | -1.80% |
| arrival min | fall | 622.5 | 611.3 | -1.80% |
| setup slack | fall | 1346.0 | 1355.4 | 0.70% |
| hold slack | fall | 611.6 | 609.1 | -0.41% |

Every figure is within the 10% bound, and the worst is the hold slack with data rising, at +3.34%. The ngspice arrival of the max row comes from the setup deck and that of the min row from the hold deck. They differ by 5 ps with data rising because the launch flop and the AOI have a different history before the edge in the two decks.

## Time

| part | wall s | CPU s |
|---|---|---|
| both sta sessions | 0.2 | 0.1 |
| ngspice, four decks one after the other | 274.6 | 272.1 |
| the whole command | 275.1 | 272.5 |

Each deck took 16 or 17 transients (a scout, the failing end and 14 or 15 bisection steps).
