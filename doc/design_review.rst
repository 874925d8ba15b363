Design review
=============

Each finding below changed the design. This table records, for each finding,
what failed, how much it mattered, what the design does now, and the test or
run that covers it. Where the part is not built yet, the row of
``signoff/pending`` that stands for it is named instead, and the finding is
covered when that part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``signoff extract`` refuses the hdll a21oi_2 layout (five nfet_01v8 in
       the layout, three in the schematic), so the cell can't be
       characterised, and the twin rule never fired.
     - high
     - A refused layout is an error that names the cell and the extractor's
       message. The cell counts as missing and its twin replaces it.
     - ``tests/test_kit.py`` (the refused hdll a21oi_2 layout gives an error
       naming the cell and the device counts). The twin rule is built into
       ``vilscale lib merge`` (``tests/test_liberty_merge.py``, a refused cell
       is replaced by its twin). The hand-off of a refused layout from
       ``vilscale netlist`` to the merge stands in
       ``vilscale:liberty:twins-from-extraction``, and the cell in
       ``vilscale:cell:sky130_fd_sc_hdll__a21oi_2``.
   * - R2
     - The time-unit fault changed nothing, because the writer echoed source
       text and both kits say 1ns.
     - high
     - The characteriser measures in SI and converts with the units read
       through our own reader, so the reader's unit table decides every
       number written.
     - ``tests/test_library.py`` (under a header in ps and fF, 20 ps is
       written as 20) and ``tests/test_flow.py`` (under the hd kit's header,
       10 ps is written as 0.01). The planted fault is built: signoff/sample.toml
       plants it (the reader takes the time unit 1000 times off and hd inv_8
       is characterised again), and ``signoff run`` requires its arcs check
       to fail.
   * - R3
     - The hold search moved away from the clock from a passing skew and
       never found a failure. With that fixed, the setup fault became a
       crash, which is no catch.
     - high
     - Signed skew, both searches from the passing end toward the clock, a
       bracket across the clock edge that may double three times, and an
       error when it never straddles.
     - ``tests/test_second_simulation.py`` (setup and hold at three points of
       hd dfrtp_1 against a skew sweep in a second deck) and
       ``tests/test_constraints.py`` (a bracket on one side that does not
       straddle). The planted fault is built: signoff/sample.toml plants
       tests/faults/setup_direction.patch, which makes setup search in
       hold's direction, and its command runs
       ``tests/test_setup_direction.py`` (one setup point bisected against a
       skew sweep every 10 ps), which must fail.
   * - R4
     - At CL = 3 the pessimism alone exceeds the 5 percent bound near
       threshold, so no late library could pass.
     - high
     - The MAP library is judged both ways, late and early libraries on the
       optimistic side only, with 31-stage rings and a predicted budget in
       the supply choice.
     - Not built yet: ``vilscale:study:sweep``, ``vilscale:study:scale``,
       ``vilscale:study:holdout``.
   * - R5
     - admitted.csv was an input of the scale command that only the later
       held-out check could write.
     - high
     - Candidate libraries, admission on their own dies, release libraries,
       then the gate on separate check dies. A cell that loses an arc is left
       out whole.
     - Not built yet: ``vilscale:study:admission``, ``vilscale:study:holdout``.
   * - R6
     - Constraint entries are negative or cross zero, so a log fit gave nan
       and nan passed every comparison.
     - high
     - Constraints and non-positive entries are fitted in the linear domain,
       constraint errors are in ps, and a nan is a miss.
     - Not built yet: ``vilscale:study:basis``. In this release a nan from
       ngspice is already an error of its point (``tests/test_measure.py``).
   * - R7
     - CI mapped and timed cells that the sample did not have, and Yosys's
       ``abc -liberty`` refuses a library with one cell class.
     - high
     - The sample is hd inv_8, a21oi_2 and dfrtp_1 plus hdll inv_8, and CI's
       path uses only those.
     - Built: the sample holds hd a21oi_2, and CI maps designs/counter.v
       (``make map``) and times the short path (``make path``) with the
       merged sample library. Yosys's ``abc -liberty`` needs more than two
       cell classes and a buffer, so the sample also holds hd nand2_1 and
       buf_1 (R32).
   * - R8
     - At slow slews the kit's minimum pulse width equals the full-swing ramp
       time, so no failing width exists, and the bracket error withheld the
       whole library.
     - high
     - A ramp-limited width is written as that width and marked. An error
       point drops its cell, not the library.
     - Built: a cell with an error point is left out and the library is
       written for the others (``tests/test_flow.py``), and a pulse that still
       works at the shortest full-swing pulse is written as that width and
       marked ramp-limited (``tests/test_pulse_width.py``, a ramp-limited
       point on a stand-in flop and on the extracted cell at 1.5 ns).
   * - R9
     - 3 x 3 constraint tables miss 2 ps between points at 1.8 V. The
       scripts of the runs that showed it were not kept, so no figure of
       theirs is given.
     - high
     - Constraint tables are refined with a 1 ps midpoint rule, up to three
       rounds.
     - Built: ``tests/test_constraint_grid.py`` (a midpoint just past 1 ps
       joins its axis, a closing midpoint just past 2 ps is a miss, three
       rounds at most, the off-grid point at 1.999 and 2.001 ps) and the
       committed campaign run of hd dfrtp_1 (``campaign/``), whose subset CI
       bisects again.
   * - R10
     - The budgets were measured at 1.8 V. At 0.9 V a dfrtp_1 transient is
       many times longer, and CI came to hours of CPU. The scripts of the
       runs that showed it were not kept, so no figure of theirs is given.
     - high
     - The window and step scale with the corner's delay, CI's
       near-threshold sample is hd inv_8 alone, and the first issue replaces
       the budget table with measured figures.
     - Built for setup and hold: every point's scout measures clock-to-Q
       and Q's edge, which set its gap, window and step, and the scout's gap
       and window double while Q fails to move (``tests/test_constraints.py``,
       a 0.1 ns scout window needs three doublings and a 0.05 ns one is an
       error). Built for the delay scout, whose tail doubles up to three
       times (``tests/test_arc_scout.py``). Not built for the flop clock
       arc's fixed 1 ns preparation gap and the capacitance deck's fixed
       settle time: ``vilscale:method:flop-arc-preparation`` and
       ``vilscale:method:capacitance-settle``. The measured CI stage times
       are in Budgets, and the near-threshold parts stand in
       ``vilscale:corner:tt_025C_NTV``.
   * - R11
     - Without ``destroy all`` ngspice kept every plot, so its memory grew
       with every transient.
     - medium
     - ``destroy all`` after each point and ``save`` limited to the measured
       nodes.
     - The arc, capacitance and constraint decks, whose control scripts
       run ``destroy all`` after each point. The peak memory of each job is in
       the run's JSON report and run report (57.8 MB at most in run
       20261221-liberty).
   * - R12
     - Hold timed with the early library alone is optimistic when the
       capture clock path is longer than the data path.
     - medium
     - OpenSTA reads the late library with ``-max`` and the early one with
       ``-min`` under on-chip variation, on a path with a two-stage capture
       clock.
     - Built for the short path: tcl/path.tcl reads the late library with
       ``-max`` and the early one with ``-min`` under on-chip variation with a
       propagated clock (R33), and ``make path`` compares data arrival, setup
       slack and hold slack with ngspice in every CI run.

