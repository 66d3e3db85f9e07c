"""Input loop over a grid of cells.

python -m imara.cells [--corners typ,slow,fast] [--out build/stability_cells] [--record doc/stability_cells.rst]
"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cosim, stability
from .spice import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stability_cells.sp"
LIMITS = ROOT / "signoff" / "imara_pulse.limits.toml"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "core.spice"
BLOCKS = ("bias_distributor", "comparator")
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CURRENTS = ("0.5n", "10n", "100n")
CAPACITANCES = ("0.1n", "1n", "10n", "1u")
RESISTANCES = ("100", "10k")
BANDWIDTHS = ("10k", "1meg")
SECTIONS = (("MOSlv", "mos"), ("MOShv", "mos"), ("RES", "res"), ("CAP", "cap"), ("HBT", "hbt"), ("DIO", "dio"))
POINT = re.compile(r"^point cell cdl=(\S+) rsol=(\S+) gbw=(\S+) is=(\S+): (.*)$")
LEVEL = re.compile(r"^level cell cdl=(\S+) rsol=(\S+) gbw=(\S+) is=(\S+): we (\S+) V counter (\S+) V iref (\S+) V$")
MARGIN = re.compile(r"^crossover (\S+) Hz margin (\S+) deg$")


class CellsError(RuntimeError):
    """A grid run that gives no usable table."""


def corners():
    """The corners of the locked limits, by name."""
    try:
        data = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellsError(f"{LIMITS}: {error}") from error
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise CellsError(f"{LIMITS} names no corner")
    return found


def header(corner):
    """Models, temperature and supply of one corner, without mismatch."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS
    if not folder.is_dir():
        raise CellsError(f"{folder}: the kit's models are missing (set PDK_ROOT)")
    process = corner["process"]
    passives = corner.get("res", "typ")
    sections = {"mos": f"mos_{process}", "res": f"res_{passives}", "cap": f"cap_{corner.get('cap', 'typ')}",
                "hbt": f"hbt_{corner.get('hbt', 'typ')}", "dio": f"dio_{process}"}
    lines = [f"* {corner['name']} corner"]
    lines += [f".lib {folder}/corner{name}.lib {sections[kind]}" for name, kind in SECTIONS]
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def parse(log):
    """Each grid point's margin (None where the run gave none) and the levels of we, the counter electrode and iref."""
    points, levels, problems = {}, {}, []
    for line in log.splitlines():
        line = line.strip()
        match = LEVEL.match(line)
        if match:
            key = tuple(word.lower() for word in match.groups()[:4])
            try:
                levels[key] = (float(match[5]), float(match[6]), float(match[7]))
            except ValueError:
                raise CellsError(f"unreadable level line '{line[:120]}'") from None
            continue
        match = POINT.match(line)
        if not match:
            continue
        key = tuple(word.lower() for word in match.groups()[:4])
        if key in points:
            raise CellsError(f"point {key} printed twice")
        result = MARGIN.match(match[5])
        if result:
            try:
                points[key] = (float(result[1]), float(result[2]))
            except ValueError:
                raise CellsError(f"unreadable point line '{line[:120]}'") from None
        else:
            points[key] = None
            problems.append(f"cdl={key[0]} rsol={key[1]} gbw={key[2]} is={key[3]}: {match[5]}")

    # every point of the grid must be there
    expected = {(c, r, b, i) for c in CAPACITANCES for r in RESISTANCES for b in BANDWIDTHS for i in CURRENTS}
    missing = sorted(expected - set(points))
    if missing:
        raise CellsError(f"{len(missing)} of {len(expected)} grid points not printed, first {missing[0]}")
    return points, levels, problems


def prepare(folder, corner):
    """Header, cells, split core and deck of one corner in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    if not EXTRACTED_CORE.is_file():
        raise CellsError(f"{EXTRACTED_CORE} is missing: run make core-extract first")
    cosim.spiceinit(folder)
    (folder / "header.spice").write_text(header(corner))
    cells = [f".include {EXTRACTED_CORE}"] + [f".include {ROOT / 'analog' / f'{block}.spice'}" for block in BLOCKS]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    (folder / stability.SPLIT_FILE).write_text(stability.split_core(EXTRACTED_CORE.read_text()))
    (folder / "grid.sp").write_text(stability.corner_deck(DECK, folder / "header.spice", folder / "cells.spice",
                                                          [folder / stability.SPLIT_FILE]))


def run_corner(folder, corner):
    """Simulate one corner's grid and read it."""
    prepare(folder, corner)
    started = time.monotonic()
    status, output, notes = ngspice(folder, "grid", os.environ | {"PDK": "ihp-sg13g2"})
    if status != 0:
        raise CellsError(f"{corner['name']}: ngspice exited with {status}, see {folder / 'grid.log'}")
    failed = [line for line in (output + notes).splitlines() if stability.FAILED.search(line)]
    if failed:
        raise CellsError(f"{corner['name']}: ngspice reported '{failed[0][:160]}'")
    points, levels, problems = parse(output)
    return points, levels, problems, time.monotonic() - started


