# Run 20261221-clear-states

The clear arc of hd dfrtp_1 in both clock levels at the reset's fall, tt models, 1.8 V, 25 C, on the netlist that `signoff extract` writes from the kit's layout with parasitics "c".

## Our test deck against the library before the repair

`tests/test_clear_clock.py`'s own deck as commit 8209890 holds it (tests/cases/clear_clock/clear.sp: one capturing clock edge 1.5 ns before the reset's fall, a 1 ps step) at every row of tests/cases/clear_clock/cases.csv, against the single clear group (no `when`) of examples/vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib as run 20261221-examples wrote it. The figures were printed by a script that calls the test's own functions (simulate, clear_groups) on each row. The error is the table's against ngspice.

| CLK | D | RESET_B slew (ns) | Q load (fF) | cell_fall ngspice (ps) | table (ps) | error | fall_transition ngspice (ps) | table (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| high | high | 1.5 | 35.09 | 888.76 | 887.40 | -0.2% | 194.93 | 177.77 | -8.8% |
| high | high | 1.0754 | 35.09 | 756.85 | 745.93 | -1.4% | 187.06 | 173.68 | -7.2% |
| high | high | 1.5 | 66.8 | 998.55 | 990.49 | -0.8% | 309.89 | 294.94 | -4.8% |
| high | high | 0.8 | 5 | 529.47 | 525.53 | -0.7% | 65.74 | 70.25 | +6.9% |
| low | high | 1.0754 | 35.09 | 758.38 | 745.93 | -1.6% | 171.72 | 173.68 | +1.1% |
| low | high | 1.5 | 35.09 | 887.96 | 887.40 | -0.1% | 174.69 | 177.77 | +1.8% |
| low | low | 1.0754 | 35.09 | 758.38 | 745.93 | -1.6% | 171.72 | 173.68 | +1.1% |
| high | low | 1.0754 | 35.09 | 756.85 | 745.93 | -1.4% | 187.06 | 173.68 | -7.2% |
| high | high | 1.3 | 35.09 | 828.79 | 820.76 | -1.0% | 191.24 | 175.84 | -8.0% |
| high | high | 1.0754 | 50 | 810.98 | 794.90 | -2.0% | 241.96 | 227.11 | -6.1% |

Rows past 5 percent or 2 ps fail the test. D's level changes nothing in either clock level.

## Our test deck against the library after the repair

The same rows, with the test deck as it is now (Q held high through a second clock edge before the reset's fall), against the two clear groups of examples/vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib as run 20261221-clear wrote it. Every row passes.

| CLK | D | RESET_B slew (ns) | Q load (fF) | cell_fall ngspice (ps) | table (ps) | error | fall_transition ngspice (ps) | table (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| high | high | 1.5 | 35.09 | 892.88 | 888.75 | -0.5% | 194.62 | 196.31 | +0.9% |
| high | high | 1.0754 | 35.09 | 760.12 | 745.85 | -1.9% | 186.91 | 187.14 | +0.1% |
| high | high | 1.5 | 66.8 | 1002.29 | 1002.92 | +0.1% | 309.44 | 310.03 | +0.2% |
| high | high | 0.8 | 5 | 531.99 | 523.08 | -1.7% | 66.36 | 65.72 | -1.0% |
| low | high | 1.0754 | 35.09 | 758.39 | 745.93 | -1.6% | 171.72 | 173.68 | +1.1% |
| low | high | 1.5 | 35.09 | 887.98 | 887.40 | -0.1% | 174.70 | 177.77 | +1.8% |
| low | low | 1.0754 | 35.09 | 758.39 | 745.93 | -1.6% | 171.73 | 173.68 | +1.1% |
| high | low | 1.0754 | 35.09 | 760.12 | 745.85 | -1.9% | 186.91 | 187.14 | +0.1% |
| high | high | 1.3 | 35.09 | 832.53 | 821.44 | -1.3% | 191.01 | 191.99 | +0.5% |
| high | high | 1.0754 | 50 | 814.12 | 798.82 | -1.9% | 241.72 | 243.14 | +0.6% |
| high | high | 1.075 | 0.9136 | 581.26 | 570.31 | -1.9% | 54.43 | 53.49 | -1.7% |
| low | high | 1.075 | 0.9136 | 581.18 | 570.08 | -1.9% | 55.93 | 54.85 | -1.9% |


## History before the reset's fall

signoff's arcs check of the first build with both groups (run 20261221-clear, before its CLK deck held Q through a second edge) failed the CLK group between grid points, at 1.075 ns and 0.9136 fF: table 51.61 ps, ngspice 55.10 ps. The cause is Q's history. The decks below are the test deck of commit 8209890 with its sources changed, run with ngspice in batch mode and a 1 ps step. The scratch decks are not in the repository.

| clock at the fall | history | 1.075 ns, 0.9136 fF: cell_fall, fall_transition (ps) | 1.5 ns, 35.09 fF: cell_fall, fall_transition (ps) |
|---|---|---|---|
| high | reset asserted, Q rose at the clock's last edge, reset falls 1.5 ns later | 578.67, 52.67 | 888.76, 194.93 |
| high | the same, reset falls 6 ns later | 578.69, 52.66 | |
| high | Q already high at the clock's last edge (one more clock pulse) | 581.26, 54.43 | 892.85, 194.64 |
| high | the same after three more pulses | 581.37, 54.51 | |
| high | the same, reset falls 6 ns after the edge | 581.26, 54.42 | |
| high | RESET_B never asserted, Q from the operating point, one clock edge | 582.06, 54.99 | 894.36, 194.48 |
| high | signoff's own bench for that item replayed, at its own step and at 1 ps | 581.99, 55.10 and 582.18, 55.00 | |
| low | Q rose at the clock's last edge | 581.18, 55.93 | 887.96, 174.69 |
| low | Q already high at the clock's last edge | 581.20, 55.94 | 888.01, 174.71 |
| low | RESET_B never asserted | 581.69, 56.14 | 889.07, 174.97 |

The first row with signoff's solver options (gear, reltol 1e-3) or with the kit's model files as signoff includes them gives 52.68 and 52.67 ps, so neither the options nor the model copy make the difference.

## The reviewer's runs

The plan of the repair was given with the requirement to one reviewer, whose findings are in the design review (R38 to R44). Its decks were written in a scratch folder and are not in the repository. They use the same netlist and model copy, ngspice in batch mode with one thread, and a 1 ps step. They set Q on the clock's last edge, the history that the CLK deck had before commit 088bc9f, so the D-level and clock-edge figures below are for that history; the rows of the tables above with D low hold the current one.

| case | figure |
|---|---|
| the clock-high group as the plan builds it, through `characterise_arc` with the clock source changed in the process | 8 x 7 grid, 78 full and 104 trial points, no error, 210 s of one ngspice process |
| that table against 315 direct runs off the grid (15 slews by 21 loads) | worst fall_transition +2.56 percent (0.3744 ns, 1.327 fF), worst cell_fall -2.15 percent |
| the clock-low table of run 20261221-examples against the same sweep with the clock low | worst cell_fall -2.47 percent (1.075 ns, 15 fF) |
| D low against D high, 9 points in each clock level | equal within 0.01 ps |
| a clock edge (rising or falling, 0.1 ns ramp) swept through the reset's fall, against the slower static level | fall_transition at most +2.58 percent (0.8 ns, 5 fF: 72.94 against 71.10 ps), +1.67 percent at 1.5 ns and 66.8 fF, +1.60 percent at 0.01 ns and 35.09 fF; cell_fall at most +0.94 percent (1.5 ns, 174.9 fF) |
| the test deck's row at 1.5 ns and 66.8 fF with a 0.5 ps step, and with a 6 ns gap before the reset's fall | 309.89 and 310.06 ps against 309.89 ps at 1 ps and 1.5 ns |
| OpenSTA on a scratch library with both groups, the CLK group's fall_transition times 1.10 and cell_fall times 0.99 | read with no warning; `-max` took the delay from `!CLK` and the slew from `CLK`; reset-to-Q is timed only with `sta_preset_clear_arcs_enabled` set |
