"""Phase margins of the input mirror's loop and of the bias loop, run by sign-off as a command.

python -m imara.stability
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .whole import ROOT, signoff_deck

DECKS = {
    "input_pm_deg": ROOT / "benches" / "stability_input.sp",
    "bias_pm_deg": ROOT / "benches" / "stability_bias.sp",
}
FAILED = re.compile(r"(?i)^\s*error\b|fatal error|timestep too small|simulation\(s\) aborted|no such vector|failed!\s*$")


class StabilityError(RuntimeError):
    """A loop-gain run that gives no usable figure."""


def corner_deck(deck, header, netlist):
    """The deck on sign-off's models and cells, with the corner's parameters stated last.

    A deck that sets its own supply for runs by hand (.param vdd=1.2) would otherwise override the
    corner's, because the last .param of a name wins in ngspice.
    """
    text = signoff_deck(deck, header, netlist)
    params = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(lines)
    return "\n".join(lines[:at] + params + lines[at:]) + "\n"


def figure(log, name):
    """The value that the run printed as 'name = number'; the last one if it printed several."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.I | re.M)
    found = pattern.findall(log)
    if not found:
        raise StabilityError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise StabilityError(f"the run printed {name} = {found[-1]}, which is not a number")
    return value


def check_log(log, status):
    """Refuse a run that ngspice ended badly or that reported an error on the way."""
    if status != 0:
        raise StabilityError(f"ngspice exited with {status}")
    failed = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if failed:
        raise StabilityError(f"ngspice reported '{failed[0][:160]}'")


def run_decks(folder, header, netlist, decks):
    """One ngspice process for each deck, side by side, each in its own folder; the logs by figure."""
    runs = {}
    for name, deck in decks.items():
        work = folder / deck.stem
        work.mkdir(parents=True, exist_ok=True)
        (work / "run.sp").write_text(corner_deck(deck, header, netlist))
        log = open(work / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        runs[name] = (process, log, work)
    results = {}
    for name, (process, log, work) in runs.items():
        status = process.wait()
        log.close()
        results[name] = ((work / "run.log").read_text(errors="replace"), status)
    return results


def main(argv=None):
    if argv:
        print(f"error: no arguments are taken, got {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2

    # check the decks before any run
    missing = [str(deck.relative_to(ROOT)) for deck in DECKS.values() if not deck.is_file()]
    if missing:
        print(f"error: missing deck {', '.join(missing)}; no loop was run", file=sys.stderr)
        return 2

    # run both loops
    print(f"running {', '.join(deck.name for deck in DECKS.values())} side by side in {folder}", flush=True)
    try:
        results = run_decks(folder, header, netlist, DECKS)
    except OSError as error:
        print(f"error: cannot run the decks: {error}", file=sys.stderr)
        return 1

    # read each figure
    errors = []
    for name, (log, status) in results.items():
        try:
            check_log(log, status)
            print(f"{name} = {figure(log, name):.4g}", flush=True)
        except StabilityError as error:
            errors.append(f"{DECKS[name].name}: {error}")
    if errors:
        print("error: " + "; ".join(errors), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
