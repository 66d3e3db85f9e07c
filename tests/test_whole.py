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
        log.with_suffix(".err").write_text("")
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


DECK = """* deck
.param is_sensor=10n clocks=412
.tran 100n {clocks/fclk} 0 {0.0125/fclk}
.control
run
wrdata wave.txt v(pulse)
.endc
"""


def shared_fake(monkeypatch, status=0, words="ok\n"):
    """ngspice replaced by a log and a wave file for each point."""
    started = []

    def start(folder, text, name, attempt):
        started.append((folder, name))
        (folder / f"wave_{name}.txt").write_text(f"wave of {name}\n")
        log = folder / f"run_{name}.log"
        log.write_text(words)
        log.with_suffix(".err").write_text("")
        return FakeProcess(status), log

    monkeypatch.setattr(whole, "start", start)
    return started


def test_second_bench_takes_the_shared_record(tmp_path, monkeypatch, capsys):
    started = shared_fake(monkeypatch)
    root, first, second = tmp_path / "shared", tmp_path / "gain", tmp_path / "agree"
    first.mkdir()
    second.mkdir()
    assert whole.shared_points(first, DECK, ["10n"], root) == []
    assert whole.shared_points(second, DECK, ["4n", "10n"], root) == []

    # 10n ran once, in its shared folder; both benches hold its wave file
    assert [name for _, name in started] == ["10n", "4n"]
    assert started[0][0].parent == root
    assert (first / "wave_10n.txt").read_text() == (second / "wave_10n.txt").read_text() == "wave of 10n\n"
    assert "same simulation as another bench's" in capsys.readouterr().out


def test_other_decks_are_not_shared(tmp_path, monkeypatch):
    started = shared_fake(monkeypatch)
    root = tmp_path / "shared"
    for deck in (DECK, DECK.replace("clocks=412", "clocks=400")):
        folder = tmp_path / str(len(started))
        folder.mkdir()
        assert whole.shared_points(folder, deck, ["10n"], root) == []
    assert len(started) == 2


def test_included_files_count_by_content_without_comments(tmp_path):
    one, two, other = tmp_path / "one.spice", tmp_path / "two.spice", tmp_path / "other.spice"
    one.write_text("* The cells of bench gain_low\nR1 a b 1k\n")
    two.write_text("* The cells of bench model_agree\nR1 a b 1k\n")
    other.write_text("* The cells of bench gain_low\nR1 a b 2k\n")
    assert whole.identity(f".include {one}\n") == whole.identity(f".include {two}\n")
    assert whole.identity(f".include {one}\n") != whole.identity(f".include {other}\n")


def test_failed_shared_record_fails_both(tmp_path, monkeypatch):
    shared_fake(monkeypatch, status=1, words="Error: unknown subckt\n")
    root, first, second = tmp_path / "shared", tmp_path / "gain", tmp_path / "agree"
    first.mkdir()
    second.mkdir()
    assert len(whole.shared_points(first, DECK, ["10n"], root)) == 1
    failures = whole.shared_points(second, DECK, ["10n"], root)
    assert len(failures) == 1 and "exited with 1" in failures[0] and "shared record" in failures[0]


def test_shared_record_whose_owner_stopped_fails(tmp_path, monkeypatch):
    shared_fake(monkeypatch)
    root, folder = tmp_path / "shared", tmp_path / "agree"
    folder.mkdir()
    place = root / whole.identity(whole.point_deck(DECK, "10n", "10n", whole.MAX_STEPS[0]))
    place.mkdir(parents=True)
    (place / "owner").write_text("999999999")
    failures = whole.shared_points(folder, DECK, ["10n"], root)
    assert len(failures) == 1 and "stopped without a result" in failures[0]
