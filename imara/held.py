"""Held input stage at the corners: hold of we at DC, the input loop, noise, recovery and zero input, on the block's schematic.

python -m imara.held [--corners typ,slow,fast] [--out build/held] [--record doc/held_stage.rst]
"""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from . import cosim
from .cells import BANDWIDTHS, CAPACITANCES, RESISTANCES, CellsError, corners, header
from .spice import ngspice
from .stability import FAILED, logical_lines
from .units import parse_si
from .waveform import WaveformError, raw_header

ROOT = Path(__file__).resolve().parent.parent
HOLD_DECK = ROOT / "benches" / "held_hold.sp"
LOOP_DECK = ROOT / "benches" / "held_loop.sp"
NOISE_DECK = ROOT / "benches" / "held_noise.sp"
RECOVERY_DECK = ROOT / "benches" / "held_recovery.sp"
IDLE_DECK = ROOT / "benches" / "held_zero.sp"
BLOCK = ROOT / "analog" / "input_mirror_held.spice"
KIT_INCLUDE = "lib/kit_typ.spice"
BLOCK_INCLUDE = "../analog/input_mirror_held.spice"
BLOCK_NAME = "input_mirror_held"
SPLIT_NAME = "input_mirror_held_split"
DRIVE = "held_drive"
INPUT = "we"
SENSE = "sense"
PORTS = ("we", "vwe", "out", "vbn")
LEVELS = ("0.35", "0.75")
LOOP_LEVEL = "0.75"
CURRENTS = {"0.5n": 0.5e-9, "10n": 10e-9, "100n": 100e-9}
SWEEPS = ("100n", "0.5n")
UNLOADED = "unloaded"
CELLS = tuple((capacitance, resistance, bandwidth) for capacitance in CAPACITANCES
              for resistance in RESISTANCES for bandwidth in BANDWIDTHS)
LOADS = (UNLOADED,) + CELLS
PARALLEL_RUNS = 6
SOURCES = ("benches/held_hold.sp", "benches/held_loop.sp", "benches/held_noise.sp", "benches/held_recovery.sp", "benches/held_zero.sp",
           "benches/lib/cell.spice", "benches/lib/vbn_reference.spice", "analog/input_mirror.spice", "analog/input_mirror_held.spice", "imara/held.py",
           "imara/cells.py", "imara/cosim.py", "imara/spice.py", "imara/units.py", "signoff/imara_pulse.limits.toml")

# noise runs: the project's noise corners, and the cells of the noise deck by (Cdl, gbw)
NOISE_CORNERS = ("typ", "slow")
NOISE_CURRENT = 10e-9
NOISE_RESISTANCE = "1k"
NOISE_CELLS = tuple((capacitance, bandwidth) for capacitance in CAPACITANCES for bandwidth in BANDWIDTHS)
STAGES = {"held": NOISE_CELLS, "present": (("1n", "1meg"),)}

# recovery runs at typ: the current before the step, and the time of the step
RECOVERY_CORNER = "typ"
RECOVERY_CASES = {"0": "20m", "80n": "2m"}
RECOVERY_LEVEL = 2e-9
RECOVERY_SPAN = 300e-3
SETTLE_BAND = 0.01
PACKET = 0.8e-12
START_OFFSET = 20e-3
START_COPY = 0.02
START_IDLE = 50e-12
WAVE = "recovery.txt"
WAVE_COLUMNS = ("time", "v(we)", "v(vwe)", "i(vhold)", "i(vsensor)")

# zero-input runs at every corner: loads on we by key and name, and the figures' spans and limits
IDLE_LOADS = {"bare": "no cell", "cell": "bench cell"}
IDLE_SPAN = 2.0
IDLE_TAIL = 0.6
IDLE_BAND = 0.01
IDLE_WRONG = 0.1
IDLE_WAVE = "zero.txt"
IDLE_COLUMNS = ("time", "v(we)", "v(vwe)", "i(vhold)")

# raw file of the hold run whose last point starts each loop run, by the loop run's current
STARTS = {"10n": "start.raw", "100n": "sweep_100n.raw", "0.5n": "sweep_0.5n.raw"}

# loop deck instances: load name and whether it is the split block
INSTANCES = (("c", True), ("u", True), ("r", False))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HOLD_START = re.compile(rf"^hold start integ=({NUMBER}) is=({NUMBER}): we-vwe ({NUMBER}) V copy ({NUMBER}) extra ({NUMBER}) A$")
HOLD_WORST = re.compile(rf"^hold sweep to (\S+) worst: we-vwe ({NUMBER}) V at ({NUMBER}) A copy ({NUMBER}) at ({NUMBER}) A$")
HOLD_END = re.compile(rf"^hold sweep to (\S+) end is=({NUMBER}): we-vwe ({NUMBER}) V copy ({NUMBER}) extra ({NUMBER}) A$")
HOLD_ZERO = re.compile(rf"^hold zero integ=({NUMBER}): we-vwe ({NUMBER}) V$")
LEVEL = re.compile(rf"^level cell cdl=(\S+) rsol=(\S+) gbw=(\S+) is=({NUMBER}): we ({NUMBER}) V counter ({NUMBER}) V$")
POINT = re.compile(rf"^point (?:cell cdl=(\S+) rsol=(\S+) gbw=(\S+)|({UNLOADED})) is=({NUMBER}): (.*)$")
MARGIN = re.compile(rf"^crossover ({NUMBER}) Hz margin ({NUMBER}) deg$")
OFF = re.compile(rf"^operating point off, we-vwe {NUMBER} V out/I_S {NUMBER}(?: split {NUMBER} V)?$")
NO_CROSSOVER = "no crossover, or loop gain at 1 uHz below 1"
COUNT = re.compile(r"^failed points: (\d+)$")
NOISE_POINT = re.compile(rf"^point (held|present) cdl=(\S+) rsol=(\S+) gbw=(\S+) is=({NUMBER}): (.*)$")
NOISE_FIGURES = re.compile(rf"^input ({NUMBER}) A output ({NUMBER}) A$")
NOISE_OFF = re.compile(rf"^operating point off, we-vwe {NUMBER} V out/I_S {NUMBER}$")
TRANSIENT_OP = "Transient op"


class HeldError(RuntimeError):
    """A run or an argument that gives no record."""


class RecoveryFailed(HeldError):
    """A recovery run that was read but gives no figure."""


def progress(text):
    print(f"held: {text}", file=sys.stderr, flush=True)


def close(expected, value):
    return abs(value - expected) <= 1e-6 * abs(expected)


