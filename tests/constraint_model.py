"""A stand-in for characterise_constraints that evaluates a formula of the two slews."""

import numpy as np

from vilscale.char.constraints import DETAILS, ConstraintResult

KEYS = (("D", "CLK", "setup_rising", "rise"), ("D", "CLK", "setup_rising", "fall"),
        ("D", "CLK", "hold_rising", "rise"), ("D", "CLK", "hold_rising", "fall"),
        ("RESET_B", "CLK", "recovery_rising", "rise"), ("RESET_B", "CLK", "removal_rising", "rise"))


class Model:
    """Each call gives formula(kind, edge, x, y) at the cross product, and records what it was asked."""

    def __init__(self, formula, keys=KEYS, failing=()):
        self.formula = formula
        self.keys = keys
        self.failing = set(failing)
        self.calls = []

    def __call__(self, cell, corner, thresholds, netlist, related_index, constrained_index, folder, load=None,
                 kinds=None, edges=None, workers=2, progress=None, **options):
        keys = [key for key in self.keys if (kinds is None or key[2] in kinds) and (edges is None or key[3] in edges)]
        self.calls.append((tuple(related_index), tuple(constrained_index), tuple(keys)))
        result = ConstraintResult(cell.name, corner.name, list(related_index), list(constrained_index))
        shape = (len(related_index), len(constrained_index))
        for key in keys:
            table = np.empty(shape)
            for row, x in enumerate(related_index):
                for column, y in enumerate(constrained_index):
                    table[row, column] = self.formula(key[2], key[3], x, y)
                    if (key, x, y) in self.failing:
                        table[row, column] = np.nan
                        result.errors.append((key, (row, column), "Q never made its move"))
            result.tables[key] = table
            result.steps[key] = np.full(shape, 15)
            result.simulations[key] = np.full(shape, 20)
            result.seconds[key] = 1.0
            result.proofs[key] = {"divisor": 50, "step_point": "p", "step_attempts": [], "history_point": "p",
                                  "cpu_s": 2.0}
            if key[2] == "hold_rising":
                result.proofs[key]["state"] = {
                    "point": "p", "both_ways": False,
                    "opposite": {"value_ps": -100.0, "criterion": "Q within 10% of the kept rail at the end"},
                    "held": {"value_ps": -110.0, "criterion": "Q within 10% of the kept rail throughout"}}
            result.details[key] = {name: np.full(shape, 1e-12) for name in DETAILS}
        return result


def pulse_result(cell_name, corner_name, index):
    """A pulse-width result of every kind on the given index, each point bisected and none ramp-limited."""
    from vilscale.char import pulse_width
    result = pulse_width.PulseWidthResult(cell_name, corner_name)
    for kind in pulse_width.KINDS:
        result.pins[kind] = "CLK" if kind.startswith("clock") else "RESET_B"
        result.index[kind] = list(index)
        result.tables[kind] = np.full(len(index), 1.5e-10)
        result.ramp_limited[kind] = [False] * len(index)
        result.details[kind] = {name: np.full(len(index), 1e-12) for name in pulse_width.DETAILS}
        result.proofs[kind] = {"divisor": 50, "cpu_s": 0.25, "attempts": [{"divisor": 50, "proven": [
            {"point": f"{kind}.0", "ramp_limited": False, "passing": 1, "failing": 0}]}]}
        result.seconds[kind] = 0.1
        result.refinement[kind] = {"start_ps": [slew * 1e12 for slew in index], "size": len(index), "rounds": 1,
                                   "crossover_ps": None, "worst_midpoint": None}
        name = f"{result.pins[kind]}/{pulse_width.KINDS[kind].table}"
        result.off_grid[name] = {"point": 0.5 * (index[0] + index[1]), "bound_ps": 2.0, "direct_ps": 150.0,
                                 "interpolated_ps": 150.0, "deviation_ps": 0.0, "passed": True}
    return result
