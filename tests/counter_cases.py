"""Stimulus and expected codes of the gated counter's bench, from the model's pulse sequences.

python3 tests/counter_cases.py           write tests/cases/counter_*.txt
python3 tests/counter_cases.py --check   compare them with what the generator gives, and write nothing
"""

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from imara import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
COMMAND = "python3 tests/counter_cases.py"
K_MIN = 8
K_MAX = 16
RNG = {"low": 0, "high": 1}
LINE_CLOCKS = 128
RESET_CLOCKS = 3
NANO = Fraction(1, 10**9)


@dataclass(frozen=True)
class Clock:
    """Inputs of the counter for one clock period, as the converter drives them after the rising edge."""

    reset_n: int
    dis: int
    rng: int
    k: int


@dataclass
class Steady:
    """Clocks first to end - 1 carry the model's pulse sequence of one current in one range."""

    first: int
    end: int
    current: Fraction
    range_name: str


@dataclass
class Gate:
    first: int
    k: int
    rng: int
    withheld: bool
    last: int = -1
    code: int = 0
    overload: bool = True


@dataclass
class Case:
    name: str
    title: str
    clocks: list = field(default_factory=list)
    steady: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    def note(self, text):
        self.notes.setdefault(len(self.clocks), []).append(text)

    def reset(self, clocks=RESET_CLOCKS, k=K_MIN):
        self.clocks += [Clock(0, 0, 0, k)] * clocks

    def converter(self, current, range_name, clocks, k, k_changes=None, rng_late=0):
        """The converter at one current: clocks of the model's discharges, rng of the range.

        k_changes maps a clock of the run to the k that holds from it on. rng_late clocks at the start
        keep rng low, as after a reset whose range flip-flop is released a clock later.
        """
        k_changes = dict(k_changes or {})
        first = len(self.clocks)
        for number, dis in enumerate(discharges(current, range_name, clocks)):
            k = k_changes.get(number, k)
            rng = 0 if number < rng_late else RNG[range_name]
            self.clocks.append(Clock(1, int(dis), rng, k))
        self.steady.append(Steady(first, len(self.clocks), current, range_name))


def discharges(current, range_name, clocks):
    """The model's discharge clocks of the converter at current I_S, packet I_B / f_CLK."""
    setting = model.RANGES[range_name]
    f_clock = Fraction(repr(setting["f_clock"]))
    packet = Fraction(repr(setting["i_discharge"])) / f_clock
    run = model.step(current, packet, f_clock, max(clocks, 3))
    return run.clocking.discharged[:clocks]


def held(k):
    return min(max(k, K_MIN), K_MAX)


def gates(clocks):
    """Every gate that reaches its last clock, by the counting rules of the counter.

    A gate starts at the first clock out of reset, at the clock after a gate ends, and at a clock whose
    rng differs from the clock before. It takes k (held inside 8 to 16) at its first clock and ends after
    2^k clocks. A reset abandons the gate in progress. The first gate after a reset and a gate started
    by a change of rng are withheld. A code whose every clock discharged is an overload.
    """
    ended, gate, withhold, previous_rng = [], None, True, None
    for index, clock in enumerate(clocks):
        if not clock.reset_n:
            gate, withhold, previous_rng = None, True, None
            continue
        if previous_rng is not None and clock.rng != previous_rng:
            gate, withhold = None, True
        previous_rng = clock.rng

        # start a gate
        if gate is None:
            gate = Gate(first=index, k=held(clock.k), rng=clock.rng, withheld=withhold)
            withhold = False

        # count the clock, end the gate after 2^k clocks
        gate.code += clock.dis
        gate.overload = gate.overload and bool(clock.dis)
        if index - gate.first + 1 == 2 ** gate.k:
            gate.last = index
            ended.append(gate)
            gate = None
    return ended


def codes(clocks):
    """The codes due, by the last clock of their gate."""
    return {gate.last: gate for gate in gates(clocks) if not gate.withheld}


