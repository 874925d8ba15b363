Budgets
=======

These are the measured times of the CI flow, in place of the plan's
estimates. They come from run 20261220-repair (runs/20261220-repair.md):
``bash .ci/run`` on a fresh clone of commit 596b4aa with an empty HOME, pinned
with ``taskset`` to 2 cores of an 8-core machine, with nothing else running on
those cores. CI on a real 2-core machine has not been run.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
   * - pytest (315 tests)
     - 543
   * - extraction of the two netlists
     - 1
   * - characterisation of hd inv_8 and hd dfrtp_1
     - 692
   * - ``signoff run signoff/sample.toml``
     - 5
   * - the stages together
     - 1241
   * - total, with the virtual environment
     - 1262

The characterisation's CPU time per job, from the run's report:

.. list-table::
   :header-rows: 1

   * - cell
     - job
     - CPU (s)
     - wall (s)
   * - hd inv_8
     - delay and transition, step proof and 11 x 15 after three rounds per axis
     - 213
     - 425
   * - hd inv_8
     - input capacitance
     - 4
     - 4
   * - hd dfrtp_1
     - CLK to Q, step proof and 7 x 7, no midpoint kept
     - 230
     - 267
   * - hd dfrtp_1
     - setup and hold, four 3 x 3 tables, two ngspice processes at a time
     - 892
     - 645
   * - hd dfrtp_1
     - input capacitance
     - 6
     - 6

Wall times exceed CPU times because three ngspice processes shared two
cores while the constraint job ran its tables two at a time. The peak
memory of one ngspice process was 111 MB.

Setup and hold
--------------

The constraint job's CPU was 933 s in run 20261220-sample, before the step
rule took in Q's edge, and 892 s in run 20261220-repair. The finer step at
slow slews (2.3 to 4.0 ps where it was 50 ps) would have multiplied the cost
of those points, and the two-stage search pays for it: the first stage
bisects at a 5 ps step, and only the last four halvings and the bracket's
two ends run at the point's own step. Each table of run 20261220-repair:

.. list-table::
   :header-rows: 1

   * - table
     - step (ps)
     - transients
     - CPU (s)
   * - setup, D rise
     - 0.33 to 3.97
     - 188
     - 186
   * - setup, D fall
     - 0.33 to 2.33
     - 189
     - 247
   * - hold, D rise
     - 0.33 to 2.33
     - 189
     - 271
   * - hold, D fall
     - 0.33 to 3.97
     - 188
     - 188

Each table's count holds one scout transient a point, the two stages, and
the four proof transients (two at half the step, two with the preparation
2 ns earlier). Every table's step was proven at the first divisor (50), so no
table was simulated again.

Tests
-----

pytest grew from 143 s to 543 s on 2 cores. Most of it is real ngspice runs
of hd dfrtp_1. In the second fresh-clone run of this change (run
20261220-repair-check, commit 2b953db, 530 s of pytest) the slowest were the
comparison of the bisection with the second simulation at three points
(251 s, three sweeps at a 1 ps maximum step and three bisections, three
processes at a time), the same sweep at a 0.5 ps maximum step (122 s), the
limit cases of ``tests/test_constraints.py`` (58 s) and its four bisections
at 0.5 ns slews (41 s). Every CI run prints its twelve slowest tests.

Run 20261220-repair-check took 1343 s in all (530 s of tests, 787 s of
characterisation) and wrote the same library values as run 20261220-repair.

Not measured yet
----------------

The plan's CI table also holds the near-threshold sample, the basis, the RO
model, the dies, the paths, the mapping and four faults. None of those is
built yet, so none is measured. Two probes measured what the plan's RO
budget rests on (runs/20261220-ring-probe.md): one 31-stage hd inv_1 ring
transient of 9 periods costs about 8 CPU s at the project's step rule, after
5.4 to 5.5 s of model loading. CI's planned 950 RO transients would take
about 2 CPU hours, so CI must reuse a committed model, as
``vilscale:study:ro-model`` in ``signoff/pending`` says.
