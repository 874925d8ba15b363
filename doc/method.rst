Characterisation method
=======================

Every cell is characterised on the netlist that ``signoff extract`` writes from
the kit's layout with ``parasitics = "c"``, which is the netlist that
``signoff`` simulates when it judges our tables. The device models are
``libs.tech/combined/sky130.lib.spice``, section ``tt``. One ngspice process
runs one job of one cell at one corner in its own run folder, on one thread,
and ``--jobs`` bounds the number of ngspice processes at once, the two of the
constraint job included.
Its ``.control`` script walks the points with ``alterparam`` and ``reset``,
saves only the measured nodes and runs ``destroy all`` after each point, so
memory stays flat. Each figure is printed as a ``vs.POINT.NAME = VALUE`` line
and parsed in Python. A point whose figure is missing, is not a number, or
comes with an ngspice error line is an error of that point. A cell with an
error is left out of the library and listed with the message in the run's
JSON report, and the library is written for the other cells.

Device models
-------------

An ngspice process that loads the kit's section ``tt`` took 7.06 s in run
20261221-model-load, because the section reads every device of the kit.
``vilscale models`` therefore writes a cut-down copy,
build/models/sky130.lib.spice, at set-up, and the same process took 0.19 s
with it (medians of nine runs each). The copy follows the section's
``.include`` statements as ngspice does and keeps every ``.param`` and
``.option`` statement in file order, and only the subcircuits and models that
the extracted netlists' devices reach (``sky130_fd_pr__nfet_01v8``,
``sky130_fd_pr__pfet_01v8_hvt`` and ``sky130_fd_pr__special_nfet_01v8`` for
the sample). The copy is never committed. A statement it does not know how to
keep is an error, and so is a netlist that names a device the copy lacks. A
test runs one point of every deck kind with the kit's section and with the
copy and requires the same measurement lines, digit for digit. The second
simulation of setup and hold loads the kit's section, so it shares no copy
with the method. Each run's JSON report and run report record the content
hashes of the copy and of every netlist.

Conventions
-----------

The header of our library takes the kit's conventions, read through our own
Liberty reader at run time: units, delay and slew thresholds,
``slew_derate_from_library`` and the operating-condition name. Measurements
are made in SI units and converted with the units that the reader found.

An input is a straight ramp whose slew-threshold time is the index value times
the derate. With the hd kit's 20 and 80 percent thresholds and derate 1.0, an
index of 0.1 ns is a full-swing ramp of 0.1667 ns. Delay runs between the
delay thresholds (50 percent in both kits). Transition is the slew-threshold
time of the output divided by the derate.

Delay and transition
--------------------

A combinational arc's related pin rises and falls in one transient, so one
run gives the rise and the fall tables. A flip-flop's clock arc runs a reset,
a clock edge that captures a one (Q rises) and a second that captures a zero
(Q falls), with fixed gaps before each edge so that recovery and setup never
push the clock-to-Q delay out.

Where more than one state of the side inputs lets the related pin move the
output, each state is an arc of its own, simulated with the side inputs held
at its levels and written as its own timing group with ``when`` and
``sdf_cond``. For hd a21oi_2 (Y = !((A1&A2)|B1)) that makes five groups:

.. list-table::
   :header-rows: 1

   * - related pin
     - when
     - sdf_cond
   * - A1
     - ``A2&!B1``
     - ``A2==1'b1&&B1==1'b0``
   * - A2
     - ``A1&!B1``
     - ``A1==1'b1&&B1==1'b0``
   * - B1
     - ``!A1&!A2``, ``!A1&A2``, ``A1&!A2``
     - ``A1==1'b0&&A2==1'b0`` and so on

The ``sdf_cond`` takes the hdll kit's spelling, because the hd kit writes
none. Every group starts on the kit's grid for its related pin, since the kit
has one group per related pin and no ``when``. Before the library is written,
each group's ``when`` is evaluated over the side inputs and must allow exactly
the levels that its deck held, its ``sdf_cond`` must name the same levels, and
the state must let the related pin move the output in the arc's sense. A
library that breaks any of these is refused. The clock arc of a flip-flop has
no side state. The report keys each group by related pin, output and state
(for example ``B1->Y when !A1&A2``), and a group left out is listed as
``vilscale:arc:CELL/B1-Y/!A1&A2``.

