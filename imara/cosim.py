"""Whole-circuit runs with the gated counter joined through d_cosim.

python -m imara.cosim reset-release
python -m imara.cosim range-switch
"""

import argparse
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import measure, spice, whole
from .waveform import WaveformError, column, last_time, read_raw

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "counter" / "gated_counter.so"
PORTS = LIBRARY.parent / "gated_counter_obj_dir"
PREFIX = "counter_"
VDD = 1.2
LOGIC = 0.5
REPORT_SECONDS = 30

# A valid that rises later than this after a falling clock edge belongs to no edge.
VALID_DELAY = 50e-9


class CosimError(ValueError):
    """A deck, library or run that the counter's figures cannot come from."""


def spiceinit(folder):
    """The kit's start-up file beside the deck, with one thread a run and an ASCII raw file."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise FileNotFoundError(f"{kit}: the kit's ngspice start-up file is missing (set PDK_ROOT)")
    (folder / ".spiceinit").write_text("set num_threads=1\nset filetype=ascii\n" + kit.read_text())


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def header_bits(text, source="header"):
    """Port bits in the order of a vlnggen header (inputs.h, outputs.h), most significant bit first."""
    bits = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or (line.startswith("/*") and line.endswith("*/")):
            continue
        match = re.fullmatch(r"VL_DATA\(\s*\w*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)", line)
        if not match:
            raise CosimError(f"{source}:{number}: not a port line: {line}")
        name, msb, lsb = match[1], int(match[2]), int(match[3])
        if msb < lsb:
            raise CosimError(f"{source}:{number}: bit {msb} below bit {lsb}")
        bits += [name] if msb == lsb == 0 else [f"{name}{bit}" for bit in range(msb, lsb - 1, -1)]
    if not bits:
        raise CosimError(f"{source}: no ports")
    return bits


def library_ports(folder=PORTS):
    """Input and output bits of the built counter library, in d_cosim's order."""
    try:
        return tuple(header_bits((folder / name).read_text(), str(folder / name)) for name in ("inputs.h", "outputs.h"))
    except FileNotFoundError as error:
        raise CosimError(f"{error.filename}: missing, run make counter-lib first") from None


def deck_wiring(text):
    """Input bits, output bits and the gate exponent k of the deck's d_cosim instance."""
    lines = joined_lines(text)
    models = {}
    for line in lines:
        match = re.match(r"(?i)\.model\s+(\S+)\s+(\w+)", line)
        if match:
            models[match[1].lower()] = match[2].lower()

    # find the one d_cosim instance, its nodes named after the counter's port bits
    instances = [match for line in lines
                 if (match := re.fullmatch(r"(?i)a\S*\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)", line))
                 and models.get(match[3].lower()) == "d_cosim"]
    if len(instances) != 1:
        raise CosimError(f"{len(instances)} d_cosim instances in the deck, expected one")
    vectors = []
    for nodes in (instances[0][1].split(), instances[0][2].split()):
        if not nodes or not all(node.lower().startswith(PREFIX) for node in nodes):
            raise CosimError(f"counter node not named {PREFIX}<port bit> in [{' '.join(nodes)}]")
        vectors.append([node[len(PREFIX):].lower() for node in nodes])
    inputs, outputs = vectors

    # read k from the ties on its bits
    ties = {}
    for line in lines:
        match = re.fullmatch(r"(?i)a\S*\s+(\S+)\s+(\S+)", line)
        if match and models.get(match[2].lower()) in ("d_pullup", "d_pulldown"):
            ties[match[1].lower()[len(PREFIX):]] = int(models[match[2].lower()] == "d_pullup")
    k = 0
    for name in inputs:
        if re.fullmatch(r"k\d+", name):
            if name not in ties:
                raise CosimError(f"counter input {name} is not tied high or low")
            k += ties[name] << int(name[1:])
    return inputs, outputs, k


