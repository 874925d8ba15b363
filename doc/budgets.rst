Budgets
=======

These are the measured times of the CI flow, in place of the plan's
estimates. They come from run 20261220-sample (runs/20261220-sample.md):
``bash .ci/run`` on a fresh clone with an empty HOME, pinned with ``taskset``
to 2 cores of an 8-core machine, with nothing else running on those cores.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
   * - pytest (168 tests)
     - 143
   * - extraction of the two netlists
     - 2
   * - characterisation of hd inv_8 and hd dfrtp_1
     - 788
   * - ``signoff run signoff/sample.toml``
     - 6
   * - total, with the virtual environment
     - 964

The characterisation's CPU time per job, from the run's report:

.. list-table::
   :header-rows: 1

   * - cell
     - job
     - CPU (s)
     - wall (s)
   * - hd inv_8
     - delay and transition, 11 x 15 after three rounds per axis
     - 240
     - 445
   * - hd inv_8
     - input capacitance
     - 6
     - 6
   * - hd dfrtp_1
     - CLK to Q, 7 x 7, no midpoint kept
     - 255
     - 342
   * - hd dfrtp_1
     - setup and hold, four 3 x 3 tables in four processes
     - 933
     - 643
   * - hd dfrtp_1
     - input capacitance
     - 5
     - 5

Wall times exceed CPU times because three ngspice processes shared two
cores while the constraint job ran its tables two at a time. The peak
memory of one ngspice process was 110 MB.

The plan's CI table also holds the near-threshold sample, the basis, the RO
model, the dies, the paths, the mapping and four faults. None of those is
built yet, so none is measured. Two probes measured what the plan's RO
budget rests on (runs/20261220-ring-probe.md): one 31-stage hd inv_1 ring
transient of 9 periods costs about 8 CPU s at the project's step rule, after
5.4 to 5.5 s of model loading. CI's planned 950 RO transients would take
about 2 CPU hours, so CI must reuse a committed model, as
``vilscale:study:ro-model`` in ``signoff/pending`` says.
