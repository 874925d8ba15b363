"""Delay and transition tables by transient simulation.

Every point of a cell's table is one transient in which the related pin makes
both edges, so one run gives the rise and the fall tables of an arc. A flop's
clock arc runs a reset, a clock edge that captures a one and one that captures
a zero. All points of one cell and corner go through one ngspice process whose
control script walks them with alterparam and reset. The step is first proven
at the fastest point against half of it, then the grid starts on the kit's
index values and gains axis midpoints where the simulated midpoint is off the
linear interpolation by more than half the sign-off bound.
"""

from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from vilscale.spice.deck import cell_values, render
from vilscale.spice.run import run_points

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RELATIVE_TOLERANCE = 0.025
ABSOLUTE_TOLERANCE = 1e-12
MAX_ROUNDS = 3
SETTLE = 0.1

# a share of the half bound above 2 is past the sign-off bound (5% or 2 ps)
MISS_SHARE = 2.0

STEP_DIVISOR = 50

# a trial runs at a step this much finer than its hinted edge asks for, so that
# its run meets the step rule against its own edges without the finer rerun
TRIAL_MARGIN = 0.9

# an interval whose trial deviation reaches this share of the half bound gets
# full runs of its midpoints before it is decided
FULL_RUN_SHARE = 0.4
STEP_AGREEMENT = 0.005
MAX_HALVINGS = 2
MAX_DOUBLINGS = 3
SCOUT_ERROR = "Error: scout output"


@dataclass
class ArcResult:
    arc: object
    slews: list
    loads: list
    points: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    rounds: dict = field(default_factory=dict)
    midpoints: dict = field(default_factory=dict)
    divisor: int = STEP_DIVISOR
    proof: dict | None = None
    trials: dict = field(default_factory=dict)
    decided: dict = field(default_factory=dict)
    trial_failures: list = field(default_factory=list)

    def table(self, name):
        values = np.empty((len(self.slews), len(self.loads)))
        for row, slew in enumerate(self.slews):
            for column, load in enumerate(self.loads):
                values[row, column] = self.points[(slew, load)][name]
        return values