def steady_low():
    case = Case("steady_low", "steady inputs in the low range (I_B 40 nA, 50 kHz) at k = 8 and 10, each after a reset")
    for nanoamps, k in ((Fraction(1, 2), 8), (2, 10), (Fraction(73, 10), 8), (10, 8), (25, 10), (33, 8)):
        case.note(f"{float(nanoamps):g} nA, k {k}: a withheld gate, then three codes")
        case.reset(k=k)
        case.converter(nanoamps * NANO, "low", 4 * 2**k, k)
    return case


def steady_high():
    case = Case("steady_high", "steady inputs in the high range (I_B 400 nA, 500 kHz) at k = 8, 9 and 12, each after a reset")
    for nanoamps, k, late in ((5, 8, 0), (37, 9, 1), (100, 12, 0), (250, 8, 1)):
        text = "rng rises a clock after the release" if late else "rng high from the release"
        case.note(f"{nanoamps} nA, k {k}, {text}: a withheld gate, then three codes")
        case.reset(k=k)
        case.converter(nanoamps * NANO, "high", 4 * 2**k + late, k, rng_late=late)
    return case


def reset():
    case = Case("reset", "first gate after a reset withheld, and a reset asserted inside a gate (10 nA, low range, k 8)")
    current = 10 * NANO
    case.note("a withheld gate, two codes, then a reset 100 clocks into the third gate")
    case.reset()
    case.converter(current, "low", 3 * 256 + 100, 8)
    case.note("two clocks of reset: the interrupted gate gives no code, the first gate after the release is withheld")
    case.reset(2)
    case.converter(current, "low", 2 * 256, 8)
    case.note("reset inside the withheld first gate, 50 clocks after the release")
    case.reset(1)
    case.converter(current, "low", 50, 8)
    case.reset(4)
    case.converter(current, "low", 256 + 255, 8)
    case.note("one clock of reset on the last clock of a gate, so that gate gives no code")
    case.reset(1)
    case.converter(current, "low", 3 * 256, 8)
    case.note("reset inside a high-range gate at 60 nA, released into the high range")
    case.reset(2)
    case.converter(60 * NANO, "high", 2 * 256 + 17, 8)
    case.reset(3)
    case.converter(60 * NANO, "high", 2 * 256, 8)
    return case


def range_change():
    case = Case("range_change", "a change of rng restarts the gate and withholds it, then codes follow in the new range (k 8)")
    case.note("10 nA low, two codes, then the range changes 120 clocks into a gate")
    case.reset()
    case.converter(10 * NANO, "low", 3 * 256 + 120, 8)
    case.note("60 nA high: a withheld gate, two codes, then back to low 77 clocks into a gate")
    case.converter(60 * NANO, "high", 3 * 256 + 77, 8)
    case.note("3 nA low: a withheld gate and two codes")
    case.converter(3 * NANO, "low", 3 * 256, 8)
    case.note("20 nA high, then the range changes on the last clock of a gate, which gives no code")
    case.converter(20 * NANO, "high", 2 * 256 + 255, 8)
    case.note("5 nA low: a withheld gate and a code")
    case.converter(5 * NANO, "low", 2 * 256, 8)
    case.note("the range changes on the first clock after a gate: that gate is withheld")
    case.converter(150 * NANO, "high", 2 * 256, 8)
    case.note("range change inside the first gate after a reset, 40 clocks after the release")
    case.reset()
    case.converter(10 * NANO, "low", 40, 8)
    case.converter(80 * NANO, "high", 2 * 256, 8)
    case.note("8 nA low: a withheld gate and a code, then 90 clocks into the next gate")
    case.converter(8 * NANO, "low", 2 * 256 + 90, 8)
    case.note("rng high for five clocks, so the gate restarts twice")
    case.converter(8 * NANO, "high", 5, 8)
    case.converter(8 * NANO, "low", 2 * 256, 8)
    return case


def overload():
    case = Case("overload", "overload: every clock of a gate discharged, and gates with one clock short of that")
    case.note("I_S = 2 I_B, low range, k 8")
    case.reset()
    case.converter(80 * NANO, "low", 3 * 256, 8)
    case.note("I_S = 2 I_B, high range, k 9")
    case.reset(k=9)
    case.converter(800 * NANO, "high", 3 * 512, 9)
    case.note("I_S = I_B (1 - 1/400), low range, k 8: a clock without discharge every 400 clocks, so some gates")
    case.note("read 255 without overload and the others 256 with it")
    case.reset()
    case.converter(40 * NANO * Fraction(399, 400), "low", 8 * 256, 8)
    return case


