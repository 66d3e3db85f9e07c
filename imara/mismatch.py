"""Gain error of one mismatch sample from block runs, stepped clock by clock by the model.

python -m imara.mismatch                      under sign-off, once per corner and sample
python -m imara.mismatch --deck F             write the block deck to F and stop
python -m imara.mismatch loop --seeds 1,2,3   whole-circuit runs of those samples beside the block figures
python -m imara.mismatch corners --reports D  statistics and record of sign-off runs at several corners
"""

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import bench, cosim, measure, model, whole
from .spice import ngspice
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CELL_MODEL = ROOT / "benches" / "lib" / "cell.spice"
SENSORS = {"low": ("5n", "10n"), "high": ("50n", "100n")}
AMPERES = {"5n": 5e-9, "10n": 10e-9, "50n": 50e-9, "100n": 100e-9}
WINDOW = (0.40, 0.50, 0.60, 0.70)
PACKETS = (2, 6, 10)
PACKET_VOLTS = 0.50
PERIODS = {"low": 20e-6, "high": 2e-6}
AGREEMENT = 1e-6
MIRROR_LIMIT = 0.2
PACKET_SPREAD_LIMIT = 1.0
FAILED = re.compile(r"(?i)^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector|failed!?\s*$|"
                    r"undefined parameter|unable to open|could not find")
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I)


class MismatchError(RuntimeError):
    """A block run that gives no usable figure."""


def deck(header, netlist):
    """One netlist for every block of the sample, so that each device keeps its own draw.

    The blocks stand in the order of the top (drawn core, bias distributor, comparator) and ahead of
    everything else that draws, so a whole-circuit deck with the same seed gives these devices the
    same draws. The core's input mirror and discharge mirror share integ, so the mirror is swept with
    both steering pairs on vdump, and the packets are taken at the least sensor current, less the
    current that integ draws before the first packet.
    """
    packet_lines = []
    for range_name, period in PERIODS.items():
        packet_lines.append(f"meas tran {range_name}_baseline avg total from={0.5 * period:.6g} to={1.9 * period:.6g}")
        packet_lines.append(f"let drawn = total - {range_name}_baseline")
        for number, clock in enumerate(PACKETS, start=1):
            start, end = clock * period - 20e-9, (clock + 1) * period + 200e-9
            packet_lines.append(f"meas tran {range_name}_packet{number} integ drawn from={start:.6g} to={end:.6g}")
    edges = " ".join(f"{{{clock}*period}} 0 {{{clock}*period + edge}} {{vdd}} {{{clock + 1}*period}} {{vdd}} {{{clock + 1}*period + edge}} 0"
                     for clock in PACKETS)
    mirror_lines = []
    for name in AMPERES:
        mirror_lines += [f"alterparam is_sensor={name}", "reset", f"dc vinteg {WINDOW[0] - 0.05} {WINDOW[-1] + 0.05} 0.05", "let out = i(vinteg)"]
        mirror_lines += [f"meas dc mirror_{name}_{round(volts * 1000)} find out at={volts}" for volts in WINDOW]
    low_packets = [line for line in packet_lines if line.startswith(("meas tran low", "let drawn = total - low"))]
    high_packets = [line for line in packet_lines if line.startswith(("meas tran high", "let drawn = total - high"))]
    return "\n".join([
        "* imara-pulse gain mismatch, block runs of one sample",
        f".include {header}",
        f".include {netlist}",
        f".include {CELL_MODEL}",
        f".param is_sensor=5n iref_value=40n range_select=0 period=20u edge=100p integ_level={PACKET_VOLTS}",
        "",
        "* blocks in the order of the top",
        "Xcell we three_electrode_cell is={is_sensor}",
        "Xcore we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd 0 core",
        "Xbias iref vbn vcn vdd 0 bias_distributor",
        "Xcomparator integ vref decision vbn en_hi vdd 0 comparator",
        "Cw_vbn vbn 0 15f",
        "Cw_vcn vcn 0 5f",
        "",
        "* bench sources: integ held for the mirror and for the packets",
        "Vsupply vdd 0 {vdd}",
        "Vinteg integ 0 {integ_level}",
        "Iref_src vdd iref {iref_value}",
        "Rref_out vdd iref 100G",
        "Vdump_src dump_src 0 0.50",
        "Rdump dump_src vdump 1k",
        "Vref_src vref_src 0 0.60",
        "Rref vref_src vref 1k",
        "",
        "* steering with the edges of kit cells, a packet every fourth clock",
        f"Vdis dis_src 0 pwl(0 0 {edges})",
        "Bsteer_a steer_a_src 0 v = v(dis_src)",
        "Bsteer_a_b steer_a_b_src 0 v = {vdd} - v(dis_src)",
        "Bsteer_b steer_b_src 0 v = v(dis_src) * {range_select}",
        "Bsteer_b_b steer_b_b_src 0 v = {vdd} - v(dis_src) * {range_select}",
        "Venable enable_src 0 {range_select * vdd}",
        "Rsteer_a steer_a_src steer_a 1k",
        "Rsteer_a_b steer_a_b_src steer_a_b 1k",
        "Rsteer_b steer_b_src steer_b 1k",
        "Rsteer_b_b steer_b_b_src steer_b_b 1k",
        "Renable enable_src en_hi 1k",
        "",
        "* start Newton near the working point, where the input mirror copies I_S",
        ".nodeset v(we)={vdd-0.6} v(xcore.xmirror_gate)={vdd-0.5} v(vbn)=0.4 v(vcn)=0.5 v(iref)=0.75",
        ".options reltol=1e-4 abstol=1e-15 chgtol=1e-16",
        "",
        ".control",
        "* mirror output current across the window at each sensor current",
        *mirror_lines,
        "",
        "* low-range packets",
        "alterparam is_sensor=0.5n",
        "reset",
        "tran 5n 240u 0 20n",
        "let total = -i(vinteg)",
        *low_packets,
        "",
        "* high-range packets",
        "alterparam range_select=1",
        "alterparam period=2u",
        "reset",
        "tran 1n 24u 0 10n",
        "let total = -i(vinteg)",
        *high_packets,
        "",
        "* the first mirror point again, to show that reset kept the draws",
        "alterparam is_sensor=5n",
        "alterparam range_select=0",
        "alterparam period=20u",
        "reset",
        f"dc vinteg {WINDOW[0] - 0.05} {WINDOW[-1] + 0.05} 0.05",
        "let out = i(vinteg)",
        f"meas dc mirror_check find out at={WINDOW[0]}",
        ".endc",
        ".end",
        "",
    ])


