"""Block benches at the crossings of the specification's ranges, outside sign-off.

python -m imara.crossings [--benches leak,noise] [--out doc/crossings.rst]
"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "imara_pulse.toml"
BENCHES = ("leak", "noise", "stability", "range_change", "overload")

# process, supply, temperature and passives that no sign-off corner holds together
CROSSINGS = {
    "slow_cold_high": ("ss", 1.32, 0, "wcs"),
    "fast_hot_low": ("ff", 1.08, 70, "bcs"),
    "fast_passives_wcs": ("ff", 1.32, 70, "wcs"),
    "slow_passives_bcs": ("ss", 1.08, 0, "bcs"),
}


def crossing_config(folder):
    """The sign-off configuration with the crossings added as corners of its own."""
    text = CONFIG.read_text()
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossings.toml"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imara.crossings", description=__doc__.splitlines()[0])
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    options = parser.parse_args(argv)
    benches = [name.strip() for name in options.benches.split(",") if name.strip()]
    unknown = [name for name in benches if f'name = "{name}"' not in CONFIG.read_text()]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)} in {CONFIG.relative_to(ROOT)}")
    config = crossing_config(ROOT / "build" / "crossings")

    # run every bench at every crossing and keep what signoff prints of it
    rows, failed = [], 0
    for bench in benches:
        for corner in CROSSINGS:
            print(f"running {bench} at {corner}", flush=True)
            started = time.monotonic()
            result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner],
                                    cwd=ROOT, capture_output=True, text=True)
            lines = [line for line in result.stdout.splitlines() if line.startswith((f"{bench} {corner}", "row ", "error", "note"))]
            if result.returncode != 0 or not lines:
                failed += 1
                lines.append(f"signoff sim exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-300:]}")
            rows.append((bench, corner, time.monotonic() - started, lines))
            for line in lines:
                print(f"  {line}", flush=True)

    # write the record
    text = ["Crossings", "=========", "",
            "Each block bench was simulated once at corners that combine the specification's ranges in ways that no "
            "sign-off corner does, by ``make crossings`` (``python -m imara.crossings``), with the extracted core and the other blocks "
            "from their schematics. The lines "
            "below are what ``signoff sim`` printed for each run.", ""]
    text += [f"- {name}: {process} devices, {vdd} V, {temp} C, passives {passives}" for name, (process, vdd, temp, passives) in CROSSINGS.items()]
    for bench, corner, seconds, lines in rows:
        text += ["", f"{bench} at {corner} ({seconds:.0f} s)", "", "::", ""] + [f"   {line}" for line in lines]
    Path(options.out).write_text("\n".join(text) + "\n")
    print(f"wrote {options.out}; {failed} of {len(rows)} runs did not run through")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
