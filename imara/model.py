"""Behavioural model of the converter: the charge on the integration node, stepped clock by clock."""

import math
from dataclasses import dataclass
from numbers import Real

from . import measure

C_INT = 4e-12
V_START = 0.5
V_THRESHOLD = 0.60
RANGES = {
    "low": {"f_clock": 50e3, "i_discharge": 40e-9},
    "high": {"f_clock": 500e3, "i_discharge": 400e-9},
}


class ModelError(ValueError):
    """Parameters that the model cannot step."""


@dataclass
class Run:
    """A stepped run: rising clock edges, whether each period discharged, pulse times and integ at each edge."""

    clocking: measure.Clocking
    pulses: list
    integ: list

    def record(self, clocks_long=measure.RECORD_CLOCKS):
        return measure.record(self.pulses, self.clocking, clocks_long)


def _number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value!r}")
    return value


def step(current, packet, f_clock, clocks, c_int=C_INT, v_start=V_START, v_threshold=V_THRESHOLD, settle=None):
    """Step integ over clocks periods of a converter.

    current is the mirror's output current into integ, a number or a function of the integ voltage.
    packet is the charge that one discharge period removes. integ is at v_start a time settle before
    the first rising edge (half a period by default, as in the whole-circuit benches). At each rising
    edge the comparator sees integ, and the period that the edge starts discharges when integ is above
    v_threshold. Pulses rise half a period after their edge, as the return-to-zero output does. Exact
    numbers (fractions) give exact answers.
    """
    for name, value in (("packet", packet), ("f_clock", f_clock), ("c_int", c_int)):
        _number(name, value)
    _number("v_start", v_start, positive=False)
    _number("v_threshold", v_threshold, positive=False)
    if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 3:
        raise ModelError(f"clocks must be a whole number of at least 3, not {clocks!r}")
    source = current if callable(current) else (lambda volts: current)
    period = 1 / f_clock
    settle = period / 2 if settle is None else _number("settle", settle, positive=False)

    def flowing(volts):
        value = _number(f"current at {float(volts):.4g} V", source(volts), positive=False)
        if value < 0:
            raise ModelError(f"current into integ is negative ({float(value):g} A) at {float(volts):.4g} V")
        return value

    # charge balance on integ, one clock period at a time
    volts = v_start + flowing(v_start) * settle / c_int
    edges, discharged, pulses, integ = [], [], [], []
    for number in range(clocks):
        edge = settle + number * period
        discharge = volts > v_threshold
        edges.append(edge)
        discharged.append(discharge)
        integ.append(volts)
        if discharge:
            pulses.append(edge + period / 2)
        volts = volts + (flowing(volts) * period - (packet if discharge else 0)) / c_int
    edges.append(settle + clocks * period)
    return Run(measure.Clocking(edges, discharged), pulses, integ)


def record_frequency(current, packet, f_clock, clocks_long=measure.RECORD_CLOCKS, **options):
    """f_out by the record definition, from the first settled pulse over clocks_long clocks."""
    # Run long enough to reach the threshold and to see one whole pulse period before the record.
    least = _number("current", current(V_START) if callable(current) else current)
    period_clocks = math.ceil(_number("packet", packet) * f_clock / least)
    run = step(current, packet, f_clock, clocks_long + 3 * period_clocks + 10, **options)
    return run.record(clocks_long).frequency


def gain_error_pct(points, packet, f_clock, i_discharge, **options):
    """Slope of f_out between two (I_S, mirror current) points against f_CLK / I_B, in %.

    Each point gives the sensor current I_S and the current (or current against integ voltage) that
    the input mirror puts on integ there.
    """
    if len(points) != 2:
        raise ModelError(f"the slope needs two points, not {len(points)}")
    frequencies = [(sensor, record_frequency(current, packet, f_clock, **options)) for sensor, current in points]
    return measure.gain_error_pct(frequencies, f_clock, i_discharge)


def largest_error(values):
    """The value farthest from zero, with its sign."""
    values = [_number("error", value, positive=False) for value in values]
    if not values:
        raise ModelError("no errors to pick the largest of")
    return max(values, key=abs)


def interpolate(points):
    """A function through (x, y) points, linear between them and held flat beyond the ends."""
    points = sorted((_number("x", x, positive=False), _number("y", y, positive=False)) for x, y in points)
    if len(points) < 2 or any(b[0] == a[0] for a, b in zip(points, points[1:])):
        raise ModelError("interpolation needs at least two points with distinct x")

    def value(x):
        if x <= points[0][0]:
            return points[0][1]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x <= x1:
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        return points[-1][1]

    return value
