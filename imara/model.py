"""Behavioural model of the converter: the charge on the integration node, stepped clock by clock."""

import argparse
import bisect
import math
import sys
import time
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from . import measure, parameters
from .parameters import RANGES
from .units import parse_si

C_INT = 4e-12
V_START = 0.5
V_THRESHOLD = 0.60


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


@dataclass(frozen=True)
class Comparator:
    """Trip points of integ for a rising and a falling decision, and the delay from integ to the flip-flop's input."""

    rise_v: Real
    fall_v: Real
    delay_s: Real = 0

    def follow(self, high, volts):
        """The decision after integ reaches volts: it rises above rise_v and falls at or below fall_v."""
        if not high and volts > self.rise_v:
            return True
        if high and volts <= self.fall_v:
            return False
        return high


def step(current, packet, f_clock, clocks, c_int=C_INT, v_start=V_START, v_threshold=V_THRESHOLD, settle=None,
         comparator=None):
    """Step integ over clocks periods of a converter.

    current is the net current into integ, a number (the mirror's copy of I_S) or a function of the
    integ voltage (mirror and leakage). packet is the charge that one discharge period removes, a
    number or a function packet(volts, after_packet) of integ's voltage in the middle of the packet and
    of whether the period before discharged too. integ is at v_start a time settle before the first
    rising edge (half a period by default, as in the whole-circuit benches). At each rising edge the
    flip-flop takes the comparator's decision, which follows integ as it stood comparator.delay_s
    earlier; without a comparator the decision is integ > v_threshold at the edge. Integ moves linearly
    between edges, so the decision changes only at the edge values and at the delayed sample. Pulses
    rise half a period after their edge, as the return-to-zero output does. Exact numbers (fractions)
    give exact answers.
    """
    for name, value in (("f_clock", f_clock), ("c_int", c_int)):
        _number(name, value)
    if not callable(packet):
        _number("packet", packet)
    _number("v_start", v_start, positive=False)
    _number("v_threshold", v_threshold, positive=False)
    if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 3:
        raise ModelError(f"clocks must be a whole number of at least 3, not {clocks!r}")
    if callable(current):
        source = current
    else:
        _number("current", current, positive=False)
        if current < 0:
            raise ModelError(f"the sensor current must not be negative, not {current!r}")
        source = lambda volts: current
    charge = packet if callable(packet) else (lambda volts, after_packet: packet)
    comparator = comparator or Comparator(v_threshold, v_threshold, 0)
    period = 1 / f_clock
    settle = period / 2 if settle is None else _number("settle", settle, positive=False)
    delay = _number("comparator delay", comparator.delay_s, positive=False)
    if delay > settle or delay >= period:
        raise ModelError(f"a comparator delay of {float(delay):g} s reaches past the previous clock edge")

    def flowing(volts):
        return _number(f"current at {float(volts):.4g} V", source(volts), positive=False)

    def removed(volts, after_packet):
        return _number(f"packet at {float(volts):.4g} V", charge(volts, after_packet))

    # step the charge balance on integ, one clock period at a time
    volts = v_start + flowing(v_start) * settle / c_int
    slope = (volts - v_start) / settle if settle else 0
    decision = comparator.follow(False, v_start)
    edges, discharged, pulses, integ = [], [], [], []
    for number in range(clocks):
        edge = settle + number * period
        decision = comparator.follow(decision, volts - slope * delay)
        discharge = decision
        edges.append(edge)
        discharged.append(discharge)
        integ.append(volts)
        if discharge:
            pulses.append(edge + period / 2)
        flow = flowing(volts) * period
        if discharge:
            nominal = removed(volts, bool(number and discharged[-2]))
            flow -= removed(volts + (flow - nominal) / (2 * c_int), bool(number and discharged[-2]))
        following = volts + flow / c_int

        # the decision also follows integ at this edge, a corner of its path
        decision = comparator.follow(decision, volts)
        slope = (following - volts) / period
        volts = following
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


# The converter at one corner, from its block runs

def bilinear(rows, columns, table, floor=None):
    """A function f(row, column) through a table, linear in both.

    A row must lie inside the table's rows, or between floor and the first row, where the first two
    rows are extrapolated. Columns are held flat beyond their ends.
    """
    least = rows[0] if floor is None else floor

    def between(points, value, extrapolate=False):
        if value <= points[0]:
            return 0, (value - points[0]) / (points[1] - points[0]) if extrapolate else 0.0
        if value >= points[-1]:
            return len(points) - 2, 1.0
        index = bisect.bisect_right(points, value) - 1
        return index, (value - points[index]) / (points[index + 1] - points[index])

    def value(row, column):
        if not least <= row <= rows[-1]:
            raise ModelError(f"{row:g} lies outside the table's {least:g} to {rows[-1]:g}")
        i, u = between(rows, row, extrapolate=True)
        j, w = between(columns, column)
        top = table[i][j] + (table[i][j + 1] - table[i][j]) * w
        bottom = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * w
        return top + (bottom - top) * u

    return value