STEPPING = re.compile(r"(?i)^\s*warning: (dynamic gmin|true gmin|source) stepping failed\s*$")
RECOVERED = re.compile(r"(?i)^\s*note: (transient op finished successfully|source stepping completed|(dynamic gmin|true gmin|gmin) stepping completed)\s*$")


def recovered(lines):
    """The log without the stepping warnings of an operating point that the transient op then found.

    ngspice tries dynamic and true gmin stepping, source stepping and then the transient op; only a
    failure that no later method mends is kept.
    """
    kept, pending = [], []
    for line in lines:
        if STEPPING.match(line):
            pending.append(line)
            continue
        if RECOVERED.match(line):
            pending = []
        elif pending and not line.lstrip().lower().startswith(("note:", "warning:")):
            kept += pending
            pending = []
        kept.append(line)
    return kept + pending


def values(text):
    """name = number lines of an ngspice log; any error line fails the run."""
    failed = [line.strip() for line in recovered(text.splitlines()) if FAILED.search(line)]
    if failed:
        raise MismatchError(f"ngspice reported: {failed[0][:160]}")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def checked_values(output, notes):
    """The figures of stdout, once neither stream holds an error."""
    values(notes + "\n" + output)
    return values(output)


def wanted(found):
    """Every measure that the deck asks for, or an error that names the missing ones."""
    names = [f"mirror_{name}_{round(volts * 1000)}" for name in AMPERES for volts in WINDOW]
    names += [f"{range_name}_packet{number}" for range_name in ("low", "high") for number in range(1, len(PACKETS) + 1)]
    names.append("mirror_check")
    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError(f"measures missing from the log: {', '.join(missing)}")
    return {name: found[name] for name in names}