def split_block(text):
    """The block as .subckt input_mirror_held_split, with its drive's we terminal on a port sense of its own."""
    header_words, body, inside = None, [], False
    for _, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == BLOCK_NAME:
                header_words, inside = words[2:], True
            continue
        if keyword == ".ends":
            break
        body.append(line)
    else:
        raise HeldError(f"the netlist holds no whole .subckt {BLOCK_NAME}")
    ports = [word for word in header_words if "=" not in word]
    if INPUT not in (port.lower() for port in ports) or SENSE in (port.lower() for port in ports):
        raise HeldError(f".subckt {BLOCK_NAME} must have a port {INPUT} and none called {SENSE}")

    # move the drive's we terminal to sense, leaving any inline comment as it is
    lines, drives = [], 0
    for line in body:
        code, semicolon, comment = line.partition(";")
        words = code.split()
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if words and words[0][0].lower() == "x" and len(plain) > 2 and words[plain[-1]].lower() == DRIVE:
            nodes = words[1:plain[-1]]
            if INPUT in (node.lower() for node in nodes):
                words[1:plain[-1]] = [SENSE if node.lower() == INPUT else node for node in nodes]
                drives += 1
                line = " ".join(words) + (f"  ;{comment}" if semicolon else "")
        lines.append(line)
    if drives != 1:
        raise HeldError(f"found {drives} instances of {DRIVE} on {INPUT} in .subckt {BLOCK_NAME}, where the split needs one")
    parameters = [word for word in header_words if "=" in word]
    note = f"* {BLOCK_NAME} split at {INPUT}: the {DRIVE} terminal moved to {SENSE}"
    return "\n".join([note, " ".join([".subckt", SPLIT_NAME, *ports, SENSE, *parameters]), *lines, f".ends {SPLIT_NAME}"]) + "\n"


def corner_deck(bench, header_file, block_file, includes=(), parameters=()):
    """The bench on a corner's models and the run's copy of the block, with the corner's and the run's parameters last."""
    lines, found = [], set()
    for line in bench.read_text().splitlines():
        match = re.fullmatch(r"\.include\s+(\S+)", line.strip(), re.I)
        if match and match[1] == KIT_INCLUDE:
            lines.append(f".include {header_file}")
        elif match and match[1] == BLOCK_INCLUDE:
            lines += [f".include {block_file}"] + [f".include {path}" for path in includes]
        elif match:
            lines.append(f".include {(bench.parent / match[1]).resolve()}")
        else:
            lines.append(line)
        if match:
            found.add(match[1])
    if not {KIT_INCLUDE, BLOCK_INCLUDE} <= found:
        raise HeldError(f"{bench.name} must include {KIT_INCLUDE} and {BLOCK_INCLUDE}")

    # The last .param of a name wins, so the corner's supply and the run's values go just before .end.
    stated = [line for line in Path(header_file).read_text().splitlines() if line.lower().startswith(".param")]
    stated += [f".param {name}={value}" for name, value in parameters]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(lines)
    return "\n".join(lines[:at] + stated + lines[at:]) + "\n"


def last_point(text, source="raw file"):
    """Each variable's value at the last point of an ASCII raw file of one real analysis."""
    lines = text.splitlines()
    try:
        names, values_at = raw_header(lines, source)
    except WaveformError as error:
        raise HeldError(str(error)) from None
    count = len(names)

    # take the last point, whole, as index and value and then one value a line
    words = [line.split() for line in lines[values_at + 1:] if line.strip()]
    if not words or len(words) % count:
        raise HeldError(f"{source}: {len(words)} value lines, not a whole number of points of {count}")
    point = words[-count:]
    if len(point[0]) != 2 or any(len(word) != 1 for word in point[1:]):
        raise HeldError(f"{source}: the last point is not laid out as index and value, then one value a line")
    try:
        values = [float(point[0][1])] + [float(word[0]) for word in point[1:]]
    except ValueError:
        raise HeldError(f"{source}: not a number in the last point") from None
    return dict(zip(names, values))


def nodesets(values, current, source="raw file"):
    """.nodeset lines that start every loop-deck instance at the block's nodes and ports in values."""
    found = values.get("i(vsensor)")
    if found is None or not close(current, found):
        raise HeldError(f"{source}: the last point is at I_S = {found} A, not {current:g} A")
    prefix = "v(xheld."
    block = {name[len(prefix):-1]: value for name, value in values.items() if name.startswith(prefix) and name.endswith(")")}
    missing = [port for port in PORTS if f"v({port})" not in values]
    if not block or missing:
        raise HeldError(f"{source}: no nodes of xheld, or no port {', '.join(missing)}")

    # every instance, with both sides of a split at the level of we
    lines = []
    for load, split in INSTANCES:
        nodes = {f"xheld_{load}.{node}": value for node, value in block.items()}
        nodes |= {f"{port}_{load}": values[f"v({port})"] for port in PORTS}
        if split:
            nodes[f"{SENSE}_{load}"] = nodes[f"break_{load}"] = values[f"v({INPUT})"]
        lines += [f".nodeset v({node})={value:.9g}" for node, value in nodes.items()]
    return "\n".join(lines) + "\n"


def check_run(name, status, output, notes, folder):
    """Refuse a run that exited badly or reported an error on stdout or stderr."""
    if status != 0:
        raise HeldError(f"{name}: ngspice exited with {status}, see {folder / 'run.log'}")
    failed = [line.strip() for line in output.splitlines() + notes.splitlines() if FAILED.search(line)]
    if failed:
        raise HeldError(f"{name}: ngspice reported '{failed[0][:160]}', see {folder / 'run.log'}")


def figures(match, first):
    """The numbers of a matched line from group first on."""
    return tuple(float(value) for value in match.groups()[first - 1:])