The clear arc of a flip-flop (hd dfrtp_1, RESET_B to Q) has one timing group
for each level of the clock while the reset falls, with ``when`` ``!CLK`` and
``CLK`` and ``sdf_cond`` ``CLK==1'b0`` and ``CLK==1'b1``. Neither level is the
slower one everywhere. At 1.5 ns and 35.09 fF, Q's ``fall_transition`` is
194.62 ps with the clock high and 174.70 ps with it low, and ``cell_fall``
892.88 and 887.98 ps, but at 0.8 ns and 5 fF the clock-high
``fall_transition`` (65.74 ps) is shorter than the clock-low table's 70.25 ps
(run 20261221-clear-states). Both decks start with the reset asserted, release
it, and let a clock edge capture a one with D held high. For the ``!CLK``
group the clock falls again one tail later. For ``CLK`` it falls and rises
once more, so that Q is already high at the clock's last edge, and then stays
high. With the clock high, Q's fall depends on that history. At 1.075 ns and
0.91 fF, ``fall_transition`` is 52.67 ps when Q rose at the clock's last edge
and 54.43 ps when it was already high, which is the slower case, and 54.99 ps
from an operating point with RESET_B never asserted (run
20261221-clear-states). With the clock low the same histories move the figures
by at most 0.4 percent. RESET_B then falls with the point's ramp, three tails
after the clock's last rising edge. Since the tail is at least 1.2 times
clock-to-Q plus Q's full edge, the reset falls more than three clock-to-Q
delays after that edge, and the deck checks that at every point. D low gives
the same figures within 0.01 ps in both levels (run 20261221-clear-states), so
D is not part of the ``when``. RESET_B is the related pin and its ramp the
slew index. Each group holds ``cell_fall`` and ``fall_transition`` only,
starts on the kit's clear grid (one group with no ``when``) and is refined on
its own. Q's rise after the clock edge is measured too, because its delay and
edge set the tail and the step like any other edge, but the step proof and the
refinement judge the two fall tables alone.