class Converter:
    """One range of the converter: net current, packets and comparator as its block runs found them."""

    def __init__(self, found, range_name):
        table = found.range(range_name)
        self.range_name = range_name
        self.parameters = found
        self.f_clock = table.f_clock_hz
        self.i_discharge = table.i_discharge_a
        self.full_range = RANGES[range_name]["full_range"]
        self.comparator = Comparator(table.comparator_rise_v, table.comparator_fall_v, table.comparator_delay_s)
        # Below the least sensor current of the tables the net current is extrapolated, down to the
        # leakage at zero input.
        self.net = bilinear(table.sensor_a, table.volts_v, table.net_current_a, floor=0.0)
        self.sensors = (0.0, table.sensor_a[-1])
        self.after_idle = interpolate(list(zip(table.packet_volts_v, table.packet_after_idle_c)))
        self.after_packet = interpolate(list(zip(table.packet_volts_v, table.packet_after_packet_c)))

    @property
    def packet_nominal(self):
        return self.i_discharge / self.f_clock

    def current(self, sensor):
        """Net current into integ against its voltage at sensor current I_S (mirror copy and leakage)."""

        _number("sensor current", sensor, positive=False)
        if not self.sensors[0] <= sensor <= self.sensors[1]:
            raise ModelError(f"I_S = {sensor:g} A lies outside the {self.range_name} range's tables "
                             f"({self.sensors[0]:g} to {self.sensors[1]:g} A)")
        return lambda volts: self.net(sensor, volts)

    def leakage(self, volts):
        """Net current into integ at zero input, extrapolated from the two least sensor currents."""
        return self.net(0.0, volts)

    def packet(self, volts, after_packet):
        return self.after_packet(volts) if after_packet else self.after_idle(volts)

    def run(self, sensor, clocks):
        return step(self.current(sensor), self.packet, self.f_clock, clocks, comparator=self.comparator)

    def record_frequency(self, sensor, clocks_long=measure.RECORD_CLOCKS):
        """f_out by the record definition: mean period between the first and the last pulse of the record."""
        least = max(self.current(sensor)(V_START), 1e-15)
        period_clocks = min(math.ceil(self.packet_nominal * self.f_clock / least), 10 * clocks_long)
        return self.run(sensor, clocks_long + 3 * period_clocks + 10).record(clocks_long).frequency

    def count(self, sensor, gate_clocks):
        """Clocks with a discharge in the gate that follows the first one after reset, which the counter withholds."""
        if isinstance(gate_clocks, bool) or not isinstance(gate_clocks, int) or gate_clocks < 1:
            raise ModelError(f"a gate must be a whole number of clocks, not {gate_clocks!r}")
        discharged = self.run(sensor, 2 * gate_clocks + 1).clocking.discharged
        return sum(discharged[gate_clocks:2 * gate_clocks])

    def ideal_count(self, sensor, gate_clocks):
        return gate_clocks * sensor / self.i_discharge

    def inl_pct(self, points=20, gate_clocks=2**14):
        """Largest distance of the counts from the line through the range's end points, in % of full scale."""
        low, high = self.full_range
        sensors = [low + (high - low) * number / (points - 1) for number in range(points)]
        counts = [self.count(sensor, gate_clocks) for sensor in sensors]
        slope = (counts[-1] - counts[0]) / (high - low)
        deviations = [count - (counts[0] + slope * (sensor - low)) for sensor, count in zip(sensors, counts)]
        return max(abs(value) for value in deviations) / counts[-1] * 100, list(zip(sensors, counts, deviations))



# Noise: the input mirror's density referred to I_S, plus one I_B branch's weighted by the duty
# d = I_S / I_B, as .noise finds them at DC bias. A count over a gate of T averages the current, whose
# response is sinc(pi f T)^2. The counter also quantises: a code lies within one packet of the gate's
# charge, and with the residues at both ends of a gate uniform and independent the error is
# 1/sqrt(6) of a count.

POINTS_PER_DECADE = 400


def input_density(spectra, duty):
    """Input-referred current noise density, A^2/Hz, at each frequency of the spectra."""
    _number("duty", duty, positive=False)
    return [mirror + duty * branch for mirror, branch in zip(spectra.mirror, spectra.branch)]


def _log_grid(low, high):
    decades = math.log10(high / low)
    count = max(int(decades * POINTS_PER_DECADE), 2)
    return [low * 10 ** (decades * number / count) for number in range(count + 1)]


def _loglog(frequencies, values):
    """A density between the spectrum's points, interpolated on log-log axes (linear where a value is zero)."""

    def value(f):
        index = min(max(bisect.bisect_right(frequencies, f) - 1, 0), len(frequencies) - 2)
        f0, f1, v0, v1 = frequencies[index], frequencies[index + 1], values[index], values[index + 1]
        share = math.log(f / f0) / math.log(f1 / f0)
        if v0 > 0 and v1 > 0:
            return math.exp(math.log(v0) + (math.log(v1) - math.log(v0)) * share)
        return v0 + (v1 - v0) * share

    return value


