Budgets
=======

These are the measured times of the CI flow, in place of the plan's
estimates. Each table names the run it comes from, and every figure in it
stands in that run's report under runs/. A CI run is ``bash .ci/run`` on a
fresh clone with an empty HOME, pinned with ``taskset`` to 2 cores of an
8-core machine. CI on a real 2-core machine has not been run.

CI stages
---------

Run 20261221-clearci ran commit 0f48299.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s), run 20261221-clearci
   * - virtual environment and package
     - 13
   * - pytest
     - 652
   * - extraction of the six netlists
     - 1
   * - the cut-down model copy
     - 1
   * - characterisation of the sample (hd inv_8, a21oi_2, nand2_1, buf_1 and dfrtp_1, hdll inv_8)
     - 1211
   * - merge of the hd and hdll libraries
     - 0
   * - mapping of designs/counter.v (``vilscale map``)
     - 0
   * - the short timed path (``vilscale path``)
     - 80
   * - ``signoff run signoff/sample.toml`` with its three planted faults
     - 146
   * - ``signoff run signoff/sample_hd.toml``
     - 7
   * - ``signoff run signoff/sample_hdll.toml``
     - 3
   * - sum of the stages
     - 2114
   * - CI total
     - 2114

The stages are timed in whole seconds. The time-unit fault's build
characterises hd inv_8 again inside ``signoff run``, so the sign-off stage of
the merge holds a second characterisation of that cell. The flop's six
constraint tables come from the committed file, and CI bisects ten of their
points again (the job ``committed0`` below).

Characterisation jobs
---------------------

The CPU and wall time of every job come from the run's report.

.. list-table::
   :header-rows: 1

   * - cell
     - job
     - CPU (s), run 20261221-clearci
     - wall (s), run 20261221-clearci
   * - hd inv_8
     - delay and transition, A->Y
     - 125.2
     - 197.9
   * - hd inv_8
     - input capacitance
     - 0.2
     - 0.2
   * - hd a21oi_2
     - delay and transition, A1->Y when A2&!B1
     - 66.2
     - 76.4
   * - hd a21oi_2
     - delay and transition, A2->Y when A1&!B1
     - 50.3
     - 52.0
   * - hd a21oi_2
     - delay and transition, B1->Y when !A1&!A2
     - 92.6
     - 93.0
   * - hd a21oi_2
     - delay and transition, B1->Y when !A1&A2
     - 90.9
     - 91.3
   * - hd a21oi_2
     - delay and transition, B1->Y when A1&!A2
     - 92.9
     - 93.2
   * - hd a21oi_2
     - input capacitance
     - 0.3
     - 0.3
   * - hd nand2_1
     - delay and transition, A->Y when B
     - 34.5
     - 34.8
   * - hd nand2_1
     - delay and transition, B->Y when A
     - 33.3
     - 33.6
   * - hd nand2_1
     - input capacitance
     - 0.2
     - 0.2
   * - hd buf_1
     - delay and transition, A->X
     - 22.5
     - 22.7
   * - hd buf_1
     - input capacitance
     - 0.1
     - 0.1
   * - hd dfrtp_1
     - delay and transition, CLK->Q
     - 148.7
     - 148.9
   * - hd dfrtp_1
     - delay and transition, RESET_B->Q when !CLK
     - 272.7
     - 272.9
   * - hd dfrtp_1
     - delay and transition, RESET_B->Q when CLK
     - 302.5
     - 302.7
   * - hd dfrtp_1
     - input capacitance
     - 0.6
     - 0.6
   * - hd dfrtp_1
     - committed constraint tables, ten points bisected again
     - 321.8
     - 222.4
   * - hd dfrtp_1
     - minimum pulse width, four kinds refined
     - 582.5
     - 599.3
   * - hdll inv_8
     - delay and transition, A->Y
     - 127.3
     - 127.7
   * - hdll inv_8
     - input capacitance
     - 0.2
     - 0.2

``--jobs 2`` bounds the ngspice processes at two, those of the committed
tables' job included. The cells of both kit libraries share one pool, which
starts the long jobs first, so the short ones fill the slots at the end. The
largest peak memory of a job was 124.1 MB, the clock-high clear group of hd
dfrtp_1.

Setup and hold
--------------

Q's edge sets the step at the slow slews, which would multiply the cost of
those points if the whole search ran at that step. The two-stage search
(Characterisation method, Setup and hold) pays for it, because only its second
stage runs at the point's own step. Run 20261221-repair, in which CI still
searched each table afresh on a 3 x 3 start grid, measured each table:

.. list-table::
   :header-rows: 1

   * - table
     - step (ps), run 20261221-repair
     - transients, run 20261221-repair
     - CPU (s), run 20261221-repair
   * - setup, D rise
     - 0.3333 to 3.972
     - 188
     - 272.0
   * - setup, D fall
     - 0.3333 to 2.327
     - 189
     - 292.6
   * - hold, D rise
     - 0.3333 to 2.326
     - 212
     - 300.1
   * - hold, D fall
     - 0.3333 to 3.972
     - 211
     - 296.4

