"""Decks that the whole-circuit command writes for sign-off."""

from pathlib import Path

import pytest

from imara import whole

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_deck_swaps_models_and_cells(tmp_path):
    text = whole.signoff_deck(ROOT / "benches" / "gain_low.sp", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "kit_typ" not in text and "lib/cells.spice" not in text
    assert f".include {ROOT / 'analog' / 'imara_pulse.spice'}" in text


def test_point_deck_runs_one_current():
    text = whole.signoff_deck(ROOT / "benches" / "gain_low.sp", Path("h"), Path("c"))
    deck = whole.point_deck(text, "10n", "10n")
    assert "is_sensor=10n " in deck
    assert deck.count("\nrun\n") == 1 and "alterparam" not in deck
    assert "wrdata wave_10n.txt v(clk_pin)" in deck and "wave_5n" not in deck


def test_point_deck_without_wave_file_fails():
    with pytest.raises(ValueError):
        whole.point_deck("* title\n.param is_sensor=5n\n.control\nrun\n.endc\n", "5n", "5n")


def test_mismatch_sample_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert whole.main(["gain", "--deck", "benches/gain_low.sp", "--range", "low", "--points", "5n,10n"]) == 3
    assert "mismatch samples are not simulated" in capsys.readouterr().err


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert whole.main(["gain", "--deck", "benches/gain_low.sp", "--range", "low", "--points", "5n,10n"]) == 2


def test_point_deck_sets_the_largest_step():
    text = whole.signoff_deck(ROOT / "benches" / "gain_low.sp", Path("h"), Path("c"))
    deck = whole.point_deck(text, "5n", "5n", max_step=0.01)
    assert "\n.tran 100n {clocks/fclk} 0 {0.01/fclk}\n" in deck


def test_point_deck_without_step_form_fails():
    with pytest.raises(ValueError):
        whole.point_deck("* t\n.param is_sensor=5n\n.tran 1n 1u\n.control\nwrdata w.txt v(a)\n.endc\n", "5n", "5n", max_step=0.01)


class FakeProcess:
    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status


def fake_runs(tmp_path, monkeypatch, texts):
    """Replace ngspice by logs that say, attempt by attempt, how each point ended."""
    started = []

    def start(folder, text, name, attempt):
        started.append((name, attempt))
        log = folder / f"run_{name}.log"
        status, words = texts[name][attempt]
        log.write_text(words)
        return FakeProcess(status), log

    monkeypatch.setattr(whole, "start", start)
    return started


def test_stopped_point_runs_again_with_a_smaller_step(tmp_path, monkeypatch, capsys):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 0.00013, timestep = 3.1e-19\n"
    started = fake_runs(tmp_path, monkeypatch, {"5n": [(1, stop), (0, "ok\n")], "10n": [(0, "ok\n")]})
    assert whole.run_points(tmp_path, "", ["5n", "10n"]) == []
    assert started == [("5n", 0), ("10n", 0), ("5n", 1)]
    output = capsys.readouterr().out
    assert "5n stopped" in output and "ran on attempt 2" in output
    assert (tmp_path / "run_5n.attempt1.log").read_text() == stop


def test_point_that_always_stops_fails(tmp_path, monkeypatch):
    stop = (1, "Timestep too small\n")
    fake_runs(tmp_path, monkeypatch, {"5n": [stop] * len(whole.MAX_STEPS)})
    failures = whole.run_points(tmp_path, "", ["5n"])
    assert len(failures) == 1 and f"attempt {len(whole.MAX_STEPS)} of" in failures[0]


def test_other_ngspice_error_is_not_retried(tmp_path, monkeypatch):
    started = fake_runs(tmp_path, monkeypatch, {"5n": [(1, "Error: unknown subckt\n")]})
    failures = whole.run_points(tmp_path, "", ["5n"])
    assert started == [("5n", 0)] and "exited with 1" in failures[0]