def figures(found, clocks_long=measure.RECORD_CLOCKS):
    """Block errors and the stepped gain error of each range, in %."""
    found = wanted(found)
    if abs(found["mirror_check"] / found["mirror_5n_400"] - 1) > AGREEMENT:
        raise MismatchError(f"the mirror current at 5 nA moved from {found['mirror_5n_400']:g} A to "
                            f"{found['mirror_check']:g} A between runs, so reset drew the devices again")
    result = {}
    for range_name, (low, high) in SENSORS.items():
        setting = model.RANGES[range_name]
        packets = [found[f"{range_name}_packet{number}"] for number in range(1, len(PACKETS) + 1)]
        if min(packets) <= 0:
            raise MismatchError(f"{range_name}-range packets {packets} are not all positive")
        packet = statistics.fmean(packets)
        ideal = setting["i_discharge"] / setting["f_clock"]

        # The three packets are one charge. Packets that differ by more than PACKET_SPREAD_LIMIT % show
        # that the current into integ had not settled when its baseline was taken, which shifts each packet.
        packet_spread = model.largest_error([(charge / packet - 1) * 100 for charge in packets])
        if abs(packet_spread) > PACKET_SPREAD_LIMIT:
            raise MismatchError(f"{range_name}-range packets {packets} differ from their mean by up to {packet_spread:+.1f} %, "
                                f"so the current into integ had not settled when its baseline was taken")

        # mirror current against integ voltage, one function for each record current
        points = []
        for name in (low, high):
            currents = [(volts, found[f"mirror_{name}_{round(volts * 1000)}"]) for volts in WINDOW]
            if min(current for _, current in currents) <= 0:
                raise MismatchError(f"mirror current at {name}A is not positive: {currents}")

            # An operating point on the wrong branch (we below vss) copies I_S by far more than
            # any mismatch can.
            if max(abs(current / AMPERES[name] - 1) for _, current in currents) > MIRROR_LIMIT:
                raise MismatchError(f"mirror current at {name}A is more than {MIRROR_LIMIT:.0%} from I_S: {currents}, "
                                    f"so the operating point is wrong")
            points.append((AMPERES[name], model.interpolate(currents)))
        middle = [function(0.55) for _, function in points]
        mirror_slope = (middle[1] - middle[0]) / (AMPERES[high] - AMPERES[low])

        result[f"{range_name}_mirror_error_pct"] = (mirror_slope - 1) * 100
        result[f"{range_name}_packet_error_pct"] = (packet / ideal - 1) * 100
        result[f"{range_name}_packet_spread_pct"] = packet_spread
        try:
            result[f"{range_name}_error_pct"] = model.gain_error_pct(points, packet, setting["f_clock"], setting["i_discharge"],
                                                                     clocks_long=clocks_long)
        except measure.MeasureError as error:
            raise MismatchError(f"the {range_name}-range record stepped from packets of {packet:.4g} C, {(packet / ideal - 1) * 100:+.1f} % "
                                f"from {ideal:.4g} C, and mirror currents {middle[0]:.4g} and {middle[1]:.4g} A at 0.55 V fails: {error}") from None
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["loop"]:
        return loop_main(argv[1:])
    if argv[:1] == ["corners"]:
        return corners_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m imara.mismatch", description=__doc__.splitlines()[0])
    parser.add_argument("--deck", help="write the block deck here and stop")
    options = parser.parse_args(argv)
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; this command runs under signoff", file=sys.stderr)
        return 2
    for path in (header, netlist, CELL_MODEL):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 2
    text = deck(header, netlist)
    if options.deck:
        Path(options.deck).write_text(text)
        return 0

    # simulate the blocks of this sample
    sample = os.environ.get("SIGNOFF_SEED") or "nominal"
    print(f"sample {sample}: simulating the input mirror, bias distributor and discharge mirror in {folder}", flush=True)
    (folder / "blocks.sp").write_text(text)
    started = time.monotonic()
    status, output, notes = ngspice(folder, "blocks")
    if status != 0:
        print(f"error: ngspice exited with {status}, see {folder / 'blocks.log'} and {folder / 'blocks.err'}", file=sys.stderr)
        return 1

    # step the record of each range from the sample's currents
    try:
        result = figures(checked_values(output, notes))
    except (MismatchError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sample {sample}: blocks simulated in {time.monotonic() - started:.1f} s, records stepped", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


# Whole-circuit check of the block method, outside CI
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "core.spice"
BLOCKS = ("bias_distributor", "comparator")
# The kit draws in netlist order, so a few devices spread over the core and one in the comparator
# show that everything ahead of them drew alike.
COMPARATOR_PROBE = "xcomparator.xmin_p.nsg13_lv_nmos"
# One clock more or less over a record moves the slope by about 3 / record_clocks, so 0.8 points at 400 clocks.
TOLERANCE_CLOCKS = 320
DECKS = {"low": ROOT / "benches" / "gain_low.sp", "high": ROOT / "benches" / "gain_high.sp"}


def typical_header(seed):
    """The typical corner with the kit's mismatch sections and one seed, as sign-off writes it."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS
    if not folder.is_dir():
        raise MismatchError(f"{folder}: the kit's models are missing (set PDK_ROOT)")
    sections = [("MOSlv", "mos_tt_mismatch"), ("MOShv", "mos_tt_mismatch"), ("RES", "res_typ_mismatch"),
                ("CAP", "cap_typ_mismatch"), ("HBT", "hbt_typ_mismatch"), ("DIO", "dio_tt")]
    lines = [f"* typ sample {seed}"] + [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    return "\n".join(lines + [f".option seed={seed}", ".temp 27", ".param vdd=1.2", ""])


def core_probes(netlist):
    """The first, middle and last transistor of the extracted core, as ngspice names their devices."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+core\b.*?^\.ends\b", text)
    if not body:
        raise MismatchError(f"{netlist} holds no core subcircuit")
    devices = re.findall(r"(?im)^(x\S+)\s.*?\b(sg13_lv_[np]mos)\b", body[0])
    if len(devices) < 3:
        raise MismatchError(f"{netlist}: the core holds {len(devices)} transistors")
    chosen = (devices[0], devices[len(devices) // 2], devices[-1])
    return tuple(f"xcore.{name.lower()}.n{model.lower()}" for name, model in chosen) + (COMPARATOR_PROBE,)


def probe_deck(text, prefix, probes):
    """A deck that stops after its operating point and prints the threshold draws of a few devices."""
    body = text[:text.index(".control")]
    prints = "".join(f"print @n.{prefix}{name}[delvto]\n" for name in probes)
    return f"{body}.control\nop\n{prints}.endc\n.end\n"


def simulate(folder, name, text):
    """Run one deck in folder and return its log, or raise with the first error line."""
    (folder / f"{name}.sp").write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    status, output, notes = ngspice(folder, name, environment)
    if status != 0:
        raise MismatchError(f"{folder / name}.sp: ngspice exited with {status}")
    checked_values(output, notes)
    return output


def draws(text, probes):
    found = re.findall(r"(?m)^@n\.(?:xdut\.)?(\S+)\[delvto\] = (\S+)$", text)
    if len(found) != len(probes):
        raise MismatchError(f"{len(found)} of {len(probes)} probe draws printed")
    return dict(found)


def whole_error(folder, range_name, clocks_long):
    """Gain error of the whole circuit from its two wave files, by the record definition."""
    setting = model.RANGES[range_name]
    points = []
    for name in SENSORS[range_name]:
        wave, time_points, clocks = bench.load_run(folder / f"wave_{name}.txt", 1.2, setting["f_clock"])
        pulses = measure.crossings(time_points, wave["v(pulse)"], 0.6)
        points.append((AMPERES[name], measure.record(pulses, clocks, clocks_long).frequency))
    return measure.gain_error_pct(points, setting["f_clock"], setting["i_discharge"])


def loop_seed(seed, ranges, clocks_long, out, pool):
    """Block figures and whole-circuit figures of one sample, with the same device draws."""
    folder = out / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    cosim.spiceinit(folder)
    (folder / "header.spice").write_text(typical_header(seed))
    if not EXTRACTED_CORE.is_file():
        raise MismatchError(f"{EXTRACTED_CORE} is missing: run make core-extract first")
    cells = [f".include {EXTRACTED_CORE}"] + [f".include {ROOT / 'analog' / f'{block}.spice'}" for block in BLOCKS]
    cells.append(f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / KIT_CELLS}")
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    header, netlist = folder / "header.spice", folder / "cells.spice"
    probes = core_probes(EXTRACTED_CORE)

    # check that both netlists give the blocks the same draws
    blocks_text = deck(header, netlist)
    wholes = {name: whole.signoff_deck(DECKS[name], header, netlist) for name in ranges}
    block_draws = draws(simulate(folder, "draws_blocks", probe_deck(blocks_text, "", probes)), probes)
    for name, text in wholes.items():
        if draws(simulate(folder, f"draws_{name}", probe_deck(text, "xdut.", probes)), probes) != block_draws:
            raise MismatchError(f"seed {seed}: the {name}-range whole circuit draws its devices differently from the block deck")
    print(f"seed {seed}: block and whole-circuit netlists give the same draws", flush=True)

    # block method
    block = figures(values(simulate(folder, "blocks", blocks_text)), clocks_long)
    print(f"seed {seed}: block figures " + ", ".join(f"{name} {block[name + '_error_pct']:+.3f} %" for name in ranges), flush=True)

    # whole circuit, one transient a current
    jobs = {}
    for name in ranges:
        text = re.sub(r"(?m)^(\.param .*?\bclocks=)\d+", lambda match: f"{match[1]}{clocks_long + 12}", wholes[name], count=1)
        for current in SENSORS[name]:
            jobs[(name, current)] = pool.submit(simulate, folder, f"whole_{current}", whole.point_deck(text, current, current))
    rows = []
    for name in ranges:
        for current in SENSORS[name]:
            jobs[(name, current)].result()
        loop = whole_error(folder, name, clocks_long)
        difference = loop - block[f"{name}_error_pct"]
        tolerance = TOLERANCE_CLOCKS / clocks_long
        rows.append({"seed": seed, "range": name, "record_clocks": clocks_long, "block_error_pct": f"{block[name + '_error_pct']:.4f}",
                     "whole_error_pct": f"{loop:.4f}", "difference_pp": f"{difference:+.4f}", "tolerance_pp": f"{tolerance:.3f}",
                     "verdict": "agrees" if abs(difference) <= tolerance else "differs"})
        print(f"seed {seed}, {name} range: whole circuit {loop:+.3f} %, block method {block[name + '_error_pct']:+.3f} %, "
              f"difference {difference:+.3f} points, tolerance {tolerance:.2f} ({rows[-1]['verdict']})", flush=True)
    return rows


def loop_main(argv):
    parser = argparse.ArgumentParser(prog="python -m imara.mismatch loop",
                                     description="whole-circuit gain error of a few samples beside the block figure")
    parser.add_argument("--seeds", default="1,2,3", help="samples, comma separated, as sign-off numbers them")
    parser.add_argument("--ranges", default="low,high")
    parser.add_argument("--record", type=int, default=measure.RECORD_CLOCKS, help="record length in clocks")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs side by side")
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch_loop"))
    options = parser.parse_args(argv)
    try:
        seeds = [int(word) for word in options.seeds.split(",") if word.strip()]
    except ValueError:
        parser.error(f"--seeds {options.seeds!r} is not a list of whole numbers")
    ranges = [word.strip() for word in options.ranges.split(",") if word.strip()]
    if not seeds or any(seed < 1 for seed in seeds):
        parser.error("--seeds needs sample numbers of 1 or more")
    if not ranges or any(name not in SENSORS for name in ranges):
        parser.error(f"--ranges takes low and high, not {options.ranges!r}")
    if options.record < 20 or options.jobs < 1:
        parser.error("--record needs at least 20 clocks and --jobs at least 1")

    # run the seeds, and record every one, failed ones too
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    rows, failures = [], []
    print(f"whole-circuit mismatch check of seeds {seeds}, {', '.join(ranges)} range, {options.record}-clock records, in {out}", flush=True)
    with ThreadPoolExecutor(options.jobs) as pool:
        for seed in seeds:
            try:
                rows += loop_seed(seed, ranges, options.record, out, pool)
            except (MismatchError, model.ModelError, measure.MeasureError, WaveformError) as error:
                failures.append(f"seed {seed}: {error}")
                rows.append({"seed": seed, "range": ",".join(ranges), "record_clocks": options.record, "verdict": f"failed: {error}"})
                print(f"error: seed {seed}: {error}", file=sys.stderr, flush=True)
    with open(out / "results.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, ["seed", "range", "record_clocks", "block_error_pct", "whole_error_pct", "difference_pp",
                                        "tolerance_pp", "verdict"])
        writer.writeheader()
        writer.writerows(rows)
    print(f"results in {out / 'results.csv'}")
    differing = [row for row in rows if row["verdict"] != "agrees"]
    return 1 if failures or differing else 0


# Sign-off runs of the block method at several corners, outside CI
BENCH_NAME = "gain_mismatch"
GENERATOR = "python3 -m imara.mismatch corners"
LIMITS = ROOT / "signoff" / "imara_pulse.limits.toml"
CORNER_FIGURES = ("error_pct", "mirror_error_pct", "packet_error_pct")
RUN_SOURCES = ("analog", "benches", "imara", "layout", "signoff")
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)$")
HEADER_FIELDS = {
    "process": re.compile(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+?)_mismatch\s*$"),
    "seed": re.compile(r"(?m)^\.option\s+seed=(\d+)\s*$"),
    "temp": re.compile(r"(?m)^\.temp\s+(\S+)\s*$"),
    "vdd": re.compile(r"(?m)^\.param\s+vdd=(\S+)\s*$"),
}
CORE_PORTS = re.compile(r"(?im)^\.subckt\s+core\s+(.*?)\s*$")