class Schedule:
    """Stimulus of one arc, with times as expressions of the deck's ramp and tail parameters."""

    def __init__(self, cell, arc, corner, thresholds):
        self.cell = cell
        self.arc = arc
        self.corner = corner
        self.thresholds = thresholds
        self.start = 50e-12
        self.prepare = corner.tail / 4

    def edges(self):
        """Times of the clock or input edges, as expressions in ramp and tail."""
        start = f"{self.start:.4e}"
        if self.arc.sequence == "flop":
            # the preparation gaps before each clock edge are fixed, so the
            # clock-to-Q delay is never pushed out by recovery or setup
            prepare = f"{self.prepare:.4e}"
            first = f"{start}+ramp+{prepare}"
            clock_fall = f"{first}+ramp+tail"
            second = f"{clock_fall}+ramp+{prepare}"
            return {"first": first, "clock_fall": clock_fall, "second": second,
                    "first_end": clock_fall, "second_end": f"{second}+ramp+tail"}
        if self.arc.sequence == "clear":
            # The final tail is at least 1.2 times clock-to-Q plus Q's edge, so three tails
            # keep the reset's fall more than three clock-to-Q delays after the last rising clock edge.
            # With the clock high, Q's fall depends on whether Q rose at the clock's last edge
            # (2.3 ps faster at 1.075 ns and 0.91 fF), so Q is held high through a second edge.
            prepare = f"{self.prepare:.4e}"
            first = f"{start}+ramp+{prepare}"
            clock_fall = f"{first}+ramp+tail"
            if dict(self.arc.states).get(self.cell.flop.clocked_on) == 1:
                capture = f"{clock_fall}+ramp+tail"
                second = f"{capture}+ramp+3*tail"
            else:
                capture = first
                second = f"{clock_fall}+ramp+2*tail"
            return {"first": first, "clock_fall": clock_fall, "capture": capture, "second": second,
                    "first_end": second, "second_end": f"{second}+ramp+tail"}
        second = f"{start}+ramp+tail"
        return {"first": start, "second": second, "first_end": second, "second_end": f"{second}+ramp+tail"}

    def sources(self):
        vdd = self.corner.vdd
        edges = self.edges()
        lines = []
        fixed = dict(self.arc.states)
        if self.arc.sequence == "flop":
            # reset low at the start clears Q, the first clock edge captures a one
            # and the second a zero; every edge uses the point's ramp
            flop = self.cell.flop
            clock, data = flop.clocked_on, flop.next_state
            lines += [
                f"V{clock} {clock} 0 pwl(0 0 '{edges['first']}' 0 '{edges['first']}+ramp' {{vdd}} "
                f"'{edges['clock_fall']}' {{vdd}} '{edges['clock_fall']}+ramp' 0 "
                f"'{edges['second']}' 0 '{edges['second']}+ramp' {{vdd}})",
                f"V{data} {data} 0 pwl(0 {{vdd}} '{edges['clock_fall']}' {{vdd}} '{edges['clock_fall']}+ramp' 0)",
            ]
            clear = flop.clear.lstrip("!")
            lines.append(f"V{clear} {clear} 0 pwl(0 0 {self.start:.4e} 0 '{self.start:.4e}+ramp' {{vdd}})")
            moving = {clock, data, clear}
        elif self.arc.sequence == "clear":
            # reset low at the start clears Q, the clock edge captures a one, and
            # the reset's fall under test clears Q again with the clock at its state's level
            flop = self.cell.flop
            clock, data, clear = flop.clocked_on, flop.next_state, self.arc.related
            if fixed.get(clock) not in (0, 1):
                raise ValueError(f"{self.arc.label}: a clear arc's state must give the level of {clock}")
            clock_line = (f"V{clock} {clock} 0 pwl(0 0 '{edges['first']}' 0 '{edges['first']}+ramp' {{vdd}} "
                          f"'{edges['clock_fall']}' {{vdd}} '{edges['clock_fall']}+ramp' 0")
            if fixed[clock] == 1:
                clock_line += f" '{edges['capture']}' 0 '{edges['capture']}+ramp' {{vdd}}"
            lines += [
                clock_line + ")",
                f"V{data} {data} 0 {vdd}",
                f"V{clear} {clear} 0 pwl(0 0 {self.start:.4e} 0 '{self.start:.4e}+ramp' {{vdd}} "
                f"'{edges['second']}' {{vdd}} '{edges['second']}+ramp' 0)",
            ]
            moving = {clock, data, clear}
        else:
            related = self.arc.related
            lines.append(
                f"V{related} {related} 0 pwl(0 0 '{edges['first']}' 0 '{edges['first']}+ramp' {{vdd}} "
                f"'{edges['second']}' {{vdd}} '{edges['second']}+ramp' 0)")
            moving = {related}
        for pin in self.cell.inputs:
            if pin in moving:
                continue
            level = fixed.get(pin, self.cell.idle.get(pin, 0))
            lines.append(f"V{pin} {pin} 0 {vdd if level else 0}")
        return "\n".join(lines)


def _thresholds(thresholds, vdd):
    return {
        "in_rise": thresholds.input_rise / 100 * vdd,
        "in_fall": thresholds.input_fall / 100 * vdd,
        "out_rise": thresholds.output_rise / 100 * vdd,
        "out_fall": thresholds.output_fall / 100 * vdd,
        "low_rise": thresholds.slew_lower_rise / 100 * vdd,
        "up_rise": thresholds.slew_upper_rise / 100 * vdd,
        "low_fall": thresholds.slew_lower_fall / 100 * vdd,
        "up_fall": thresholds.slew_upper_fall / 100 * vdd,
    }


def _at(expression, tail):
    """Seconds of an edge time, whose ramp is already a number, at the given tail."""
    return float(eval(expression.replace("tail", repr(tail))))


def _scout(edges, output, ramp, tail, first_high, vdd):
    """One scout run and its check, which leaves scout_settled at 1 only if the output ended each phase at its rail.

    The check reads the output at the end of the first phase with `meas find`
    and at the end of the run by indexing, because neither fails when the
    output never crossed a threshold, where `meas trig targ` would.
    """
    step = f"{ramp / 10:.4e}"
    high, low = f"{(1 - SETTLE) * vdd:.6g}", f"{SETTLE * vdd:.6g}"
    first, last = (f">= {high}", f"<= {low}") if first_high else (f"<= {low}", f">= {high}")
    return (
        f"alterparam tail = {tail:.6e}\n"
        "reset\n"
        f"tran {step} {_at(edges['second_end'], tail):.6e} 0 {step}\n"
        f"set scout_tail = \"{tail:.6e}\"\n"
        f"meas tran scout_first find v({output}) at={_at(edges['first_end'], tail) - 1e-12:.6e}\n"
        f"let scout_last = v({output})[length(v({output})) - 1]\n"
        "let scout_settled = 0\n"
        f"if scout_first {first}\n"
        f"  if scout_last {last}\n"
        "    let scout_settled = 1\n"
        "  end\n"
        "end\n"
    )