def check_wiring(text, ports=None):
    """The gate exponent k, once the deck's vectors match the library's port order (inputs, outputs)."""
    inputs, outputs, k = deck_wiring(text)
    library_inputs, library_outputs = ports or library_ports()
    for kind, deck_bits, library_bits in (("inputs", inputs, library_inputs), ("outputs", outputs, library_outputs)):
        if deck_bits != library_bits:
            raise CosimError(f"the deck's counter {kind} [{' '.join(deck_bits)}] differ from the library's "
                             f"[{' '.join(library_bits)}]")
    return k


def set_params(text, values):
    """The deck with each named .param value replaced; a name that the deck lacks is an error."""
    for name, value in values.items():
        text, found = re.subn(rf"(?m)^(\.param\b(?:.*\n\+)*?.*?\s{name}=)(\{{[^}}]*\}}|\S+)",
                              lambda match: f"{match[1]}{value}", text, count=1)
        if not found:
            raise CosimError(f"the deck has no parameter {name}")
    return text


def set_max_step(text, share):
    """The deck with the largest time step of .tran set to share of a clock period."""
    text, found = re.subn(r"(?m)^(\.tran \S+ \S+ \S+ )\{[0-9.e-]+/(\w+)\}", lambda match: f"{match[1]}{{{share:g}/{match[2]}}}", text, count=1)
    if not found:
        raise CosimError("the deck's .tran line has no largest step of the form {share/frequency}")
    return text


def run_deck(deck, values):
    """The deck for a run outside sign-off: absolute paths, the given parameters, vdd, and no control block."""
    text = deck.read_text()
    text = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {(deck.parent / match[1]).resolve()}", text)
    text = re.sub(r'simulation="([^"]+)"', lambda match: f'simulation="{(deck.parent / match[1]).resolve()}"', text)
    text = set_params(text, values)
    text = re.sub(r"(?m)^(\.param\b)", r".param vdd=1.2\n\1", text, count=1)

    # Drop the control block: in batch mode without one, ngspice writes each point to the raw
    # file as it goes, which gives the run's progress.
    return re.sub(r"(?ms)^\.control\b.*?^\.endc\b\n?", "", text, count=1)


@dataclass
class Run:
    """One transient: its folder, its deck and the clock count at each time, for progress."""

    name: str
    folder: Path
    text: str
    clocks: float
    clock_at: object
    attempt: int = 0
    process: object = None
    started: float = 0.0
    seconds: float = 0.0
    error: str = ""

    def start(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(set_max_step(self.text, whole.MAX_STEPS[self.attempt]))
        (self.folder / "wave.raw").unlink(missing_ok=True)
        environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(self.folder)}
        self.process = spice.start(self.folder, "run", environment, raw="wave.raw")
        self.started = time.monotonic()

    def progress(self):
        now = last_time(self.folder / "wave.raw")
        done = f"clock {self.clock_at(now):.0f} of {self.clocks:.0f}" if now is not None else "operating point"
        return f"{self.name} {done}"


def simulate(runs):
    """Run the decks side by side, printing progress; a stopped run is simulated again with a smaller step."""
    for run in runs:
        shutil.rmtree(run.folder, ignore_errors=True)
        run.folder.mkdir(parents=True)
        spiceinit(run.folder)
        run.start()
    started = reported = time.monotonic()
    waiting = list(runs)
    while waiting:
        time.sleep(1)
        if time.monotonic() - reported >= REPORT_SECONDS:
            reported = time.monotonic()
            print(f"  {(reported - started) / 60:5.1f} min: " + ", ".join(run.progress() for run in waiting), flush=True)
        for run in list(waiting):
            if run.process.poll() is None:
                continue
            kind, why = whole.outcome(run.process, run.process.output)
            run.seconds += time.monotonic() - run.started

            # simulate a stopped run again with a smaller largest step
            if kind == "stopped" and run.attempt + 1 < len(whole.MAX_STEPS):
                spice.set_aside(run.process.output, f"run.attempt{run.attempt + 1}")
                print(f"note: {run.name} stopped ({why}) with a largest step of T/{1 / whole.MAX_STEPS[run.attempt]:g}; "
                      f"simulating it again with T/{1 / whole.MAX_STEPS[run.attempt + 1]:g}", flush=True)
                run.attempt += 1
                run.start()
                continue
            if kind:
                run.error = f"{why} (attempt {run.attempt + 1} of {len(whole.MAX_STEPS)}), see {run.process.output} and {run.process.notes.name}"
            waiting.remove(run)
    return runs