class ReportError(MismatchError):
    """A corner's report that cannot be read as a whole."""


@dataclass
class Sample:
    number: int
    folder: Path
    seed: str = "unknown"
    figures: dict = None
    reason: str = ""

    @property
    def name(self):
        return f"sample {self.number} (seed {self.seed})"


@dataclass
class CornerRun:
    name: str
    conditions: str
    samples: list
    started: datetime
    ended: datetime
    core_ports: tuple = ()

    @property
    def good(self):
        return [sample for sample in self.samples if sample.figures is not None]

    @property
    def failed(self):
        return [sample for sample in self.samples if sample.figures is None]


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    largest: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


@dataclass
class RangeRow:
    corner: str
    range_name: str
    gain: Spread = None
    mirror: Spread = None
    packet: Spread = None
    correlation: float = None
    bound: float = None


def spread(values):
    """Mean, sample sigma (n - 1), least and largest of a list, or None below two values."""
    values = list(values)
    if len(values) < 2:
        return None
    return Spread(len(values), statistics.fmean(values), statistics.stdev(values), min(values), max(values))


def correlation(first, second):
    """Pearson's correlation coefficient of two lists of equal length."""
    if len(first) != len(second):
        raise MismatchError(f"a correlation needs lists of equal length, not {len(first)} and {len(second)}")
    if len(first) < 3:
        raise MismatchError(f"a correlation needs at least 3 samples, not {len(first)}")
    try:
        return statistics.correlation(first, second)
    except statistics.StatisticsError as error:
        raise MismatchError(f"no correlation: {error}") from None


