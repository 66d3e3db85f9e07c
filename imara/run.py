"""Run the whole circuit with the gated counter at the typical corner outside sign-off and print count and frequency.

python -m imara.run --range low --is 2n
"""

import argparse
import math
import sys
from pathlib import Path

from . import bench, cosim, measure
from .units import parse_si
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "typ_counter.sp"
C_INT = 4e-12
STEP = 0.1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.run", description=__doc__.splitlines()[0])
    parser.add_argument("--range", choices=sorted(bench.RANGES), default="low")
    parser.add_argument("--is", dest="current", default="2n", help="sensor current, such as 2n or 37n")
    parser.add_argument("--out", default=str(ROOT / "build" / "typ"))
    options = parser.parse_args(argv)
    setting = bench.RANGES[options.range]
    try:
        current = parse_si(options.current)
    except ValueError as error:
        parser.error(f"--is {options.current}: {error}")
    if not 0 < current <= setting["i_discharge"] / 2:
        parser.error(f"--is {options.current} lies outside 0 to I_B / 2 of the {options.range} range")

    # Run long enough for the record, which starts once the loop has settled from 0.5 V, and for
    # the counter's first code: the gate after reset is withheld, so the first code stands after
    # two gates (one more clock in the high range, whose rng rises one clock after rst_q_n).
    try:
        k = cosim.library_check(DECK)
    except cosim.CosimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    period = 1 / setting["f_clock"]
    clocks = max(measure.RECORD_CLOCKS + math.ceil(STEP * C_INT / (current * period)) + 10, (2 << k) + 4)
    folder = Path(options.out) / f"{options.range}_{options.current}"
    values = {"is_sensor": f"{current:g}", "range_select": int(setting["f_clock"] > 1e5), "fclk": f"{setting['f_clock']:g}",
              "clocks": clocks, "release": "{0.25/fclk}"}
    run = cosim.Run("whole circuit", folder, cosim.run_deck(DECK, values), clocks, lambda now: now / period)
    print(f"running the whole circuit with the counter, {options.range} range, I_S = {options.current}A, typical corner, "
          f"{clocks} clocks, k = {k}, in {folder}", flush=True)

    # simulate
    try:
        cosim.simulate([run])
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if run.error:
        print(f"error: ngspice: {run.error}", file=sys.stderr)
        return 1

    # measure
    try:
        figures = bench.analyse(folder / "wave.raw", current, 1.2, **setting)
        check = cosim.check_counter(folder / "wave.raw", k)
    except (measure.MeasureError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ideal = measure.ideal_frequency(setting["f_clock"], current, setting["i_discharge"])
    print(f"simulated in {run.seconds / 60:.1f} min ({run.seconds / clocks:.2f} s a clock)"
          + (f" on attempt {run.attempt + 1}" if run.attempt else ""))
    print(f"count = {figures['pulses']} pulses in {measure.RECORD_CLOCKS} clocks from the first settled pulse "
          f"(clock {figures['settle_clocks']})")
    print(f"frequency = {figures['freq_hz']:.6g} Hz (ideal {ideal:.6g} Hz)")
    print(f"error = {figures['error_pct']:+.3f} %")
    if check.counter:
        last = check.counter[-1]
        print(f"counter = {last.code} in {1 << k} clocks, {'high' if last.rng else 'low'} range, overload {last.overload}")
    for line in check.lines():
        print(line)
    if not check.agrees:
        print("error: the counter's codes differ from the gates that the waves call for", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