def parse_hold(log, level):
    """The hold run's figures: at its start (10 nA) and, by sweep, the worst and last point."""
    start, worst, last = None, {}, {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("hold "):
            continue
        match = HOLD_START.match(line)
        if match:
            if start is not None:
                raise HeldError("hold start printed twice")
            if not close(float(level), float(match[1])) or not close(CURRENTS["10n"], float(match[2])):
                raise HeldError(f"hold start at integ {match[1]} V and {match[2]} A, not {level} V and 10 nA")
            start = figures(match, 3)
            continue
        match = HOLD_WORST.match(line) or HOLD_END.match(line)
        if not match or match[1] not in SWEEPS:
            raise HeldError(f"unreadable hold line '{line[:120]}'")
        found = worst if match.re is HOLD_WORST else last
        if match[1] in found:
            raise HeldError(f"hold line of the sweep to {match[1]} printed twice")
        found[match[1]] = figures(match, 2)

    # every line, and sweeps that ended at their currents
    missing = [f"sweep to {sweep} {kind}" for sweep in SWEEPS for kind, found in (("worst", worst), ("end", last))
               if sweep not in found]
    if start is None or missing:
        raise HeldError(f"hold lines missing: {', '.join((['start'] if start is None else []) + missing)}")
    for sweep in SWEEPS:
        if not close(CURRENTS[sweep], last[sweep][0]):
            raise HeldError(f"the sweep to {sweep} ended at {last[sweep][0]:g} A")
    return {"start": start, "worst": worst, "end": last}


def parse_zero(log, level):
    """we - vwe from the run at I_S = 0."""
    found = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("hold "):
            match = HOLD_ZERO.match(line)
            if not match or not close(float(level), float(match[1])):
                raise HeldError(f"unreadable hold line '{line[:120]}'")
            found.append(float(match[2]))
    if len(found) != 1:
        raise HeldError(f"{len(found)} lines of we - vwe at I_S = 0, where one is due")
    return found[0]


def hold_figures(run, zero):
    """One corner and level's row: worst error with its current, we - vwe by current, worst copy error, supply less I_S."""
    error, error_at = pick_largest([(run["worst"][sweep][0], run["worst"][sweep][1]) for sweep in SWEEPS])
    copy, copy_at = pick_largest([(run["worst"][sweep][2], run["worst"][sweep][3]) for sweep in SWEEPS])
    offsets = {"0": zero, "0.5n": run["end"]["0.5n"][1], "10n": run["start"][0], "100n": run["end"]["100n"][1]}
    supplies = {"0.5n": run["end"]["0.5n"][3], "10n": run["start"][2], "100n": run["end"]["100n"][3]}
    return {"error": (error, error_at), "offsets": offsets, "copy": (copy, copy_at), "supplies": supplies}


def pick_largest(candidates):
    """The candidate (value, where) of the largest value."""
    return max(candidates, key=lambda candidate: candidate[0])


def parse_loop(log, current):
    """Each load's margin (crossover, margin) or the reason it has none, and each cell's levels of we and the counter electrode."""
    points, levels, count = {}, {}, None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("level "):
            match = LEVEL.match(line)
            if not match or not close(current, float(match[4])):
                raise HeldError(f"unreadable level line '{line[:120]}'")
            levels[tuple(word.lower() for word in match.groups()[:3])] = figures(match, 5)
            continue
        if line.startswith("failed points"):
            count = failed_count(line, count)
            continue
        if not line.startswith("point "):
            continue
        match = POINT.match(line)
        if not match or not close(current, float(match[5])):
            raise HeldError(f"unreadable point line '{line[:120]}'")
        key = match[4] or tuple(word.lower() for word in match.groups()[:3])
        if key in points:
            raise HeldError(f"point {key} printed twice")
        result = MARGIN.match(match[6])
        if result:
            points[key] = figures(result, 1)
        elif OFF.match(match[6]) or match[6] == NO_CROSSOVER:
            points[key] = match[6]
        else:
            raise HeldError(f"unreadable point line '{line[:120]}'")

    # every load, and a count that agrees with the lines
    missing = [key for key in LOADS if key not in points]
    if missing:
        raise HeldError(f"{len(missing)} of {len(LOADS)} points not printed, first {missing[0]}")
    missing = [key for key in CELLS if key not in levels]
    if missing:
        raise HeldError(f"{len(missing)} of {len(CELLS)} level lines not printed, first {missing[0]}")
    failed = sum(isinstance(value, str) for value in points.values())
    if count != failed:
        raise HeldError(f"the run counted {count} failed points and printed {failed}")
    return points, levels


def failed_count(line, count):
    """The count of a run's "failed points" line; a second such line, or one that does not parse, is an error."""
    match = COUNT.match(line)
    if not match or count is not None:
        raise HeldError(f"unreadable count line '{line[:120]}'")
    return int(match[1])


def least_margin(points):
    """The least margin over (current, load) points that gave one, as (margin, current, load, crossover); None when none did."""
    found = [(value[1], current, load, value[0]) for (current, load), value in points.items() if not isinstance(value, str)]
    return min(found, key=lambda item: item[0]) if found else None


def parse_noise(log, stage):
    """Each cell's noise (input-referred, into out) in A rms, or the reason it has none, by (Cdl, gbw)."""
    points, count = {}, None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("failed points"):
            count = failed_count(line, count)
            continue
        if not line.startswith("point "):
            continue
        match = NOISE_POINT.match(line)
        if (not match or match[1] != stage or match[3].lower() != NOISE_RESISTANCE
                or not close(NOISE_CURRENT, float(match[5]))):
            raise HeldError(f"unreadable noise line '{line[:120]}'")
        key = (match[2].lower(), match[4].lower())
        if key not in STAGES[stage] or key in points:
            raise HeldError(f"noise point {key} unexpected or printed twice")
        result = NOISE_FIGURES.match(match[6])
        if result:
            points[key] = figures(result, 1)
        elif NOISE_OFF.match(match[6]):
            points[key] = match[6]
        else:
            raise HeldError(f"unreadable noise line '{line[:120]}'")

    # every cell, and a count that agrees with the lines
    missing = [key for key in STAGES[stage] if key not in points]
    if missing:
        raise HeldError(f"{len(missing)} of {len(STAGES[stage])} noise points not printed, first {missing[0]}")
    failed = sum(isinstance(value, str) for value in points.values())
    if count != failed:
        raise HeldError(f"the run counted {count} failed points and printed {failed}")
    return points


def read_wave(text, source="wrdata file", names=WAVE_COLUMNS):
    """The columns of a wrdata file with one time scale, by name, checked against names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != list(names):
        raise HeldError(f"{source}: the columns are not {' '.join(names)}")
    try:
        values = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise HeldError(f"{source}: not a number in the data") from None
    if len(values) < 2 or any(len(row) != len(names) for row in values):
        raise HeldError(f"{source}: fewer than two points, or a point without {len(names)} values")
    if not all(math.isfinite(value) for row in values for value in row):
        raise HeldError(f"{source}: a value that is not finite")
    columns = {name: list(column) for name, column in zip(names, zip(*values))}
    times = columns["time"]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise HeldError(f"{source}: time does not start at 0 and rise from point to point")
    return columns


def check_start(wave, first):
    """Refuse a run that did not start at the operating point of its first current."""
    offset = wave["v(we)"][0] - wave["v(vwe)"][0]
    out = wave["i(vhold)"][0]
    problems = []
    if abs(offset) > START_OFFSET:
        problems.append(f"we - vwe {offset * 1e3:+.1f} mV")
    if first == 0 and abs(out) >= START_IDLE:
        problems.append(f"out {out * 1e12:.1f} pA at I_S = 0")
    if first != 0 and abs(out / first - 1) > START_COPY:
        problems.append(f"out/I_S {out / first:.4f}")
    if problems:
        raise RecoveryFailed(f"wrong operating point at t = 0: {', '.join(problems)}")


def interpolate(times, values, time):
    """The value at time, linear between the points around it."""
    after = next(index for index, point in enumerate(times) if point >= time)
    if times[after] == time or after == 0:
        return values[after]
    share = (time - times[after - 1]) / (times[after] - times[after - 1])
    return values[after - 1] + share * (values[after] - values[after - 1])


def recovery_figures(wave, first, step, level=RECOVERY_LEVEL, span=RECOVERY_SPAN):
    """Settling time after the step, charge gained after it and the range of we, from a run's columns."""
    times, out, sensor, we = wave["time"], wave["i(vhold)"], wave["i(vsensor)"], wave["v(we)"]
    if not close(step + span, times[-1]) or not step > 0:
        raise HeldError(f"the run ends at {times[-1]:g} s, not {span:g} s after a step at {step:g} s")
    if abs(sensor[0] - first) > 1e-6 * level or abs(sensor[-1] - level) > 1e-6 * level:
        raise HeldError(f"I_S runs from {sensor[0]:g} to {sensor[-1]:g} A, not from {first:g} to {level:g} A")
    check_start(wave, first)

    # last point outside the band, which must not be the run's last
    after = [index for index, time in enumerate(times) if time >= step]
    outside = [index for index in after if abs(out[index] - level) > SETTLE_BAND * level]
    if outside and outside[-1] == len(times) - 1:
        raise RecoveryFailed(f"out never stays within {SETTLE_BAND * 100:g} % of {level * 1e9:g} nA "
                             f"(it ends at {out[-1] * 1e9:.4f} nA)")
    settle = times[outside[-1]] - step if outside else 0.0

    # charge from the step on, by trapezoids from the interpolated point at the step
    difference = [value - current for value, current in zip(out, sensor)]
    points = [(step, interpolate(times, difference, step))] + [(times[index], difference[index]) for index in after
                                                               if times[index] > step]
    charge = sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))
    levels = [we[index] for index in after]
    return {"settle": settle, "charge": charge, "packets": charge / PACKET, "we": (min(levels), max(levels))}