def uncorrelated_bound(count, level=0.05):
    """The coefficient that uncorrelated samples exceed in magnitude with probability level.

    Fisher's z transform gives it within 0.002 of the exact value for 20 samples.
    """
    if count < 4:
        raise MismatchError(f"a significance bound needs at least 4 samples, not {count}")
    return math.tanh(statistics.NormalDist().inv_cdf(1 - level / 2) / math.sqrt(count - 3))


def margin(row, limits):
    """Least distance from the 3-sigma bounds of a row to its limits; negative outside them."""
    low, high = limits[row.range_name]
    return min(row.gain.low - low, high - row.gain.high)


def nearest(rows, limits):
    """The row whose 3-sigma bounds come nearest to the limits or go furthest beyond them."""
    measured = [row for row in rows if row.gain is not None]
    if not measured:
        raise MismatchError("no corner and range has the two values that a sigma needs")
    return min(measured, key=lambda row: margin(row, limits))


def sample_figures(text):
    """The gain figures of one sample's log, or a MismatchError that says why it gave none."""
    lines = text.splitlines()
    errors = [line.strip() for line in lines if re.match(r"(?i)^\s*error\b", line)]
    if errors:
        raise MismatchError(re.sub(r"(?i)^error:\s*", "", errors[0])[:240])
    names = [f"{range_name}_{figure}" for range_name in SENSORS for figure in CORNER_FIGURES]
    found = {}
    for line in lines:
        if line.split("=", 1)[0].strip() not in names:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise MismatchError(f"unparsed figure line {line.strip()!r}")
        if match[1] in found and found[match[1]] != float(match[2]):
            raise MismatchError(f"{match[1]} printed twice, as {found[match[1]]:g} and {float(match[2]):g}")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "")
        raise MismatchError(f"the log ends without {', '.join(missing)}" + (f"; its last line is {last[:160]!r}" if last else ", and it is empty"))
    return found