Second review
-------------

A second reading of the plan and the specification brought five more cases.
Each was checked with the shortest simulation that shows it where the part
exists, and by reasoning where it does not. The rule each one adds is written
into the ``signoff/pending`` row of the part it belongs to, and the case has a
row of its own until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 27 30

   * - case
     - failing case
     - how it was checked
     - rule and pending row
   * - 1
     - Late and early values are judged only on the optimistic side, with the
       same 5 percent bound as MAP values, so a MAP library, one that ignores
       CL, and one with the sign of p flipped all pass as late libraries.
     - By reasoning. The held-out check is not built.
     - Also gate the share of late and early values on the pessimistic side
       of the truth at the coverage that CL implies.
       ``vilscale:study:holdout``, ``vilscale:review2:late-early-coverage``.
   * - 2
     - The supply rule bounds only the inverter's predicted delay error, so a
       flop's constraints can miss 2 ps on most dies and every flop is then
       left out of the release libraries.
     - By reasoning. The sweep is not built.
     - The chosen supply must bring every flop constraint's predicted error
       within 2 ps. ``vilscale:study:sweep``,
       ``vilscale:review2:flop-constraint-budget``.
   * - 3
     - With the pass-fail criterion, data at the setup time has zero slack in
       STA while the real clock-to-Q is pushed far out.
     - Simulated at tt_025C_1v80 on hd dfrtp_1 (run 20261220-pushout-probe):
       clock-to-Q is 968 ps at the pass-fail setup time and 507 ps at a
       relaxed skew, 1.91 times. The case holds at the nominal supply already.
     - Released libraries use push-out for setup, hold, recovery and removal,
       and pass-fail serves diagnosis. ``vilscale:method:pushout-criterion``,
       ``vilscale:review2:pass-fail-setup``.
   * - 4
     - The RO work of CI is about 950 transients of 31-stage rings, hours of
       CPU where the plan has 25 minutes.
     - Simulated (run 20261220-ring-probe): one 31-stage hd inv_1 ring for 9
       periods costs about 8 CPU s at the project's step rule once the models
       are loaded, so 950 transients need about 2 CPU hours.
     - CI reuses a committed model.json and die readings of a named run and
       simulates a small fixed set again. ``vilscale:study:ro-model``,
       ``vilscale:review2:ring-budget``.
   * - 5
     - A refined point between a log-form and a linear-form neighbour takes a
       mean coefficient that has no unit.
     - By reasoning. The basis fit is not built.
     - Convert the neighbours' responses to time units before interpolating,
       and add such points to the admission and check points.
       ``vilscale:study:basis``, ``vilscale:review2:refined-point-fit``.