def idle_figures(wave, span=IDLE_SPAN):
    """we - vwe at t = 0 and its range over the last IDLE_TAIL, and I(out) at both ends, from a zero-input run's columns."""
    times = wave["time"]
    if not close(span, times[-1]):
        raise HeldError(f"the run ends at {times[-1]:g} s, not {span:g} s")
    offsets = [we - vwe for we, vwe in zip(wave["v(we)"], wave["v(vwe)"])]

    # tail from the interpolated point at its start
    start = span - IDLE_TAIL
    tail = [interpolate(times, offsets, start)] + [offset for time, offset in zip(times, offsets) if time > start]
    least, greatest = min(tail), max(tail)
    return {"start": offsets[0], "wrong": abs(offsets[0]) > IDLE_WRONG, "tail": (least, greatest),
            "within": max(-least, greatest) <= IDLE_BAND, "out": (wave["i(vhold)"][0], wave["i(vhold)"][-1])}


def provenance():
    """The commit of the work tree and the inputs of the runs that differ from it."""
    def git(*words):
        result = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        if result.returncode:
            raise HeldError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout
    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = sorted(line[3:].strip() for line in git("status", "--porcelain", "--", *SOURCES).splitlines() if line.strip())
    except OSError as error:
        raise HeldError(f"git cannot run: {error}") from None
    return commit, changed


def writable(path, kind):
    """Refuse a path that cannot be made or written, before anything is made."""
    path = Path(path).resolve()
    if path.exists():
        if kind == "folder" and not path.is_dir():
            raise HeldError(f"{path} is not a folder")
        if kind == "file" and not path.is_file():
            raise HeldError(f"{path} is not a file")
        target = path
    elif kind == "file":
        target = path.parent
        if not target.is_dir():
            raise HeldError(f"{path} cannot be written, because {target} is not a folder")
    else:
        target = next(parent for parent in path.parents if parent.exists())
        if not target.is_dir():
            raise HeldError(f"{path} cannot be made, because {target} is not a folder")
    if not os.access(target, os.W_OK | (os.X_OK if target.is_dir() else 0)):
        raise HeldError(f"{path} cannot be written")
    return path