def worst(points):
    """The least margin of the points that gave one, with its point; None when none gave one."""
    found = [(value[1], key) for key, value in points.items() if value is not None]
    return min(found) if found else None


def table(name, points):
    """One corner's margins as a list-table: a row a cell, a column a current."""
    lines = [f".. list-table:: {name}", "   :header-rows: 1", "",
             "   * - Cdl", "     - Rsol", "     - gbw"] + [f"     - {current}A" for current in CURRENTS]
    for capacitance in CAPACITANCES:
        for resistance in RESISTANCES:
            for bandwidth in BANDWIDTHS:
                lines += [f"   * - {capacitance}F", f"     - {resistance} Ohm", f"     - {bandwidth.replace('meg', 'M')}Hz"]
                for current in CURRENTS:
                    value = points[(capacitance, resistance, bandwidth, current)]
                    lines.append(f"     - {value[1]:.1f} deg" if value else "     - no margin")
    return "\n".join(lines) + "\n"


def record(results, command, commit):
    """The generated record: a table of margins and the levels of each corner."""
    lines = ["Input loop over a grid of cells", "===============================", "",
             f"Generated by ``{command}`` at commit {commit}; do not edit by hand.", "",
             "Each figure is the phase margin of the input mirror's loop, broken at ``we`` inside the extracted core, "
             "with the bench cell that has a reference tap halfway along its solution resistance and a potentiostat of one "
             "pole (100 dB, 100 kOhm output) that holds the tap 0.6 V below ``we``. The margin is the worse of the first and "
             "the last unity crossing. A point marked no margin had no crossing with negative feedback above 0.01 Hz, or "
             "an operating point that the deck refused.", ""]
    for name, (points, levels, problems, seconds) in results.items():
        least = worst(points)
        we_values = [level[0] for level in levels.values()]
        counter_values = [level[1] for level in levels.values()]
        iref_values = [level[2] for level in levels.values()]
        lines += [name, "-" * len(name), ""]
        lines.append(f"Simulated in {seconds / 60:.1f} min. Least margin {least[0]:.1f} deg at cdl={least[1][0]}, rsol={least[1][1]}, "
                     f"gbw={least[1][2]}, I_S={least[1][3]}." if least else "No point gave a margin.")
        if we_values:
            lines.append(f"``we`` sits at {min(we_values):.3f} to {max(we_values):.3f} V and the counter electrode at "
                         f"{min(counter_values):.3f} to {max(counter_values):.3f} V over the grid, and the iref pin at "
                         f"{min(iref_values):.3f} to {max(iref_values):.3f} V (low range, discharge mirror idle).")
        lines += ["", table(name, points)]
        if problems:
            lines += ["Points without a margin:", ""] + [f"- {problem}" for problem in problems] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.cells", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--out", default="build/stability_cells")
    parser.add_argument("--record", help="write the generated record here")
    options = parser.parse_args(argv)
    try:
        known = corners()
        chosen = [name.strip() for name in options.corners.split(",") if name.strip()]
        unknown = [name for name in chosen if name not in known]
        if not chosen or unknown:
            raise CellsError(f"unknown corner {', '.join(unknown) or '(none given)'}; known: {', '.join(known)}")
        out = Path(options.out).resolve()
        print(f"simulating the grid at {', '.join(chosen)} side by side in {out}", flush=True)
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            jobs = {name: pool.submit(run_corner, out / name, known[name]) for name in chosen}
            results = {name: job.result() for name, job in jobs.items()}
    except (OSError, CellsError, stability.SplitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (points, levels, problems, seconds) in results.items():
        least = worst(points)
        print(f"{name}: {len(points) - len(problems)} of {len(points)} points gave a margin in {seconds / 60:.1f} min"
              + (f", least {least[0]:.1f} deg" if least else ""), flush=True)
    if options.record:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        Path(options.record).write_text(record(results, "make stability-cells", commit or "unknown"))
        print(f"wrote {options.record}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
