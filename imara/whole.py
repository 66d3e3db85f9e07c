"""Whole-circuit bench run by sign-off as a command: the project's deck on the corner's models and cells.

python -m imara.whole gain --deck benches/gain_low.sp --range low --points 5n,10n
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import bench

ROOT = Path(__file__).resolve().parent.parent
STANDALONE = ("lib/kit_typ.spice", "lib/cells.spice")

# Largest time step of each attempt, as a share of the clock period. A run that ngspice stops
# with "timestep too small" is simulated again with a smaller one (see the design note on the
# transient stops); every attempt is reported.
MAX_STEPS = (0.0125, 0.01, 0.008)
STOPPED = re.compile(r"(?i)timestep too small")


def signoff_deck(deck, header, netlist):
    """The deck with sign-off's models and cells in place of the ones it loads for runs by hand."""
    lines = [f"* {deck.name} on the sign-off corner", f".include {header}", f".include {netlist}"]
    for line in deck.read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1] in STANDALONE:
            continue
        if match:
            line = f".include {(deck.parent / match[1]).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def point_deck(text, name, current, max_step=None):
    """The deck for one sensor current: its own parameter value, one run and one wave file."""
    text = re.sub(r"(?m)^(\.param .*?\bis_sensor=)\S+", lambda match: f"{match[1]}{current}", text, count=1)
    if max_step is not None:
        text, found = re.subn(r"(?m)^(\.tran \S+ \S+ \S+ )\{[0-9.e-]+/fclk\}", lambda match: f"{match[1]}{{{max_step:g}/fclk}}", text, count=1)
        if not found:
            raise ValueError("the deck's .tran line has no maximum step of the form {share/fclk}")
    vectors = re.search(r"(?m)^wrdata \S+ (.*)$", text)
    if not vectors:
        raise ValueError("the deck writes no wave file")
    control = (".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=9\nrun\n"
               f"wrdata wave_{name}.txt {vectors[1]}\n.endc\n")
    return re.sub(r"(?ms)^\.control\b.*?^\.endc\b\n?", lambda match: control, text, count=1)


def start(folder, text, name, attempt):
    """Start ngspice on one point's deck in the background."""
    deck = folder / f"run_{name}.sp"
    deck.write_text(point_deck(text, name, name, MAX_STEPS[attempt]))
    log = folder / f"run_{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return process, log


def outcome(process, log):
    """None for a clean run, "stopped" for a time-step stop, or the error that ended the run."""
    status = process.wait()
    lines = log.read_text(errors="replace").splitlines()
    if any(STOPPED.search(line) for line in lines):
        return "stopped", next(line for line in lines if STOPPED.search(line))[:160]
    failed = [line for line in lines if re.search(r"(?i)simulation\(s\) aborted|^error", line)]
    if status != 0 or failed:
        return "failed", f"ngspice exited with {status}" + (f", {failed[0][:160]}" if failed else "")
    return None, ""


def run_points(folder, text, names):
    """Run one deck for each sensor current, side by side, and report the first failure."""
    runs = {name: (0, *start(folder, text, name, 0)) for name in names}
    failures = []
    while runs:
        name, (attempt, process, log) = next(iter(runs.items()))
        del runs[name]
        kind, why = outcome(process, log)

        # simulate a stopped point again with a smaller largest step
        if kind == "stopped" and attempt + 1 < len(MAX_STEPS):
            log.rename(folder / f"run_{name}.attempt{attempt + 1}.log")
            print(f"note: {name} stopped ({why}) with a largest step of T/{1 / MAX_STEPS[attempt]:g}; "
                  f"simulating it again with T/{1 / MAX_STEPS[attempt + 1]:g}", flush=True)
            runs[name] = (attempt + 1, *start(folder, text, name, attempt + 1))
            continue
        if kind:
            failures.append(f"{name}: {why} (attempt {attempt + 1} of {len(MAX_STEPS)})")
        elif attempt:
            print(f"note: {name} ran on attempt {attempt + 1}, largest step T/{1 / MAX_STEPS[attempt]:g}", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.whole", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("typ", "gain", "startup", "overload"))
    parser.add_argument("--deck", required=True)
    parser.add_argument("--range", choices=sorted(bench.RANGES), required=True)
    parser.add_argument("--points", required=True)
    options = parser.parse_args(argv)
    names = [name.strip() for name in options.points.split(",") if name.strip()]

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2

    # Refuse mismatch samples: one costs two 400-clock transients (over half an hour of CPU). The
    # mismatch rows take block runs in the bench gain_mismatch instead.
    if "_mismatch" in header.read_text():
        print("error: whole-circuit mismatch samples are not simulated; the mismatch rows use the bench gain_mismatch",
              file=sys.stderr)
        return 3

    # run one transient for each current
    deck = ROOT / options.deck
    print(f"running {deck.name} at {', '.join(names)} in {folder}", flush=True)
    failures = run_points(folder, signoff_deck(deck, header, netlist), names)
    if failures:
        print("error: " + "; ".join(failures), file=sys.stderr)
        return 1

    # measure
    return bench.main([options.kind, "--range", options.range, "--points", options.points, "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