def simulate(folder, text):
    """One ngspice run of text in folder, with one thread: exit status, stdout, stderr and seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    cosim.spiceinit(folder)
    (folder / "run.sp").write_text(text)
    started = time.monotonic()
    status, output, notes = ngspice(folder, "run", os.environ | {"PDK": "ihp-sg13g2"})
    return status, output, notes, time.monotonic() - started


class Runs:
    """Every run of the chosen corners, at most PARALLEL_RUNS at once.

    The loop runs of a corner start when its hold run at the loop deck's integ level has given them
    their operating points.
    """

    def __init__(self, out, chosen, known):
        self.out, self.chosen = out, chosen
        self.headers = {name: header(known[name]) for name in chosen}
        self.hold, self.zero, self.loop = {}, {}, {}
        self.noise, self.recovery, self.idle = {}, {}, {}
        self.noise_corners = [corner for corner in chosen if corner in NOISE_CORNERS]
        self.recovery_corners = [corner for corner in chosen if corner == RECOVERY_CORNER]
        self.errors = []
        self.jobs = {}

    def prepare(self):
        """Copy the block once, so that every run reads the same netlist, and write its split and the corners' headers."""
        self.out.mkdir(parents=True, exist_ok=True)
        self.block = self.out / BLOCK.name
        shutil.copyfile(BLOCK, self.block)
        self.digest = hashlib.sha256(self.block.read_bytes()).hexdigest()
        self.split = self.out / f"{SPLIT_NAME}.spice"
        self.split.write_text(split_block(self.block.read_text()))
        for name, text in self.headers.items():
            (self.out / name).mkdir(exist_ok=True)
            (self.out / name / "header.spice").write_text(text)

    def submit(self, pool, kind, corner, key, bench, includes=(), parameters=()):
        folder = self.out / corner / f"{kind}_{key}"
        text = corner_deck(bench, self.out / corner / "header.spice", self.block, includes, parameters)
        self.jobs[pool.submit(simulate, folder, text)] = (kind, corner, key, folder)
        progress(f"{corner}: {kind} run {key} queued")

    def run(self):
        self.prepare()
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            # The zero-input transients go first, because the one at slow with the cell is the longest run.
            for corner in self.chosen:
                for load in IDLE_LOADS:
                    self.submit(pool, "idle", corner, load, IDLE_DECK, parameters=[("cell", int(load == "cell"))])
            for corner in self.recovery_corners:
                for first, step in RECOVERY_CASES.items():
                    self.submit(pool, "recovery", corner, first, RECOVERY_DECK, parameters=[("first", first), ("step", step)])
            for level in sorted(LEVELS, key=lambda level: level != LOOP_LEVEL):
                for corner in self.chosen:
                    self.submit(pool, "hold", corner, level, HOLD_DECK, parameters=[("integ", level)])
            for level in LEVELS:
                for corner in self.chosen:
                    self.submit(pool, "zero", corner, level, HOLD_DECK, parameters=[("integ", level), ("is_sensor", 0)])
            for corner in self.noise_corners:
                for stage in STAGES:
                    self.submit(pool, "noise", corner, stage, NOISE_DECK, parameters=[("present", int(stage == "present"))])
            pending = set(self.jobs)
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                for job in done:
                    kind, corner, key, folder = self.jobs[job]
                    try:
                        status, output, notes, seconds = job.result()
                        getattr(self, f"read_{kind}")(corner, key, folder, status, output, notes)
                        progress(f"{corner}: {kind} run {key} done in {seconds:.0f} s")
                        if kind == "hold" and key == LOOP_LEVEL:
                            pending |= self.start_loops(pool, corner, folder)
                    except (HeldError, OSError) as error:
                        if kind == "hold" and key == LOOP_LEVEL:
                            error = f"{error}; the loop runs of {corner} were not started"
                        self.errors.append(f"{corner}, {kind} run {key}: {error}")
                        progress(f"{corner}: {kind} run {key} failed: {error}")
        return self

    def start_loops(self, pool, corner, folder):
        """The loop runs of a corner, each started at the last point of a sweep of the hold run in folder."""
        started = set(self.jobs)
        for current, raw in STARTS.items():
            start = nodesets(last_point((folder / raw).read_text(errors="replace"), folder / raw), CURRENTS[current], folder / raw)
            path = self.out / corner / f"nodeset_{current}.spice"
            path.write_text(start)
            self.submit(pool, "loop", corner, current, LOOP_DECK, includes=[self.split, path], parameters=[("is_sensor", current)])
        return set(self.jobs) - started

    def read_hold(self, corner, level, folder, status, output, notes):
        check_run(f"hold at integ {level} V", status, output, notes, folder)
        if TRANSIENT_OP in output + notes:
            raise HeldError(f"ngspice fell back to its transient op in the sweeps, see {folder / 'run.err'}")
        self.hold[(corner, level)] = parse_hold(output, level)

    def read_zero(self, corner, level, folder, status, output, notes):
        check_run(f"I_S = 0 at integ {level} V", status, output, notes, folder)
        value = parse_zero(output, level)
        if TRANSIENT_OP in output + notes:
            value = f"needed ngspice's transient op (which gave we - vwe = {value * 1e3:+.1f} mV)"
        self.zero[(corner, level)] = value

    def read_loop(self, corner, current, folder, status, output, notes):
        check_run(f"loop at {current}A", status, output, notes, folder)
        points, levels = parse_loop(output, CURRENTS[current])

        # ngspice does not say which point's operating point needed the transient op, so none is taken
        if TRANSIENT_OP in output + notes:
            points = {key: "ngspice fell back to its transient op in this run" for key in points}
        self.loop[(corner, current)] = (points, levels)

    def read_noise(self, corner, stage, folder, status, output, notes):
        check_run(f"noise of the {stage} stage", status, output, notes, folder)
        points = parse_noise(output, stage)
        if TRANSIENT_OP in output + notes:
            points = {key: "ngspice fell back to its transient op in this run" for key in points}
        self.noise[(corner, stage)] = points

    def read_recovery(self, corner, first, folder, status, output, notes):
        check_run(f"recovery from {first}A", status, output, notes, folder)
        wave = read_wave((folder / WAVE).read_text(errors="replace"), folder / WAVE)
        try:
            self.recovery[(corner, first)] = recovery_figures(wave, parse_si(first), parse_si(RECOVERY_CASES[first]))
        except RecoveryFailed as error:
            self.recovery[(corner, first)] = str(error)

    def read_idle(self, corner, load, folder, status, output, notes):
        # A run that stops or leaves no readable data is kept in the record as failed, beside the runs that gave figures.
        try:
            check_run(f"zero input with {IDLE_LOADS[load]}", status, output, notes, folder)
            wave = read_wave((folder / IDLE_WAVE).read_text(errors="replace"), folder / IDLE_WAVE, IDLE_COLUMNS)
            value = idle_figures(wave)
            value["transient_op"] = TRANSIENT_OP in output + notes
        except HeldError as error:
            value = str(error)
        except OSError as error:
            value = f"no data in {folder / IDLE_WAVE}: {error.strerror}"
        self.idle[(corner, load)] = value

    def corner_points(self, corner):
        return {(current, load): value for current in CURRENTS for load, value in self.loop[(corner, current)][0].items()}

    def failures(self):
        """Every point that gave no figure, as text."""
        found = [f"{corner}, integ {level} V, I_S = 0: {self.zero[(corner, level)]}" for corner in self.chosen for level in LEVELS
                 if isinstance(self.zero[(corner, level)], str)]
        for corner in self.chosen:
            for (current, load), value in self.corner_points(corner).items():
                if isinstance(value, str):
                    found.append(f"{corner}, {load_name(load)}, {quantity(current, 'A')}: {value}")
        for corner in self.noise_corners:
            for stage, cells in STAGES.items():
                for cell in cells:
                    value = self.noise[(corner, stage)][cell]
                    if isinstance(value, str):
                        found.append(f"{corner}, noise of the {stage} stage, {noise_cell_name(cell)}: {value}")
        for corner in self.recovery_corners:
            for first in RECOVERY_CASES:
                if isinstance(self.recovery[(corner, first)], str):
                    found.append(f"{corner}, recovery from {quantity(first, 'A')}: {self.recovery[(corner, first)]}")
        for corner in self.chosen:
            for load in IDLE_LOADS:
                if isinstance(self.idle[(corner, load)], str):
                    found.append(f"{corner}, zero input with {IDLE_LOADS[load]}: {self.idle[(corner, load)]}")
        return found


