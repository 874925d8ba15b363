Characterisation method
=======================

Every cell is characterised on the netlist that ``signoff extract`` writes from
the kit's layout with ``parasitics = "c"``, which is the netlist that
``signoff`` simulates when it judges our tables. The device models are
``libs.tech/combined/sky130.lib.spice``, section ``tt``. One ngspice process
runs one job of one cell at one corner in its own run folder, on one thread.
Its ``.control`` script walks the points with ``alterparam`` and ``reset``,
saves only the measured nodes and runs ``destroy all`` after each point, so
memory stays flat. Each figure is printed as a ``vs.POINT.NAME = VALUE`` line
and parsed in Python. A point whose figure is missing, is not a number, or
comes with an ngspice error line is an error of that point. A cell with an
error is left out of the library and listed with the message in the run's
JSON report, and the library is written for the other cells.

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

Each point is simulated twice. A scout run with a step of a tenth of the ramp
and a 4 ns tail finds the delays and output edges. The measured run then uses
a tail of 1.2 times the slower sum of delay and full output edge, and a step
of a fiftieth of the fastest edge in the deck, input or output. It is repeated
once with a finer step if its own output edges turn out faster. The output
must be within 10 percent of its rail at the end of each phase, or the point
is an error.

The table starts on the kit's index values for that cell (7 x 7). Each round
simulates the midpoint of every untested interval of one axis at every value
of the other axis, and keeps it where any of the four tables lies further
from the linear interpolation than half the sign-off bound, which is 2.5
percent or 1 ps, whichever is larger. The two axes take turns, for at most
three rounds per axis. The run's report gives the final table sizes and the
largest midpoint deviation that was seen.

Input capacitance
-----------------

Each input in turn makes a pulse away from its idle level and back, with
straight ramps at the middle slew of the kit's grid, while the other inputs
hold levels that keep the cell quiet and every output carries the middle load
of its table. The charge through the driving source over each edge, divided
by the swing, is the rise or the fall capacitance. A flip-flop's clock stays
low while its data pin moves. As a second method, the test bench drives the
pin through 20 kOhm from a 1 ps step and takes the capacitance that gives the
same 50 percent delay, C = t / (R ln 2).

Setup and hold
--------------

Setup and hold of D against CLK are found by bisection inside one ngspice
control script per cell and corner. Skew is the data edge minus the clock
edge, each at its 50 percent crossing. Setup passes at very negative skew and
hold at very positive skew, and both searches move from the passing end
toward the clock. The criterion in this release is pass-fail: Q must settle
within 10 percent of a rail at the value it must hold, before the end of the
window, which ends half the corner's tail (2 ns at 1.8 V) after the clock
ramp. Before the edge under test, a reset and an earlier clock edge bring Q
to the opposite of the value it must end at, so every passing case shows a
transition.

The starting bracket spans both sides of the clock edge, three times the
larger of the two slews plus 0.5 ns each way, and narrows around the
neighbouring point's result once one exists. If an end lies on the wrong
side, the bracket doubles at most three times, and after that the point is an
error. The bisection stops when the bracket is 0.1 ps wide or after 24 steps
and reports the passing end. Each table runs in its own ngspice process.
A second deck sweeps the skew with no bisection logic, and the tests check
one setup and one hold point against it within 1 ps.

Not characterised in this release
---------------------------------

Leakage and internal power, the clear arc, recovery, removal and minimum pulse
width, the push-out criterion and constraint-table refinement. Each stands as
a row in ``signoff/pending``.