def point_script(index, slew, load, schedule, thresholds, vdd, scout_tail, divisor=STEP_DIVISOR,
                 doublings=MAX_DOUBLINGS, floor=None, margin=1.0, hint=None):
    """Control lines of one point.

    A scout run with a coarse step finds the output's delays and edges. Its
    tail doubles, at most `doublings` times, until the output ends each phase
    within 10% of its rail. The measured run then uses a tail of 1.2 times the
    slower sum of delay and full output edge, never below `floor`, and a step
    of the fastest edge in the deck, input or output, over the divisor. It is
    repeated once with a finer step if its own output edges turn out faster
    than the scout's. A trial point runs no scout: `hint` gives the faster
    output edge and the tail of its grid neighbours, and its step is the
    faster of that edge and its ramp over the divisor, made finer by
    `margin`, so that it seldom needs the rerun.
    """
    arc = schedule.arc
    related, output = arc.related, arc.output
    level = _thresholds(thresholds, vdd)
    ramp = thresholds.ramp(slew, "rise")
    if abs(ramp - thresholds.ramp(slew, "fall")) > 1e-15:
        raise ValueError("rise and fall slew thresholds differ; the deck draws one ramp for both")
    span_rise = (thresholds.slew_upper_rise - thresholds.slew_lower_rise) / 100
    span_fall = (thresholds.slew_upper_fall - thresholds.slew_lower_fall) / 100
    edges = {name: expression.replace("ramp", f"{ramp:.6e}") for name, expression in schedule.edges().items()}
    floor = scout_tail / 20 if floor is None else floor

    if arc.sequence == "flop":
        trigger_rise = f"trig v({related}) val={level['in_rise']:.6g} rise=1"
        trigger_fall = f"trig v({related}) val={level['in_rise']:.6g} rise=2"
        high_at, low_at = edges["first_end"], edges["second_end"]
    elif arc.sequence == "clear":
        # Q's rise after the preparing clock edge is measured too, because its
        # edge and delay set the step and the tail like any other
        clock = schedule.cell.flop.clocked_on
        trigger_rise = f"trig v({clock}) val={level['in_rise']:.6g} rise=1"
        trigger_fall = f"trig v({related}) val={level['in_fall']:.6g} fall=1"
        high_at, low_at = edges["first_end"], edges["second_end"]
    elif arc.timing_sense == "negative_unate":
        trigger_rise = f"trig v({related}) val={level['in_fall']:.6g} fall=1"
        trigger_fall = f"trig v({related}) val={level['in_rise']:.6g} rise=1"
        high_at, low_at = edges["second_end"], edges["first_end"]
    else:
        trigger_rise = f"trig v({related}) val={level['in_rise']:.6g} rise=1"
        trigger_fall = f"trig v({related}) val={level['in_fall']:.6g} fall=1"
        high_at, low_at = edges["first_end"], edges["second_end"]

    # scout runs, each one nested in the failure of the one before
    tails = [scout_tail * 2 ** number for number in range(doublings + 1)]
    first_high = high_at == edges["first_end"]
    scouts = ""
    for tail in reversed(tails[1:]):
        scouts = ("if scout_settled eq 0\n"
                  "destroy all\n"
                  + _scout(edges, output, ramp, tail, first_high, vdd) + scouts +
                  "end\n")
    scouts = _scout(edges, output, ramp, tails[0], first_high, vdd) + scouts

    measures = (
        f"meas tran tr_rise trig v({output}) val={level['low_rise']:.6g} rise=1 "
        f"targ v({output}) val={level['up_rise']:.6g} rise=1\n"
        f"meas tran tr_fall trig v({output}) val={level['up_fall']:.6g} fall=1 "
        f"targ v({output}) val={level['low_fall']:.6g} fall=1\n"
        f"meas tran cell_rise {trigger_rise} targ v({output}) val={level['out_rise']:.6g} rise=1\n"
        f"meas tran cell_fall {trigger_fall} targ v({output}) val={level['out_fall']:.6g} fall=1\n"
        f"let edge = tr_rise / {span_rise:.6g}\n"
        f"if tr_fall / {span_fall:.6g} < edge\n  let edge = tr_fall / {span_fall:.6g}\nend\n"
        f"if {ramp:.6e} < edge\n  let edge = {ramp:.6e}\nend\n"
    )

    # lets made while a transient plot is current die with `destroy all`, so
    # the figures that steer the next run are kept in shell variables
    final_stop = edges["second_end"].replace("tail", "final_tail")
    rerun = (
        "destroy all\n"
        "alterparam tail = $final_tail\n"
        "reset\n"
        "tran $final_step $final_stop 0 $final_step\n"
        + measures
    )
    if hint is None:
        plan = (
            measures +
            f"let final_tail = 1.2 * (cell_rise + tr_rise / {span_rise:.6g})\n"
            f"if 1.2 * (cell_fall + tr_fall / {span_fall:.6g}) > final_tail\n"
            f"  let final_tail = 1.2 * (cell_fall + tr_fall / {span_fall:.6g})\n"
            "end\n"
            f"if final_tail < {floor:.4e}\n  let final_tail = {floor:.4e}\nend\n"
            "set scout_edge = \"$&edge\"\n"
        )
    else:
        # a trial takes its tail and edge from the grid points beside it and needs no scout
        edge, tail = hint
        plan = (
            f"let edge = {min(ramp, edge):.6e}\n"
            f"let final_tail = {max(tail, floor):.6e}\n"
            "set scout_edge = \"0\"\n"
            "set scout_tail = \"0\"\n"
        )
    measured = (
        plan +
        f"let final_step = edge * {margin:.6g} / {divisor}\n"
        "set step_edge = \"$&edge\"\n"
        "set reruns = 0\n"
        f"let final_stop = {final_stop}\n"
        "set final_tail = \"$&final_tail\"\n"
        "set final_step = \"$&final_step\"\n"
        "set final_stop = \"$&final_stop\"\n"
        + rerun +
        f"if edge / {divisor} < $final_step\n"
        f"  let final_step = edge / {divisor}\n"
        "  set final_step = \"$&final_step\"\n"
        "  set step_edge = \"$&edge\"\n"
        "  set reruns = 1\n"
        + "".join("  " + line + "\n" for line in rerun.splitlines()) +
        "end\n"
        # the stop time passes through a six-digit string, so the margin grows with the run's length
        f"let high_at = ({high_at.replace('tail', '$final_tail')}) * (1 - 1e-5) - 1e-12\n"
        f"let low_at = ({low_at.replace('tail', '$final_tail')}) * (1 - 1e-5) - 1e-12\n"
        f"meas tran high_end find v({output}) at=$&high_at\n"
        f"meas tran low_end find v({output}) at=$&low_at\n"
        f"echo \"vs.{index}.cell_rise = $&cell_rise\"\n"
        f"echo \"vs.{index}.cell_fall = $&cell_fall\"\n"
        f"echo \"vs.{index}.rise_slew = $&tr_rise\"\n"
        f"echo \"vs.{index}.fall_slew = $&tr_fall\"\n"
        f"echo \"vs.{index}.high_end = $&high_end\"\n"
        f"echo \"vs.{index}.low_end = $&low_end\"\n"
        f"echo \"vs.{index}.edge = $step_edge\"\n"
        f"echo \"vs.{index}.step = $final_step\"\n"
        f"echo \"vs.{index}.scout_tail = $scout_tail\"\n"
        f"echo \"vs.{index}.scout_edge = $scout_edge\"\n"
        f"echo \"vs.{index}.reruns = $reruns\"\n"
        f"echo \"vs.{index}.tail = $final_tail\"\n"
    )
    if hint is not None:
        return (
            f"echo \"vs.point = {index}\"\n"
            f"alterparam ramp = {ramp:.6e}\n"
            f"alterparam cload = {load:.6e}\n"
            + measured +
            "destroy all\n"
        )
    return (
        f"echo \"vs.point = {index}\"\n"
        f"alterparam ramp = {ramp:.6e}\n"
        f"alterparam cload = {load:.6e}\n"
        + scouts +
        "if scout_settled\n"
        + "".join("  " + line + "\n" for line in measured.splitlines()) +
        "else\n"
        f"  echo \"{SCOUT_ERROR} not within 10% of its rails at the end of each phase "
        f"with a tail of {tails[-1]:.4g} s ({doublings} doublings)\"\n"
        "end\n"
        "destroy all\n"
    )