def header_fields(path):
    text = path.read_text(errors="replace")
    fields = {}
    for name, pattern in HEADER_FIELDS.items():
        match = pattern.search(text)
        if not match:
            raise ReportError(f"{path} gives no {name}, so it is not the header of a mismatch sample")
        fields[name] = match[1]
    try:
        fields["temp"], fields["vdd"] = float(fields["temp"]), float(fields["vdd"])
    except ValueError:
        raise ReportError(f"{path}: temperature {fields['temp']!r} or supply {fields['vdd']!r} is not a number") from None
    return fields


def read_sample(folder, number):
    """One sample of a corner's report; a sample that gave no value keeps the reason."""
    sample = Sample(number, folder)
    if not folder.is_dir():
        sample.reason = f"no run folder {folder}"
        return sample
    header, log = folder / "header.spice", folder / "command.log"
    if header.is_file():
        sample.seed = header_fields(header)["seed"]
    if not log.is_file():
        sample.reason = f"no command log in {folder}"
        return sample
    try:
        sample.figures = sample_figures(log.read_text(errors="replace"))
    except MismatchError as error:
        sample.reason = str(error)
    if not header.is_file():
        sample.figures, sample.reason = None, f"no header.spice in {folder}, so its draw is not known"
    return sample


def read_corner(folder, corner, count, definitions):
    """Every sample of one signoff sim report of the bench at one corner."""
    folder = Path(folder)
    bench_folder = folder / "spec" / BENCH_NAME
    if not bench_folder.is_dir():
        raise ReportError(f"{bench_folder} is missing: run signoff sim with --corner {corner} --out {folder} first")
    if corner not in definitions:
        raise ReportError(f"corner {corner} is not defined in {LIMITS.name}")

    # find the sample folders, and no other
    prefix = f"{corner}_sample_"
    numbers = {}
    for path in sorted(bench_folder.iterdir()):
        suffix = path.name.removeprefix(prefix)
        if not path.is_dir() or suffix == path.name or not suffix.isdigit():
            raise ReportError(f"{path} is not a {corner} sample of {BENCH_NAME}, so {folder} holds another run")
        numbers[int(suffix)] = path
    beyond = sorted(number for number in numbers if not 1 <= number <= count)
    if beyond:
        raise ReportError(f"{bench_folder} holds samples {beyond} beyond the {count} asked for, so it mixes runs")
    if not numbers:
        raise ReportError(f"{bench_folder} holds no {corner} sample")
    samples = [read_sample(numbers.get(number, bench_folder / f"{prefix}{number}"), number) for number in range(1, count + 1)]

    # check that the headers draw distinct seeds at this corner
    seeds = [sample.seed for sample in samples if sample.seed != "unknown"]
    if len(set(seeds)) != len(seeds):
        raise ReportError(f"{bench_folder}: samples share a seed ({', '.join(seeds)})")
    wanted = definitions[corner]
    for sample in samples:
        header = sample.folder / "header.spice"
        if not header.is_file():
            continue
        fields = header_fields(header)
        if (fields["process"], fields["vdd"], fields["temp"]) != (wanted["process"], float(wanted["vdd"]), float(wanted["temp"])):
            raise ReportError(f"{header} draws {fields['process']}, {fields['vdd']:g} V, {fields['temp']:g} C, "
                              f"which is not the corner {corner}")
    conditions = f"{wanted['process']}, {float(wanted['vdd']):g} V, {float(wanted['temp']):g} C"

    # read the core's ports from the netlist that the samples simulated
    ports = ()
    for sample in samples:
        cells = sample.folder / "cells.spice"
        match = CORE_PORTS.search(cells.read_text(errors="replace")) if cells.is_file() else None
        if match:
            ports = tuple(match[1].split())
            break
    if not ports:
        raise ReportError(f"{bench_folder}: no sample holds the core netlist (cells.spice)")

    # take the time span from the first header to the last log
    starts = [(sample.folder / "header.spice").stat().st_mtime for sample in samples if (sample.folder / "header.spice").is_file()]
    ends = [(sample.folder / "command.log").stat().st_mtime for sample in samples if (sample.folder / "command.log").is_file()]
    if not starts or not ends:
        raise ReportError(f"{bench_folder}: no sample holds a header and a log")
    return CornerRun(corner, conditions, samples, datetime.fromtimestamp(min(starts), timezone.utc).astimezone(),
                     datetime.fromtimestamp(max(ends), timezone.utc).astimezone(), ports)


def range_rows(run):
    """Gain error, block errors and their correlation in each range of one corner."""
    rows = []
    for range_name in SENSORS:
        def pick(figure):
            return [sample.figures[f"{range_name}_{figure}"] for sample in run.good]

        row = RangeRow(run.name, range_name)
        row.gain, row.mirror, row.packet = spread(pick("error_pct")), spread(pick("mirror_error_pct")), spread(pick("packet_error_pct"))
        if len(run.good) >= 4:
            row.correlation = correlation(pick("mirror_error_pct"), pick("packet_error_pct"))
            row.bound = uncorrelated_bound(len(run.good))
        rows.append(row)
    return rows


