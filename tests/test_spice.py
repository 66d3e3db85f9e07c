"""The ngspice runner, on a stand-in ngspice that writes to both streams."""

import json
import os
import sys

import pytest

from imara import cosim, mismatch, spice, stability, whole

ROOT = stability.ROOT
CASES = ROOT / "tests" / "cases"

# The stand-in takes the first plan entry whose key is in its deck or in the name of its folder,
# writes the entry's pieces to stdout and stderr in turn, and exits with the entry's status.
STAND_IN = """\
import json, os, pathlib, sys
pathlib.Path("arguments.json").write_text(json.dumps(sys.argv[1:]))
where = pathlib.Path(sys.argv[-1]).read_text() + pathlib.Path.cwd().name
for key, pieces, status in json.loads(os.environ["STAND_IN_PLAN"]):
    if key in where:
        for stream, text in pieces:
            getattr(sys, stream).write(text)
            getattr(sys, stream).flush()
        sys.exit(status)
sys.exit("no plan entry for this deck")
"""

DECK = """* deck
.param is_sensor=10n fclk=50k
.tran 100n {4/fclk} 0 {0.0125/fclk}
.control
run
wrdata wave.txt v(pulse)
.endc
.end
"""

STOP = "doAnalyses: TRAN:  Timestep too small; time = 0.00013, timestep = 3.1e-19\n"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put the stand-in first on PATH; the returned function sets its plan."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n{STAND_IN}")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def plan(*entries):
        monkeypatch.setenv("STAND_IN_PLAN", json.dumps(entries))

    return plan


def deck_folder(tmp_path, name="deck", text="* deck\n.end\n"):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / f"{name}.sp").write_text(text)
    return folder


def test_note_on_stderr_stays_out_of_a_stdout_line(tmp_path, stand_in):
    # write a note between the two halves of a measure line
    stand_in(["", [["stdout", "gain_pct = "], ["stderr", "Note: a note\n"], ["stdout", "1.5\n"]], 0])
    folder = deck_folder(tmp_path)
    status, output, notes = spice.ngspice(folder, "deck")
    assert (status, output, notes) == (0, "gain_pct = 1.5\n", "Note: a note\n")
    assert (folder / "deck.log").read_text() == output and (folder / "deck.err").read_text() == notes
    assert json.loads((folder / "arguments.json").read_text()) == ["-b", "deck.sp"]


def test_background_run_writes_its_raw_file_name(tmp_path, stand_in):
    stand_in(["", [["stdout", "done\n"]], 3])
    folder = deck_folder(tmp_path, "run")
    run = spice.start(folder, "run", os.environ | {"EXTRA": "1"}, raw="wave.raw")
    assert run.wait() == 3 and run.poll() == 3
    assert run.texts() == ("done\n", "")
    assert json.loads((folder / "arguments.json").read_text()) == ["-b", "-r", "wave.raw", "run.sp"]


def test_error_on_stderr_fails_every_check(tmp_path, stand_in):
    stand_in(["", [["stdout", "input_pm_deg = 60.8\n"], ["stderr", "Error: no such vector vout\n"]], 0])
    folder = deck_folder(tmp_path)
    status, output, notes = spice.ngspice(folder, "deck")
    assert "Error" not in output

    # check each reader of a run
    assert whole.outcome(spice.start(folder, "deck"), folder / "deck.log")[0] == "failed"
    with pytest.raises(stability.StabilityError, match="no such vector"):
        stability.check_log(output, status, notes)
    with pytest.raises(mismatch.MismatchError, match="no such vector"):
        mismatch.checked_values(output, notes)


def test_stop_on_stderr_is_simulated_again(tmp_path, stand_in, capsys):
    stand_in(["0.0125/fclk", [["stdout", "first\n"], ["stderr", STOP]], 1], ["", [["stdout", "second\n"]], 0])
    assert whole.run_points(tmp_path, DECK, ["5n"]) == []
    assert "5n stopped (doAnalyses: TRAN:  Timestep too small" in capsys.readouterr().out

    # keep the first attempt's streams beside the second's
    assert (tmp_path / "run_5n.attempt1.err").read_text() == STOP
    assert (tmp_path / "run_5n.attempt1.log").read_text() == "first\n"
    assert (tmp_path / "run_5n.log").read_text() == "second\n" and (tmp_path / "run_5n.err").read_text() == ""


def test_cosim_run_stopped_on_stderr_is_simulated_again(tmp_path, stand_in, monkeypatch):
    stand_in(["0.0125/fclk", [["stderr", STOP]], 1], ["", [["stdout", "second\n"]], 0])
    monkeypatch.setattr(cosim, "spiceinit", lambda folder: None)
    run = cosim.Run("stand-in", tmp_path / "cosim", DECK, 4, lambda now: now * 50e3)
    cosim.simulate([run])
    assert (run.attempt, run.error) == (1, "")
    assert (run.folder / "run.attempt1.err").read_text() == STOP
    assert json.loads((run.folder / "arguments.json").read_text()) == ["-b", "-r", "wave.raw", "run.sp"]


def test_stability_fails_the_deck_whose_stderr_holds_an_error(tmp_path, stand_in, monkeypatch, capsys):
    stand_in(["stability_input", [["stdout", "input_pm_deg = 60.8\n"], ["stderr", "Error: no such vector vout\n"]], 0],
             ["stability_bias", [["stdout", "bias_pm_deg = 73.1\n"], ["stderr", "Note: a note\n"]], 0])
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text((CASES / "core_extracted.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert stability.main([]) == 1
    captured = capsys.readouterr()
    assert "stability_input.sp: ngspice reported 'Error: no such vector vout'" in captured.err
    assert "bias_pm_deg = 73.1" in captured.out and "input_pm_deg" not in captured.out


def test_absent_ngspice_fails_clearly(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    folder = deck_folder(tmp_path)
    with pytest.raises(spice.SimulatorMissing, match="ngspice is not on PATH"):
        spice.ngspice(folder, "deck")
    assert not (folder / "deck.log").exists()

    # check the commands that start runs
    work = tmp_path / "signoff" / "spec" / "gain"
    work.mkdir(parents=True)
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text((CASES / "core_extracted.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert whole.main(["gain", "--deck", "benches/gain_low.sp", "--range", "low", "--points", "5n"]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main([]) == 1
    assert "cannot run the decks: ngspice is not on PATH" in capsys.readouterr().err
