"""Phase margins of the input mirror's loop and of the bias loop, run by sign-off as a command.

python -m imara.stability
"""

import math
import os
import re
import sys
from pathlib import Path

from . import spice
from .whole import ROOT, signoff_deck

DECKS = {
    "input_pm_deg": ROOT / "benches" / "stability_input.sp",
    "bias_pm_deg": ROOT / "benches" / "stability_bias.sp",
}
FAILED = re.compile(r"(?i)^\s*error\b|fatal error|timestep too small|simulation\(s\) aborted|no such vector|failed!\s*$")

# The input loop is broken inside the extracted core: the gate drive's terminals on we move to a
# port of their own. The counts are the schematic's (input_mirror_drive).
CORE = "core"
SPLIT = "core_split"
SPLIT_FILE = "core_split.spice"
INPUT = "we"
SENSE = "sense"
GATE = "xmirror_gate"
FOLLOWERS = 1
BRIDGES = 7
MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
CAPACITOR_MODEL = "cap_cmim"


class StabilityError(RuntimeError):
    """A loop-gain run that gives no usable figure."""


class SplitError(StabilityError):
    """An extracted core that cannot be split at we as the schematic is."""


def logical_lines(text):
    """Netlist lines with continuation lines joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def core_body(text):
    """The port list and the element lines of the netlist's .subckt core."""
    ports, body = None, []
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CORE:
                ports = words[2:]
            continue
        if keyword == ".ends":
            return ports, body
        if keyword.startswith("."):
            raise SplitError(f"line {number} of the netlist is '{line[:80]}', and no control line is expected inside it")
        body.append((number, line))
    if ports is None:
        raise SplitError(f"the netlist holds no .subckt {CORE}")
    raise SplitError(f".subckt {CORE} has no .ends")