def mismatch_limits(path=LIMITS):
    """Limits of the two mismatch rows by range, and the corners, from the locked limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    specs = {row.get("name"): row for row in data.get("spec", [])}
    limits = {}
    for range_name in SENSORS:
        row = specs.get(f"gain_{range_name}_mismatch", {})
        if row.get("statistic") != "3sigma" or "min" not in row or "max" not in row:
            raise ReportError(f"{path} holds no 3-sigma row gain_{range_name}_mismatch with a min and a max")
        limits[range_name] = (float(row["min"]), float(row["max"]))
    return limits, {corner["name"]: corner for corner in data.get("corner", []) if "name" in corner}


def provenance():
    """The commit of the work tree and its uncommitted changes to what the runs read."""
    def git(*words):
        try:
            result = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        except OSError as error:
            raise MismatchError(f"git cannot run: {error}") from None
        if result.returncode:
            raise MismatchError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:].strip() for line in git("status", "--porcelain", "--", *RUN_SOURCES).splitlines() if line.strip())
    return commit, changed


def joined(words):
    words = list(words)
    return ", ".join(words[:-1]) + (" and " if len(words) > 1 else "") + words[-1]


def limit_text(low, high):
    return f"±{high:g} %" if low == -high else f"{low:+g} to {high:+g} %"


def where(row):
    return f"{row.corner} in the {row.range_name} range"


def record(runs, rows, limits, commit, changed, made_by, simulation=None):
    """The record as reStructuredText."""
    count = len(runs[0].samples)
    names = joined(run.name for run in runs)
    started, ended = min(run.started for run in runs), max(run.ended for run in runs)
    span = (f"on {started:%Y-%m-%d} from {started:%H:%M} to {ended:%H:%M %Z}" if started.date() == ended.date()
            else f"from {started:%Y-%m-%d %H:%M} to {ended:%Y-%m-%d %H:%M %Z}")
    tree = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    failures = [(run, sample) for run in runs for sample in run.failed]
    text = [f".. Generated by {GENERATOR}" + (f", run by {made_by}" if made_by != GENERATOR else "") + "; do not edit.", "",
            "Gain mismatch at the corners", "============================", ""]

    # state what was run
    intro = (f"The bench {BENCH_NAME} simulates the input mirror, the bias distributor and the discharge mirror of one mismatch sample "
             f"in one netlist and steps the 400-clock record of each range from their currents. ``{made_by}`` ran it for {count} samples at "
             f"{'each of the corners' if len(runs) > 1 else 'the corner'} {names}, in the work tree at {tree}, {span}.")
    if simulation:
        intro += f" Each corner was simulated by ``{simulation}``."
    ports = {run.core_ports for run in runs}
    if len(ports) != 1:
        raise ReportError("the corners simulated different core netlists")
    if "vwe" in ports.pop():
        intro += " The core in these runs holds ``we`` at its ``vwe`` pin, so its input stage is the second one."
    else:
        intro += (" The core in these runs has no ``vwe`` pin, so its input stage is the first one, in which ``we`` has no DC "
                  "state of its own (design note \"Input mirror: holding we at a pin level\").")
    text += [intro, ""]

    # judge the figures against the limits
    closest = nearest(rows, limits)
    outside = [row for row in rows if row.gain is not None and margin(row, limits) < 0]

    def spans(row):
        return f"{row.gain.low:+.2f} to {row.gain.high:+.2f} %"

    if failures:
        verdict = (f"Of the {count * len(runs)} samples, {len(failures)} gave no value (see Failed samples), so the figures below "
                   "cover only the samples that gave one and do not show the design within the limit. ")
    else:
        verdict = "Every sample gave a value. "
    if outside:
        verdict += "At 3 sigma, " + joined(f"{where(row)} ({spans(row)})" for row in outside)
        verdict += f" {'lies' if len(outside) == 1 else 'lie'} outside the specification's {limit_text(*limits[outside[0].range_name])}."
    else:
        verdict += (f"At 3 sigma every corner and range lies within the specification's {limit_text(*limits[closest.range_name])}. "
                   f"The nearest to the limit is {where(closest)}, at {spans(closest)}.")
    correlated = [row for row in rows if row.correlation is not None and abs(row.correlation) > row.bound]
    measured = [row.correlation for row in rows if row.correlation is not None]
    if measured:
        verdict += (f" The correlation coefficient of a sample's input-mirror error with its I_B error lies between {min(measured):+.2f} "
                    f"and {max(measured):+.2f}. ")
        if correlated:
            verdict += ("It lies beyond the bound that uncorrelated samples exceed 5 % of the time in "
                        + joined(f"{where(row)} ({row.correlation:+.2f})" for row in correlated) + ".")
        else:
            verdict += "Every coefficient lies within the bound that uncorrelated samples exceed 5 % of the time."
    text += [verdict, "", "Sigma is the sample standard deviation (n − 1) over the samples that gave a value.", ""]

    # tabulate the gain error
    text += [".. list-table:: Gain error, in %", "   :header-rows: 1", ""]
    header = ["Corner", "Range", "Samples", "Mean", "Sigma", "Mean − 3 sigma", "Mean + 3 sigma", "Least", "Largest"]
    table = [header]
    for row in rows:
        run = next(run for run in runs if run.name == row.corner)
        cells = [row.corner, row.range_name, f"{len(run.good)} of {len(run.samples)}"]
        if row.gain is None:
            cells += ["too few values"] + [""] * 5
        else:
            cells += [f"{row.gain.mean:+.2f}", f"{row.gain.sigma:.2f}", f"{row.gain.low:+.2f}", f"{row.gain.high:+.2f}",
                      f"{row.gain.least:+.2f}", f"{row.gain.largest:+.2f}"]
        table.append(cells)
    text += list_table(table)

    # tabulate the block errors
    text += [".. list-table:: Block errors and their correlation", "   :header-rows: 1", ""]
    table = [["Corner", "Range", "Mirror error sigma (%)", "I_B error sigma (%)", "Correlation", "5 % bound"]]
    for row in rows:
        sigmas = [f"{part.sigma:.2f}" if part else "too few values" for part in (row.mirror, row.packet)]
        if row.correlation is None:
            table.append([row.corner, row.range_name, *sigmas, "too few values", ""])
        else:
            table.append([row.corner, row.range_name, *sigmas, f"{row.correlation:+.2f}", f"±{row.bound:.2f}"])
    text += list_table(table)

    # list the runs
    text += [".. list-table:: Runs", "   :header-rows: 1", ""]
    table = [["Corner", "Conditions", "Seeds", "Wall time (min)"]]
    for run in runs:
        seeds = [sample.seed for sample in run.samples]
        consecutive = all(seed.isdigit() for seed in seeds) and [int(seed) for seed in seeds] == list(range(int(seeds[0]), int(seeds[0]) + len(seeds)))
        table.append([run.name, run.conditions, f"{seeds[0]} to {seeds[-1]}" if consecutive else ", ".join(seeds),
                      f"{(run.ended - run.started).total_seconds() / 60:.1f}"])
    text += list_table(table)

    # list the failed samples
    if failures:
        text += ["Failed samples", "--------------", "",
                 "These samples gave no value. Each line gives the reason that the sample's log or report shows.", ""]
        text += [f"- {run.name}, {sample.name}: {sample.reason}" for run, sample in failures] + [""]
    return "\n".join(text)


def list_table(rows):
    lines = []
    for row in rows:
        lines += [f"   * - {row[0]}".rstrip()] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def corners_main(argv):
    parser = argparse.ArgumentParser(prog="python -m imara.mismatch corners",
                                     description="gain mismatch over the samples of signoff sim reports at several corners, written as a record")
    parser.add_argument("--reports", required=True, help="folder that holds one signoff sim --out folder a corner, named after the corner")
    parser.add_argument("--corners", default="slow,fast", help="corners, separated by commas or spaces")
    parser.add_argument("--samples", type=int, default=20, help="samples that each report must hold")
    parser.add_argument("--record", default=str(ROOT / "doc" / "mismatch_corners.rst"))
    parser.add_argument("--made-by", default=GENERATOR, help="the command that ran the corners, for the record")
    parser.add_argument("--simulation", help="the signoff command line of one corner, for the record")
    options = parser.parse_args(argv)
    corners = [word for word in re.split(r"[,\s]+", options.corners) if word]
    if not corners or len(set(corners)) != len(corners):
        parser.error(f"--corners needs distinct corner names, not {options.corners!r}")
    if options.samples < 4:
        parser.error("--samples needs at least 4 samples for a correlation")

    # read every report before anything is written
    try:
        limits, definitions = mismatch_limits()
        runs = []
        for corner in corners:
            folder = Path(options.reports) / corner
            print(f"reading the {corner} report in {folder}", flush=True)
            runs.append(read_corner(folder, corner, options.samples, definitions))
            print(f"{corner}: {len(runs[-1].good)} of {options.samples} samples gave a value", flush=True)
        rows = [row for run in runs for row in range_rows(run)]
        commit, changed = provenance()
        text = record(runs, rows, limits, commit, changed, options.made_by, options.simulation)
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # print the figures
    for row in rows:
        if row.gain is None:
            print(f"{row.corner}, {row.range_name} range: too few values for a sigma")
            continue
        line = (f"{row.corner}, {row.range_name} range: gain error mean {row.gain.mean:+.3f} %, sigma {row.gain.sigma:.3f} %, "
                f"3 sigma {row.gain.low:+.3f} to {row.gain.high:+.3f} %, samples {row.gain.least:+.3f} to {row.gain.largest:+.3f} %")
        if row.correlation is not None:
            line += f"; mirror and I_B errors correlate at {row.correlation:+.3f} (5 % bound ±{row.bound:.2f})"
        print(line)

    # write the record in one step, so that an interrupted run leaves the old one
    target = Path(options.record)
    scratch = target.with_name(target.name + ".new")
    scratch.write_text(text)
    scratch.replace(target)
    print(f"wrote {target}")
    failures = [(run, sample) for run in runs for sample in run.failed]
    for run, sample in failures:
        log = sample.folder / "command.log"
        print(f"error: {run.name} {sample.name} gave no value: {sample.reason}" + (f"; see {log}" if log.is_file() else ""), file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