Review of the plan revised after the first landing
--------------------------------------------------

The first landing was measured (a second simulation of its constraints, a
cost profile and probes of the Liberty reader), and the plan changed. The
findings below come from the section of the same name in Design review of the
first plan, a document that is not kept in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The basis subset check used the held-out bound (5 percent), and a
       three-point fit passes exactly through its points, so a basis 4.9
       percent off everywhere passes and a die 3 sigma out extrapolates that
       error further.
     - high
     - The subset entries are the four corners of one delay and one
       transition table, held to 0.5 percent or 0.2 ps, and the committed
       deck and model hashes must equal the ones rendered now.
     - Not built yet: ``vilscale:review3:basis-subset``, beside
       ``vilscale:study:basis``.
   * - R14
     - The budget did not hold the finer constraint step (at 9.35 fF, Q's
       edge sets the step at the slow slews) nor the step and history
       proofs.
     - high
     - The proofs re-run only the two bracket-end transients, 0.2 ps
       outward, at half the step or with the earlier preparation, and the
       constraint repair measures the new cost. Where CI would pass 45
       minutes, the costliest afresh part moves to the committed column.
     - Built: ``tests/test_constraints.py`` (step proof at a 0.25 ps limit
       either way, two halvings, history proof, the proof's ends moved
       inward). Run 20261220-repair and every later CI run give each
       table's step, divisor, proofs and CPU, and Budgets quotes run
       20261221-liberty. CI took 1241 s on 2 cores in run 20261220-repair
       and 1736 s in run 20261221-liberty, below the 45 minutes at which a
       part would move to the committed column.
   * - R15
     - The campaign line for dies held only the ring transients, and the
       direct cell runs at the check points of 70 dies were in no line.
     - medium
     - A line of its own in the campaign budget, and the campaign issues
       are sized with it.
     - Not built yet: the campaign stands in ``vilscale:signoff:dies`` and
       ``vilscale:study:holdout``, and the line in ``vilscale:review3:campaign-budget``.
   * - R16
     - The deck hash covered the rendered text, which names the models and
       netlist by path, so a regenerated model copy or a kit update changes
       no key and a resumed run mixes points from two models.
     - medium
     - Every result records the content hashes of the model copy and the
       netlist, and resume keys and CI's subset checks compare them.
     - Built in part: every char run's JSON report and run report record
       the content hashes of the model copy and of each netlist
       (``tests/test_flow.py``, ``tests/test_report.py``). Resume and CI's
       subset checks are not built yet, so nothing compares them yet.
       ``vilscale:method:resume`` says its keys must hold them.
   * - R17
     - A deferred midpoint skipped the finer rerun exactly when its run broke
       the step rule, so a deviation past the bound could read as one below
       it.
     - low
     - A midpoint may skip its rerun only when its run already met the step
       rule.
     - Built: a tested midpoint first gets a trial run, whose step is set
       from its own ramp and the faster output edge of the two grid points
       beside it, so it meets the step rule without the finer rerun; the
       deck still reruns a trial whose own output edges are faster
       (``tests/test_arc_step.py``, a trial started three times too coarse).
       A row whose trial reaches 0.4 of the half bound is run in full and
       decided on that, and a kept midpoint gets full runs on every row
       (``tests/test_refinement.py``, cases at 0.399 and 0.401 and a full
       run either side of the bound).