FIGURES = ("cell_rise", "cell_fall", "rise_slew", "fall_slew", "high_end", "low_end", "edge", "step", "scout_tail",
           "scout_edge", "reruns", "tail")


def settled(high_end, low_end, vdd):
    """Whether the output ended each phase within 10% of its rail."""
    return high_end >= (1 - SETTLE) * vdd and low_end <= SETTLE * vdd


def step_error(figures, ramp, divisor):
    """Why a point's printed step breaks the step rule, or None.

    The edge is the fastest one the measured run's step was set from. Both
    figures are printed with six digits, so each comparison allows 2e-5 for
    their rounding.
    """
    step, edge = figures["step"], figures["edge"]
    if not 0 < edge <= ramp * (1 + 2e-5):
        return f"fastest edge {edge:.6g} s is not between zero and the input ramp {ramp:.6g} s"
    if not 0 < step <= edge / divisor * (1 + 2e-5):
        return f"step {step:.6g} s is not between zero and the fastest edge {edge:.6g} s over {divisor}"
    return None


def preparation_error(schedule, ramp, tail, clock_to_q, crossing):
    """Why a clear arc's reset falls too soon after the last rising clock edge, or None.

    The gap runs from the clock's delay-threshold crossing (`crossing` is that
    threshold as a share of the swing) to the start of the reset's fall, and
    it must be at least three clock-to-Q delays.
    """
    edges = {name: expression.replace("ramp", repr(ramp)) for name, expression in schedule.edges().items()}
    gap = _at(edges["second"], tail) - (_at(edges["capture"], tail) + crossing * ramp)
    if gap < 3 * clock_to_q:
        return (f"the reset falls {gap:.4g} s after the last rising clock edge, less than three clock-to-Q "
                f"delays ({3 * clock_to_q:.4g} s)")
    return None


