"""Run the whole circuit at the typical corner outside sign-off and print count and frequency.

python -m imara.run --range low --is 2n
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import bench, measure
from .units import parse_si
from .waveform import WaveformError, last_time

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "typ.sp"
C_INT = 4e-12
STEP = 0.1
REPORT_SECONDS = 30


def spiceinit(folder):
    """The kit's start-up file beside the deck, with one thread a run and an ASCII raw file."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise FileNotFoundError(f"{kit}: the kit's ngspice start-up file is missing (set PDK_ROOT)")
    (folder / ".spiceinit").write_text("set num_threads=1\nset filetype=ascii\n" + kit.read_text())


def deck(current, setting, clocks):
    """The typical deck with this range and current, writing its saved vectors as the run goes."""
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {(DECK.parent / match[1]).resolve()}", text)
    text = re.sub(r"(?m)^\.param .*$", (f".param is_sensor={current:g} range_select={int(setting['f_clock'] > 1e5)} "
                                         f"fclk={setting['f_clock']:g} iref_value=40n clocks={clocks} "
                                         "release={0.25/fclk}"), text, count=1)

    # the corner's supply, which sign-off would otherwise set
    text = text.replace("\n.param is_sensor", "\n.param vdd=1.2\n.param is_sensor", 1)

    # Drop the control block: in batch mode without one, ngspice writes each point to the raw
    # file as it goes, which gives the run's progress.
    return re.sub(r"(?ms)^\.control\b.*?^\.endc\b\n?", "", text, count=1)


def simulate(folder, clocks, period):
    """Run ngspice, printing the simulated clock at least every REPORT_SECONDS."""
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    raw = folder / "wave.raw"
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "-r", raw.name, "typ.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        while True:
            try:
                status = process.wait(timeout=REPORT_SECONDS)
                break
            except subprocess.TimeoutExpired:
                now = last_time(raw)
                done = f"clock {now / period:.0f} of {clocks}" if now is not None else "operating point"
                print(f"  {(time.monotonic() - started) / 60:5.1f} min: {done}", flush=True)
    return status, time.monotonic() - started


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

    # write the deck, with clocks to settle from 0.5 V and then the record
    period = 1 / setting["f_clock"]
    clocks = measure.RECORD_CLOCKS + math.ceil(STEP * C_INT / (current * period)) + 10
    folder = Path(options.out) / f"{options.range}_{options.current}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        spiceinit(folder)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    (folder / "typ.sp").write_text(deck(current, setting, clocks))
    print(f"running the whole circuit, {options.range} range, I_S = {options.current}A, typical corner, "
          f"{clocks} clocks, in {folder}", flush=True)

    # simulate
    status, seconds = simulate(folder, clocks, period)
    if status != 0:
        print(f"error: ngspice failed with status {status}, see {folder / 'run.log'}", file=sys.stderr)
        return 1

    # measure
    try:
        run = bench.analyse(folder / "wave.raw", current, 1.2, **setting)
    except (measure.MeasureError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ideal = measure.ideal_frequency(setting["f_clock"], current, setting["i_discharge"])
    print(f"simulated in {seconds / 60:.1f} min ({seconds / clocks:.2f} s a clock)")
    print(f"count = {run['pulses']} pulses in {measure.RECORD_CLOCKS} clocks from the first settled pulse (clock {run['settle_clocks']})")
    print(f"frequency = {run['freq_hz']:.6g} Hz (ideal {ideal:.6g} Hz)")
    print(f"error = {run['error_pct']:+.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