The repair of setup and hold that these findings led to is built as
Characterisation method describes. At three points of hd dfrtp_1 where the
library of run 20261220-sample had missed an outside skew sweep (a comparison
whose runs were not kept), the bisection now lies within 1 ps of the project's
own second simulation, which ``tests/test_second_simulation.py`` checks in
every CI run and run 20261220-second-sim records with its figures.

Review of the trial runs
------------------------

The deferred reruns of the cost repair are built as trial runs of tested
midpoints (Characterisation method, Delay and transition). The review took the
requirement as the repair states it (R17, the 0.4 rule, identical grid and
values) and the plan as built, and worked cases through it with stand-in
simulators and short ngspice runs. The scripts of those ngspice runs were not
kept, so none of their figures is given here. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - id
     - finding
     - severity
     - disposition
   * - T1
     - Full runs were given per row, where the requirement asks for them per
       interval: with trial shares 0.5 and 0.39 and full-run shares 0.6 and
       1.2, the midpoint was turned down, where running every midpoint in
       full keeps it.
     - medium
     - Fixed: every row of an interval with a trial at 0.4 or more is run in
       full. ``tests/test_refinement.py``, the review's case both ways
       (kept with 1.2, turned down with 0.3).
   * - T2
     - After the deck's finer rerun, a run's step can still be above a
       fiftieth of its own final edges, and the step check compared it only
       with the edge the step was set from. Over the kit's grids of the
       sample arcs, full runs ended at most 0.63 percent above it (hd
       dfrtp_1 CLK to Q at 1.5 ns and 1.327 fF, run
       20261221-arc-rerun-step).
     - medium
     - Fixed for trials: a trial is checked against its own final edges and
       goes to a full run when it misses (``tests/test_arc_step.py``, a
       trial started three times too coarse, and the check's limit both
       ways). Full runs are today's method and unchanged, so their values
       stay identical, and ``vilscale:method:arc-rerun-step`` stands for
       them.
   * - T3
     - A midpoint turned down by its trials never gets a full run, so an
       error that only a full run there would meet is not seen, where
       running every midpoint in full would leave the cell out.
     - low
     - Kept and written down in Characterisation method.
       ``tests/test_refinement.py`` holds the case as the method behaves.
   * - T4
     - A kept interval's recorded share came partly from trials.
     - low
     - Gone with T1: a kept interval is decided on full runs of every row.
   * - T5
     - An interval was counted as decided by full runs when only its worst
       row was.
     - low
     - Fixed: an interval counts as decided by full runs only when every
       row was run in full.
   * - T6
     - The progress line counted a midpoint with a trial and a full run
       twice, the point counts mixed written and off-grid points, and the
       messages of failed trials were dropped.
     - low
     - Fixed: the progress line counts each point once, the report gives
       written points, points with full runs and trial points apart, and
       the first failed trial's message.

