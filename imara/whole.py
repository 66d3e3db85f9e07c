"""Whole-circuit bench run by sign-off as a command: the project's deck on the corner's models and cells.

python -m imara.whole gain --deck benches/gain_low.sp --range low --points 5n,10n
"""

import argparse
import hashlib
import os
import re
import shutil
import sys
import time
from pathlib import Path

from . import bench, spice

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
    run = spice.start(folder, deck.stem)
    return run, run.output


def outcome(process, log):
    """None for a clean run, "stopped" for a time-step stop, or the error that ended the run.

    log is the run's stdout, and its stderr beside it is searched too.
    """
    status = process.wait()
    lines = spice.lines(log)
    if any(STOPPED.search(line) for line in lines):
        return "stopped", next(line for line in lines if STOPPED.search(line))[:160]
    failed = [line for line in lines if re.search(r"(?i)simulation\(s\) aborted|^error", line)]
    if status != 0 or failed:
        return "failed", f"ngspice exited with {status}" + (f", {failed[0][:160]}" if failed else "")
    return None, ""


def run_points(folder, text, names, places=None):
    """Run one deck for each sensor current, side by side, and report the first failure.

    places gives a point its own folder in place of folder.
    """
    places = places or {}
    runs = {name: (0, *start(places.get(name, folder), text, name, 0)) for name in names}
    failures = []
    while runs:
        name, (attempt, process, log) = next(iter(runs.items()))
        del runs[name]
        kind, why = outcome(process, log)

        # simulate a stopped point again with a smaller largest step
        if kind == "stopped" and attempt + 1 < len(MAX_STEPS):
            spice.set_aside(log, f"run_{name}.attempt{attempt + 1}")
            print(f"note: {name} stopped ({why}) with a largest step of T/{1 / MAX_STEPS[attempt]:g}; "
                  f"simulating it again with T/{1 / MAX_STEPS[attempt + 1]:g}", flush=True)
            runs[name] = (attempt + 1, *start(places.get(name, folder), text, name, attempt + 1))
            continue
        if kind:
            failures.append(f"{name}: {why} (attempt {attempt + 1} of {len(MAX_STEPS)})")
        elif attempt:
            print(f"note: {name} ran on attempt {attempt + 1}, largest step T/{1 / MAX_STEPS[attempt]:g}", flush=True)
    return failures


# Two benches of one sign-off run can hold the same record (gain_low and model_agree both run the
# low-range deck at 10 nA, gain_high and model_agree the high-range one at 100 nA). The first to
# reach it simulates it in a folder of its own under the run's spec folder, and the other takes its
# files when it is done. The key holds the whole deck with the content of every file it includes,
# so only an identical simulation is shared.
SHARED = "shared_records"
POLL_SECONDS = 5


def identity(text):
    """A key of a deck: its text with a hash of each included file's content in place of its path.

    Comment lines are left out of the hash, because sign-off heads each bench's copy of the cells
    with the bench's name.
    """

    def content(match):
        path = Path(match[1])
        if not path.is_file():
            return match[0]
        lines = [line for line in path.read_text(errors="replace").splitlines() if not line.lstrip().startswith("*")]
        return f".include sha256:{hashlib.sha256(chr(10).join(lines).encode()).hexdigest()}"

    return hashlib.sha256(re.sub(r"(?m)^\.include\s+(\S+)", content, text).encode()).hexdigest()[:24]


def shared_root():
    """The folder of shared records in this sign-off run, or None outside sign-off."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder).resolve().parent.parent / SHARED if folder else None


def take(place, folder, name):
    """Copy a point's deck, logs and wave file from its shared folder into the bench's folder."""
    for path in sorted(place.glob(f"run_{name}.*")) + [place / f"wave_{name}.txt"]:
        if path.is_file():
            shutil.copyfile(path, folder / path.name)


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def wait_for(place, name):
    """None once the owner of a shared point has simulated it, or the reason it gives none."""
    owner = int((place / "owner").read_text() or 0) if (place / "owner").is_file() else 0
    while True:
        if (place / "done").is_file():
            return None
        if (place / "failed").is_file():
            return f"{name}: {(place / 'failed').read_text().strip()} (shared record in {place})"
        if owner and not alive(owner):
            return f"{name}: the process that simulated the shared record in {place} stopped without a result"
        if not owner and (place / "owner").is_file():
            owner = int((place / "owner").read_text() or 0)
        time.sleep(POLL_SECONDS)


def shared_points(folder, text, names, root=None):
    """run_points, with each record that another bench of the run simulates too taken from one run."""
    root = root or shared_root()
    if root is None:
        return run_points(folder, text, names)
    root.mkdir(parents=True, exist_ok=True)
    owned, waited = {}, {}
    for name in names:
        place = root / identity(point_deck(text, name, name, MAX_STEPS[0]))
        try:
            place.mkdir()
        except FileExistsError:
            waited[name] = place
            continue
        (place / "owner").write_text(str(os.getpid()))
        owned[name] = place

    # simulate the records this bench reached first, then mark each for the other bench
    failures = run_points(folder, text, list(owned), owned) if owned else []
    failed = {failure.split(":", 1)[0]: failure for failure in failures}
    for name, place in owned.items():
        take(place, folder, name)
        if name in failed:
            (place / "failed").write_text(failed[name].split(": ", 1)[1] + "\n")
        else:
            (place / "done").write_text("\n")

    # take the others' records
    for name, place in waited.items():
        print(f"note: {name} is the same simulation as another bench's in {place}; taking its record", flush=True)
        why = wait_for(place, name)
        if why:
            failures.append(why)
        else:
            take(place, folder, name)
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
    try:
        failures = shared_points(folder, signoff_deck(deck, header, netlist), names)
    except spice.SimulatorMissing as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if failures:
        print("error: " + "; ".join(failures), file=sys.stderr)
        return 1

    # measure
    return bench.main([options.kind, "--range", options.range, "--points", options.points, "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
