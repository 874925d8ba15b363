# Run 20261221-cost-side: cost of the delay jobs before and after the cost repair

The two jobs that the cost repair set out to make cheaper, hd inv_8's delay and transition job and hd dfrtp_1's CLK to Q job, were run side by side on one machine with the code before the repair (commit a1e38c4, the kit's full model section, every tested midpoint in full) and after it (commit a5e9e8a, the cut-down model copy and trial runs of tested midpoints). Each job ran as a pool worker runs it, through `studies/job_cost.py`, on the netlists extracted by `vilscale netlist` and at tt_025C_1v80.

Each command was timed as a whole process, three runs of each in turn (after, before, after, ...), with no warm-up run; the inv_8 pair was pinned to two cores and the dfrtp_1 pair to two others of the 8-core machine, while a CI run used two more. The figures are the medians of the three runs and of the three ratios taken pair by pair. Whole-process CPU includes reading the kit's Liberty file and Python's start, about 3 s a run.

| job | CPU before (s) | CPU after (s) | ratio after / before |
|---|---|---|---|
| hd inv_8 delay and transition | 205.5 | 171.6 | 0.827 |
| hd dfrtp_1 CLK to Q | 269.4 | 194.5 | 0.713 |
| both | 474.9 | 366.1 | 0.771 |

The two jobs together took 22.9 percent less CPU. In the last run of each command, `studies/job_cost.py compare` found the grid and every value of the four tables identical before and after, for both jobs (inv_8 11 x 15, dfrtp_1 7 x 7).

| job | ngspice processes before, after | points with full runs before, after | trial points after |
|---|---|---|---|
| hd inv_8 delay and transition | 9, 14 | 423, 266 | 374 |
| hd dfrtp_1 CLK to Q | 5, 6 | 133, 63 | 84 |

An earlier side-by-side run of the same method, all four jobs at once without pinning, gave 198.3 s before and 161.7 s after for inv_8 and 252.0 s and 199.3 s for dfrtp_1 (ngspice CPU only), 19.8 percent less for both, with the same grids and values.

Commands, from the repository root with build/extracted and build/models in place:

    python studies/job_cost.py BEFORE_TREE sky130_fd_sc_hd__inv_8 arc 0 before_inv_8.json
    python studies/job_cost.py AFTER_TREE sky130_fd_sc_hd__inv_8 arc 0 after_inv_8.json build/models/sky130.lib.spice
    python studies/job_cost.py compare before_inv_8.json after_inv_8.json

and the same with sky130_fd_sc_hd__dfrtp_1.

## Library values

`python studies/same_values.py` compared the library of run 20261221-cost (CI on commit ac72623, after the repair) with that of run 20261220-repair (CI on commit 596b4aa, before it, kept in examples/ until this change): no difference outside comments and the run name, so every table value, index, capacitance and constraint is the same. The two CI runs on commits 73263c3 and 778bb92 that came before run 20261221-cost wrote the same values too.