def _integral(frequencies, values):
    return sum((f1 - f0) * (v0 + v1) / 2 for f0, f1, v0, v1 in zip(frequencies, frequencies[1:], values, values[1:]))


def band_noise_rms(spectra, duty, low=1.0, high=1e3):
    """rms input current noise from low to high, A."""
    if not spectra.frequency[0] <= low < high <= spectra.frequency[-1]:
        raise ModelError(f"the band {low:g} to {high:g} Hz lies outside the spectra "
                         f"({spectra.frequency[0]:g} to {spectra.frequency[-1]:g} Hz)")
    density = _loglog(spectra.frequency, input_density(spectra, duty))
    grid = _log_grid(low, high)
    return math.sqrt(_integral(grid, [density(f) for f in grid]))


def gate_noise_rms(spectra, duty, gate_s):
    """rms of the gate's mean input current from the analog noise, A, over the spectra's band.

    Below 4/T the sinc^2 response is taken point by point; above, its mean 1 / (2 (pi f T)^2), because
    the log grid no longer resolves its lobes.
    """
    _number("gate", gate_s)
    density = _loglog(spectra.frequency, input_density(spectra, duty))
    grid = _log_grid(spectra.frequency[0], spectra.frequency[-1])

    def response(f):
        x = math.pi * f * gate_s
        if f * gate_s < 4:
            return (math.sin(x) / x) ** 2 if x else 1.0
        return 1 / (2 * x * x)

    return math.sqrt(_integral(grid, [density(f) * response(f) for f in grid]))


def quantisation_rms(packet, gate_s):
    """rms of the gate's mean input current from the count's quantisation, A."""
    return _number("packet", packet) / _number("gate", gate_s) / math.sqrt(6)


def resolution(converter, sensor, gate_s):
    """Analog, quantisation and total rms noise of one gate's current reading, A."""
    duty = sensor / converter.i_discharge
    analog = gate_noise_rms(converter.parameters.spectra, duty, gate_s)
    quantisation = quantisation_rms(converter.packet_nominal, gate_s)
    return analog, quantisation, math.hypot(analog, quantisation)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.model",
                                     description="count, error and noise of one gate, from the behavioural model")
    parser.add_argument("--range", choices=sorted(RANGES), default="low")
    parser.add_argument("--is", dest="current", required=True, help="sensor current, such as 2n or 37n")
    parser.add_argument("--gate", default="20m", help="gate time, such as 20m (rounded to whole clocks)")
    parser.add_argument("--params", default=str(parameters.TYPICAL), help="parameter file (default: the committed typical corner)")
    options = parser.parse_args(argv)
    try:
        sensor, gate = parse_si(options.current), parse_si(options.gate)
    except ValueError as error:
        parser.error(str(error))
    started = time.monotonic()
    try:
        found = parameters.Parameters.read(options.params)
        converter = Converter(found, options.range)
        gate_clocks = round(gate * converter.f_clock)
        if not 3 <= gate_clocks <= 2**24:
            raise ModelError(f"a gate of {gate:g} s is {gate_clocks} clocks; the model takes 3 to 2^24")
        count = converter.count(sensor, gate_clocks)
        ideal = converter.ideal_count(sensor, gate_clocks)
        analog, quantisation, total = resolution(converter, sensor, gate_clocks / converter.f_clock)
    except (parameters.ParameterError, ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    corner = found.corner
    shown = Path(options.params).resolve()
    shown = shown.relative_to(parameters.ROOT) if shown.is_relative_to(parameters.ROOT) else shown
    print(f"model of imara-pulse, corner {corner.get('corner')} ({corner.get('process')}, {corner.get('vdd')} V, "
          f"{corner.get('temp')} C), parameters {shown}")
    print(f"{options.range} range: f_CLK {converter.f_clock / 1e3:g} kHz, I_B {converter.i_discharge * 1e9:g} nA, "
          f"I_S {sensor * 1e9:g} nA, gate {gate_clocks / converter.f_clock * 1e3:g} ms ({gate_clocks} clocks)")
    # Print the zero point without the shares of I_S, which have no meaning there
    if ideal:
        print(f"count {count}, ideal f_CLK T I_S / I_B = {ideal:.2f}, error {(count / ideal - 1) * 100:+.3f} %")
    else:
        print(f"count {count} at zero input (zero point), ideal 0")
    share = f" ({total / sensor * 100:.4f} % of I_S)" if sensor else ""
    print(f"noise of the reading: analog {analog * 1e12:.3f} pA rms (estimate from .noise), quantisation "
          f"{quantisation * 1e12:.3f} pA rms, resolution {total * 1e12:.3f} pA rms{share}")
    print(f"model time {time.monotonic() - started:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
