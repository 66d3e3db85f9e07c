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
