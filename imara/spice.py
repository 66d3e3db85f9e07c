"""ngspice runs in batch mode."""

import os
import shutil
import subprocess
from pathlib import Path


class SimulatorMissing(FileNotFoundError):
    """No ngspice on the PATH that a run would use."""


class Simulation:
    """One ngspice process on name.sp in folder, its stdout in name.log and its stderr in name.err.

    The two streams go to files of their own because ngspice's notes on stderr can land in the
    middle of a stdout line, such as a measure, when both share one file.
    """

    def __init__(self, folder, name, environment=None, raw=None):
        self.folder = Path(folder)
        self.output = self.folder / f"{name}.log"
        self.notes = self.folder / f"{name}.err"
        program = shutil.which("ngspice", path=(os.environ if environment is None else environment).get("PATH", os.defpath))
        if program is None:
            raise SimulatorMissing(f"ngspice is not on PATH, so {self.folder / name}.sp was not simulated")
        command = [program, "-b", *(["-r", raw] if raw else []), f"{name}.sp"]
        with open(self.output, "w") as output, open(self.notes, "w") as notes:
            self.process = subprocess.Popen(command, cwd=self.folder, env=environment, stdout=output, stderr=notes)

    def poll(self):
        return self.process.poll()

    def wait(self):
        return self.process.wait()

    def texts(self):
        """stdout and stderr of the run as written so far."""
        return self.output.read_text(errors="replace"), self.notes.read_text(errors="replace")


def start(folder, name, environment=None, raw=None):
    """Start ngspice on name.sp in folder in the background."""
    return Simulation(folder, name, environment, raw)


def ngspice(folder, name, environment=None):
    """Run name.sp in folder to the end: exit status, stdout and stderr."""
    run = Simulation(folder, name, environment)
    status = run.wait()
    return (status, *run.texts())


def notes_file(output):
    return Path(output).with_suffix(".err")


def streams(output):
    """stdout of a run from its log, and stderr from the .err file beside it.

    The runner opens both files before ngspice starts, so a log without its .err was not written by
    a run, and it is refused.
    """
    notes = notes_file(output)
    if not notes.is_file():
        raise FileNotFoundError(f"{notes} is missing, so the run's stderr cannot be checked")
    return Path(output).read_text(errors="replace"), notes.read_text(errors="replace")


def lines(output):
    """Lines of a run's stdout, then of its stderr, for the checks that must see both."""
    return [line for text in streams(output) for line in text.splitlines()]


def set_aside(output, name):
    """Rename a run's log and .err to name.log and name.err, so that a new attempt can take their place."""
    output = Path(output)
    notes = notes_file(output)
    output.rename(output.parent / f"{name}.log")
    if notes.is_file():
        notes.rename(output.parent / f"{name}.err")
