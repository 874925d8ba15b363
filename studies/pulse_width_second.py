"""The bisected minimum pulse width of one point against a plain width sweep.

    python studies/pulse_width_second.py --run 20261221-pulse-second

The sweep is a second simulation with its own deck and stimulus: one copy of
hd dfrtp_1 per width, all in one transient with a fixed preparation, at a
maximum time step finer than the bisection's. Each copy's Q at the end of the
window is judged by the pass rule, and the sweep must turn from pass to fail
exactly once. The bisection of vilscale.char.pulse_width is run at the same
point, and its width must lie inside the sweep's pass-fail bracket.
"""

import argparse
import datetime
import os
import sys
from pathlib import Path

from vilscale import kit
from vilscale.char.cells import cell, netlist_ports
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.pulse_width import PulseWidthError, characterise_pulse_width
from vilscale.check.bench import BenchError, commit, cpu_model, load_average
from vilscale.spice.deck import use_models
from vilscale.spice.run import USAGE, NgspiceError, reset_usage, run_deck

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"
KIND = "clock_high"
SLEW = 0.01e-9
LOAD = 9.3508e-15

# sweep around the bisected width
PITCH = 2e-12
SIDE = 5
MAX_STEP = 0.1e-12
MARGIN = 0.1

# stimulus of our own: pin order of the subcircuit and the times of every edge
PORTS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
RELEASE = 0.2e-9
PREP_RAMP = 50e-12
CLOCK = 1.5e-9
WINDOW = 3e-9

# A slew is the time from 20 to 80 percent of the rail at a derate of 1, so a
# straight ramp over the full swing lasts the slew over 0.6.
SLEW_SPAN = 0.6


class SweepError(ValueError):
    pass


def sweep_widths(center, pitch=PITCH, side=SIDE):
    """Widths every pitch from side pitches below center to side above, on a grid of whole pitches."""
    if not pitch > 0 or side < 1:
        raise SweepError(f"pitch {pitch!r} and side {side!r} must be positive")
    middle = round(center / pitch)
    return [(middle + offset) * pitch for offset in range(-side, side + 1)]


def bracket(widths, verdicts):
    """(last failing width, first passing width) of a sweep that turns from fail to pass exactly once."""
    if len(widths) != len(verdicts) or len(widths) < 2:
        raise SweepError(f"{len(verdicts)} verdicts for {len(widths)} widths")
    if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise SweepError("the widths do not increase")
    turns = [index for index in range(1, len(verdicts)) if verdicts[index] != verdicts[index - 1]]
    if verdicts[0] or not verdicts[-1] or len(turns) != 1:
        shown = "".join("P" if verdict else "F" for verdict in verdicts)
        raise SweepError(f"the sweep must fail at its narrowest width, pass at its widest and turn once: {shown}")
    return widths[turns[0] - 1], widths[turns[0]]


def verdict(q_end, vdd, margin=MARGIN):
    """Q ends within the margin of the supply, since a high pulse of the clock captures D high."""
    return abs(q_end - vdd) <= margin * vdd


def check_ports(netlist):
    name, ports = netlist_ports(netlist)
    if name != FLOP or tuple(ports) != PORTS:
        raise SweepError(f"{netlist}: subcircuit {name} ({' '.join(ports)}), where {FLOP} ({' '.join(PORTS)}) "
                         "was expected")


