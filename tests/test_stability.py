"""The stability command: its decks on the sign-off corner and the figures that it reads."""

from pathlib import Path

import pytest

from imara import stability

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def signoff_env(monkeypatch, folder, core="core_extracted.spice"):
    (folder / "header.spice").write_text(".lib cornerMOSlv.lib mos_ff\n.temp 70\n.param vdd=1.32\n")
    (folder / "cells.spice").write_text((CASES / core).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))


def test_input_deck_gets_signoff_models_and_cells(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.32\n")
    text = stability.corner_deck(ROOT / "benches" / "stability_input.sp", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert "kit_typ" not in text and "lib/cells.spice" not in text
    assert f".include {ROOT / 'benches' / 'lib' / 'cell.spice'}" in lines
    assert lines[-2:] == [".param vdd=1.32", ".end"]


def test_split_core_follows_the_cells(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    text = stability.corner_deck(ROOT / "benches" / "stability_input.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                                 [tmp_path / "core_split.spice"])
    lines = text.splitlines()
    assert lines[1:4] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                          f".include {tmp_path / 'core_split.spice'}"]
    assert sum(line.endswith(" core_split") for line in lines) == 2


def test_corner_supply_overrides_the_decks_own(cases, tmp_path):
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_ss\n.param vdd=1.08\n")
    lines = stability.corner_deck(cases / "stability_own_supply.sp", tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert lines.index(".param vdd=1.08", 3) > lines.index(".param vdd=1.2")
    assert lines[-1] == ".end"


def test_figure_is_read_from_a_run(cases):
    log = (cases / "stability_input_run.log").read_text()
    assert stability.figure(log, "input_pm_deg") == pytest.approx(58.084)
    stability.check_log(log, 0)


def test_run_without_crossover_fails(cases):
    log = (cases / "stability_input_no_crossover.log").read_text()
    with pytest.raises(stability.StabilityError, match="no input_pm_deg"):
        stability.figure(log, "input_pm_deg")
    with pytest.raises(stability.StabilityError, match="out of interval"):
        stability.check_log(log, 0)


def test_garbled_figure_fails():
    with pytest.raises(stability.StabilityError, match="not a number"):
        stability.figure("input_pm_deg = nan\n", "input_pm_deg")
    with pytest.raises(stability.StabilityError, match="not a number"):
        stability.figure("input_pm_deg = 5.8e+0x\n", "input_pm_deg")


def test_ngspice_exit_status_fails(cases):
    with pytest.raises(stability.StabilityError, match="exited with 1"):
        stability.check_log((cases / "stability_input_run.log").read_text(), 1)


def test_both_figures_are_printed(cases, tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    logs = {"input_pm_deg": ((cases / "stability_input_run.log").read_text(), 0, ""),
            "bias_pm_deg": ((cases / "stability_bias_run.log").read_text(), 0, "")}
    monkeypatch.setattr(stability, "run_decks", lambda *args: logs)
    assert stability.main([]) == 0
    out = capsys.readouterr().out
    assert "input_pm_deg = 58.08" in out and "bias_pm_deg = 66.53" in out


def test_missing_figure_fails_the_command(cases, tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    logs = {"input_pm_deg": ((cases / "stability_input_no_crossover.log").read_text(), 0, ""),
            "bias_pm_deg": ((cases / "stability_bias_run.log").read_text(), 0, "")}
    monkeypatch.setattr(stability, "run_decks", lambda *args: logs)
    assert stability.main([]) == 1
    captured = capsys.readouterr()
    assert "stability_input.sp" in captured.err
    assert "bias_pm_deg = 66.53" in captured.out and "input_pm_deg" not in captured.out


def test_missing_deck_fails_before_any_run(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setitem(stability.DECKS, "bias_pm_deg", ROOT / "benches" / "no_such_deck.sp")
    monkeypatch.setattr(stability, "run_decks", lambda *args: pytest.fail("a deck was run"))
    assert stability.main([]) == 2
    assert "missing deck benches/no_such_deck.sp" in capsys.readouterr().err


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability.main([]) == 2
    assert "runs under signoff" in capsys.readouterr().err


def test_unreadable_header_fails(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    assert stability.main([]) == 1
    assert "cannot run the decks" in capsys.readouterr().err


def test_split_core_goes_to_the_input_deck_only(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    passed = {}
    logs = {"input_pm_deg": ((CASES / "stability_input_run.log").read_text(), 0, ""),
            "bias_pm_deg": ((CASES / "stability_bias_run.log").read_text(), 0, "")}

    def fake_run(folder, header, netlist, decks, includes):
        passed.update(includes)
        return logs

    monkeypatch.setattr(stability, "run_decks", fake_run)
    assert stability.main([]) == 0
    assert passed == {"input_pm_deg": [tmp_path / "core_split.spice"]}
    assert (tmp_path / "core_split.spice").read_text().splitlines()[1].startswith(".subckt core_split we ")
    assert "X6, X1, X4, X5, X7, X9, X11, X14 moved to sense" in capsys.readouterr().out


def test_core_without_follower_fails_before_any_run(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path, "core_extracted_no_follower.spice")
    monkeypatch.setattr(stability, "run_decks", lambda *args: pytest.fail("a deck was run"))
    assert stability.main([]) == 1
    error = capsys.readouterr().err
    assert "cannot split the core" in error and "found 0 follower(s)" in error
    assert not (tmp_path / "core_split.spice").exists()


def test_unreadable_netlist_fails_before_any_run(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setattr(stability, "run_decks", lambda *args: pytest.fail("a deck was run"))
    assert stability.main([]) == 1
    assert "cannot split the core" in capsys.readouterr().err
