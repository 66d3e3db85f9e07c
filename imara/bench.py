"""Figures of the whole-circuit benches, from the waveforms that a deck wrote.

python -m imara.bench gain --range low --points 5n,10n [--dir FOLDER] [--vdd 1.2]
"""

import argparse
import os
import sys
from pathlib import Path

from . import measure, parameters
from .units import parse_si
from .waveform import WaveformError, column, read_raw, read_wrdata

# Keep only the clock and the discharge current of each range, because callers pass a range to
# analyse and gain_error_pct as keyword arguments.
RANGES = {name: {key: setting[key] for key in ("f_clock", "i_discharge")} for name, setting in parameters.RANGES.items()}


def wave_file(folder, current):
    return Path(folder) / f"wave_{current}.txt"


def load_run(path, vdd, f_clock):
    """A whole-circuit run's waves, time and clocking, refused unless its clock and dis are sound."""
    wave = read_raw(path) if Path(path).suffix == ".raw" else read_wrdata(path)
    time = column(wave, "time")
    clocks = measure.clocking(time, column(wave, "v(clk_pin)"), column(wave, "v(dis)"), vdd)
    if abs(clocks.period * f_clock - 1) > 1e-3:
        raise measure.MeasureError(f"{path}: clock period {clocks.period:g} s, expected {1 / f_clock:g} s")
    measure.check_synchronous(time, column(wave, "v(dis)"), clocks, vdd)
    return wave, time, clocks


def analyse(path, current, vdd, f_clock, i_discharge):
    """One whole-circuit run: its record, frequency, error, window margin and power."""
    wave, time, clocks = load_run(path, vdd, f_clock)
    pulses = measure.crossings(time, column(wave, "v(pulse)"), vdd / 2)
    record = measure.record(pulses, clocks)
    ideal = measure.ideal_frequency(f_clock, current, i_discharge)

    # add the supply currents into the IP, less the sensor current
    supply = [a + b + c for a, b, c in zip(column(wave, "i(vmeas_vdd)"), column(wave, "i(vmeas_dump)"), column(wave, "i(vmeas_iref)"))]
    power = (measure.mean(time, supply, record.start, record.end) - current) * vdd
    return {
        "current": current,
        "settle_clocks": clocks.index(record.start) + 1,
        "pulses": record.count,
        "freq_hz": record.frequency,
        "error_pct": measure.error_pct(record.frequency, ideal),
        "window_margin_mv": measure.window_margin_mv(time, column(wave, "v(xdut.integ)"), record.start, record.end),
        "power_uw": power * 1e6,
    }


def settle(path, vdd, f_clock, tail_clocks=100):
    """Clocks from the start of the supply ramp to the first settled pulse, checked to stay settled."""
    wave, time, clocks = load_run(path, vdd, f_clock)
    pulses = measure.crossings(time, column(wave, "v(pulse)"), vdd / 2)
    first = measure.first_settled_pulse(pulses, clocks)
    never = len(clocks.edges) + 1
    if first is None:
        return never, "no settled pulse in the run"
    settled = clocks.index(pulses[first]) + 1
    if len(clocks.edges) - settled < tail_clocks:
        return never, f"settled at clock {settled}, too late to watch {tail_clocks} clocks after it"

    # watch the loop after settling
    margin = measure.window_margin_mv(time, column(wave, "v(xdut.integ)"), pulses[first], clocks.edges[-1])
    if margin < 0:
        return never, f"integ leaves the window by {-margin:.0f} mV after settling"
    gaps = [later - earlier for earlier, later in zip(pulses[first:], pulses[first + 1:])]
    expected = max(gaps) if gaps else None
    if not gaps or clocks.edges[-1] - pulses[-1] > 2 * expected:
        return never, "pulses stop after settling"
    return settled, ""


def overload_edges(path, vdd, f_clock, skip=10):
    """Clocks after the first skip, and pulse rising edges in them; a return-to-zero pulse gives one a clock."""
    wave, time, clocks = load_run(path, vdd, f_clock)
    if len(clocks.edges) <= skip + 1:
        raise measure.MeasureError(f"{path}: {len(clocks.edges)} clock edges, fewer than {skip + 2}")
    start, end = clocks.edges[skip], clocks.edges[-1]
    pulses = [when for when in measure.crossings(time, column(wave, "v(pulse)"), vdd / 2) if start <= when < end]
    return len(clocks.edges) - 1 - skip, len(pulses)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.bench", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("typ", "gain", "startup", "overload"))
    parser.add_argument("--range", choices=sorted(RANGES), required=True)
    parser.add_argument("--points", required=True, help="sensor currents, comma separated, as named in the wave files")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    options = parser.parse_args(argv)
    setting = RANGES[options.range]
    names = [name.strip() for name in options.points.split(",") if name.strip()]

    try:
        if options.kind == "startup":
            clocks, why = settle(wave_file(options.dir, names[0]), options.vdd, setting["f_clock"])
            print(f"settle_clocks = {clocks}")
            if why:
                print(f"note: {why}")
            return 0

        if options.kind == "overload":
            clocks, edges = overload_edges(wave_file(options.dir, names[0]), options.vdd, setting["f_clock"])
            print(f"overload: {edges} pulse edges in {clocks} clocks")
            print(f"missing_edges = {clocks - edges}")
            return 0

        runs = [analyse(wave_file(options.dir, name), parse_si(name), options.vdd, **setting) for name in names]
        for run in runs:
            print(f"run {run['current'] * 1e9:g} nA: pulses {run['pulses']}, f_out {run['freq_hz']:.6g} Hz, "
                  f"error {run['error_pct']:+.3f} %, settled at clock {run['settle_clocks']}, "
                  f"margin {run['window_margin_mv']:.1f} mV, power {run['power_uw']:.4f} uW")
        if options.kind == "typ":
            print(f"pulses = {runs[0]['pulses']}")
            print(f"freq_hz = {runs[0]['freq_hz']:.6g}")
            print(f"error_pct = {runs[0]['error_pct']:.4f}")
            return 0

        # print the two-point gain, full scale at the larger current
        points = [(run["current"], run["freq_hz"]) for run in runs]
        full_scale = max(runs, key=lambda run: run["current"])
        print(f"error_pct = {measure.gain_error_pct(points, **setting):.4f}")
        print(f"fullscale_error_pct = {full_scale['error_pct']:.4f}")
        print(f"window_margin_mv = {measure.worst(run['window_margin_mv'] for run in runs):.2f}")
        print(f"power_uw = {full_scale['power_uw']:.5f}")
        return 0
    except (measure.MeasureError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
