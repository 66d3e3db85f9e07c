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

    # header row of vector names, then one row a time point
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

    # time must rise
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