def own_step_error(figures, ramp, divisor, spans):
    """Why a run's step breaks the step rule against its own final edges, or None (same rounding allowance)."""
    edge = min(ramp, figures["rise_slew"] / spans[0], figures["fall_slew"] / spans[1])
    if not 0 < figures["step"] <= edge / divisor * (1 + 2e-5):
        return f"step {figures['step']:.6g} s is above its own fastest edge {edge:.6g} s over {divisor}"
    return None


def simulate_points(cell, arc, corner, thresholds, netlist, ports, points, folder, name,
                    divisor=STEP_DIVISOR, scout_tail=None, doublings=MAX_DOUBLINGS, mode="full", hints=None):
    """Simulate (slew, load) points; returns {point: figures} and {point: message}.

    A "trial" run is for midpoints that are only being tested. With a hint
    (the faster output edge and the tail of its grid neighbours) it runs no
    scout; its step comes from the faster of that edge and its own ramp,
    TRIAL_MARGIN finer, and it must meet the step rule against its own final
    edges. Its values never join a table.
    """
    hints = hints or {}
    spans = ((thresholds.slew_upper_rise - thresholds.slew_lower_rise) / 100,
             (thresholds.slew_upper_fall - thresholds.slew_lower_fall) / 100)
    if mode not in ("full", "trial"):
        raise ValueError(f"unknown run mode {mode!r}")
    margin = TRIAL_MARGIN if mode == "trial" else 1.0
    schedule = Schedule(cell, arc, corner, thresholds)
    vdd = corner.vdd
    script = "".join(
        point_script(index, slew, load, schedule, thresholds, vdd,
                     corner.tail if scout_tail is None else scout_tail, divisor, doublings, corner.tail / 20, margin,
                     hints.get((slew, load)) if mode == "trial" else None)
        for index, (slew, load) in enumerate(points))
    deck = render("arc.sp", {
        **cell_values(cell, corner, netlist),
        "sources": schedule.sources(),
        "ports": " ".join(ports),
        "output": arc.output,
        "saved": " ".join(sorted({arc.related, arc.output}
                                 | ({cell.flop.clocked_on} if arc.sequence == "clear" else set()))),
        "points": script,
    })
    outcome = run_points(deck, folder, {index: FIGURES for index in range(len(points))}, name=name)

    values = {}
    errors = {}
    for index, point in enumerate(points):
        figures, point_errors = outcome[index]
        if point_errors:
            # a scout that never settled skips the measured run, so its figures are missing by design
            scout = [message for message in point_errors if message.startswith(SCOUT_ERROR)]
            if scout:
                point_errors = scout + [message for message in point_errors
                                        if message not in scout and "measurement(s) missing" not in message]
            errors[point] = "; ".join(point_errors)
            continue
        if not settled(figures["high_end"], figures["low_end"], vdd):
            errors[point] = (f"output did not settle within 10% of the rails "
                             f"(high {figures['high_end']:.3f} V, low {figures['low_end']:.3f} V)")
            continue
        message = step_error(figures, thresholds.ramp(point[0], "rise"), divisor)
        if message is None and mode == "trial":
            message = own_step_error(figures, thresholds.ramp(point[0], "rise"), divisor, spans)
        if message is None and arc.sequence == "clear":
            message = preparation_error(schedule, thresholds.ramp(point[0], "rise"), figures["tail"],
                                        figures["cell_rise"], thresholds.input_rise / 100)
        if message:
            errors[point] = message
            continue
        values[point] = {
            "cell_rise": figures["cell_rise"],
            "cell_fall": figures["cell_fall"],
            "rise_transition": figures["rise_slew"] / thresholds.derate,
            "fall_transition": figures["fall_slew"] / thresholds.derate,
            "step": figures["step"],
            "scout_tail": figures["scout_tail"],
            "edge": figures["edge"],
            "output_edge": min(figures["rise_slew"] / spans[0], figures["fall_slew"] / spans[1]),
            "settle": max(figures["cell_rise"] + figures["rise_slew"] / spans[0],
                          figures["cell_fall"] + figures["fall_slew"] / spans[1]),
            "reruns": int(figures["reruns"]),
            "tail": figures["tail"],
            "mode": mode,
        }
    return values, errors


