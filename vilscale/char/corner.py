"""Corners and the measurement conventions taken from a kit header."""

import re
from dataclasses import dataclass

NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def parse(cls, name):
        match = NAME.match(name)
        if not match:
            raise CornerError(f"{name}: not a corner name of the form tt_025C_1v80")
        process, minus, temp, volts, decimals = match.groups()
        vdd = float(f"{volts}.{decimals}")
        temperature = -float(temp) if minus else float(temp)
        return cls(name, process, vdd, temperature)

    @property
    def section(self):
        return self.process

    @property
    def tail(self):
        """Starting tail of a scout run, which doubles while the output fails to settle."""
        return 4e-9


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 20.0
    slew_upper_rise: float = 80.0
    slew_lower_fall: float = 20.0
    slew_upper_fall: float = 80.0
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        return cls(
            header.input_threshold_pct_rise, header.input_threshold_pct_fall,
            header.output_threshold_pct_rise, header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise,
            header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall,
            header.slew_derate_from_library,
        )

    def ramp(self, slew, edge):
        """Full-swing time of a straight ramp whose slew-threshold time is slew times the derate."""
        if edge == "rise":
            span = (self.slew_upper_rise - self.slew_lower_rise) / 100.0
        else:
            span = (self.slew_upper_fall - self.slew_lower_fall) / 100.0
        return slew * self.derate / span