Each table's count holds one scout transient a point, the two stages, and
the four proof transients (two at half the step, two with the preparation
2 ns earlier). A hold table also holds the search at its state point with Q
already at the value it must keep. Every table's step was proven at the
first divisor (50), and neither hold table had to be searched both ways, so
no table was simulated again.

Campaign work
-------------

Refining the flop's constraint tables is campaign work, and CI takes its
result from campaign/. Run 20261221-campaign refined the six tables of hd
dfrtp_1 on 8 shared cores in 89 minutes: 24631.8 s of ngspice CPU for the
four setup and hold tables and 10506.1 s for recovery and removal, about
5900 s a table, against 241 to 281 s for a 3 x 3 start grid. CI bisects a
subset again instead, one grid corner and the off-grid point of each written
table, which took 499.5 s of CPU for ten points in run 20261221-examples.

In the same run the refined pulse-width job took 877 s of CPU (135.6 s for
CLK high, 262.4 s for CLK low, 231.2 s and 247.7 s for the two reset kinds),
most of it in the crossover bisections and the reset kinds' shared index. In
run 20261221-clear, on 6 cores, the two clear groups of hd dfrtp_1 took
284.8 s (clock low, 9 x 9) and 314.9 s (clock high, 8 x 7).

Tests
-----

pytest took 652 s in run 20261221-clearci. The long tests are those that run
ngspice, most of them on hd dfrtp_1: the comparison of the bisection with the second
simulation at three points (three sweeps at a 1 ps maximum step and three
bisections, three processes at a time, each sweep loading the kit's full model
section), the same sweep at a 0.5 ps maximum step, the comparison of the model
copy with the kit's section at one point of every deck kind, and the limit
cases of ``tests/test_constraints.py``. Every CI run prints its twelve slowest
tests, and the run report does not keep them, so no test's own time is given
here.

Model loading
-------------

Run 20261221-model-load (made by studies/model_load.py on commit 750f049)
timed whole ngspice processes on one thread that load hd inv_8's extracted
netlist with either the kit's section ``tt`` or the cut-down copy and solve
one operating point. The two ran in turn, nine counted pairs on 2 pinned
cores, and both gave the same output voltage in every run.

.. list-table::
   :header-rows: 1

   * - figure, median of nine runs
     - kit's section
     - copy
   * - wall time (s)
     - 7.060
     - 0.194
   * - CPU time (s)
     - 7.055
     - 0.191
   * - ngspice's own netlist loading time (s)
     - 7.003
     - 0.134
   * - peak memory (MiB)
     - 77.3
     - 26.9

Every ngspice process of a characterisation job loads its models once, so the
copy saves about 7 s of CPU a process. The second simulation of setup and hold
loads the kit's section on purpose, so it pays the full cost.

Reading Liberty
---------------

Run 20261221-parse-bench-all (made by studies/parse_bench.py on commit
82fc85b) timed our reader and OpenSTA's ``read_liberty`` on each of the 21
kit Liberty files the round trip reads, as whole processes, nine counted
pairs a file after one warm-up pair, both pinned to CPUs 6 and 7 of a machine
whose load average stood near 8. The median time of our reader was 1.00 to
1.46 times OpenSTA's, the greatest on sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib,
so every file meets the rule of at most 2. Peak memory was 1.25 to 1.39 times
OpenSTA's on 19 files and 4.92 and 4.73 times on the two ``ccsnoise`` files
(244.2 and 233.9 MiB against 49.6 and 49.5 MiB), which stand in signoff/pending. The same
file written on one line (54 MB), outside the rule, took 1.32 times
OpenSTA's time and 5.15 times its memory. Importing ``vilscale.liberty``
loads no numpy, which the reader needs only when a table's values are asked
for. The earlier run 20261221-parse-bench timed the hd typical library
alone.

The cost repair
---------------

CPU figures of this machine drift from day to day, so the repair was measured
side by side (run 20261221-cost-side): the inv_8 delay job and the dfrtp_1
CLK to Q job of the code before the repair and after it, each command three
times in turn on pinned cores. The two jobs together took 366 s of CPU after
the repair against 475 s before it, 23 percent less, with the same grids and
values. The repair loads the cut-down model copy (Model loading above), and a
tested midpoint that stays clear of the bound is decided by a trial run
without a scout.

Across days the CI figures don't show the gain. The constraint tables, whose
method only lost its model loads, took 186 to 271 s of CPU each in run
20261220-repair and 238 to 264 s each in run 20261221-cost, after the repair.
CI took 1241 s in run 20261220-repair and 1492 s in run 20261221-cost, whose
pytest stage was 144 s longer.

Not measured yet
----------------

The plan's CI table also holds the near-threshold sample, the basis, the RO
model, the dies, the paths, the mapping and four faults. None of those is
built yet, so none is measured. Two probes measured what the plan's RO
budget rests on (run 20261220-ring-probe): one 31-stage hd inv_1 ring
transient of 9 periods costs about 8 CPU s at the project's step rule, after
5.4 to 5.5 s of model loading. CI's planned 950 RO transients would take
about 2 CPU hours, so CI must reuse a committed model, as
``vilscale:study:ro-model`` in ``signoff/pending`` says.