def gate_length():
    case = Case("gate_length", "k held inside 8 to 16, and a change of k acting from the next gate (10 nA, low range)")
    case.note("k 3 counts as 8")
    case.reset(k=3)
    changes = {
        512: 0,      # still 8
        868: 10,     # inside a gate: the next gate holds 1024 clocks
        2047: 9,     # on the last clock of a gate: the next gate holds 512
        2100: 20,    # inside a gate, replaced before the next gate starts
        2560: 10,    # on the first clock of a gate: k is taken there
    }
    case.converter(10 * NANO, "low", 3584, 3, k_changes=changes)
    return case


def long_gate():
    case = Case("long_gate", "gates of 2^16 clocks: k 16, then k 31 held to 16, then k 12 (3.7 nA, low range)")
    case.note("k 8 at the release, so the withheld gate holds 256 clocks; k 16 from clock 100")
    case.reset()
    changes = {100: 16, 256 + 40000: 31, 256 + 65536 + 60000: 12}
    case.converter(Fraction(37, 10) * NANO, "low", 256 + 2 * 65536 + 4096, 8, k_changes=changes)
    return case


def zero():
    case = Case("zero", "no discharge: code 0 in both ranges")
    case.note("I_S = 0, low range, k 8")
    case.reset()
    case.converter(Fraction(0), "low", 3 * 256, 8)
    case.note("I_S = 0, high range, k 10")
    case.reset(k=10)
    case.converter(Fraction(0), "high", 3 * 1024, 10)
    return case


BUILDERS = (steady_low, steady_high, reset, range_change, overload, gate_length, long_gate, zero)


def build():
    return [builder() for builder in BUILDERS]


def text(case):
    """The case file, with a clocks line for each run of clocks of the same rst_q_n, rng and k, and a
    code line after the last clock of every gate that gives a code."""
    lines = [
        f"# Generated by {COMMAND} from the behavioural model's pulse sequences. Edit the generator, not this file.",
        f"# {case.title}",
        "# clocks RST_Q_N RNG K DIS: one clock for each character of DIS, 1 where the clock discharged",
        "# code CODE CODE_RNG OVERLOAD: the code that must be valid at the end of the last clock above",
    ]
    due = codes(case.clocks)
    run, key = [], None

    def flush():
        if run:
            lines.append(f"clocks {key[0]} {key[1]} {key[2]} {''.join(run)}")
            run.clear()

    for index, clock in enumerate(case.clocks):
        if index in case.notes:
            flush()
            lines += [f"# {note}" for note in case.notes[index]]
        if run and ((clock.reset_n, clock.rng, clock.k) != key or len(run) == LINE_CLOCKS):
            flush()
        key = (clock.reset_n, clock.rng, clock.k)
        run.append(str(clock.dis))
        if index in due:
            flush()
            gate = due[index]
            lines.append(f"code {gate.code} {gate.rng} {int(gate.overload)}")
    flush()
    return "\n".join(lines) + "\n"


def path(case, folder=CASES):
    return Path(folder) / f"counter_{case.name}.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the gated counter's case files from the model.")
    parser.add_argument("--check", action="store_true", help="compare the files with the generator and write nothing")
    parser.add_argument("--folder", type=Path, default=CASES, help="folder of the case files")
    args = parser.parse_args(argv)

    stale = []
    for case in build():
        target = path(case, args.folder)
        content = text(case)
        count = len(codes(case.clocks))
        if args.check:
            current = target.read_text() if target.exists() else None
            state = "up to date" if current == content else "stale" if current is not None else "missing"
            if current != content:
                stale.append(target.name)
            print(f"{target.name}: {len(case.clocks)} clocks, {count} codes, {state}", flush=True)
        else:
            target.write_text(content)
            print(f"{target.name}: {len(case.clocks)} clocks, {count} codes, written", flush=True)
    if stale:
        print(f"run {COMMAND} to write {', '.join(stale)} again", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