@dataclass
class Code:
    """One code of the counter, or one that the waves call for, at its falling clock edge (0 is the first)."""

    edge: int
    code: int
    rng: int
    overload: int

    def describe(self):
        return f"code {self.code} ({'high' if self.rng else 'low'} range{', overload' if self.overload else ''})"


def falling_edges(time_points, clk, vdd):
    edges = measure.crossings(time_points, clk, vdd / 2, rising=False)
    if len(edges) < 2:
        raise measure.MeasureError(f"only {len(edges)} falling clock edges in the run")
    return edges


def levels(time_points, values, edges, threshold):
    """0 or 1 for each edge, sampled at the edge."""
    return [int(measure.sample(time_points, values, when) > threshold) for when in edges]


def reset_edge(time_points, rst_q_n, edges, vdd):
    """Index of the first falling clock edge after rst_q_n rises; it must rise once and stay high."""
    rises = measure.crossings(time_points, rst_q_n, vdd / 2)
    falls = measure.crossings(time_points, rst_q_n, vdd / 2, rising=False)
    if len(rises) != 1 or falls:
        raise measure.MeasureError(f"rst_q_n rises {len(rises)} and falls {len(falls)} times, expected one rise")
    after = [number for number, when in enumerate(edges) if when > rises[0]]
    if not after:
        raise measure.MeasureError("no falling clock edge after rst_q_n rises")
    return after[0]


def expected_codes(dis, rng, start, k):
    """Codes that the waves call for: dis and rng at each falling clock edge, the counter out of reset from start.

    A gate holds 2^k edges. The first gate after reset and the gate that a change of rng restarts give no code.
    """
    length = 1 << k
    codes = []
    gate_start, gate_rng, withhold = start, 0, True
    for edge in range(start, len(dis)):
        if rng[edge] != gate_rng:
            gate_start, gate_rng, withhold = edge, rng[edge], True
        elif edge - gate_start == length - 1:
            if not withhold:
                gate = dis[gate_start:edge + 1]
                codes.append(Code(edge, sum(gate), gate_rng, int(all(gate))))
            gate_start, withhold = edge + 1, False
    return codes


def counter_codes(time_points, wave, edges):
    """Codes that the counter presented: one at each rise of valid, read half-way through its valid clock."""
    valid = column(wave, "v(valid)")
    rises = measure.crossings(time_points, valid, LOGIC)
    falls = measure.crossings(time_points, valid, LOGIC, rising=False)
    codes = []
    for rise in rises:
        before = [number for number, when in enumerate(edges) if when <= rise]
        if not before or rise - edges[before[-1]] > VALID_DELAY:
            raise measure.MeasureError(f"valid rises at {rise * 1e6:.3f} us, not just after a falling clock edge")
        end = next((when for when in falls if when > rise), None)
        if end is None:
            raise measure.MeasureError(f"the run ends while valid is high from {rise * 1e6:.3f} us")
        middle = (rise + end) / 2
        value = measure.sample(time_points, column(wave, "v(code)"), middle)
        if abs(value - round(value)) > 0.05:
            raise measure.MeasureError(f"code reads {value:g} at {middle * 1e6:.3f} us, not a whole number")
        codes.append(Code(before[-1], round(value), int(measure.sample(time_points, column(wave, "v(code_rng)"), middle) > LOGIC),
                          int(measure.sample(time_points, column(wave, "v(overload)"), middle) > LOGIC)))
    return codes


