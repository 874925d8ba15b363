"""Input pin capacitance from the charge drawn during a full-swing ramp.

Each input in turn makes a pulse away from its idle level and back, driven by
an ideal source with straight ramps, while the other inputs stay at levels
that keep the cell quiet and every output carries the middle load of its
table. The charge through the source over each edge, divided by the swing, is
the rise or fall capacitance.
"""

import math

from vilscale.spice.deck import cell_values, render
from vilscale.spice.run import run_deck, run_points

START = 50e-12
FIGURES = ("charge_rise", "charge_fall")


class CapacitanceError(Exception):
    pass


def quiet_levels(cell, pin):
    """Logic levels of the inputs while pin moves (a flop's clock stays low)."""
    return {other: cell.idle.get(other, 0) for other in cell.inputs if other != pin}


def sources(cell):
    """Every input is its idle level plus a pulse switched on by its own select parameter."""
    lines = []
    for pin in cell.inputs:
        idle = cell.idle.get(pin, 0)
        away = f"vdd*({idle}+sel_{pin}*(1-2*{idle}))"
        lines.append(
            f"V{pin} {pin} 0 pwl(0 {{vdd*{idle}}} {START:.4e} {{vdd*{idle}}} "
            f"'{START:.4e}+ramp' {{{away}}} '{START:.4e}+ramp+settle' {{{away}}} "
            f"'{START:.4e}+2*ramp+settle' {{vdd*{idle}}})"
        )
    return "\n".join(lines)


def windows(idle, ramp, settle):
    """Integration windows of the rising and the falling edge of a pin."""
    first = (START, START + ramp + settle)
    second = (START + ramp + settle, START + 2 * ramp + 2 * settle)
    return (second, first) if idle else (first, second)


def measure_capacitance(cell, corner, thresholds, netlist, ports, output_loads, slew, folder, settle=None):
    """Rise and fall capacitance of every input in farads: ({pin: (rise, fall)}, {pin: message})."""
    vdd = corner.vdd
    settle = settle if settle is not None else corner.tail / 2
    ramp = thresholds.ramp(slew, "rise")
    step = ramp / 50
    stop = START + 2 * ramp + 2 * settle
    script = []
    for index, pin in enumerate(cell.inputs):
        rising, falling = windows(cell.idle.get(pin, 0), ramp, settle)
        selects = "".join(f"alterparam sel_{other} = {1 if other == pin else 0}\n" for other in cell.inputs)
        script.append(
            f"echo \"vs.point = {index}\"\n"
            + selects +
            "reset\n"
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
            f"meas tran charge_rise integ i(V{pin}) from={rising[0]:.6e} to={rising[1]:.6e}\n"
            f"meas tran charge_fall integ i(V{pin}) from={falling[0]:.6e} to={falling[1]:.6e}\n"
            f"echo \"vs.{index}.charge_rise = $&charge_rise\"\n"
            f"echo \"vs.{index}.charge_fall = $&charge_fall\"\n"
            "destroy all\n"
        )
    parameters = " ".join(f"sel_{pin}=0" for pin in cell.inputs)
    deck = render("capacitance.sp", {
        **cell_values(cell, corner, netlist),
        "ramp": f"{ramp:.6e}",
        "parameters": f"settle={settle:.6e} {parameters}",
        "sources": sources(cell),
        "ports": " ".join(ports),
        "loads": "\n".join(f"Cload_{pin} {pin} 0 {load:.6e}" for pin, load in output_loads.items()),
        "saved": " ".join(f"i(V{pin})" for pin in cell.inputs),
        "points": "".join(script),
    })
    outcome = run_points(deck, folder, {index: FIGURES for index in range(len(cell.inputs))}, name="capacitance")

    results = {}
    errors = {}
    for index, pin in enumerate(cell.inputs):
        figures, point_errors = outcome[index]
        if point_errors:
            errors[pin] = "; ".join(point_errors)
            continue
        # the source's current is positive into its + node, so charging the pin reads negative
        rise = -figures["charge_rise"] / vdd
        fall = figures["charge_fall"] / vdd
        if rise <= 0 or fall <= 0:
            errors[pin] = f"charge of the wrong sign (rise {rise:.4g} F, fall {fall:.4g} F)"
            continue
        results[pin] = (rise, fall)
    return results, errors


def capacitance_by_rc_delay(cell, corner, netlist, ports, pin, output_loads, resistance, folder):
    """Second method: the capacitance that gives the same 50% delay behind a resistor, C = t / (R ln 2).

    The source steps in 1 ps, so with R C far above that the pin sees a step
    through R and the hand formula for a lumped RC holds.
    """
    vdd = corner.vdd
    levels = quiet_levels(cell, pin)
    deck = render("capacitance_rc.sp", {
        **cell_values(cell, corner, netlist),
        "pin": pin,
        "resistance": f"{resistance:.6e}",
        "stop": f"{50e-12 + 20 * resistance * 50e-15:.6e}",
        "half": f"{vdd / 2:.6g}",
        "quiet": "\n".join(f"V{other} {other} 0 {vdd if level else 0}" for other, level in levels.items()),
        "ports": " ".join(ports),
        "loads": "\n".join(f"Cload_{name} {name} 0 {load:.6e}" for name, load in output_loads.items()),
    })
    delay = run_deck(deck, folder, expected=["rc_delay"], name="capacitance_rc")["rc_delay"]
    return delay / (resistance * math.log(2))
