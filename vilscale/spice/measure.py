"""Parsing of the `name = value` lines that our decks print.

A deck prints each figure with `echo "name = value"`. The parser takes every
line of that shape, and the caller names the figures it expects. A figure that
is missing, printed twice with different values, not a number or nan is an
error, and so is a line that carries an expected name but does not parse.
"""

import math
import re

LINE = re.compile(r"^([A-Za-z_][\w.:\[\]/-]*) = (\S+)\s*$")


class MeasurementError(Exception):
    pass


def parse_measurements(text, expected=(), prefix=None):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        match = LINE.match(stripped)
        if not match:
            if prefix and stripped.startswith(prefix):
                raise MeasurementError(f"line {number}: unparsed measurement line: {stripped!r}")
            continue
        name, raw = match.groups()
        if prefix and not name.startswith(prefix):
            continue
        try:
            value = float(raw)
        except ValueError:
            raise MeasurementError(f"line {number}: {name} is not a number: {raw!r}") from None
        if math.isnan(value) or math.isinf(value):
            raise MeasurementError(f"line {number}: {name} is {raw}")
        if name in values and values[name] != value:
            raise MeasurementError(f"line {number}: {name} printed twice ({values[name]!r}, {value!r})")
        values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise MeasurementError(f"{len(missing)} measurement(s) missing: {shown}")
    return values
