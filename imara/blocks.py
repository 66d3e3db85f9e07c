"""Block runs that give the behavioural model its parameters at one corner.

python -m imara.blocks --out FOLDER      under sign-off (header and netlist from the corner), or
                                         with --header and --netlist given
"""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import mismatch, parameters, spice, whole

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "lib"

# Sensor currents of the net-current tables: both full ranges with their end points, the model
# agreement's points (10, 17 and 25 % of I_B) and a margin above full scale. At zero input the
# input mirror's loop has no operating point, so the model extrapolates the least two to zero.
SENSORS = {
    "low": ("0.1n", "0.25n", "0.5n", "1n", "2n", "3n", "4n", "5n", "6.8n", "8n", "10n", "12n"),
    "high": ("1n", "2.5n", "5n", "10n", "20n", "30n", "40n", "50n", "68n", "80n", "100n", "120n"),
}
VOLTS = tuple(round(0.35 + 0.05 * step, 2) for step in range(9))
PACKET_VOLTS = (0.40, 0.50, 0.60, 0.70)
PERIODS = {"low": 20e-6, "high": 2e-6}
RANGE_SELECT = {"low": 0, "high": 1}
OVERDRIVE = 0.010
NOISE_BAND = (1, 1e6)
JOBS = 4


def amperes(name):
    return float(name[:-1]) * 1e-9


def label(name):
    return name.replace(".", "p")


def common(header, netlist, title):
    """Deck head: the corner, the cells and the blocks in the order of the top, driven by bench sources."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {LIBRARY / 'cell.spice'}",
        f".include {LIBRARY / 'flop_input.spice'}",
        ".param is_sensor=5n iref_value=40n range_select=0 integ_level=0.55 period=20u edge=100p",
        "",
        "* blocks in the order of the top",
        "Xcell we three_electrode_cell is={is_sensor}",
        "Xcore we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd 0 core",
        "Xbias iref vbn vcn vdd 0 bias_distributor",
        "Xcomparator integ vref decision vbn en_hi vdd 0 comparator",
        "Xload decision vdd 0 flop_input",
        "Cw_vbn vbn 0 15f",
        "Cw_vcn vcn 0 5f",
        "Cw_decision decision 0 5f",
        "",
        "* bench sources",
        "Vsupply vdd 0 {vdd}",
        "Iref_src vdd iref {iref_value}",
        "Rref_out vdd iref 100G",
        "Vdump_src dump_src 0 0.50",
        "Rdump dump_src vdump 1k",
        "Vref_src vref_src 0 0.60",
        "Rref vref_src vref 1k",
        "Venable enable_src 0 {range_select * vdd}",
        "Renable enable_src en_hi 1k",
        "Rsteer_a steer_a_src steer_a 1k",
        "Rsteer_a_b steer_a_b_src steer_a_b 1k",
        "Rsteer_b steer_b_src steer_b 1k",
        "Rsteer_b_b steer_b_b_src steer_b_b 1k",
        "",
        "* start Newton near the working point, where the input mirror copies I_S",
        ".nodeset v(we)={vdd-0.6} v(xcore.xmirror_gate)={vdd-0.5} v(vbn)=0.4 v(vcn)=0.5 v(iref)=0.75",
        ".options reltol=1e-4 abstol=1e-15 chgtol=1e-16",
        "",
    ])


def steering_off():
    return "\n".join([
        "* both steering pairs on vdump",
        "Vsteer_a steer_a_src 0 0",
        "Vsteer_a_b steer_a_b_src 0 {vdd}",
        "Vsteer_b steer_b_src 0 0",
        "Vsteer_b_b steer_b_b_src 0 {vdd}",
        "",
    ])


def net_current_deck(header, netlist):
    """Net DC current into integ held at each window voltage, for each sensor current and range."""
    lines = [common(header, netlist, "imara-pulse model parameters: net current into integ"), steering_off(),
             "Vinteg integ 0 {integ_level}", "", ".control"]
    for range_name, names in SENSORS.items():
        lines.append(f"alterparam range_select={RANGE_SELECT[range_name]}")
        for name in names:
            lines += [f"alterparam is_sensor={amperes(name):g}", "reset",
                      f"dc vinteg {VOLTS[0]} {VOLTS[-1]} 0.05", "let out = i(vinteg)"]
            lines += [f"meas dc net_{range_name}_{label(name)}_{round(volts * 1000)} find out at={volts}" for volts in VOLTS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# One packet after idle clocks at clock 2, then two packets in a row at clocks 5 and 6. Each window
# starts just ahead of its edge and ends half a period after the last packet, so that the charge
# that integ gives the steering node at switch-off is counted.
ALONE, PAIR = 2, (5, 6)
RUN_CLOCKS = 8


def packet_deck(header, netlist, range_name):
    """Charge drawn from integ, held at each voltage, by a packet after idle and by a pair of packets."""
    period = PERIODS[range_name]
    edges = " ".join(f"{{{start}*period}} 0 {{{start}*period + edge}} {{vdd}} {{{end}*period}} {{vdd}} {{{end}*period + edge}} 0"
                     for start, end in ((ALONE, ALONE + 1), (PAIR[0], PAIR[1] + 1)))
    select = RANGE_SELECT[range_name]
    lines = [common(header, netlist, f"imara-pulse model parameters: {range_name}-range packets"),
             "* steering with the edges of kit cells",
             f"Vdis dis_src 0 pwl(0 0 {edges})",
             "Bsteer_a steer_a_src 0 v = v(dis_src)",
             "Bsteer_a_b steer_a_b_src 0 v = {vdd} - v(dis_src)",
             f"Bsteer_b steer_b_src 0 v = v(dis_src) * {select}",
             f"Bsteer_b_b steer_b_b_src 0 v = {{vdd}} - v(dis_src) * {select}",
             "Vinteg integ 0 {integ_level}", "", ".control",
             f"alterparam range_select={select}", f"alterparam period={period:g}", "alterparam is_sensor=0.5n"]
    step = period / 1000
    for volts in PACKET_VOLTS:
        tag = round(volts * 1000)
        lines += [f"alterparam integ_level={volts}", "reset", f"tran {step:g} {RUN_CLOCKS * period:g} 0 {step:g}",
                  "let total = -i(vinteg)",
                  f"meas tran baseline_{tag} avg total from={0.5 * period:.6g} to={1.9 * period:.6g}",
                  f"let drawn = total - baseline_{tag}",
                  f"meas tran alone_{tag} integ drawn from={ALONE * period - 20e-9:.6g} to={(ALONE + 1.5) * period:.6g}",
                  f"meas tran pair_{tag} integ drawn from={PAIR[0] * period - 20e-9:.6g} to={(PAIR[1] + 1.5) * period:.6g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Ramps of 0.1 mV/us, slow beside the delay, give the trip points; then steps of integ across vref by
# the overdrive give the delay.
RAMP = 0.6e-3
STEP_AT = 2 * RAMP + 10e-6
HOLD = 40e-6


def supply(header):
    """The corner's vdd from the header that sign-off writes."""
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", Path(header).read_text())
    if not match:
        raise parameters.ParameterError(f"{header} sets no .param vdd")
    return float(match[1])