With no case analysis on CLK, OpenSTA takes each table from whichever group
is worse for ``-max`` and better for ``-min``, and it times reset-to-Q arcs
only with ``sta_preset_clear_arcs_enabled`` set. A clock edge during the
reset's fall is not characterised. Swept through the reset's fall, a clock
edge lengthened ``fall_transition`` by at most 2.58 percent over the slower
level (run 20261221-clear-states, with Q rising at the clock's last edge),
which is inside the 5 percent bound but adds to the error of interpolation.

Each point is simulated twice. A scout run with a step of a tenth of the ramp
and a 4 ns tail finds the delays and output edges. If the output has not
settled within 10 percent of its rails at the end of either phase, the
scout's tail doubles, at most three times, and then the point is an error, so
the window follows the corner's delay. The measured run uses a tail of 1.2
times the slower sum of delay and full output edge, and a step of a fiftieth
of the fastest edge in the deck, input or output. It is repeated once with a
finer step if its own output edges turn out faster. The output must be within
10 percent of its rail at the end of each phase, or the point is an error.

Every table proves its step before its grid is run. The point with the
smallest slew and the smallest load, where the edges are fastest, is
simulated with the divisor 50 and with 100. If any of the four tables differs
by more than 0.5 percent between the two, the divisor doubles, at most twice
(to 200), and after that the point is an error. The grid then runs at the
proven divisor, and the report gives each arc's divisor and the largest
difference of its proof.

The table starts on the kit's index values for that cell (7 x 7). Each round
simulates the midpoint of every untested interval of one axis at every value
of the other axis, and keeps it where any of the four tables lies further
from the linear interpolation than half the sign-off bound, which is 2.5
percent or 1 ps, whichever is larger. The two axes take turns, for at most
three rounds per axis.

A midpoint that is only being tested first gets a trial run. A trial runs no
scout. Its tail is 1.2 times the slower delay plus full output edge of the two
grid points beside it (never below 0.2 ns), and its step a fiftieth of the
faster of its own ramp and their faster output edge, made 10 percent finer.
The deck reruns it at a finer step when its own output edges turn out faster,
and a trial whose step is then still above a fiftieth of its own final edges,
or that fails in any other way (an output not settled within 10 percent of its
rails, say), is run again in full. When any row of an interval has a trial at
0.4 of the half bound or further, every row of that interval is run in full,
exactly as a grid point, and the interval is decided on those full runs. So
only full runs decide a kept midpoint, and every written point carries a full
run. A trial can turn a midpoint down only where every row of its interval
lies below 0.4 of the half bound, where a value would have to move by about
1.5 percent for a full run to cross the bound. In run 20261221-cost-side the
grid and every value of hd inv_8 and hd dfrtp_1 came out identical to those of
full runs at every midpoint (the method before this change). A midpoint turned
down by its trials never gets a full run, so an error that only a full run
there would meet (a scout that never settles, say) is not seen, where the
method before this change would have left the cell out.

When the rounds run out, the report lists every
interval still untested and every tested interval still past half the bound,
with its deviation. A midpoint past the full bound (5 percent or 2 ps, a share
above 2 of the half bound) after the last round makes the arc a miss. It is
left out of the written library, its cell stays without that timing group,
and ``vilscale char`` exits with status 1 unless the arc stands in
``signoff/pending`` as ``vilscale:arc:CELL/RELATED-OUTPUT``. The report's
figure "worst midpoint, share of bound" is the largest deviation seen over
the final grid's intervals and those still past the bound, so it shows a
value above 1 where an interval was left past the bound.

Input capacitance
-----------------

Each input in turn makes a pulse away from its idle level and back, with
straight ramps at the middle slew of the kit's grid, while the other inputs
hold levels that keep the cell quiet and every output carries the middle load
of its table. The charge through the driving source over each edge, divided
by the swing, is the rise or the fall capacitance. For hd a21oi_2 A1 and A2
and hd nand2_1 A and B those levels block the output, so these pins read low;
that stands in ``signoff/pending`` as
``vilscale:method:capacitance-side-state``. A flip-flop's clock stays
low while its data pin moves. As a second method, the test bench drives the
pin through 20 kOhm from a 1 ps step and takes the capacitance that gives the
same 50 percent delay, C = t / (R ln 2).

Setup and hold
--------------

Setup and hold of D against CLK are found by bisection inside one ngspice
control script per table (decks/constraint.sp), so the whole search can be
read and run without the package. Python fills the deck's vectors (the ramps
of each point, its neighbour and the limits), reads the printed results and
decides the table's step. Skew is the data edge minus the clock edge, each at
its 50 percent crossing. Setup passes at very negative skew and hold at very
positive skew, and both searches move from the passing end toward the clock.
Two criteria are built, and one is chosen per library with ``vilscale char
--criterion``. Under pass-fail, Q must settle within 10 percent of the rail it
must hold before the end of the window. Under push-out, which is the default
and the one every released library uses, Q must also make its move with a
clock-to-Q (clock at the input threshold to Q at the output threshold) of at
most (1 + f) times the clock-to-Q of the same point at its relaxed skew, with
f = 0.10 unless ``--pushout-fraction`` says otherwise. The header names both
as defined library attributes (``vilscale_constraint_criterion`` and, for
push-out, ``vilscale_pushout_fraction``), and the merge refuses two libraries
that differ in either. Where a correct capture makes no edge on Q (hold with
Q already at the value it must keep, and removal) push-out can't judge, so
the rule that Q stays within 10 percent of its rail over the whole window
decides there, and each table's proof in the JSON report names the rule it
used. Run 20261221-criteria set the two criteria side by side at every
start-grid point of hd dfrtp_1: push-out needs 14.5 to 46.4 ps more setup
than pass-fail with D rising, and up to 826.8 ps more recovery at the slowest
RESET_B slew, where pass-fail accepts the reset's release up to 773 ps after
the clock edge. Why Q still reaches its rail there was not examined. Before the edge under
test, a reset and an earlier clock edge bring Q to the opposite value, so
every passing case shows a transition, and Q must be within 10 percent of
that prepared rail when the clock ramp starts.

Q carries 9.35 fF, the middle load of the kit's clock-to-Q index, in every
constraint search, so the tables hold for that load. Push-out allows a tenth
of a clock-to-Q that is shorter with a lighter load, so a lighter load needs
more setup with D rising, more hold with D falling and more recovery; at
0.5 fF these fail the 2 ps bound.

Each point begins with a scout transient at a relaxed skew, which measures
the clock-to-Q delay d and Q's full edge e (its 20 to 80 percent time over
0.6). These set the rest of the point:

.. list-table::
   :header-rows: 1

   * - quantity
     - rule
   * - preparation
     - each preparation edge (reset release, the capturing clock edge, the
       clock's fall with the data's move) ends 3 d before the next one starts
   * - window
     - the clock ramp plus 4 (d + e) after the clock's threshold crossing
   * - step
     - the fastest of the clock ramp, the data ramp and Q's edge, over 50
   * - first bracket
     - three times the larger slew plus d on each side of the clock, or the
       neighbouring point's result plus and minus half the change of the
       slews and 0.1 d

If Q does not make its move in the scout, the scout's gap and window double,
at most three times, and then the point is an error. This is how the window
and the step scale with the corner's delay. In run 20261221-liberty (hd
dfrtp_1 at tt_025C_1v80) each table's step ran from
0.33 ps at the 0.01 ns slews, where the ramps set it, up to 2.3 ps or 4.0 ps,
where Q's edge set it, and clock-to-Q ranged from 377 to 618 ps.

The search runs in two stages where the point's own step is finer than 5 ps.
The first bisects at a 5 ps step until the bracket is 0.4 ps wide. The bracket
is then widened by 0.55 ps on each side, its ends are checked again, and a
second stage at the point's own step bisects it to 0.1 ps and reports the
passing end. If an end lies on the wrong side, it moves outward by the
bracket's width, at most three times in each stage, and after that the point
is an error. A stage that has not reached its width after 24 halvings is an
error too.

Two proofs are run on every table. At the point with the coarsest step (the
slowest ramps), the two bracket ends moved 0.2 ps outward are simulated again
at half the step and must keep their verdicts (pass and fail). Otherwise the
table is simulated again with the step halved, at most twice, and after that
the point is an error. At the point with the fastest ramps, where the
preparation is shortest, the same two skews are simulated with the
preparation 2 ns earlier and must keep their verdicts, or the point is an
error. The run's report gives each table's step, its divisor and both
proofs. Every transient's step is 0.3 percent below the nominal value,
because ngspice stops with "timestep too small" where a source's breakpoint
falls within rounding of a multiple of the step.