@dataclass
class CounterCheck:
    counter: list
    waves: list
    edges: list
    reset: int
    clocking: object

    @property
    def agrees(self):
        return bool(self.waves) and self.counter == self.waves

    def lines(self):
        """Each code of the counter beside the dis-high clocks of its gate, as the waves count them."""
        lines = []
        for number in range(max(len(self.counter), len(self.waves))):
            ours = self.counter[number] if number < len(self.counter) else None
            theirs = self.waves[number] if number < len(self.waves) else None
            edge = (ours or theirs).edge
            where = f"falling clock edge {edge + 1} ({edge - self.reset + 1} after rst_q_n rose), {self.edges[edge] * 1e3:.5f} ms"
            counted = f"dis high in {theirs.code} clocks of that gate from the waves" if theirs else "the waves call for no code here"
            lines.append(f"counter {ours.describe() if ours else 'no code'} at {where}; {counted}")
        if not self.waves:
            lines.append("the run is too short for a code after the withheld gate")
        return lines


def check_counter(path, k, vdd=VDD):
    """The counter's codes against the gates that dis and rng call for, from one run's wave file."""
    return check_waves(read_raw(path), k, vdd)


def check_waves(wave, k, vdd=VDD):
    """The counter's codes against the gates that dis and rng call for."""
    time_points = column(wave, "time")
    clocks = measure.clocking(time_points, column(wave, "v(clk_pin)"), column(wave, "v(dis)"), vdd)
    measure.check_synchronous(time_points, column(wave, "v(dis)"), clocks, vdd)
    edges = falling_edges(time_points, column(wave, "v(clk_pin)"), vdd)
    start = reset_edge(time_points, column(wave, "v(rst_q_n)"), edges, vdd)
    dis = levels(time_points, column(wave, "v(dis)"), edges, vdd / 2)
    rng = levels(time_points, column(wave, "v(rng)"), edges, vdd / 2)
    return CounterCheck(counter_codes(time_points, wave, edges), expected_codes(dis, rng, start, k), edges, start, clocks)


def library_check(deck):
    """k of the deck, once the library is built and wired as the deck expects."""
    if not LIBRARY.is_file():
        raise CosimError(f"{LIBRARY} is missing: run make counter-lib first")
    return check_wiring(deck.read_text())


RESET_OFFSETS = {"before": -2e-9, "after": 2e-9}


