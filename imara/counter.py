"""Icarus benches of the gated counter, run by sign-off as a command.

python3 -m imara.counter
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gated_counter.sv"
BENCH = ROOT / "tb" / "gated_counter_tb.sv"
RESET_BENCH = ROOT / "tb" / "gated_counter_reset_tb.sv"
CASES = ROOT / "tests" / "cases"
CASE_PATTERN = "counter_*.txt"

# limits of the bench's case arrays and of the counter's ports
MAX_CLOCKS = 1 << 18
MAX_CODE = 1 << 16
MAX_K = 31

WHOLE = re.compile(r"^[0-9]+$")
BENCH_RESULT = re.compile(r"^gated_counter_tb result: failures ([0-9]+) codes ([0-9]+) clocks ([0-9]+)\s*$")
RESET_RESULT = re.compile(r"^gated_counter_reset_tb result: unknown outputs ([0-9]+) checks ([0-9]+) codes ([0-9]+)\s*$")


class CounterError(RuntimeError):
    """A bench that cannot run, or that ends without its result."""


class CaseError(CounterError):
    """A case file that the bench cannot read."""


@dataclass
class Case:
    """Inputs of every clock (rst_q_n, dis, rng, k), and the codes due by the gate's last clock."""

    path: Path
    clocks: list = field(default_factory=list)
    codes: dict = field(default_factory=dict)


def whole(where, name, word, largest):
    if not WHOLE.match(word) or int(word) > largest:
        raise CaseError(f"{where}: {name} must be a whole number from 0 to {largest}, not '{word}'")
    return int(word)


def read_case(path):
    """Read a case file, or raise CaseError naming the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"cannot read case file {path}: {error}") from None
    case = Case(path)
    after_clocks = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path.name} line {number}"

        # read clocks RST_Q_N RNG K DIS
        if words[0] == "clocks":
            if len(words) != 5:
                raise CaseError(f"{where}: a clocks line holds RST_Q_N RNG K DIS, not '{line.strip()[:80]}'")
            reset_n = whole(where, "RST_Q_N", words[1], 1)
            rng = whole(where, "RNG", words[2], 1)
            k = whole(where, "K", words[3], MAX_K)
            if set(words[4]) - {"0", "1"}:
                raise CaseError(f"{where}: DIS may hold only 0 and 1, not '{words[4][:80]}'")
            case.clocks += [(reset_n, int(bit), rng, k) for bit in words[4]]
            if len(case.clocks) > MAX_CLOCKS:
                raise CaseError(f"{where}: more than {MAX_CLOCKS} clocks, the most that the bench holds")
            after_clocks = True

        # read code CODE CODE_RNG OVERLOAD
        elif words[0] == "code":
            if not after_clocks:
                raise CaseError(f"{where}: a code line must follow a clocks line")
            if len(words) != 4:
                raise CaseError(f"{where}: a code line holds CODE CODE_RNG OVERLOAD, not '{line.strip()[:80]}'")
            if case.clocks[-1][0] == 0:
                raise CaseError(f"{where}: a code is due on a clock that holds rst_q_n low")
            case.codes[len(case.clocks) - 1] = (whole(where, "CODE", words[1], MAX_CODE),
                                                whole(where, "CODE_RNG", words[2], 1),
                                                whole(where, "OVERLOAD", words[3], 1))
            after_clocks = False
        else:
            raise CaseError(f"{where}: unknown keyword '{words[0][:40]}', expected clocks or code")

    if not case.clocks:
        raise CaseError(f"{path.name} holds no clocks")
    if case.clocks[0][0] != 0:
        raise CaseError(f"{path.name}: the first clock must hold rst_q_n low, so that the counter starts from reset")
    if not case.codes:
        raise CaseError(f"{path.name} expects no code, so it would check nothing but valid")
    return case


def read_cases(folder):
    paths = sorted(Path(folder).glob(CASE_PATTERN))
    if not paths:
        raise CaseError(f"no case files {CASE_PATTERN} in {folder}")
    return [read_case(path) for path in paths]


def result(lines, pattern, bench):
    """The numbers of the one result line that a bench prints."""
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise CounterError(f"{bench} printed {len(found)} result lines, not one")
    return [int(value) for value in found[0].groups()]


def tool(name):
    found = shutil.which(name)
    if not found:
        raise CounterError(f"{name} is not on PATH")
    return found


def stream(command, indent="  "):
    """Run command, print its output as it comes, and return the lines; a failed run raises."""
    print("$ " + " ".join(str(word) for word in command), flush=True)
    try:
        process = subprocess.Popen([str(word) for word in command], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise CounterError(f"cannot start {command[0]}: {error}") from None
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        print(indent + line, flush=True)
    if process.wait() != 0:
        raise CounterError(f"{Path(str(command[0])).name} ended with exit status {process.returncode}")
    return lines


def run(cases_folder, work):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for source in (RTL, BENCH, RESET_BENCH):
        if not source.is_file():
            raise CounterError(f"missing source {source}")

    # read every case before anything runs
    cases = read_cases(cases_folder)
    for case in cases:
        print(f"case {case.path.name}: {len(case.clocks)} clocks, {len(case.codes)} codes", flush=True)

    # compile both benches
    work.mkdir(parents=True, exist_ok=True)
    bench, reset_bench = work / "gated_counter_tb.vvp", work / "gated_counter_reset_tb.vvp"
    stream([iverilog, "-g2012", "-o", bench, RTL, BENCH])
    stream([iverilog, "-g2012", "-o", reset_bench, RTL, RESET_BENCH])

    # run the bench once for each case
    failures = 0
    for case in cases:
        lines = stream([vvp, "-n", bench, f"+case={case.path.resolve()}"])
        found, codes, clocks = result(lines, BENCH_RESULT, f"the bench on {case.path.name}")
        if (codes, clocks) != (len(case.codes), len(case.clocks)):
            raise CounterError(f"the bench read {clocks} clocks and {codes} codes from {case.path.name}, "
                               f"where the file holds {len(case.clocks)} and {len(case.codes)}")
        print(f"case {case.path.name}: {found} failures", flush=True)
        failures += found

    # run the reset test
    unknown, checks, codes = result(stream([vvp, "-n", reset_bench]), RESET_RESULT, "the reset test")
    if checks == 0 or codes == 0:
        raise CounterError(f"the reset test made {checks} checks and saw {codes} valid codes, so it exercised nothing")
    print(f"reset test: {unknown} unknown outputs in {checks} checks", flush=True)
    return failures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the gated counter's Icarus bench and reset test.")
    parser.add_argument("--cases", type=Path, default=CASES, help=f"folder of the case files {CASE_PATTERN}")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter_bench")
    try:
        failures, unknown = run(args.cases, work)
    except CounterError as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
