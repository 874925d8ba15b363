"""Delay and transition tables by transient simulation.

Every point of a cell's table is one transient in which the related pin makes
both edges, so one run gives the rise and the fall tables of an arc. A flop's
clock arc runs a reset, a clock edge that captures a one and one that captures
a zero. All points of one cell and corner go through one ngspice process whose
control script walks them with alterparam and reset. The grid starts on the
kit's index values and gains axis midpoints where the simulated midpoint is
off the linear interpolation by more than half the sign-off bound.
"""

from dataclasses import dataclass, field

import numpy as np

from vilscale.spice.deck import cell_values, render
from vilscale.spice.run import run_points

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RELATIVE_TOLERANCE = 0.025
ABSOLUTE_TOLERANCE = 1e-12
MAX_ROUNDS = 3
SETTLE = 0.1


@dataclass
class ArcResult:
    arc: object
    slews: list
    loads: list
    points: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    rounds: dict = field(default_factory=dict)
    midpoints: dict = field(default_factory=dict)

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


def point_script(index, slew, load, schedule, thresholds, vdd, scout_tail):
    """Control lines of one point.

    A scout run with a coarse step and a long tail finds the output's delays
    and edges. The measured run then uses a tail of 1.2 times the slower sum of delay
    and full output edge and a step of a fiftieth of the fastest edge in the
    deck, input or output, and is repeated once with a finer step if its own
    output edges turn out faster than the scout's.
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

    if arc.sequence == "flop":
        trigger_rise = f"trig v({related}) val={level['in_rise']:.6g} rise=1"
        trigger_fall = f"trig v({related}) val={level['in_rise']:.6g} rise=2"
        high_at, low_at = edges["first_end"], edges["second_end"]
    elif arc.timing_sense == "negative_unate":
        trigger_rise = f"trig v({related}) val={level['in_fall']:.6g} fall=1"
        trigger_fall = f"trig v({related}) val={level['in_rise']:.6g} rise=1"
        high_at, low_at = edges["second_end"], edges["first_end"]
    else:
        trigger_rise = f"trig v({related}) val={level['in_rise']:.6g} rise=1"
        trigger_fall = f"trig v({related}) val={level['in_fall']:.6g} fall=1"
        high_at, low_at = edges["first_end"], edges["second_end"]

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
    scout_stop = float(eval(edges["second_end"].replace("tail", repr(scout_tail))))
    final_stop = edges["second_end"].replace("tail", "final_tail")
    rerun = (
        "destroy all\n"
        "alterparam tail = $final_tail\n"
        "reset\n"
        "tran $final_step $final_stop 0 $final_step\n"
        + measures
    )
    return (
        f"echo \"vs.point = {index}\"\n"
        f"alterparam ramp = {ramp:.6e}\n"
        f"alterparam cload = {load:.6e}\n"
        f"alterparam tail = {scout_tail:.6e}\n"
        "reset\n"
        f"tran {ramp / 10:.4e} {scout_stop:.6e} 0 {ramp / 10:.4e}\n"
        + measures +
        f"let final_tail = 1.2 * (cell_rise + tr_rise / {span_rise:.6g})\n"
        f"if 1.2 * (cell_fall + tr_fall / {span_fall:.6g}) > final_tail\n"
        f"  let final_tail = 1.2 * (cell_fall + tr_fall / {span_fall:.6g})\n"
        "end\n"
        f"if final_tail < {scout_tail / 20:.4e}\n  let final_tail = {scout_tail / 20:.4e}\nend\n"
        "let final_step = edge / 50\n"
        f"let final_stop = {final_stop}\n"
        "set final_tail = \"$&final_tail\"\n"
        "set final_step = \"$&final_step\"\n"
        "set final_stop = \"$&final_stop\"\n"
        + rerun +
        "if edge / 50 < $final_step\n"
        "  let final_step = edge / 50\n"
        "  set final_step = \"$&final_step\"\n"
        + "".join("  " + line + "\n" for line in rerun.splitlines()) +
        "end\n"
        f"let high_at = {high_at.replace('tail', '$final_tail')} - 1e-12\n"
        f"let low_at = {low_at.replace('tail', '$final_tail')} - 1e-12\n"
        f"meas tran high_end find v({output}) at=$&high_at\n"
        f"meas tran low_end find v({output}) at=$&low_at\n"
        f"echo \"vs.{index}.cell_rise = $&cell_rise\"\n"
        f"echo \"vs.{index}.cell_fall = $&cell_fall\"\n"
        f"echo \"vs.{index}.rise_slew = $&tr_rise\"\n"
        f"echo \"vs.{index}.fall_slew = $&tr_fall\"\n"
        f"echo \"vs.{index}.high_end = $&high_end\"\n"
        f"echo \"vs.{index}.low_end = $&low_end\"\n"
        f"echo \"vs.{index}.step = $final_step\"\n"
        "destroy all\n"
    )


FIGURES = ("cell_rise", "cell_fall", "rise_slew", "fall_slew", "high_end", "low_end", "step")


def settled(high_end, low_end, vdd):
    """Whether the output ended each phase within 10% of its rail."""
    return high_end >= (1 - SETTLE) * vdd and low_end <= SETTLE * vdd


def simulate_points(cell, arc, corner, thresholds, netlist, ports, points, folder, name):
    """Simulate (slew, load) points; returns {point: figures} and {point: message}."""
    schedule = Schedule(cell, arc, corner, thresholds)
    vdd = corner.vdd
    script = "".join(point_script(index, slew, load, schedule, thresholds, vdd, corner.tail)
                     for index, (slew, load) in enumerate(points))
    deck = render("arc.sp", {
        **cell_values(cell, corner, netlist),
        "sources": schedule.sources(),
        "ports": " ".join(ports),
        "output": arc.output,
        "saved": " ".join(sorted({arc.related, arc.output})),
        "points": script,
    })
    outcome = run_points(deck, folder, {index: FIGURES for index in range(len(points))}, name=name)

    values = {}
    errors = {}
    for index, point in enumerate(points):
        figures, point_errors = outcome[index]
        if point_errors:
            errors[point] = "; ".join(point_errors)
            continue
        if not settled(figures["high_end"], figures["low_end"], vdd):
            errors[point] = (f"output did not settle within 10% of the rails "
                             f"(high {figures['high_end']:.3f} V, low {figures['low_end']:.3f} V)")
            continue
        values[point] = {
            "cell_rise": figures["cell_rise"],
            "cell_fall": figures["cell_fall"],
            "rise_transition": figures["rise_slew"] / thresholds.derate,
            "fall_transition": figures["fall_slew"] / thresholds.derate,
        }
    return values, errors


def off_linear(low, middle, high):
    """Each table's midpoint deviation from the linear interpolation as a share of its bound, and whether one is over."""
    ratios = {}
    for name in TABLES:
        expected = 0.5 * (low[name] + high[name])
        bound = max(RELATIVE_TOLERANCE * abs(middle[name]), ABSOLUTE_TOLERANCE)
        ratios[name] = abs(middle[name] - expected) / bound
    return ratios, any(ratio > 1.0 for ratio in ratios.values())