A second simulation (vilscale/check/second.py, decks/second_constraint.sp)
checks the bisection with a method of its own. It has its own stimulus table
(the port order of hd dfrtp_1 and the idle and active level of each pin,
checked against the netlist's port order), its own deck and renderer, a
preparation that ends 5 ns before the clock ramp under test, plain skew
sweeps at 100, 10 and then 1 ps, and a maximum time step of 1 ps. It still
shares the extracted netlist, the device models (the kit's full section
there, the cut-down copy here), ngspice, the runner, the slew thresholds, the
load on Q and the pass rule (Q within 10 percent of its rail at the end of
the window). A test checks at one point (hold with D rising at 0.01 ns) that
its boundary does not move by more than 1 ps when the maximum step halves.
The tests require the bisection to lie within 1 ps of the middle of the
sweep's last pass and first fail at three points of hd dfrtp_1: hold with D
falling at (1.5, 1.5) ns, hold with D rising at (0.01, 0.01) ns and setup
with D falling at (1.5, 1.5) ns. Run 20261221-second-sim gives the figures.

Prior state of Q in hold
------------------------

Hold depends on the state Q is in before the clock edge under test, so every
hold table is searched in two prior states at one point. In the opposite
state the preparation leaves Q at the other rail from the value it must keep
(D's value before its edge), and a correct capture makes an edge on Q. This is
the state that every point is searched in, and the one described above. In
the held state the preparation captures D's old value, so Q is already at the
value it must keep and a correct capture makes no edge. There is no
clock-to-Q delay to push out, so the held state has its own criterion:

.. list-table::
   :header-rows: 1

   * - prior state of Q
     - a transient passes when
   * - opposite
     - Q is within 10 percent of the kept rail at the end of the window
   * - held
     - Q is within 10 percent of the kept rail at every time point from the
       start of the clock ramp under test to the end of the window

A glitch on Q that recovers before the end of the window therefore fails the
held state. In both states Q must also be within 10 percent of its prepared
rail when the clock ramp starts. The held search takes its point's gap, window
and step from the opposite state's scout, because its own transients have no
Q edge to measure. It starts from its own result at the neighbouring point
where there is one, and otherwise from the point's own first bracket.

The state point is the step proof's point, where the ramps are slowest. The
held state is searched there after the opposite one. If it needs the longer
hold (its passing skew is larger), the table is simulated again at the same
divisor with both states at every point, and each point takes the larger of
its two values. Equal values leave the table in the opposite state alone. In
a table run both ways, the step and history proofs are run for both states at
their points and must hold for both, because either value can be written. A
failed step proof in the held state halves the step just as in the opposite
state. If the state point gives no value in one of the states, the table's
prior state is unproven and every point of the table is an error.

In run 20261221-hold-state (hd dfrtp_1 at tt_025C_1v80) neither hold table
was run both ways. At the state point (1.5, 1.5) ns the held state needed
-125.1 ps against -118.5 ps in the opposite state with D rising, and -458.8 ps
against -393.8 ps with D falling.

The run report has a row per hold table with the state point, the hold in
each state there, the criterion each state was judged by and whether the table
was run both ways. The JSON report holds the same figures as ``state`` in the
table's proof, with the values in ps.

Setup is searched in the opposite state alone. Removal needs one prior state
only, because the reset holds Q at its cleared value up to the edge under
test.

Recovery and removal
--------------------

Recovery and removal of RESET_B against CLK use the same deck and search. D is
low while the clock pulses under reset and rises as the clock falls, 3 d
before the edge under test, and RESET_B holds Q low until its rising edge,
which is the constrained edge, at a signed skew against CLK's rising edge.
Recovery passes at very negative skew (the reset is released long before the
clock, so Q rises at the clock and push-out judges that edge). Removal passes
at very positive skew (the reset is released long after the clock, so Q stays
low through the edge and the whole-window rule judges it). Only RESET_B's
rising edge is constrained, so both groups hold a ``rise_constraint`` alone.
Recovery depends on D's level through that clock pulse: with D held high
there, recovery at the fastest RESET_B slews needs an earlier release than
the table gives and fails the 2 ps bound. The second simulation
(decks/second_recovery.sp), which holds D high, agrees with recovery within
0.56 ps at (1.5, 1.5) ns, but its removal lies 10.7 ps from ours with one
clock pulse under reset and 125 ps with the clock low from the start (run
20261221-second-recovery), so removal depends on the clock's history before
the edge, which the history proof does not vary. That stands in
``signoff/pending`` as ``vilscale:method:removal-history``.

Minimum pulse width
-------------------

The minimum pulse width of CLK high, CLK low and RESET_B low is bisected in
decks/pulse_width.sp, one control script per kind. The width is the time
between the input's two threshold crossings, with both edges straight ramps
of the point's slew. CLK high must capture a new D, CLK low must let the next
rising edge capture a new D without Q moving before it, and RESET_B low must
clear Q from 1. The reset pulse is searched with CLK low and with CLK high,
and the larger width is written. The shortest full-swing pulse of a slew is
one full ramp time, so each point first runs that width, and where the cell
still works no failing width exists: that width is written and the point is
marked ramp-limited in the report. Otherwise the width is bisected from a
passing wide pulse to 0.1 ps, with the step, doubling and proof rules of the
constraint deck. The second simulation (studies/pulse_width_second.py, a
width sweep every 2 ps with a flop copy per width and the kit's full section)
puts CLK high at 0.01 ns between 150 and 152 ps, where the bisection gives
151.01 ps (run 20261221-pulse-second).

The written width is the larger of the bisected width and the full ramp, so
a table has a corner at the slew where the two meet, which midpoint halving
from the kit's three slews can't bring within 2 ps in three rounds. Each kind
therefore first finds that crossover: between the two neighbouring slews
whose ramp-limited verdicts differ, the slew is bisected on the verdict until
the bracket is at most 2 ps wide (at most 10 halvings, and running out is an
error), and both ends join the index with their own results. Intervals whose
ends are both ramp-limited are exactly linear in slew and are never tested.
The others are refined with the constraint tables' rule (a midpoint more than
1 ps off the line joins, at most three rounds, a closing test, and a miss past
2 ps), and the two reset kinds share one index, so that RESET_B's table can
take the larger width at every slew. The off-grid check bisects the centre of
the widest interval whose ends are not both ramp-limited and holds it to
2 ps of the written table. In run 20261221-pulse-grid the crossover of CLK
high lay between 98.05 and 99.96 ps of slew, the worst midpoint of any kind
was 0.82 ps, and the three written tables lay 0.489, 0.824 and 0.244 ps from
their off-grid points.

Constraint-table refinement
---------------------------

Every constraint table starts on the kit's 3 x 3 index and is refined on its
own, so after refinement each table has its own index_1 (the related pin's
slew) and index_2 (the constrained pin's slew), and the library writer picks
a template by size. A round tests the midpoint of every untested interval of
one axis at every value of the other axis. The midpoint is kept where any row
lies more than 1 ps off the mean of its two neighbours, which is the linear
interpolation there. The axes take turns, for at most three rounds per axis.

New points are bisected by the same ``characterise_constraints`` as the start
grid, one call per tested interval with the midpoint at every value of the
other axis, so the calls of one round can run side by side. Each call proves
its own step and history at its own proof points, and a hold call also
searches its state point in both prior states of Q. That costs two
transients at half the step and two with the earlier preparation per call,
plus the held-state bisection of a hold call, and a call whose step proof
fails runs again whole at the halved step. The step divisor is therefore
decided per call, and the report gives the divisors of every call of a
table.

When the rounds run out, a closing test measures the midpoint of every
interval that the last round made, at every row, and adds no point. Every
interval of the written table then has a measured deviation, and one past
2 ps makes the table a miss: the cell is left out of the library with the
deviation in its message. The report lists every tested interval still past
1 ps with its deviation. As with the delay
tables, an interval tested in an earlier round is not tested again at rows
of the other axis added later.

In run 20261221-refine-probe the D rising setup table of hd dfrtp_1 grew
from 3 x 3 to 11 x 12 in 30 calls, 4822 transients and 3464.5 CPU s (1948 s
on two cores), and every call kept the divisor 50. The single-point call took
27 transients against 19 to 21 per point in the larger calls, so the proofs
of a call add about seven transients. That probe ran before the closing test
was built: the interval of CLK slew from 0.01 to 0.1325 ns was 3.233 ps off
the interpolation in the third round, whose midpoint then joined the grid, and
its halves were left unmeasured. Its off-grid point (0.625, 0.875) ns lay
0.19 ps from the interpolation.

The off-grid check then bisects, for every table, the centre of its grid cell
of largest area (cells whose areas agree to a part in 1e9 count as equal, and
the first in row order is taken). The value must lie within 2 ps of the
table's bilinear interpolation, read as OpenSTA reads it, with the end
intervals extrapolated past the axis. This is an accuracy gate. A miss, or a
centre that gives no value, leaves the cell out and makes ``vilscale char``
exit with status 1 whatever ``signoff/pending`` holds, under the key
``vilscale:gate:CELL/PIN/KIND/EDGE``.

Committed constraint tables
---------------------------

A refined flop is too costly to characterise afresh in CI, so its tables can
be taken from a committed run. ``vilscale char --constraints-out FILE`` keeps
every refined table of the run in a JSON file (kind, edge, pins, index_1,
index_2 and values in seconds) with the criterion and push-out fraction, the
run id, the commit, and the content hashes of the constraint deck template,
the model copy and each cell's netlist. ``vilscale char --constraints FILE``
reads that file in place of the constraint job. Every hash must equal that of
the current file before the first ngspice run, and so must the corner and
the criterion, and every table of the cell must be there. It then bisects a
fixed subset again:

.. list-table::
   :header-rows: 1

   * - point
     - held to
   * - one grid corner per table, the four corners taken in turn over the
       cell's tables in the order of its description
     - 0.2 ps of the committed value
   * - the off-grid point of each table, bisected directly
     - 2 ps of the committed table's interpolation

A subset point past its bound, or one that gives no value, leaves the cell out
and fails the run in the same way as the off-grid check. The run report names
the file, run and commit the tables came from and gives every subset point.
Each subset point is a call of its own, so it proves its own step, which need
not be the divisor that the committed run settled on, and its bisection starts
from its own bracket rather than a neighbour's. In run 20261221-subset-repeat
the four corners of hd dfrtp_1's D rising setup table, bisected alone, lay
within 0.060 ps of the values of the table's own run, every call at divisor
50.

Not characterised in this release
---------------------------------

Leakage and internal power. Each stands as a row in ``signoff/pending``.