def off_linear(low, middle, high, tables=TABLES):
    """Each table's midpoint deviation from the linear interpolation as a share of its bound, and whether one is over."""
    ratios = {}
    for name in tables:
        expected = 0.5 * (low[name] + high[name])
        bound = max(RELATIVE_TOLERANCE * abs(middle[name]), ABSOLUTE_TOLERANCE)
        ratios[name] = abs(middle[name] - expected) / bound
    return ratios, any(ratio > 1.0 for ratio in ratios.values())


class Interval(NamedTuple):
    axis: str
    low: float
    high: float
    share: float | None


def open_intervals(result):
    """Intervals left open when the rounds ran out, slew axis first.

    An interval of the final grid that was never tested has no share. A tested
    interval past half the bound, whose midpoint joined the grid but whose
    halves were not both tested, keeps the share of its own midpoint.
    """
    found = []
    for axis, values in (("slew", result.slews), ("load", result.loads)):
        for low, high in zip(values, values[1:]):
            if (axis, low, high) not in result.midpoints:
                found.append(Interval(axis, low, high, None))
    for (axis, low, high), share in result.midpoints.items():
        middle = 0.5 * (low + high)
        halves = ((axis, low, middle), (axis, middle, high))
        if share > 1.0 and any(half not in result.midpoints for half in halves):
            found.append(Interval(axis, low, high, share))
    return sorted(found, key=lambda interval: (interval.axis != "slew", interval.low, interval.high))


def remaining(result):
    """Largest midpoint share over the tested intervals of the final grid and the open ones, and the untested count."""
    shares = [result.midpoints[(axis, low, high)]
              for axis, values in (("slew", result.slews), ("load", result.loads))
              for low, high in zip(values, values[1:]) if (axis, low, high) in result.midpoints]
    opened = open_intervals(result)
    shares += [interval.share for interval in opened if interval.share is not None]
    return max(shares, default=0.0), sum(interval.share is None for interval in opened)


def misses(result):
    """Open intervals whose tested midpoint is past the sign-off bound."""
    return [interval for interval in open_intervals(result)
            if interval.share is not None and interval.share > MISS_SHARE]


def describe_interval(interval):
    if interval.axis == "slew":
        return f"slew {interval.low * 1e9:.4g} to {interval.high * 1e9:.4g} ns"
    return f"load {interval.low * 1e15:.4g} to {interval.high * 1e15:.4g} fF"