def remaining(result):
    """Largest midpoint ratio over the intervals of the final grid, and how many of its intervals were never tested."""
    worst = 0.0
    untested = 0
    for axis, values in (("slew", result.slews), ("load", result.loads)):
        for low, high in zip(values, values[1:]):
            ratio = result.midpoints.get((axis, low, high))
            if ratio is None:
                untested += 1
            else:
                worst = max(worst, ratio)
    return worst, untested


def characterise_arc(cell, arc, corner, thresholds, netlist, ports, slews, loads, folder,
                     max_rounds=MAX_ROUNDS, simulate=None):
    """Start on the given grid, then add axis midpoints for up to max_rounds rounds per axis."""
    simulate = simulate or (lambda points, name: simulate_points(
        cell, arc, corner, thresholds, netlist, ports, points, folder, name))
    result = ArcResult(arc, sorted(slews), sorted(loads))

    def run(points, name):
        todo = [point for point in points if point not in result.points]
        if not todo:
            return
        values, errors = simulate(todo, name)
        result.points.update(values)
        for point, message in errors.items():
            result.errors.append((point, message))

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
            candidates = []
            for low, high in intervals:
                middle = 0.5 * (low + high)
                for other in others:
                    candidates.append((middle, other) if axis == "slew" else (other, middle))
            run(candidates, f"{axis}{round_number}")
            if result.errors:
                return result

            added = []
            for low, high in intervals:
                tested[axis].add((low, high))
                middle = 0.5 * (low + high)
                exceeded = False
                worst = 0.0
                for other in others:
                    key = (lambda value: (value, other)) if axis == "slew" else (lambda value: (other, value))
                    ratios, over = off_linear(result.points[key(low)], result.points[key(middle)], result.points[key(high)])
                    worst = max(worst, *ratios.values())
                    exceeded = exceeded or over
                result.midpoints[(axis, low, high)] = worst
                if exceeded:
                    added.append(middle)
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
