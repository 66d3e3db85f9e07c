"""Figures of the gain mismatch command, from block-run logs with known answers."""

import pytest

from imara import mismatch


def log(cases, name):
    return (cases / name).read_text()


def test_ideal_blocks_give_zero_errors(cases):
    found = mismatch.figures(mismatch.values(log(cases, "mismatch_ideal.log")))
    for range_name in ("low", "high"):
        assert found[f"{range_name}_mirror_error_pct"] == pytest.approx(0, abs=1e-9)
        assert found[f"{range_name}_packet_error_pct"] == pytest.approx(0, abs=1e-9)
        assert found[f"{range_name}_error_pct"] == pytest.approx(0, abs=1e-6)


def test_large_packets_read_the_slope_low(cases):
    # 1.0 pC packets are 25 % above 0.8 pC, so the slope reads exactly 20 % low in both ranges
    found = mismatch.figures(mismatch.values(log(cases, "mismatch_slow_packets.log")))
    for range_name in ("low", "high"):
        assert found[f"{range_name}_packet_error_pct"] == pytest.approx(25, abs=1e-9)
        assert found[f"{range_name}_error_pct"] == pytest.approx(-20, abs=1e-6)


def test_failed_measure_fails(cases):
    with pytest.raises(mismatch.MismatchError, match="failed"):
        mismatch.values(log(cases, "mismatch_failed_measure.log"))


def test_stopped_transient_fails(cases):
    with pytest.raises(mismatch.MismatchError, match="Timestep too small"):
        mismatch.values(log(cases, "mismatch_stopped.log"))


def test_missing_measure_is_named(cases):
    text = "\n".join(line for line in log(cases, "mismatch_ideal.log").splitlines() if not line.startswith("low_packet3"))
    with pytest.raises(mismatch.MismatchError, match="low_packet3"):
        mismatch.figures(mismatch.values(text))


def test_redrawn_devices_fail(cases):
    text = log(cases, "mismatch_ideal.log").replace("mirror_check       =  5.000000e-09", "mirror_check       =  5.010000e-09")
    with pytest.raises(mismatch.MismatchError, match="drew the devices again"):
        mismatch.figures(mismatch.values(text))


def test_deck_keeps_the_order_of_the_top(tmp_path):
    text = mismatch.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    order = [next(word for word in reversed(line.split()) if "=" not in word) for line in text.splitlines() if line.startswith("X")]
    assert order == ["three_electrode_cell", "core", "bias_distributor", "comparator"]
    assert text.count(".include") == 3 and f".include {tmp_path / 'cells.spice'}" in text
    assert ".param vdd" not in text


def test_outside_signoff_refuses(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert mismatch.main([]) == 2
    assert "runs under signoff" in capsys.readouterr().err


def every(n, clocks, start=0):
    return [k >= start and (k - start) % n == 0 for k in range(clocks)]


def test_whole_circuit_error_from_two_runs(tmp_path):
    # every eighth and every fourth clock: exactly f_CLK I_S / I_B at 5 and 10 nA
    from pulse_train import train, write_wrdata
    write_wrdata(tmp_path / "wave_5n.txt", train(every(8, 420, start=3)))
    write_wrdata(tmp_path / "wave_10n.txt", train(every(4, 420, start=3)))
    assert mismatch.whole_error(tmp_path, "low", 400) == pytest.approx(0, abs=1e-6)

    # one clock in five at 10 nA instead of one in four reads the slope 40 % low
    write_wrdata(tmp_path / "wave_10n.txt", train(every(5, 420, start=3)))
    assert mismatch.whole_error(tmp_path, "low", 400) == pytest.approx(-40, abs=1e-6)


def test_whole_circuit_error_needs_both_runs(tmp_path):
    from pulse_train import train, write_wrdata
    from imara.waveform import WaveformError
    write_wrdata(tmp_path / "wave_5n.txt", train(every(8, 420, start=3)))
    with pytest.raises(WaveformError):
        mismatch.whole_error(tmp_path, "low", 400)


def test_probe_deck_prints_every_probe(tmp_path):
    probes = ("xcore.x0.nsg13_lv_pmos", "xcore.x5.nsg13_lv_nmos", mismatch.COMPARATOR_PROBE)
    text = mismatch.probe_deck(mismatch.deck(tmp_path / "h", tmp_path / "c"), "xdut.", probes)
    assert text.count("[delvto]") == len(probes) and "tran" not in text.split(".control")[1]
    printed = "\n".join(f"@n.xdut.{name}[delvto] = 1.0e-03" for name in probes[:-1])
    with pytest.raises(mismatch.MismatchError, match="probe draws"):
        mismatch.draws(printed, probes)


def test_core_probes_spread_over_the_extraction(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n.subckt core a b vdd vss\n"
                       + "".join(f"X{k} a b vss vss sg13_lv_nmos w=1u l=1u\n" for k in range(5))
                       + "X9 a b cap_cmim w=1u l=1u\nC0 a vss 1f\n.ends\n")
    assert mismatch.core_probes(netlist) == ("xcore.x0.nsg13_lv_nmos", "xcore.x2.nsg13_lv_nmos", "xcore.x4.nsg13_lv_nmos",
                                            mismatch.COMPARATOR_PROBE)
    netlist.write_text("* no core\n.subckt other a b\n.ends\n")
    with pytest.raises(mismatch.MismatchError, match="no core"):
        mismatch.core_probes(netlist)


@pytest.mark.parametrize("arguments", [["--seeds", "x"], ["--seeds", "0"], ["--ranges", "mid"], ["--record", "5"]])
def test_loop_refuses_bad_arguments(arguments, tmp_path):
    with pytest.raises(SystemExit):
        mismatch.main(["loop", "--out", str(tmp_path), *arguments])
    assert not (tmp_path / "results.csv").exists()


STEPS = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
         "Warning: True gmin stepping failed", "Note: Starting source stepping", "Warning: source stepping failed"]


def test_operating_point_found_by_the_transient_op_is_kept():
    text = "\n".join(STEPS + ["Note: Transient op started", "Note: Transient op finished successfully", "mirror_5n_400 = 5.0e-09"])
    assert mismatch.values(text) == {"mirror_5n_400": 5.0e-09}


def test_operating_point_that_no_method_finds_fails():
    text = "\n".join(STEPS + ["Note: Transient op started", " Reference value :  6.00000e-01", "mirror_5n_400 = 5.0e-09"])
    with pytest.raises(mismatch.MismatchError, match="stepping failed"):
        mismatch.values(text)
    with pytest.raises(mismatch.MismatchError, match="stepping failed"):
        mismatch.values("\n".join(STEPS))


def test_mirror_far_from_its_input_is_a_wrong_operating_point(cases):
    text = log(cases, "mismatch_ideal.log")
    wrong = "\n".join(line.replace("5.000000e-09", "1.000000e-08", 1) if line.startswith(("mirror_5n_400", "mirror_check")) else line
                      for line in text.splitlines())
    with pytest.raises(mismatch.MismatchError, match="operating point is wrong"):
        mismatch.figures(mismatch.values(wrong))


def test_operating_point_found_by_source_stepping_is_kept():
    text = "\n".join(STEPS[:4] + ["Note: Starting source stepping", "Note: Source stepping completed", "mirror_5n_400 = 5.0e-09"])
    assert mismatch.values(text) == {"mirror_5n_400": 5.0e-09}
