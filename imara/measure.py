"""Pulse-train measurements of the converter: settling, record, frequency, gain, window and power."""

from dataclasses import dataclass

WINDOW_LOW = 0.35
WINDOW_HIGH = 0.75
RECORD_CLOCKS = 400


class MeasureError(ValueError):
    """A run whose waveforms do not allow the measurement."""


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    if len(time) != len(values):
        raise MeasureError(f"{len(time)} time points for {len(values)} values")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def sample(time, values, when):
    """The value at time when, by linear interpolation."""
    if not time or when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


@dataclass
class Clocking:
    """Rising clock edges and, for each clock period that ends inside the run, whether it discharged."""

    edges: list
    discharged: list

    @property
    def period(self):
        if len(self.edges) < 2:
            raise MeasureError("fewer than two clock edges")
        return (self.edges[-1] - self.edges[0]) / (len(self.edges) - 1)

    def index(self, when):
        """The clock period that holds time when (period k runs from edge k to edge k + 1)."""
        for number in range(len(self.edges) - 1):
            if self.edges[number] <= when < self.edges[number + 1]:
                return number
        return None


def clocking(time, clk, dis, vdd):
    """Clock edges at vdd/2, and dis sampled in the middle of each period."""
    edges = crossings(time, clk, vdd / 2)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising clock edges in the run")
    discharged = [sample(time, dis, (start + end) / 2) > vdd / 2 for start, end in zip(edges, edges[1:])]
    return Clocking(edges, discharged)


def check_synchronous(time, dis, clocks, vdd, earliest=-10e-9, latest=100e-9):
    """Fail unless every edge of dis lies within [earliest, latest] of a rising clock edge.

    dis is a flip-flop output, so an edge anywhere else means that the simulation lost a latch state.
    The clock's 10 ns edge through the clock buffer can switch the flip-flops before the pin reaches
    vdd/2, so an edge of dis may come slightly ahead of the measured clock edge.
    """
    for when in crossings(time, dis, vdd / 2) + crossings(time, dis, vdd / 2, rising=False):
        if not any(earliest <= when - edge <= latest for edge in clocks.edges):
            raise MeasureError(f"dis changes at {when * 1e6:.3f} us, not at a rising clock edge")


def last_double_discharge(clocks):
    """Index of the later period of the last pair of consecutive discharge periods, or -1."""
    last = -1
    for number in range(1, len(clocks.discharged)):
        if clocks.discharged[number] and clocks.discharged[number - 1]:
            last = number
    return last


def first_settled_pulse(pulses, clocks):
    """Index in pulses of the first settled pulse, or None.

    A settled pulse follows a clock without discharge. Only pulses after the last pair of consecutive
    discharge clocks count, so that an overloaded start at a rail, which always begins with one clock
    without discharge after reset, is not taken for a settled loop.
    """
    after = last_double_discharge(clocks)
    for number, when in enumerate(pulses):
        period = clocks.index(when)
        if period is None or period <= after + 1 or period < 1:
            continue
        if clocks.discharged[period] and not clocks.discharged[period - 1]:
            return number
    return None


@dataclass
class Record:
    start: float
    end: float
    pulses: list

    @property
    def count(self):
        return len(self.pulses)

    @property
    def frequency(self):
        """Mean rate between the first and the last pulse of the record."""
        if self.count < 2:
            raise MeasureError(f"{self.count} pulses in the record, too few for a frequency")
        return (self.count - 1) / (self.pulses[-1] - self.pulses[0])


def record(pulses, clocks, clocks_long=RECORD_CLOCKS):
    """The record that starts at the first settled pulse and spans clocks_long clocks."""
    first = first_settled_pulse(pulses, clocks)
    if first is None:
        raise MeasureError("no settled pulse in the run")
    start = pulses[first]
    end = start + clocks_long * clocks.period
    if end > clocks.edges[-1]:
        raise MeasureError(f"the run ends {(end - clocks.edges[-1]) * 1e6:.3g} us before the record does")
    # half-open record: a pulse exactly 400 clocks on opens the next one
    edge = end - 1e-6 * clocks.period
    return Record(start, end, [when for when in pulses[first:] if when < edge])


def ideal_frequency(f_clock, i_sensor, i_discharge):
    return f_clock * i_sensor / i_discharge


def error_pct(measured, ideal):
    if ideal <= 0:
        raise MeasureError(f"ideal value {ideal:g} is not positive")
    return (measured / ideal - 1) * 100


def gain_error_pct(points, f_clock, i_discharge):
    """Slope of f_out between two (I_S, f_out) points against the ideal f_CLK / I_B, in %."""
    (low_current, low_f), (high_current, high_f) = sorted(points)
    if high_current == low_current:
        raise MeasureError("both points have the same input current")
    slope = (high_f - low_f) / (high_current - low_current)
    return error_pct(slope, f_clock / i_discharge)


def window_margin_mv(time, integ, start, end, low=WINDOW_LOW, high=WINDOW_HIGH):
    """Least distance of integ to the working window's edges over [start, end], in mV (negative outside)."""
    inside = [value for when, value in zip(time, integ) if start <= when <= end]
    if not inside:
        raise MeasureError("no integ samples inside the record")
    return min(min(inside) - low, high - max(inside)) * 1e3


def mean(time, values, start, end):
    """Time average of values over [start, end], trapezoidal on the run's own points."""
    if end <= start:
        raise MeasureError("empty averaging interval")
    points = [(start, sample(time, values, start))]
    points += [(when, value) for when, value in zip(time, values) if start < when < end]
    points.append((end, sample(time, values, end)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (end - start)


def worst(values, key=min):
    """The worst of several figures (the least margin by default), refusing an empty list."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to pick the worst of")
    return key(values)