def deck_text(netlist, models, widths, vdd, temp, slew=SLEW):
    """One transient with a copy of the flop per width, each with its own clock and its own load on Q."""
    ramp = slew / SLEW_SPAN
    stop = CLOCK + max(widths) + WINDOW
    lines = [
        f"* second pulse-width sweep of {FLOP} {KIND} at slew {slew * 1e9:g} ns",
        f'.lib "{models}" tt',
        f'.include "{netlist}"',
        f".temp {temp}",
        f"Vpower VPWR 0 {vdd}",
        f"Vwell VPB 0 {vdd}",
        "Vground VGND 0 0",
        "Vsubstrate VNB 0 0",
        f"Vdata D 0 {vdd}",
        f"Vreset RESET_B 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + PREP_RAMP:.6e} {vdd})",
    ]
    for index, width in enumerate(widths):
        rise = CLOCK - ramp / 2
        fall = CLOCK + width - ramp / 2
        lines += [
            f"Vclock{index} clock{index} 0 PWL(0 0 {rise:.6e} 0 {rise + ramp:.6e} {vdd} {fall:.6e} {vdd} "
            f"{fall + ramp:.6e} 0)",
            f"X{index} clock{index} D RESET_B VGND VNB VPB VPWR q{index} {FLOP}",
            f"C{index} q{index} 0 {LOAD:.6e}",
        ]
    lines += [
        ".control",
        "save " + " ".join(f"v(q{index})" for index in range(len(widths))),
        f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
    ]
    for index in range(len(widths)):
        lines.append(f"let end{index} = v(q{index})[length(v(q{index})) - 1]")
        lines.append(f'echo "vs.q_{index} = $&end{index}"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(netlist, models, widths, corner, folder):
    check_ports(netlist)
    text = deck_text(Path(netlist).resolve(), models, widths, corner.vdd, corner.temp)
    try:
        values = run_deck(text, folder, expected=[f"q_{index}" for index in range(len(widths))], name="sweep")
    except NgspiceError as error:
        raise SweepError(str(error)) from None
    return [verdict(values[f"q_{index}"], corner.vdd) for index in range(len(widths))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True)
    parser.add_argument("--build", default="build")
    options = parser.parse_args(argv)

    build = Path(options.build)
    netlist = build / "extracted" / f"{FLOP}.spice"
    copy = build / "models" / "sky130.lib.spice"
    for path in (netlist, copy):
        if not path.is_file():
            raise SystemExit(f"{path}: not found; run `vilscale netlist {FLOP}` and `vilscale models` first")
    corner = Corner.parse(CORNER)
    folder = build / "runs" / options.run
    try:
        at = commit(ROOT, "vilscale", "decks", "studies")
        use_models(copy)
        reset_usage()
        result = characterise_pulse_width(cell(FLOP), corner, Thresholds(), netlist, {KIND: [SLEW]},
                                          folder / "bisection", load=LOAD, kinds=(KIND,), workers=1)
        if result.errors:
            raise SweepError(f"bisection failed: {result.errors[0][2]}")
        width = float(result.tables[KIND][0])
        bisection_cpu = USAGE["cpu_s"]

        widths = sweep_widths(width)
        reset_usage()
        models = kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        verdicts = sweep(netlist, models, widths, corner, folder / "sweep")
        failing, passing = bracket(widths, verdicts)
        sweep_cpu = USAGE["cpu_s"]
    except (BenchError, PulseWidthError, SweepError, kit.KitError) as error:
        raise SystemExit(f"pulse_width_second: {error}") from None

    inside = failing < width <= passing
    rows = "\n".join(f"| {value * 1e12:.1f} | {'pass' if judged else 'fail'} |"
                     for value, judged in zip(widths, verdicts))
    text = f"""# Run {options.run}

Generated by studies/pulse_width_second.py at commit {at} on {datetime.date.today()}, on CPUs
{",".join(str(core) for core in sorted(os.sched_getaffinity(0)))} ({cpu_model()}, load average {load_average()}).
The point is hd dfrtp_1 {KIND} (a high pulse of CLK that must capture D high) at a slew of {SLEW * 1e9:g} ns,
tt_025C_1v80, extracted netlist, Q loaded with {LOAD * 1e15:.4g} fF.

| method | width (ps) | CPU (s) |
|---|---|---|
| bisection (decks/pulse_width.sp, the cut-down model copy) | {width * 1e12:.2f} | {bisection_cpu:.1f} |
| sweep, last fail and first pass | {failing * 1e12:.1f} to {passing * 1e12:.1f} | {sweep_cpu:.1f} |

The bisected width {"lies" if inside else "does not lie"} inside the sweep's pass-fail bracket.

The sweep runs {len(widths)} copies of the flop in one transient, one a width every {PITCH * 1e12:g} ps, at a
maximum time step of {MAX_STEP * 1e12:g} ps, with the kit's full model section `tt`. It has its own deck
and stimulus (reset release at {RELEASE * 1e9:g} ns, the clock's rising threshold at {CLOCK * 1e9:g} ns, D high
throughout). It shares with the bisection the extracted netlist, ngspice, the runner, the 20 and 80 percent
slew thresholds, the load on Q and the pass rule (Q within 10% of its rail at the end of the window).

| width (ps) | sweep verdict |
|---|---|
{rows}

The run was made with `taskset -c 3 build/venv/bin/python studies/pulse_width_second.py --run {options.run}`.
"""
    out = ROOT / "runs" / f"{options.run}.md"
    out.write_text(text)
    print(text)
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
