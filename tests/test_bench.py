"""The bench figures printed from whole-circuit waveforms."""

import pytest

from imara import bench

from pulse_train import train, write_wrdata


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            found[name] = float(value)
    return found


def every(n, clocks, start=0):
    return [k >= start and (k - start) % n == 0 for k in range(clocks)]


def test_gain_figures_from_two_runs(tmp_path, capsys):
    # 5 and 10 nA at exactly f_CLK I_S / I_B; vdd 200 nA, vdump 30 nA, iref 40 nA
    write_wrdata(tmp_path / "wave_5n.txt", train(every(8, 420, start=3)), (200e-9, 30e-9, 40e-9))
    write_wrdata(tmp_path / "wave_10n.txt", train(every(4, 420, start=3), integ=0.7), (200e-9, 30e-9, 40e-9))
    assert bench.main(["gain", "--range", "low", "--points", "5n,10n", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["fullscale_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["window_margin_mv"] == pytest.approx(50.0, abs=1e-6)
    assert found["power_uw"] == pytest.approx((270e-9 - 10e-9) * 1.2 * 1e6, rel=1e-6)


def test_slow_train_reads_low(tmp_path, capsys):
    # every fifth clock at 10 nA is f_CLK / 5, 20 % below f_CLK / 4
    write_wrdata(tmp_path / "wave_10n.txt", train(every(5, 420, start=3)))
    assert bench.main(["typ", "--range", "low", "--points", "10n", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["freq_hz"] == pytest.approx(10e3, rel=1e-9)
    assert found["error_pct"] == pytest.approx(-20.0, abs=1e-6)


def test_wrong_clock_rate_fails(tmp_path, capsys):
    write_wrdata(tmp_path / "wave_10n.txt", train(every(4, 420, start=3), f_clock=500e3))
    assert bench.main(["typ", "--range", "low", "--points", "10n", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "clock period" in capsys.readouterr().err


def test_startup_settles_after_overload(tmp_path, capsys):
    write_wrdata(tmp_path / "wave_10n.txt", train([False] + [True] * 20 + every(4, 140, start=2)))
    assert bench.main(["startup", "--range", "low", "--points", "10n", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert figures(capsys.readouterr().out)["settle_clocks"] == 24


def test_startup_with_dead_discharge_never_settles(tmp_path, capsys):
    flags = [False] + [True] * 160
    write_wrdata(tmp_path / "wave_10n.txt", train(flags))
    assert bench.main(["startup", "--range", "low", "--points", "10n", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert figures(capsys.readouterr().out)["settle_clocks"] > 50


def test_startup_that_stops_pulsing_fails(tmp_path, capsys):
    flags = [False, True] + every(4, 40, start=2) + [False] * 120
    write_wrdata(tmp_path / "wave_10n.txt", train(flags))
    bench.main(["startup", "--range", "low", "--points", "10n", "--dir", str(tmp_path), "--vdd", "1.2"])
    assert figures(capsys.readouterr().out)["settle_clocks"] > 50


def test_missing_run_fails(tmp_path, capsys):
    assert bench.main(["gain", "--range", "low", "--points", "5n,10n", "--dir", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_overload_gives_one_edge_a_clock(tmp_path, capsys):
    write_wrdata(tmp_path / "wave_80n.txt", train([False] + [True] * 40))
    assert bench.main(["overload", "--range", "low", "--points", "80n", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert figures(capsys.readouterr().out)["missing_edges"] == 0


def test_overload_with_merged_pulses_misses_edges(tmp_path, capsys):
    # a plain flip-flop output stays high through overload and gives a single edge
    wave = train([False] + [True] * 40)
    wave["v(pulse)"] = wave["v(dis)"]
    write_wrdata(tmp_path / "wave_80n.txt", wave)
    assert bench.main(["overload", "--range", "low", "--points", "80n", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    assert figures(capsys.readouterr().out)["missing_edges"] == 31