The review also found that Characterisation method described trials as
taking their step from a scout, which they don't run. The document was
corrected.
The side-by-side cost and the identity of the grid and values are in run
20261221-cost-side.

Findings from the measurement after the third landing
-----------------------------------------------------

The third landing was measured by an independent skew sweep at six constraint
points the project had not compared, by a side-by-side timing of the merge in
OpenSTA, by hostile Liberty cases and by a newcomer's read. The findings
below come from the section of the same name in the document Design review
of the first plan, which is kept outside this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - Hold depends on Q's state before the edge (at hd dfrtp_1 hold D fall,
       0.5 and 1.5 ns, Q prepared opposite to D's old value against Q
       already at that value), and the method searched the first state only.
     - medium
     - At the state point of every hold table the held state is searched
       too, and where it needs the longer hold the whole table is searched
       both ways and the larger value is written.
     - Built: ``tests/test_hold_state.py`` (the states swapped in a stand-in
       fail the proof and run the table both ways, the larger hold written
       at every point in both orders, equal values and 0.01 ps either side,
       and on the real deck a stand-in flop whose internal delays are
       swapped). Run 20261221-hold-state gives both values at the state
       point of each hold table (-118.5 against -125.1 ps with D rising,
       -393.8 against -458.8 ps with D falling, neither table run both
       ways), and every CI run report gives them again.
   * - R24
     - The hd and hdll libraries that ``vilscale char`` writes were never
       read by OpenSTA or Yosys in CI, only their merge, so a fault in the
       hdll header conventions that the merge's conversion hides would pass.
     - medium
     - ``signoff run`` reads every written library, and examples/ is held
       to the CI build by ``[[rebuilt]]``.
     - Built: signoff/sample_hd.toml and signoff/sample_hdll.toml judge the
       two libraries as char wrote them in every CI run, each with a
       ``[[rebuilt]]`` entry for its example, and signoff/sample.toml holds
       the merge and twins.csv to theirs. The run is named in the header
       comment only, because ``[[rebuilt]]`` compares every attribute. The
       run report gives the verdict of each configuration.
   * - R25
     - The second simulation imported the method's cell descriptions, port
       reader, renderer and runner, so a wrong pin order or stimulus
       polarity in a cell description would be in both and agree.
     - medium
     - The second simulation keeps its own stimulus table and says what it
       still shares.
     - Built: ``tests/test_second_simulation.py``
       (``test_method_description_with_a_swapped_pin_leaves_the_stimulus_alone``,
       ``test_netlist_ports_in_another_order_are_an_error``,
       ``test_only_the_runner_of_the_method_is_imported``). Run
       20261221-second-sim gives the compared points and what is still
       shared: the extracted netlist, the device models, ngspice, the
       runner, the slew thresholds, the load on Q and the pass rule.

Review of the plan revised after the third landing
--------------------------------------------------

The plan was revised after the third landing, and a review worked cases
through it by calculation. The finding below comes from the section of the
same name in the document Design review of the first plan. Its other
findings (R26, R28 to R30) belong to the dies, sweep, basis and scale steps
and are recorded with them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R27
     - In the prior state where Q already holds the value it must keep, a
       correct capture makes no edge, so push-out can't judge it, and a
       glitch that recovers passes a test at the end of the window. Removal
       has only one prior state.
     - medium
     - That state fails on a glitch past 10 percent of the rail anywhere in
       the window, and the report names the criterion of each state. Removal
       is exempt. The held-out truth bisects hold in both states.
     - Built for hold: ``tests/test_hold_state.py``
       (``test_glitch_that_recovers_fails_the_hold_past_a_tenth_of_the_rail``,
       11 percent of the rail fails and 9 percent passes on the real deck),
       and the run report's criterion columns. Removal is not characterised
       yet (``vilscale:arc:sky130_fd_sc_hd__dfrtp_1/removal_rising``), and
       the held-out truth stands in ``vilscale:study:holdout``.