def miss_reason(result):
    """Why the arc is left out of the library, or None when no open midpoint is past the sign-off bound."""
    found = misses(result)
    if not found:
        return None
    parts = [f"{describe_interval(interval)} midpoint off the linear interpolation by {interval.share:.3f} "
             f"times the refinement bound ({interval.share / MISS_SHARE:.3f} times the sign-off bound)"
             for interval in found]
    return (f"past the sign-off bound after {result.rounds.get('slew', 0)} slew and "
            f"{result.rounds.get('load', 0)} load rounds: " + "; ".join(parts))


def report_entry(result):
    """The arc's entry in the run report."""
    worst, untested = remaining(result)
    return {
        "size": [len(result.slews), len(result.loads)],
        "rounds": result.rounds,
        "worst_midpoint_share_of_bound": worst,
        "untested_intervals": untested,
        "open_intervals": [interval._asdict() for interval in open_intervals(result)],
        "step_divisor": result.divisor,
        "step_proof": result.proof,
        "written_points": len(result.slews) * len(result.loads),
        "full_points": len(result.points),
        "trial_points": len(result.trials),
        "trial_reruns": sum(values.get("reruns", 0) for values in result.trials.values()),
        "trial_failures": len(result.trial_failures),
        "first_trial_failure": (f"{result.trial_failures[0][0]}: {result.trial_failures[0][1]}"
                                if result.trial_failures else None),
        "intervals_decided_by_trial": sum(way == "trial" for way in result.decided.values()),
        "intervals_decided_by_full_runs": sum(way == "full" for way in result.decided.values()),
    }


def arc_tables(arc):
    """The tables that judge an arc's step and grid, which are the ones its timing group holds."""
    return getattr(arc, "tables", TABLES)


def difference(coarse, fine):
    """Relative difference of a value at the coarse step from the value at the fine step."""
    if fine == 0:
        return 0.0 if coarse == 0 else float("inf")
    return abs(coarse - fine) / abs(fine)


def prove_step(result, simulate, divisor=STEP_DIVISOR, halvings=MAX_HALVINGS):
    """Prove the step at the fastest point against half of it, halving it at most `halvings` times.

    On success the proven divisor and the proof are stored in the result and
    the point's values join its grid. Otherwise the point gets an error.
    """
    point = (result.slews[0], result.loads[0])
    runs = {}
    for _ in range(halvings + 1):
        for step_divisor in (divisor, 2 * divisor):
            if step_divisor in runs:
                continue
            values, errors = simulate([point], f"proof{step_divisor}", step_divisor, "full")
            if point in errors:
                result.errors.append((point, f"step proof at divisor {step_divisor}: {errors[point]}"))
                return
            runs[step_divisor] = values[point]

        coarse, fine = runs[divisor], runs[2 * divisor]
        differences = {name: difference(coarse[name], fine[name]) for name in arc_tables(result.arc)}
        worst = max(differences, key=differences.get)
        proof = {"point": list(point), "divisors": [divisor, 2 * divisor], "steps": [coarse["step"], fine["step"]],
                 "difference": differences[worst], "table": worst}
        if differences[worst] <= STEP_AGREEMENT:
            result.divisor = divisor
            result.proof = proof
            result.points[point] = coarse
            return
        divisor *= 2
    result.errors.append((point, (
        f"step not proven after {halvings} halvings: {proof['table']} at divisor {proof['divisors'][0]} differs "
        f"from divisor {proof['divisors'][1]} by {100 * proof['difference']:.3g}%, more than "
        f"{100 * STEP_AGREEMENT:.3g}%")))