def comparator_deck(header, netlist):
    """Trip points on a slow ramp up and down, and the delay at 10 mV of overdrive, in both ranges."""
    half = supply(header) / 2
    ramp, step_at, hold = RAMP, STEP_AT, HOLD
    low, high = 0.57, 0.63
    shape = (f"pwl(0 {low} {ramp:g} {high} {2 * ramp:g} {low} {step_at:g} {0.6 - OVERDRIVE} {step_at + 1e-9:g} {0.6 + OVERDRIVE} "
             f"{step_at + hold:g} {0.6 + OVERDRIVE} {step_at + hold + 1e-9:g} {0.6 - OVERDRIVE})")
    lines = [common(header, netlist, "imara-pulse model parameters: comparator"), steering_off(),
             f"Vinteg integ 0 {shape}", "", ".control"]
    for range_name, select in RANGE_SELECT.items():
        lines += [f"alterparam range_select={select}", "reset", f"tran 20n {step_at + 2 * hold:g} 0 200n",
                  f"meas tran {range_name}_rise_at when v(decision)={half:g} rise=1 from=0 to={ramp:g}",
                  f"meas tran {range_name}_fall_at when v(decision)={half:g} fall=1 from={ramp:g} to={2 * ramp:g}",
                  f"meas tran {range_name}_rise_v find v(integ) at={range_name}_rise_at",
                  f"meas tran {range_name}_fall_v find v(integ) at={range_name}_fall_at",
                  f"meas tran {range_name}_step_rise_at when v(decision)={half:g} rise=1 from={step_at:g}",
                  f"meas tran {range_name}_step_fall_at when v(decision)={half:g} fall=1 from={step_at + hold:g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(header, netlist):
    """Noise current into integ held at V_REF: the input mirror from the cell, then with one I_B branch steered in too."""
    start, stop = NOISE_BAND
    return "\n".join([
        "* imara-pulse model parameters: noise spectra at 10 nA, low range",
        f".include {header}",
        f".include {netlist}",
        ".param iref_value=40n is_sensor=10n branch_on=0",
        "Vsupply vdd 0 {vdd}",
        "",
        "* input mirror fed by the cell, output held at vref",
        "Rsol we electrode 1k",
        "Cdl electrode counter 1n",
        "Rct electrode counter 10G",
        "Ifar electrode counter dc {is_sensor - (0.6 - 101k*is_sensor)/10G} ac 1",
        "Epot drive 0 we 0 1",
        "Vpot drive setpoint dc 0.6",
        "Rpot setpoint counter 100k",
        "Xcore we integ vdump steer_a steer_a_b 0 vdd vbn vcn 0 iref vdd 0 core",
        "Vhold integ 0 0.60",
        "Hsense sense 0 Vhold 1",
        "Vsteer_a steer_a_src 0 {branch_on * vdd}",
        "Rsteer_a steer_a_src steer_a 10k",
        "Vsteer_a_b steer_a_b_src 0 {vdd - branch_on * vdd}",
        "Rsteer_a_b steer_a_b_src steer_a_b 10k",
        "",
        "* bias distributor",
        "Iref_src vdd iref dc {iref_value} ac 1",
        "Rref_out vdd iref 100G",
        "Vdump vdump_src 0 0.50",
        "Rdump vdump_src vdump 1k",
        "Xbias iref vbn vcn vdd 0 bias_distributor",
        "Cw_vbn vbn 0 20f",
        "Cw_vcn vcn 0 15f",
        ".nodeset v(we)={vdd-0.6} v(xcore.xmirror_gate)={vdd-0.5} v(vbn)=0.4 v(vcn)=0.5 v(iref)=0.75",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=9",
        f"noise v(sense) ifar dec 10 {start:g} {stop:g}",
        "setplot noise1",
        "wrdata noise_alone.txt inoise_spectrum onoise_spectrum",
        "alterparam branch_on=1",
        "reset",
        f"noise v(sense) ifar dec 10 {start:g} {stop:g}",
        "setplot noise3",
        "wrdata noise_both.txt onoise_spectrum",
        "echo noise spectra written",
        ".endc",
        ".end",
        "",
    ])


def decks(header, netlist):
    return {
        "net_current": net_current_deck(header, netlist),
        "packets_low": packet_deck(header, netlist, "low"),
        "packets_high": packet_deck(header, netlist, "high"),
        "comparator": comparator_deck(header, netlist),
        "noise": noise_deck(header, netlist),
    }


def simulate(folder, name, text):
    """One block deck in folder; its name = value figures, or an error naming the first failure."""
    (folder / f"{name}.sp").write_text(text)
    started = time.monotonic()
    status = spice.ngspice(folder, name)[0]
    if status != 0:
        raise parameters.ParameterError(f"{folder / name}.sp: ngspice exited with {status}")
    found = figures_of(folder, name)
    print(f"  {name}: {time.monotonic() - started:.0f} s", flush=True)
    return found


def figures_of(folder, name):
    """The figures of a block deck's logs; any error line in either stream fails it."""
    try:
        output = (folder / f"{name}.log").read_text(errors="replace")
        notes = (folder / f"{name}.err").read_text(errors="replace")
    except FileNotFoundError as missing:
        raise parameters.ParameterError(f"{missing.filename} is missing") from None
    try:
        return Figures(name, mismatch.checked_values(output, notes))
    except mismatch.MismatchError as error:
        raise parameters.ParameterError(f"{folder / name}.sp: {error}") from None


class Figures(dict):
    """The figures of one deck; a missing one is an error that names the deck."""

    def __init__(self, deck, found):
        super().__init__(found)
        self.deck = deck

    def __missing__(self, key):
        raise parameters.ParameterError(f"{self.deck}: the measure {key} is missing from the log")


def read_columns(path, names):
    """Columns of a wrdata file with vector names, by name."""
    if not path.is_file():
        raise parameters.ParameterError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise parameters.ParameterError(f"{path} holds {len(rows)} lines")
    head = rows[0]
    missing = [name for name in names if name not in head]
    if missing:
        raise parameters.ParameterError(f"{path} has no column {', '.join(missing)}")
    try:
        body = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise parameters.ParameterError(f"{path}: a line is not all numbers") from None
    if any(len(row) != len(head) for row in body):
        raise parameters.ParameterError(f"{path}: lines of unequal length")
    return {name: [row[head.index(name)] for row in body] for name in ["frequency", *names] if name in head}


def simulate_all(folder, texts, jobs):
    print(f"simulating {len(texts)} block decks in {folder}", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        results = {name: pool.submit(simulate, folder, name, text) for name, text in texts.items()}
        return {name: result.result() for name, result in results.items()}


def shared_blocks(folder, texts, jobs, root):
    """The block runs, simulated once in a sign-off run for both model benches of a corner.

    model_inl and model_agree hold the same cells, so their block decks are the same simulation;
    the first bench simulates them in a shared folder and the other takes the logs (see
    imara.whole.shared_points).
    """
    root.mkdir(parents=True, exist_ok=True)
    place = root / f"blocks_{whole.identity(''.join(texts.values()))}"
    try:
        place.mkdir()
    except FileExistsError:
        print(f"note: the block runs are the same simulation as another bench's in {place}; taking their logs", flush=True)
        why = whole.wait_for(place, "block runs")
        if why:
            raise parameters.ParameterError(why)
        found = {name: figures_of(place, name) for name in texts}
    else:
        (place / "owner").write_text(str(os.getpid()))
        try:
            found = simulate_all(place, texts, jobs)
        except parameters.ParameterError as error:
            (place / "failed").write_text(f"{error}\n")
            raise
        (place / "done").write_text("\n")
    for path in place.iterdir():
        if path.is_file() and path.name not in ("owner", "done", "failed"):
            shutil.copyfile(path, folder / path.name)
    return found


def run(folder, header, netlist, jobs=JOBS, root=None):
    """Simulate the blocks side by side and write the corner's parameter file and noise spectra.

    With root, the runs are shared with another bench of the same sign-off run that holds the same decks.
    """
    folder.mkdir(parents=True, exist_ok=True)
    texts = decks(header, netlist)
    found = shared_blocks(folder, texts, jobs, root) if root else simulate_all(folder, texts, jobs)

    # collect the net current, packets and comparator of each range
    ranges = {}
    for range_name, names in SENSORS.items():
        period = PERIODS[range_name]
        packets = found[f"packets_{range_name}"]
        alone = [packets[f"alone_{round(volts * 1000)}"] for volts in PACKET_VOLTS]
        pair = [packets[f"pair_{round(volts * 1000)}"] for volts in PACKET_VOLTS]
        comparator = found["comparator"]
        ranges[range_name] = {
            "f_clock_hz": 1 / period,
            "i_discharge_a": parameters.RANGES[range_name]["i_discharge"],
            "sensor_a": [amperes(name) for name in names],
            "volts_v": list(VOLTS),
            "net_current_a": [[found["net_current"][f"net_{range_name}_{label(name)}_{round(volts * 1000)}"] for volts in VOLTS]
                              for name in names],
            "packet_volts_v": list(PACKET_VOLTS),
            "packet_after_idle_c": alone,
            "packet_after_packet_c": [both - first for both, first in zip(pair, alone)],
            "comparator_rise_v": comparator[f"{range_name}_rise_v"],
            "comparator_fall_v": comparator[f"{range_name}_fall_v"],
            "comparator_delay_s": max(comparator[f"{range_name}_step_rise_at"] - STEP_AT - 0.5e-9,
                                      comparator[f"{range_name}_step_fall_at"] - STEP_AT - HOLD - 0.5e-9),
        }

    # Noise spectra as currents into integ. Referred to the Faradaic source, the mirror's noise
    # climbs without bound above the cell's corner (Cdl shunts the source), while the count sees
    # the current on integ, which the mirror's DC gain of one refers to I_S. The branch's share is
    # the difference of the two runs.
    alone = read_columns(folder / "noise_alone.txt", ["inoise_spectrum", "onoise_spectrum"])
    both = read_columns(folder / "noise_both.txt", ["onoise_spectrum"])
    if alone["frequency"] != both["frequency"]:
        raise parameters.ParameterError("the two noise runs have different frequencies")
    branch = [max(b * b - a * a, 0.0) for a, b in zip(alone["onoise_spectrum"], both["onoise_spectrum"])]
    if not any(value > 0 for value in branch):
        raise parameters.ParameterError("the branch adds no output noise, so the noise deck's steering is wrong")
    spectra = parameters.Spectra(alone["frequency"], [value * value for value in alone["onoise_spectrum"]], branch)
    return parameters.Parameters.from_tables(ranges, spectra, corner_of_environment())


def corner_of_environment():
    return {key: os.environ.get(f"SIGNOFF_{key.upper()}", "") for key in ("corner", "process", "vdd", "temp")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.blocks", description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="folder for the decks, logs and parameter files (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(argv)
    out = options.out or os.environ.get("SIGNOFF_DIR")
    if not (out and options.header and options.netlist):
        parser.error("needs --out, --header and --netlist, or sign-off's SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    try:
        result = run(Path(out), Path(options.header), Path(options.netlist))
        written = result.write(Path(out) / "model.toml", "python -m imara.blocks from the block runs in this folder")
    except parameters.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"parameters written to {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
