"""Waveform files written by ngspice's wrdata."""

from pathlib import Path


class WaveformError(ValueError):
    """A waveform file that is missing, empty or unreadable."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: empty waveform file")

    # read the header row of vector names, then one row a time point
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector name in header {names}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        for name, value in zip(names, values):
            columns[name].append(value)

    # check that time rises
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: the first column ({names[0]}) does not rise")
    return columns


def column(waveform, name):
    """The vector called name, whatever the case, or a clear error."""
    key = name.lower()
    if key not in waveform:
        raise WaveformError(f"no vector {name} among {', '.join(waveform)}")
    return waveform[key]


def raw_header(lines, source):
    """The lower-case variable names of an ngspice ASCII raw file of one real analysis, and the index of its Values: line."""
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise WaveformError(f"{source}: not an ASCII raw file (no variable count, Variables: or Values:)") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:values_at]):
        raise WaveformError(f"{source}: complex data, where a real analysis was expected")
    names = [line.split()[1].lower() for line in lines[start:values_at] if len(line.split()) >= 2]
    if count < 1 or len(names) != count:
        raise WaveformError(f"{source}: {len(names)} variable names for a count of {count}")
    return names, values_at


def read_raw(path):
    """Read an ngspice ASCII raw file of one real analysis into {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()

    # read the header up to Values:
    names, values_at = raw_header(lines, path)
    count = len(names)
    if count < 2:
        raise WaveformError(f"{path}: one variable only, where a waveform has time and values")

    # read the points of count values, the first line carrying the point's index; a cut last point is dropped
    words = [line.split() for line in lines[values_at + 1:] if line.strip()]
    columns = {name: [] for name in names}
    for first in range(0, len(words) - count + 1, count):
        point = words[first:first + count]
        if len(point[0]) != 2 or any(len(word) != 1 for word in point[1:]):
            raise WaveformError(f"{path}: point {first // count} is not laid out as index, then one value a line")
        try:
            values = [float(point[0][1])] + [float(word[0]) for word in point[1:]]
        except ValueError:
            raise WaveformError(f"{path}: not a number in point {first // count}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    declared = next((line.split(":", 1)[1].strip() for line in lines[:values_at] if line.startswith("No. Points:")), "0")
    if declared not in ("", "0") and int(declared) != len(time):
        raise WaveformError(f"{path}: {len(time)} whole points for {declared} declared")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: the first variable ({names[0]}) does not rise")
    return columns


def last_time(path):
    """The time of the last whole point written so far to an ASCII raw file, or None."""
    try:
        with open(path, "rb") as raw:
            raw.seek(0, 2)
            raw.seek(max(0, raw.tell() - 4096))
            tail = raw.read().decode(errors="replace").splitlines()
    except OSError:
        return None
    for line in reversed(tail[:-1]):
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            try:
                return float(words[1])
            except ValueError:
                return None
    return None