def characterise_arc(cell, arc, corner, thresholds, netlist, ports, slews, loads, folder,
                     max_rounds=MAX_ROUNDS, simulate=None, scout_tail=None):
    """Prove the step, start on the given grid, then add axis midpoints for up to max_rounds rounds per axis.

    `simulate(points, name, divisor, mode)` returns ({point: values}, {point:
    message}). Midpoints are first tested with trial runs. A row whose trial
    deviation reaches FULL_RUN_SHARE of the half bound is run in full and
    decided on that run, and a midpoint that joins the grid gets full runs on
    every row, so every written point carries a full run.
    """
    simulate = simulate or (lambda points, name, divisor, mode="full", hints=None: simulate_points(
        cell, arc, corner, thresholds, netlist, ports, points, folder, name, divisor=divisor, scout_tail=scout_tail,
        mode=mode, hints=hints))
    result = ArcResult(arc, sorted(slews), sorted(loads))

    prove_step(result, simulate)
    if result.errors:
        return result

    def run(points, name, mode="full", hints=None):
        todo = [point for point in points if point not in result.points]
        if mode == "trial":
            todo = [point for point in todo if point not in result.trials]
        if not todo:
            return
        if hints is None:
            values, errors = simulate(todo, name, result.divisor, mode)
        else:
            values, errors = simulate(todo, name, result.divisor, mode, {point: hints.get(point) for point in todo})
        (result.trials if mode == "trial" else result.points).update(values)
        if mode == "trial" and errors:
            # a trial that failed (a tail too short, say) is run in full, and only a full run's error counts
            result.trial_failures += list(errors.items())
            run(list(errors), f"{name}again")
            return
        for point, message in errors.items():
            result.errors.append((point, message))

    def rows(axis, low, high, others):
        """Per row of an interval: its midpoint, worst share of the half bound, whether one is over, and whether full."""
        middle = 0.5 * (low + high)
        found = []
        for other in others:
            key = (lambda value: (value, other)) if axis == "slew" else (lambda value: (other, value))
            values, full = result.points.get(key(middle)), True
            if values is None:
                values, full = result.trials[key(middle)], False
            ratios, over = off_linear(result.points[key(low)], values, result.points[key(high)],
                                      arc_tables(result.arc))
            found.append((key(middle), max(ratios.values()), over, full))
        return found

    run([(slew, load) for slew in result.slews for load in result.loads], "start")
    if result.errors:
        return result

    tested = {"slew": set(), "load": set()}
    for axis in ("slew", "load"):
        result.rounds[axis] = 0
    for round_number in range(1, max_rounds + 1):
        inserted = False
        for axis in ("slew", "load"):
            values = result.slews if axis == "slew" else result.loads
            others = result.loads if axis == "slew" else result.slews
            intervals = [(low, high) for low, high in zip(values, values[1:]) if (low, high) not in tested[axis]]
            if not intervals:
                continue
            result.rounds[axis] = round_number

            def midpoints(chosen):
                points = []
                for low, high in chosen:
                    middle = 0.5 * (low + high)
                    points += [(middle, other) if axis == "slew" else (other, middle) for other in others]
                return points

            # a trial takes the faster output edge and the slower settling of the two grid points beside it
            hints = {}
            for low, high in intervals:
                for other in others:
                    key = (lambda value: (value, other)) if axis == "slew" else (lambda value: (other, value))
                    ends = [result.points[key(end)] for end in (low, high)]
                    if all("output_edge" in end and "settle" in end for end in ends):
                        hints[key(0.5 * (low + high))] = (min(end["output_edge"] for end in ends),
                                                          1.2 * max(end["settle"] for end in ends))
            run(midpoints(intervals), f"{axis}{round_number}", mode="trial", hints=hints)
            if result.errors:
                return result
            # an interval with a row whose trial reaches FULL_RUN_SHARE is run in full on every row
            near = []
            for low, high in intervals:
                found = rows(axis, low, high, others)
                if any(share >= FULL_RUN_SHARE for _, share, _, _ in found):
                    near += [point for point, _, _, full in found if not full]
            run(near, f"{axis}{round_number}full")
            if result.errors:
                return result

            added = []
            for low, high in intervals:
                tested[axis].add((low, high))
                found = rows(axis, low, high, others)
                result.midpoints[(axis, low, high)] = max(share for _, share, _, _ in found)
                result.decided[(axis, low, high)] = "full" if all(full for *_, full in found) else "trial"
                if any(over for _, _, over, _ in found):
                    added.append(0.5 * (low + high))
            if added:
                inserted = True
                merged = sorted(set(values) | set(added))
                if axis == "slew":
                    result.slews = merged
                else:
                    result.loads = merged
                # the other axis's new points must exist on every row of the grid
                missing = [(slew, load) for slew in result.slews for load in result.loads
                           if (slew, load) not in result.points]
                run(missing, f"{axis}{round_number}fill")
                if result.errors:
                    return result
        if not inserted:
            break
    return result