def element(number, line):
    """Name, nodes, model and parameters of an X line; a MOS must have four nodes, a capacitor two."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3 or plain[-1] != len(plain) - 1:
        raise SplitError(f"line {number} of the netlist cannot be read: '{line[:80]}'")
    model = words[plain[-1]]
    nodes = words[1:plain[-1]]
    expected = 4 if model.lower() in MOS_MODELS else 2 if model.lower() == CAPACITOR_MODEL else None
    if expected is None and INPUT in (node.lower() for node in nodes):
        raise SplitError(f"line {number} of the netlist places a {model} on {INPUT}, which the split does not know; the core must be the flat extraction")
    if expected is not None and len(nodes) != expected:
        raise SplitError(f"line {number} of the netlist gives {model} {len(nodes)} nodes, not {expected}")
    return words[0], nodes, model.lower(), words[plain[-1] + 1:]


def split_core(text):
    """The extracted core as .subckt core_split, with the gate drive's we terminals on port sense.

    The follower (the PMOS with its gate and well on we) and the bridge capacitors (cap_cmim from we
    to the mirror gate) move to sense. The hold capacitors, the input cascode and every wiring
    capacitor stay on we. That leaves about 20 fF of wiring from we to the mirror gate across the
    break beside the 7 pF bridge, which moved the margin at fast by under 0.01 degree.
    """
    ports, body = core_body(text)
    if INPUT not in (port.lower() for port in ports):
        raise SplitError(f".subckt {CORE} has no port {INPUT}")
    if SENSE in (port.lower() for port in ports):
        raise SplitError(f".subckt {CORE} already has a port {SENSE}")

    # find the gate drive's devices on we
    lines, followers, bridges = [], [], []
    for number, line in body:
        words = line.split()
        if not words or line.startswith("*"):
            lines.append(line)
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise SplitError(f"line {number} of the netlist cannot be read: '{line[:80]}'")
            lines.append(line)
            continue
        if kind != "X":
            raise SplitError(f"line {number} of the netlist is a {kind} element, and the extraction gives only X and C lines")
        name, nodes, model, parameters = element(number, line)
        terminals = [node.lower() for node in nodes]
        moved = [SENSE if terminal == INPUT else node for node, terminal in zip(nodes, terminals)]
        if model in MOS_MODELS and terminals[1] == INPUT:
            if model != "sg13_lv_pmos" or terminals[3] != INPUT:
                raise SplitError(f"{name} has its gate on {INPUT} but is not a PMOS with its well on {INPUT}, unlike the follower")
            nodes = moved
            followers.append(name)
        elif model == CAPACITOR_MODEL and sorted(terminals) == sorted([INPUT, GATE]):
            nodes = moved
            bridges.append(name)
        lines.append(" ".join([name, *nodes, words[len(nodes) + 1], *parameters]))

    # refuse a core whose gate drive differs from the schematic
    if len(followers) != FOLLOWERS or len(bridges) != BRIDGES:
        raise SplitError(f"found {len(followers)} follower(s) and {len(bridges)} bridge capacitor(s) on {INPUT}, "
                         f"where the schematic has {FOLLOWERS} and {BRIDGES}; the split would not break the loop")
    header = f".subckt {SPLIT} {' '.join(ports)} {SENSE}"
    note = f"* {CORE} split at {INPUT}: {', '.join(followers + bridges)} moved to {SENSE}"
    return "\n".join([note, header, *lines, f".ends {SPLIT}"]) + "\n"


def corner_deck(deck, header, netlist, includes=()):
    """The deck on sign-off's models and cells, with the corner's parameters stated last.

    A deck that sets its own supply for runs by hand (.param vdd=1.2) would otherwise override the
    corner's, because the last .param of a name wins in ngspice. Files in includes follow the cells.
    """
    text = signoff_deck(deck, header, netlist)
    params = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    lines = text.splitlines()
    lines[3:3] = [f".include {Path(include)}" for include in includes]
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


def check_log(log, status, notes=""):
    """Refuse a run that ngspice ended badly or that reported an error on the way, on stdout (log) or stderr (notes)."""
    if status != 0:
        raise StabilityError(f"ngspice exited with {status}")
    failed = [line.strip() for line in log.splitlines() + notes.splitlines() if FAILED.search(line)]
    if failed:
        raise StabilityError(f"ngspice reported '{failed[0][:160]}'")


def run_decks(folder, header, netlist, decks, includes=None):
    """One ngspice process for each deck, side by side, each in its own folder.

    Each figure gets its run's stdout, exit status and stderr.
    """
    runs = {}
    for name, deck in decks.items():
        work = folder / deck.stem
        work.mkdir(parents=True, exist_ok=True)
        (work / "run.sp").write_text(corner_deck(deck, header, netlist, (includes or {}).get(name, ())))
        runs[name] = spice.start(work, "run")
    results = {}
    for name, run in runs.items():
        status = run.wait()
        output, notes = run.texts()
        results[name] = (output, status, notes)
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

    # split the extracted core at we
    try:
        split = split_core(netlist.read_text())
        (folder / SPLIT_FILE).write_text(split)
    except (OSError, SplitError) as error:
        print(f"error: cannot split the core for the input loop: {error}; no loop was run", file=sys.stderr)
        return 1
    print(split.splitlines()[0][2:], flush=True)

    # run both loops
    print(f"running {', '.join(deck.name for deck in DECKS.values())} side by side in {folder}", flush=True)
    try:
        results = run_decks(folder, header, netlist, DECKS, {"input_pm_deg": [folder / SPLIT_FILE]})
    except OSError as error:
        print(f"error: cannot run the decks: {error}", file=sys.stderr)
        return 1

    # read each figure
    errors = []
    for name, (log, status, notes) in results.items():
        try:
            check_log(log, status, notes)
            print(f"{name} = {figure(log, name):.4g}", flush=True)
        except StabilityError as error:
            errors.append(f"{DECKS[name].name}: {error}")
    if errors:
        print("error: " + "; ".join(errors), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