def reset_release(options):
    """rst_n released 2 ns before and 2 ns after the first rising clock edge, two runs side by side."""
    deck = ROOT / "benches" / "typ_counter.sp"
    k = library_check(deck)
    out = Path(options.out) / "reset_release"
    f_clock, clocks = 50e3, (2 << k) + 4
    runs = []
    for name, offset in RESET_OFFSETS.items():
        # the rst_n source ramps over 10 ns and the clock pin crosses vdd/2 about 5 ns into its edge,
        # so both cross vdd/2 offset apart
        values = {"is_sensor": "2n", "range_select": 0, "fclk": "50k", "clocks": clocks, "release": f"{{0.5/fclk{offset * 1e9:+g}n}}"}
        runs.append(Run(name, out / name, run_deck(deck, values), clocks, lambda now: now * f_clock))
    print(f"running the whole circuit with the counter, low range, I_S = 2 nA, typical corner, {clocks} clocks, k = {k}, "
          f"rst_n released 2 ns before and 2 ns after the first rising clock edge, in {out}", flush=True)
    if not options.measure_only:
        simulate(runs)

    failed = False
    for run in runs:
        print(f"== rst_n released {run.name} the clock edge ({run.folder})")
        if run.error:
            print(f"error: ngspice: {run.error}", file=sys.stderr)
            failed = True
            continue
        if run.seconds:
            print(f"simulated in {run.seconds / 60:.1f} min ({run.seconds / clocks:.2f} s a clock)"
                  + (f", attempt {run.attempt + 1}" if run.attempt else ""))
        try:
            wave = read_raw(run.folder / "wave.raw")
            check = check_waves(wave, k)
            time_points = column(wave, "time")
            release = measure.crossings(time_points, column(wave, "v(rst_pin)"), VDD / 2)
            rises = measure.crossings(time_points, column(wave, "v(rst_q_n)"), VDD / 2)
            if len(release) != 1:
                raise measure.MeasureError(f"rst_n crosses vdd/2 upwards {len(release)} times")
        except (measure.MeasureError, WaveformError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        edges = check.clocking.edges
        nearest = min(range(len(edges)), key=lambda number: abs(edges[number] - release[0]))
        taken = min(range(len(edges)), key=lambda number: abs(edges[number] - rises[0]))
        print(f"rst_n crosses vdd/2 {(release[0] - edges[nearest]) * 1e9:+.2f} ns from rising clock edge {nearest + 1} at the clk pin")
        print(f"rst_q_n rises {(rises[0] - edges[taken]) * 1e9:+.2f} ns from rising clock edge {taken + 1}; "
              f"the counter's first gate starts at falling clock edge {check.reset + 1}")
        for line in check.lines():
            print(line)
        if not check.agrees:
            print("error: the counter's codes differ from the gates that the waves call for", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def range_switch(options):
    """range_hi raised in the middle of a gate, the clock at 500 kHz from one period after the edge that takes it."""
    deck = ROOT / "benches" / "range_switch.sp"
    k = library_check(deck)
    out = Path(options.out) / "range_switch"
    f_low, f_high = 50e3, 500e3
    switch = (1 << k) + (1 << k) // 8
    high_clocks = (2 << k) + 2
    change = (switch + 1.5) / f_low
    values = {"is_sensor": "10n", "switch_clock": switch, "high_clocks": high_clocks}
    clocks = switch + 1.5 + high_clocks
    run = Run("range switch", out, run_deck(deck, values), clocks,
              lambda now: now * f_low if now < change else switch + 1.5 + (now - change) * f_high)
    print(f"running the whole circuit with the counter, I_S = 10 nA, typical corner, k = {k}: low range at 50 kHz, "
          f"range_hi taken at rising clock edge {switch + 1}, 500 kHz from one period later, "
          f"{switch + 2} low-range and {high_clocks} high-range clocks, in {out}", flush=True)
    if not options.measure_only:
        simulate([run])
    if run.error:
        print(f"error: ngspice: {run.error}", file=sys.stderr)
        return 1
    if run.seconds:
        print(f"simulated in {run.seconds / 60:.1f} min" + (f", attempt {run.attempt + 1}" if run.attempt else ""))

    try:
        wave = read_raw(out / "wave.raw")
        check = check_waves(wave, k)
        time_points = column(wave, "time")
        rng_rises = measure.crossings(time_points, column(wave, "v(rng)"), VDD / 2)
        if len(rng_rises) != 1 or measure.crossings(time_points, column(wave, "v(rng)"), VDD / 2, rising=False):
            raise measure.MeasureError(f"rng rises {len(rng_rises)} times, expected once")
    except (measure.MeasureError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    edges = check.clocking.edges
    taken = min(range(len(edges)), key=lambda number: abs(edges[number] - rng_rises[0]))
    restart = next(number for number, when in enumerate(check.edges) if when > rng_rises[0])
    print(f"rng rises {(rng_rises[0] - edges[taken]) * 1e9:+.2f} ns from rising clock edge {taken + 1}; "
          f"so a new gate starts at falling clock edge {restart + 1}, "
          f"{restart - check.reset - (1 << k)} clocks into the counter's second gate")
    for line in check.lines():
        print(line)
    if not check.agrees or any(not code.rng for code in check.waves):
        print("error: the counter's codes differ from the gates that the waves call for", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.cosim", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("reset-release", "range-switch"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--measure-only", action="store_true", help="measure the waves of an earlier run again")
    options = parser.parse_args(argv)
    try:
        return (reset_release if options.kind == "reset-release" else range_switch)(options)
    except (CosimError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