def quantity(text, unit):
    """A SPICE value such as 0.1n or 1meg written with its unit, as 0.1 nF or 1 MHz."""
    match = re.fullmatch(r"([0-9.]+)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise HeldError(f"cannot write {text} with a unit")
    return f"{match[1]} {'M' if match[2] == 'meg' else match[2]}{unit}"


def load_name(load):
    if load == UNLOADED:
        return "current source"
    capacitance, resistance, bandwidth = load
    return f"Cdl {quantity(capacitance, 'F')}, Rsol {quantity(resistance, 'Ohm')}, gbw {quantity(bandwidth, 'Hz')}"


def noise_cell_name(cell):
    capacitance, bandwidth = cell
    return f"Cdl {quantity(capacitance, 'F')}, gbw {quantity(bandwidth, 'Hz')}"


def joined(words):
    words = list(words)
    return ", ".join(words[:-1]) + (" and " if len(words) > 1 else "") + words[-1]


def millivolts(value, signed=True):
    if isinstance(value, str):
        return "failed"
    return f"{value * 1e3:+.2f}" if signed else f"{value * 1e3:.2f}"


def margin_text(value):
    return "failed" if isinstance(value, str) else f"{value[1]:.1f}"


def list_table(title, heads, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def record(runs, command, commit, changed, seconds):
    """The record as reStructuredText."""
    text = [f".. Generated by {command}; do not edit.", "", "Held input stage at the corners", "===============================", ""]
    tree = (f"The work tree differed from that commit in {joined(f'``{path}``' for path in changed)}, and the block netlist that "
            f"the runs read had the SHA-256 digest {runs.digest}." if changed else "")
    corner_names = ("the corner " if len(runs.chosen) == 1 else "the corners ") + joined(runs.chosen)
    text += [
        f"These are block-level figures of the held input stage (``{BLOCK_NAME}``, with ``input_mirror_unit`` of the input "
        f"mirror), simulated from its schematic at {corner_names} on the kit's models. Nothing in the block is ideal, and its "
        "capacitors are the kit's MIM capacitors at each corner's capacitor section. ``vbn`` comes from a bench reference unit, "
        "40 nA into nine 0.8u/10u NMOS in series, whose supply is apart from the block's so that the block's supply current is "
        f"read alone. ``{command}`` ran them at commit {commit} in {seconds / 60:.1f} min. {tree}".rstrip(), ""]

    # hold
    text += ["Hold of we", "----------", "",
             "``vwe`` is driven at 0.75 V and ``out`` is held at the integ level, each through 1 kOhm, while a current source "
             "draws I_S out of ``we``. I_S is swept by continuation from an operating point at 10 nA, up to 100 nA in 0.5 nA "
             "steps and down to 0.5 nA in 0.1 nA steps. The point at I_S = 0 is an operating point of its own, and a point for "
             "which ngspice needed its transient op is shown as failed. Whether the block stays at that point is shown under "
             "Zero input.", ""]
    rows, supply_rows = [], []
    for corner in runs.chosen:
        for level in LEVELS:
            row = hold_figures(runs.hold[(corner, level)], runs.zero[(corner, level)])
            error, error_at = row["error"]
            rows.append([corner, level, millivolts(error, False), f"{error_at * 1e9:.1f}"]
                        + [millivolts(row["offsets"][current]) for current in ("0", "0.5n", "10n", "100n")])
            copy, copy_at = row["copy"]
            supply_rows.append([corner, level, f"{copy * 100:.3f}", f"{copy_at * 1e9:.1f}"]
                               + [f"{row['supplies'][current] * 1e9:.1f}" for current in CURRENTS])
    text += list_table("we - vwe, in mV", ["Corner", "integ (V)", "Worst from 0.5 to 100 nA", "Worst at I_S (nA)",
                                            "At I_S = 0", "At 0.5 nA", "At 10 nA", "At 100 nA"], rows)
    text += ["The copy error is \\|I(out)/I_S - 1\\|, and the extra supply current is the block's own less I_S and its copy at ``out``.", ""]
    text += list_table("Copy error and extra supply current", ["Corner", "integ (V)", "Worst copy error from 0.5 to 100 nA (%)",
                                                         "Worst at I_S (nA)", "Extra supply at 0.5 nA (nA)",
                                                         "At 10 nA (nA)", "At 100 nA (nA)"], supply_rows)

    # loop
    text += ["Input loop", "----------", "",
             "The loop is broken inside the block, between the mirror and the drive, by Middlebrook's double injection from "
             "1 uHz to 1 GHz. The mirror's input cascode, the hold capacitor and the load stay on ``we``, and the amplifier input "
             "with the coupling and bridge capacitors moves to the other side. ``out`` is held at 0.75 V through 1 kOhm. The "
             "first load is a plain current source, and the others are the bench cell with a reference tap halfway along its "
             "solution resistance and a potentiostat of one pole that holds the tap 0.6 V below ``we``.", "",
             "Each point starts from the operating point that the hold run at 0.75 V reached at its current by continuation. "
             "A point is failed when ``we`` is 20 mV or more from ``vwe``, when ``out`` is 2 % or more from I_S, when the split "
             "block and the whole one differ at ``we`` by 0.1 mV or more, or when the loop gain has no unity crossing. The "
             "margin is 180 degrees plus the loop gain's phase at a unity crossing, taken into (-180, 180], and the worse of "
             "the first and the last crossing is shown.", ""]
    for corner in runs.chosen:
        points = runs.corner_points(corner)
        least = least_margin(points)
        text += [corner, "~" * len(corner), ""]
        if least:
            text += [f"The least margin is {least[0]:.1f} degrees, with the load {load_name(least[2])} at "
                     f"{quantity(least[1], 'A')} (last crossover at {least[3]:.3g} Hz).", ""]
        else:
            text += ["No point gave a margin.", ""]
        rows = [[load_name(load)] + [margin_text(points[(current, load)]) for current in CURRENTS] for load in LOADS]
        text += list_table(f"{corner}: phase margin, in degrees", ["Load"] + [quantity(current, "A") for current in CURRENTS], rows)

    # counter electrode
    rows = []
    for corner in runs.chosen:
        counters = [level[1] for current in CURRENTS for level in runs.loop[(corner, current)][1].values()]
        rows.append([corner, f"{min(counters):.3f}", f"{max(counters):.3f}"])
    text += ["Counter electrode", "-----------------", "",
             "The counter electrode's level over every cell and current of the loop runs:", ""]
    text += list_table("Counter electrode, in V", ["Corner", "Lowest", "Highest"], rows)
    text += noise_section(runs) + recovery_section(runs) + idle_section(runs)

    failures = runs.failures()
    if failures:
        text += ["Failed points", "-------------", "", "These points gave no figure:", ""]
        text += [f"- {failure}" for failure in failures] + [""]
    return "\n".join(text)


def picoamps(value):
    """Noise figures (input-referred, into out) in pA, or failed for both."""
    return ["failed"] * 2 if isinstance(value, str) else [f"{figure * 1e12:.2f}" for figure in value]


def noise_section(runs):
    """The noise runs as reStructuredText."""
    text = ["Noise against Cdl", "-----------------", ""]
    if not runs.noise_corners:
        return text + [f"Noise is run at {joined(NOISE_CORNERS)} alone, and neither corner was chosen.", ""]
    text += [
        "The input-referred current noise from 1 Hz to 1 kHz is an estimate from ngspice's .noise at I_S = 10 nA, at "
        f"{joined(runs.noise_corners)}. The bench cell of the loop runs is written out in the deck with Rsol "
        f"{quantity(NOISE_RESISTANCE, 'Ohm')} and the elements and values of ``three_electrode_cell_tap``, so that its "
        "Faradaic source can be the input of .noise. ``out`` is held at 0.60 V by a voltage source, and the output noise is "
        "the current in that source. ``vwe`` is driven straight from a source, and ``vbn`` comes from the bench reference "
        "unit with its noise.", "",
        "The bench potentiostat is an amplifier of one pole with 100 dB of DC gain and a gain-bandwidth gbw. It drives the "
        "counter electrode through 100 kOhm (Rdrive) so that the reference tap sits 0.6 V below ``we``. Its resistors Rpole "
        "and Rdrive are noiseless, because the noise of the potentiostat is not the converter's. Ru, Rrest and Rct keep "
        "their noise as part of the cell.", "",
        "The input-referred figure is the output noise referred to the Faradaic source. Above the corner of Cdl with the "
        "cell's resistance, the double layer shunts that source and the referred figure climbs, while the current into "
        "``out`` does not, so both are given. .noise linearizes the loop at its operating point and cannot tell whether it "
        "is stable. Each row therefore also gives the loop margins at 10 nA of the same Cdl and gbw from the loop runs "
        "above. A point is failed when ``we`` is 20 mV or more from ``vwe`` or ``out`` is 2 % or more from I_S.", "",
        "The present input stage (``input_mirror``) is run in the same deck at Cdl 1 nF and gbw 1 MHz, started with ``we`` "
        "at vdd - 0.6 V and its mirror gate at vdd - 0.5 V. Its ``we`` is not held at ``vwe``, so only its copy is checked.", ""]
    heads = ["Stage", "Cell", "Input-referred (pA rms)", "Into out (pA rms)"] + [
        f"Margin, Rsol {quantity(resistance, 'Ohm')} (deg)" for resistance in RESISTANCES]
    for corner in runs.noise_corners:
        points = runs.corner_points(corner)
        rows = []
        for stage, cells in STAGES.items():
            for cell in cells:
                figures = picoamps(runs.noise[(corner, stage)][cell])
                if stage == "held":
                    capacitance, bandwidth = cell
                    margins = [margin_text(points[("10n", (capacitance, resistance, bandwidth))]) for resistance in RESISTANCES]
                else:
                    margins = ["not run"] * len(RESISTANCES)
                rows.append([f"{stage.capitalize()} input stage", noise_cell_name(cell)] + figures + margins)
        text += list_table(f"{corner}: current noise from 1 Hz to 1 kHz at 10 nA", heads, rows)
    return text


def recovery_section(runs):
    """The recovery runs as reStructuredText."""
    text = ["Recovery from a step", "--------------------", ""]
    if not runs.recovery_corners:
        return text + [f"Recovery is run at {RECOVERY_CORNER} alone, which was not chosen.", ""]
    level = RECOVERY_LEVEL * 1e9
    text += [
        f"At {RECOVERY_CORNER} the block is run in a transient with the bench cell (Cdl 1 nF, Rsol 1 kOhm, gbw 1 MHz) "
        f"carrying no current of its own, while a source draws I_S out of ``we`` and steps it to {level:g} nA in 10 us. "
        "``vwe`` is driven at 0.75 V through 1 kOhm, and ``out`` is held at 0.60 V by a voltage source. The run from 0 "
        "keeps I_S at zero for 20 ms before the step, and the run from 80 nA keeps 80 nA for 2 ms. Both run to "
        f"{RECOVERY_SPAN * 1e3:.0f} ms after the step, with time steps of at most 50 us.", "",
        "A run is failed when it does not start at its operating point, that is when at t = 0 ``we`` is "
        f"{START_OFFSET * 1e3:.0f} mV or more from ``vwe`` or ``out`` is {START_COPY * 100:g} % or more from I_S "
        f"({START_IDLE * 1e12:.0f} pA or more at I_S = 0). The settling time is the last time after the step at which "
        f"I(out) is outside {SETTLE_BAND * 100:g} % of {level:g} nA, and a run whose I(out) is outside that band at its end is "
        "failed. The charge is the integral of I(out) - I_S from the start of the step to the end of the run, positive when "
        f"the record gains counts, and is also given in packets of {PACKET * 1e12:g} pC. It includes the mirror's static "
        "copy error over that time.", ""]
    rows = []
    for corner in runs.recovery_corners:
        for first in RECOVERY_CASES:
            value = runs.recovery[(corner, first)]
            if isinstance(value, str):
                rows.append([quantity(first, "A")] + ["failed"] * 5)
                continue
            rows.append([quantity(first, "A"), f"{value['settle'] * 1e3:.1f}", f"{value['charge'] * 1e15:+.0f}",
                         f"{value['packets']:+.2f}", f"{value['we'][0]:.3f}", f"{value['we'][1]:.3f}"])
    text += list_table(f"{RECOVERY_CORNER}: recovery to {level:g} nA", ["I_S before the step", "Settling time (ms)", "Charge (fC)",
                                                                  "Charge (packets)", "Lowest we (V)", "Highest we (V)"], rows)
    return text


def idle_section(runs):
    """The zero-input runs as reStructuredText."""
    band, tail = IDLE_BAND * 1e3, IDLE_TAIL
    text = [
        "Zero input", "----------", "",
        f"At I_S = 0 the block is run in a transient of {IDLE_SPAN:g} s from its operating point, with time steps of at most "
        "500 us. ``vwe`` is driven at 0.75 V through 1 kOhm, and ``out`` is held at 0.60 V by a voltage source whose current "
        "is I(out). Each corner is run with no cell, where nothing but the block is on ``we``, and with the bench cell of the "
        "recovery runs (Cdl 1 nF, Rsol 1 kOhm, gbw 1 MHz) carrying no current of its own.", "",
        f"The held stage aims to keep ``we`` within {band:g} mV of ``vwe``, and a run is judged on the least and greatest "
        f"we - vwe over its last {tail:g} s. A run outside that band is shown as a miss. That is a figure of the block, and "
        f"the run is not failed for it. When ``we`` is more than {IDLE_WRONG * 1e3:g} mV from ``vwe`` at t = 0, the "
        "operating point that ngspice found is wrong, and the row says so with its value. The rest of that row then shows "
        "where the block goes from that wrong start. A run that stops or leaves no readable data is failed.", ""]
    rows = []
    for corner in runs.chosen:
        for load, name in IDLE_LOADS.items():
            value = runs.idle[(corner, load)]
            if isinstance(value, str):
                rows.append([corner, name] + ["failed"] * 6)
                continue
            start = millivolts(value["start"])
            if value["wrong"]:
                start += ", wrong operating point"
            if value["transient_op"]:
                start += ", from ngspice's transient op"
            least, greatest = value["tail"]
            rows.append([corner, name, start, millivolts(least), millivolts(greatest)]
                        + [f"{current * 1e12:+.2f}" for current in value["out"]] + ["yes" if value["within"] else "miss"])
    text += list_table("we at I_S = 0", ["Corner", "Load", "we - vwe at t = 0 (mV)", f"Least in the last {tail:g} s (mV)",
                                         f"Greatest in the last {tail:g} s (mV)", "I(out) at t = 0 (pA)",
                                         f"I(out) at {IDLE_SPAN:g} s (pA)", f"Within {band:g} mV"], rows)
    figures = [value for value in runs.idle.values() if not isinstance(value, str)]
    within = sum(value["within"] for value in figures)
    text += [f"``we`` stays within {band:g} mV of ``vwe`` in {within} of the {len(runs.idle)} runs.", ""]
    return text


def idle_summary(value):
    """One zero-input run in a few words, for the runner's summary."""
    if isinstance(value, str):
        return "failed"
    least, greatest = value["tail"]
    text = (f"we - vwe {least * 1e3:+.2f} to {greatest * 1e3:+.2f} mV in the last {IDLE_TAIL:g} s, "
            f"{'within' if value['within'] else 'outside'} {IDLE_BAND * 1e3:g} mV")
    if value["wrong"]:
        text = f"wrong operating point ({value['start'] * 1e3:+.1f} mV), then " + text
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.held", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--out", default="build/held")
    parser.add_argument("--record", help="write the generated record here")
    options = parser.parse_args(argv)
    started = time.monotonic()

    # check the arguments before anything is made
    try:
        known = corners()
        chosen = [name.strip() for name in options.corners.split(",") if name.strip()]
        unknown = [name for name in chosen if name not in known]
        if not chosen or unknown or len(set(chosen)) != len(chosen):
            given = ", ".join(unknown) or options.corners or "(none given)"
            raise HeldError(f"unknown or repeated corner {given}; known: {', '.join(known)}")
        out = writable(options.out, "folder")
        record_path = writable(options.record, "file") if options.record else None
        missing = [str(path.relative_to(ROOT)) for path in (HOLD_DECK, LOOP_DECK, NOISE_DECK, RECOVERY_DECK, IDLE_DECK, BLOCK)
                   if not path.is_file()]
        if missing:
            raise HeldError(f"missing {', '.join(missing)}")
        runs = Runs(out, chosen, known)
        out.mkdir(parents=True, exist_ok=True)
    except (CellsError, HeldError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"error: cannot make {out}: {error.strerror}", file=sys.stderr)
        return 2

    progress(f"simulating {', '.join(chosen)} in {out}, at most {PARALLEL_RUNS} ngspice runs at once")
    try:
        runs.run()
    except (HeldError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if runs.errors:
        for error in runs.errors:
            print(f"error: {error}", file=sys.stderr)
        print("error: no record written, because runs failed", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    # summary, then the record
    for corner in chosen:
        least = least_margin(runs.corner_points(corner))
        worst = max(abs(hold_figures(runs.hold[(corner, level)], runs.zero[(corner, level)])["error"][0]) for level in LEVELS)
        margin = f"least margin {least[0]:.1f} deg ({load_name(least[2])}, {quantity(least[1], 'A')})" if least else "no margin"
        print(f"{corner}: we within {worst * 1e3:.2f} mV of vwe from 0.5 to 100 nA, {margin}", flush=True)
        if corner in runs.noise_corners:
            noise = picoamps(runs.noise[(corner, "held")][("1n", "1meg")])[0]
            present = picoamps(runs.noise[(corner, "present")][("1n", "1meg")])[0]
            print(f"{corner}: noise at Cdl 1 nF and gbw 1 MHz {noise} pA rms, present stage {present} pA rms", flush=True)
        if corner in runs.recovery_corners:
            for first in RECOVERY_CASES:
                value = runs.recovery[(corner, first)]
                settled = value if isinstance(value, str) else f"settled in {value['settle'] * 1e3:.1f} ms, {value['packets']:+.2f} packets"
                print(f"{corner}: recovery from {quantity(first, 'A')} {settled}", flush=True)
        idle = [f"{name}: {idle_summary(runs.idle[(corner, load)])}" for load, name in IDLE_LOADS.items()]
        print(f"{corner}: zero input, {'; '.join(idle)}", flush=True)
    if record_path:
        try:
            commit, changed = provenance()
            command = f"python -m imara.held --corners {','.join(chosen)} --out {options.out} --record {options.record}"
            record_path.write_text(record(runs, command, commit, changed, seconds))
        except (HeldError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {options.record}", flush=True)
    failures = runs.failures()
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        print(f"error: {len(failures)} points gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
