"""Parameter files of the behavioural model: block-run tables of one corner and their noise spectra."""

import csv
import io
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "imara" / "data" / "typ.toml"

RANGES = {
    "low": {"f_clock": 50e3, "i_discharge": 40e-9, "full_range": (0.5e-9, 10e-9)},
    "high": {"f_clock": 500e3, "i_discharge": 400e-9, "full_range": (5e-9, 100e-9)},
}
WINDOW = (0.35, 0.75)
SPECTRA_COLUMNS = ("frequency_hz", "mirror_a2_per_hz", "branch_a2_per_hz")
RANGE_KEYS = ("f_clock_hz", "i_discharge_a", "sensor_a", "volts_v", "net_current_a", "packet_volts_v",
              "packet_after_idle_c", "packet_after_packet_c", "comparator_rise_v", "comparator_fall_v", "comparator_delay_s")


class ParameterError(ValueError):
    """A parameter file or spectrum that the model cannot use."""


def _finite(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _increasing(where, values):
    values = [_finite(where, value) for value in values]
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{where}: needs at least two values in increasing order, not {values}")
    return values


@dataclass
class Spectra:
    """Noise current densities into integ against frequency: the input mirror's, and one I_B branch's while it is steered there."""

    frequency: list
    mirror: list
    branch: list

    def __post_init__(self):
        self.frequency = _increasing("noise frequencies", self.frequency)
        if self.frequency[0] <= 0:
            raise ParameterError(f"noise frequencies must be positive, not {self.frequency[0]}")
        for name in ("mirror", "branch"):
            values = getattr(self, name)
            if len(values) != len(self.frequency):
                raise ParameterError(f"{len(values)} {name} densities for {len(self.frequency)} frequencies")
            values = [_finite(f"{name} density", value) for value in values]
            if min(values) < 0:
                raise ParameterError(f"a {name} density is negative ({min(values)})")
            setattr(self, name, values)

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such spectrum file")
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
        if not lines:
            raise ParameterError(f"{path}: the spectrum file is empty")
        rows = list(csv.reader(lines))
        head = [word.strip() for word in rows[0]]
        missing = [name for name in SPECTRA_COLUMNS if name not in head]
        if missing:
            raise ParameterError(f"{path}: no column {', '.join(missing)}")
        if len(rows) < 3:
            raise ParameterError(f"{path}: {len(rows) - 1} rows, at least two needed")
        columns = {name: [] for name in SPECTRA_COLUMNS}
        for number, row in enumerate(rows[1:], start=2):
            if len(row) != len(head):
                raise ParameterError(f"{path}, row {number}: {len(row)} fields for {len(head)} columns")
            for name in SPECTRA_COLUMNS:
                try:
                    columns[name].append(float(row[head.index(name)]))
                except ValueError:
                    raise ParameterError(f"{path}, row {number}: {row[head.index(name)]!r} is not a number") from None
        try:
            return cls(columns["frequency_hz"], columns["mirror_a2_per_hz"], columns["branch_a2_per_hz"])
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def text(self, title):
        out = io.StringIO()
        out.write(f"# {title}\n")
        out.write(",".join(SPECTRA_COLUMNS) + "\n")
        for row in zip(self.frequency, self.mirror, self.branch):
            out.write(",".join(f"{value:.6e}" for value in row) + "\n")
        return out.getvalue()


@dataclass
class RangeParameters:
    """Block-run tables of one range."""

    name: str
    f_clock_hz: float
    i_discharge_a: float
    sensor_a: list
    volts_v: list
    net_current_a: list
    packet_volts_v: list
    packet_after_idle_c: list
    packet_after_packet_c: list
    comparator_rise_v: float
    comparator_fall_v: float
    comparator_delay_s: float

    def __post_init__(self):
        where = f"range {self.name}"
        for key in ("f_clock_hz", "i_discharge_a", "comparator_rise_v", "comparator_fall_v", "comparator_delay_s"):
            setattr(self, key, _finite(f"{where}, {key}", getattr(self, key)))
        if self.f_clock_hz <= 0 or self.i_discharge_a <= 0:
            raise ParameterError(f"{where}: f_clock_hz and i_discharge_a must be positive")
        self.sensor_a = _increasing(f"{where}, sensor_a", self.sensor_a)
        self.volts_v = _increasing(f"{where}, volts_v", self.volts_v)
        self.packet_volts_v = _increasing(f"{where}, packet_volts_v", self.packet_volts_v)

        # check that the tables span the full range, end points included, and the working window
        low, high = RANGES[self.name]["full_range"] if self.name in RANGES else (None, None)
        if low is not None and (self.sensor_a[0] > low or self.sensor_a[-1] < high):
            raise ParameterError(f"{where}: sensor_a spans {self.sensor_a[0]:g} to {self.sensor_a[-1]:g} A, "
                                 f"not the full range {low:g} to {high:g} A")
        if self.volts_v[0] > WINDOW[0] + 1e-9 or self.volts_v[-1] < WINDOW[1] - 1e-9:
            raise ParameterError(f"{where}: volts_v spans {self.volts_v[0]:g} to {self.volts_v[-1]:g} V, "
                                 f"not the window {WINDOW[0]} to {WINDOW[1]} V")

        # check the net current, one row a sensor current and one column a voltage
        if not isinstance(self.net_current_a, list) or len(self.net_current_a) != len(self.sensor_a):
            raise ParameterError(f"{where}: net_current_a needs one row for each of the {len(self.sensor_a)} sensor currents")
        rows = []
        for row in self.net_current_a:
            if not isinstance(row, list) or len(row) != len(self.volts_v):
                raise ParameterError(f"{where}: each row of net_current_a needs {len(self.volts_v)} values")
            rows.append([_finite(f"{where}, net_current_a", value) for value in row])
        self.net_current_a = rows

        # check the packets, one positive charge a packet voltage
        for key in ("packet_after_idle_c", "packet_after_packet_c"):
            values = getattr(self, key)
            if not isinstance(values, list) or len(values) != len(self.packet_volts_v):
                raise ParameterError(f"{where}: {key} needs {len(self.packet_volts_v)} values")
            values = [_finite(f"{where}, {key}", value) for value in values]
            if min(values) <= 0:
                raise ParameterError(f"{where}: {key} holds a charge that is not positive")
            setattr(self, key, values)

        # check the comparator
        if self.comparator_rise_v < self.comparator_fall_v:
            raise ParameterError(f"{where}: the comparator's rising trip {self.comparator_rise_v:g} V lies below "
                                 f"its falling trip {self.comparator_fall_v:g} V")
        if not 0 <= self.comparator_delay_s < 0.5 / self.f_clock_hz:
            raise ParameterError(f"{where}: comparator delay {self.comparator_delay_s:g} s is not within half a clock period")


@dataclass
class Parameters:
    """The model's parameters at one corner."""

    corner: dict
    low: RangeParameters
    high: RangeParameters
    spectra: Spectra
    source: str = field(default="")

    def range(self, name):
        if name not in RANGES:
            raise ParameterError(f"no range {name!r}; the ranges are low and high")
        return getattr(self, name)

    @classmethod
    def from_tables(cls, ranges, spectra, corner, source=""):
        missing = [name for name in RANGES if name not in ranges]
        if missing:
            raise ParameterError(f"no table for range {', '.join(missing)}")
        built = {}
        for name in RANGES:
            table = ranges[name]
            if not isinstance(table, dict):
                raise ParameterError(f"range {name}: not a table")
            absent = [key for key in RANGE_KEYS if key not in table]
            unknown = [key for key in table if key not in RANGE_KEYS]
            if absent or unknown:
                raise ParameterError(f"range {name}: " + "; ".join(
                    part for part in (f"missing {', '.join(absent)}" if absent else "",
                                      f"unknown {', '.join(unknown)}" if unknown else "") if part))
            built[name] = RangeParameters(name, **table)
        return cls(dict(corner), built["low"], built["high"], spectra, source)

    @classmethod
    def read(cls, path=TYPICAL):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such parameter file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        try:
            spectra_name = data["noise"]["spectra"]
            corner = data["corner"]
        except (KeyError, TypeError):
            raise ParameterError(f"{path}: needs the tables [corner] and [noise] with spectra = FILE") from None
        if not isinstance(spectra_name, str) or "/" in spectra_name:
            raise ParameterError(f"{path}: spectra must name a file beside the parameter file")
        try:
            return cls.from_tables({name: data.get(name) for name in RANGES if name in data},
                                   Spectra.read(path.parent / spectra_name), corner, str(path))
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def write(self, path, generator):
        """The parameter file and its spectrum file beside it; the first line of each names the generator."""
        path = Path(path)
        spectra = path.with_name(path.stem + "_noise.csv")
        corner = self.corner
        title = (f"Generated by {generator}; do not edit. Block runs at corner {corner.get('corner') or '?'} "
                 f"({corner.get('process') or '?'}, {corner.get('vdd') or '?'} V, {corner.get('temp') or '?'} C).")
        lines = [f"# {title}", "", "[corner]"]
        lines += [f'{key} = "{value}"' for key, value in corner.items()]
        lines += ["", "[noise]", f'spectra = "{spectra.name}"']
        for name in RANGES:
            table = self.range(name)
            lines += ["", f"[{name}]"]
            for key in RANGE_KEYS:
                value = getattr(table, key)
                if key == "net_current_a":
                    rows = ",\n".join("  [" + ", ".join(f"{item:.6e}" for item in row) + "]" for row in value)
                    lines.append(f"{key} = [\n{rows},\n]")
                elif isinstance(value, list):
                    lines.append(f"{key} = [" + ", ".join(f"{item:.6e}" for item in value) + "]")
                else:
                    lines.append(f"{key} = {value:.6e}")
        path.write_text("\n".join(lines) + "\n")
        spectra.write_text(self.spectra.text(title))
        return path


def main(argv=None):
    """python -m imara.parameters copy SOURCE TARGET GENERATOR: a checked copy of a parameter file under a new first line."""
    import sys

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4 or argv[0] != "copy":
        print("usage: python -m imara.parameters copy SOURCE TARGET GENERATOR", file=sys.stderr)
        return 2
    _, source, target, generator = argv
    try:
        found = Parameters.read(source)
        Path(target).parent.mkdir(parents=True, exist_ok=True)
        written = found.write(target, generator)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"parameters of corner {found.corner.get('corner')} written to {written} and {written.with_name(written.stem + '_noise.csv')}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