Review of the plan for the complete nominal sample
--------------------------------------------------

The plan that completes the nominal sample (side states of a21oi_2, the
clear arc, recovery, removal, pulse width, push-out, constraint refinement
and committed constraint tables for CI, the setup-direction fault, mapping
and the short timed path) was given with the requirements alone to one
reviewer, who worked cases through it with ngspice, Yosys and OpenSTA on the
kit's files. The figures below are the reviewer's runs, which kept no
report under runs/; where our own run measured the case again, it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R31
     - The written minimum pulse width is the larger of the bisected width
       and the full ramp time, so the table has a corner where the two meet
       (near 0.046 ns for CLK high with 5 fF on Q). Plain midpoint halving
       from the kit's 0.01, 0.5 and 1.5 ns left a midpoint 20.3 ps off after
       three rounds, which makes the table a miss and drops the flop.
     - high
     - The crossover slew is found by bisection on the ramp-limited verdict
       and joins the index, intervals whose ends are both ramp-limited are
       exactly linear and never tested, and the off-grid point lies in the
       widest interval that is not ramp-limited.
     - Built: ``tests/test_pulse_grid.py`` (the crossover found in both
       orders, ten halvings that run out, a closing midpoint at 1.999 and
       2.001 ps, the off-grid point at 1.999 and 2.001 ps). In run
       20261221-pulse-grid every kind found its crossover, the worst
       midpoint was 0.82 ps and the three written tables lay within 0.824 ps
       of their off-grid points. The off-grid point of a one-variable table
       repeats a tested midpoint, which stands in
       ``vilscale:method:pulse-width-off-grid``.
   * - R32
     - Yosys's ``abc -liberty`` refused the merged sample ("Library with only
       2 cell classes cannot be used."), because hd and hdll inv_8 count as
       one class and a21oi_2 is the second. With buf_1 added ABC failed an
       assertion, with nand2_1 it crashed, and with both it mapped.
     - high
     - The sample gains hd nand2_1 and hd buf_1.
     - Run 20261221-map (the refusal on our own library with a21oi_2 and on
       kit cuts), and the CI map stage on the merged sample library.
   * - R33
     - With ideal clocks OpenSTA leaves out the two capture-clock inv_8 and
       the clock slew that ngspice sees, so a correct library missed the hold
       comparison by 10.1 percent and setup at a 1 ns period by 14.7 percent.
     - high
     - tcl/path.tcl propagates the clock and gives every input port the
       deck's slew.
     - ``tests/test_paths.py`` and the CI path stage.
   * - R34
     - Every ABC run on a design whose flops stay in Yosys prints "The
       network is combinational" from ``scorr``, and Yosys's Liberty cache on
       a shared temporary folder printed a rename warning, so a check that
       fails on any warning failed every correct mapping.
     - medium
     - tcl/map.tcl runs ``synth -noabc`` and gives ``abc -liberty`` a script
       without ``scorr``, and each run has a temporary folder of its own.
     - ``tests/test_mapping.py`` and the CI map stage, whose logs must hold
       no warning.
   * - R35
     - The B1 side states of a21oi_2 differ by 0.25 ps in ``cell_fall``
       ((0, 1) against (1, 0) at 0.05 ns and 5 fF), so a swapped ``when`` on
       that table alone passes any tolerance of 0.5 ps or 1 percent, and the
       A1 and A2 groups have no other sensitising state to compare with.
     - medium
     - The writer evaluates each group's ``when`` and ``sdf_cond`` against
       the state the deck held and refuses the cell otherwise, and the test
       compares all four tables, where ``cell_rise`` separates the B1 states
       by 20 percent or more.
     - ``tests/test_side_states.py`` (the state test at the kit's first slew
       and load, a swapped ``when`` in both orders, a state that does not
       sensitise its arc).
   * - R36
     - The setup-direction fault was not placed or headed as a planted
       fault must be, and a sweep over the whole bracket costs 100 to 200
       transients a run.
     - low
     - tests/faults/setup_direction.patch opens with the lines that say it
       is a deliberate test bug, and its test sweeps the point's own bracket
       every 10 ps on one cheap point.
     - signoff/sample.toml's ``[[fault]]`` entry, whose command
       ``tests/test_setup_direction.py`` must fail with the patch.
   * - R37
     - The committed constraint file holds no ngspice version and no hash of
       the kit Liberty that gives the index, thresholds and derate, and CI
       simulates only two points per table again.
     - low
     - Both belong in the committed file and must be refused when they
       differ.
     - Not built yet: ``vilscale:review4:committed-hashes``.

Review of the plan for the clear arc in both clock levels
---------------------------------------------------------

The clear group of hd dfrtp_1 was characterised with the clock low alone and
written with no ``when``, so with the clock high its ``fall_transition`` was
8.8 percent optimistic at 1.5 ns and 35.09 fF (``tests/test_clear_clock.py``).

The plan of the repair (one group per clock level with ``when`` and
``sdf_cond``) was given with the requirement alone to one reviewer, who
worked cases through it with ngspice and OpenSTA. Its figures are in run
20261221-clear-states.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R38
     - The plan said that every clock-high row at a heavy load fails on the
       old library, but 1.5 ns and 66.8 fF passes by 0.54 ps (309.89 against
       294.94 ps).
     - medium
     - That row stays as a guard, and rows at 1.3 ns and 35.09 fF and at
       1.0754 ns and 50 fF, which fail by 8.0 and 6.1 percent, are added.
     - ``tests/cases/clear_clock/cases.csv``
   * - R39
     - The examples run on 8 cores breaks a limit of 3 ngspice processes at
       once.
     - medium
     - Not taken. That limit was a rule of the reviewer's brief for sharing
       the machine, not the project's. The examples run used 6 cores, beside
       pytest on the other 2.
     - Run 20261221-clear
   * - R40
     - At 0.8 ns and 5 fF the old table is 6.9 percent pessimistic with the
       clock high, which the plan did not say.
     - low
     - The ``CLK`` group holds it.
     - The row at 0.8 ns and 5 fF of ``tests/cases/clear_clock/cases.csv``
   * - R41
     - The plan rejected one group with the slower of the two levels because
       it mixes levels, but OpenSTA mixes them too: ``-max`` took the delay
       from ``!CLK`` and the slew from ``CLK``.
     - low
     - The reason is that each group is one level that one deck simulated
       and that the sign-off simulates again. The method states how OpenSTA
       picks.
     - Characterisation method, Delay and transition
   * - R42
     - Q does not always fall later with the clock low, as the schedule's
       comment and a test said (``cell_fall`` 892.88 ps with the clock high
       against 887.98 ps with it low at 1.5 ns and 35.09 fF).
     - low
     - The comment and that test are gone, and the method says that neither
       level is slower everywhere.
     - ``tests/test_clear_arc.py``; run 20261221-clear-states
   * - R43
     - The clock-high group costs about 210 s of CPU, not the plan's 410 s.
     - low
     - The figure of the sample run is the one documented (314.9 s, with the
       second clock edge that the deck gained after the review).
     - Run 20261221-clear
   * - R44
     - A clock edge during the reset's fall lengthens ``fall_transition`` by
       up to 2.58 percent over the slower level, which neither group holds.
     - low
     - Within the bound, so it is not characterised, and the method says so
       with the figure. It was measured with Q rising at the clock's last
       edge, before the deck gained its second edge, and not again since.
     - Run 20261221-clear-states

