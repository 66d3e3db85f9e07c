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


def test_unsettled_packets_fail(cases):
    # 0.56 pC against two of 0.92 pC lies 30 % below their mean of 0.8 pC
    text = log(cases, "mismatch_ideal.log")
    charges = {"low_packet1": "5.600000e-13", "low_packet2": "9.200000e-13", "low_packet3": "9.200000e-13"}
    wrong = "\n".join(line.replace("8.000000e-13", charges.get(line.split()[0], "8.000000e-13")) if line.strip() else line
                      for line in text.splitlines())
    with pytest.raises(mismatch.MismatchError, match=r"low-range packets .* by up to -30.0 %, so the current into integ had not settled"):
        mismatch.figures(mismatch.values(wrong))

    # 0.796 pC against two of 0.8 pC, 0.33 % below their mean, is still a measurement
    charges = {"high_packet1": "7.960000e-13"}
    near = "\n".join(line.replace("8.000000e-13", charges.get(line.split()[0], "8.000000e-13")) if line.strip() else line
                     for line in text.splitlines())
    assert mismatch.figures(mismatch.values(near))["high_packet_spread_pct"] == pytest.approx((0.796 / (2.396 / 3) - 1) * 100, abs=1e-6)


def test_record_that_cannot_be_stepped_names_its_range(cases):
    # packets of 0.1 pC discharge on every clock at 100 nA, so the high-range record never settles
    text = log(cases, "mismatch_ideal.log")
    wrong = "\n".join(line.replace("8.000000e-13", "1.000000e-13") if line.startswith("high_packet") else line for line in text.splitlines())
    with pytest.raises(mismatch.MismatchError, match=r"high-range record stepped from packets of 1e-13 C, -87.5 %"):
        mismatch.figures(mismatch.values(wrong))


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


# Statistics and record of the runs at the corners
CONDITIONS = {"typ": ("tt", 1.2, 27), "slow": ("ss", 1.08, 0), "fast": ("ff", 1.32, 70)}
CORE = ".subckt core we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd vss\n.ends core\n"


def figures_log(number, figures):
    lines = [f"sample {number}: simulating the input mirror, bias distributor and discharge mirror",
             f"sample {number}: blocks simulated in 40.0 s, records stepped"]
    return "\n".join(lines + [f"{name} = {value:.5f}" for name, value in figures.items()]) + "\n"


def sample_values(corner, number):
    """Gain errors 0.1 (k - 10.5) %, mirror errors 0.05 k %, I_B errors equal to them at slow and opposite at fast."""
    mirror = 0.05 * number
    values = {}
    for range_name in ("low", "high"):
        values[f"{range_name}_mirror_error_pct"] = mirror
        values[f"{range_name}_packet_error_pct"] = -mirror if corner == "fast" else mirror
        values[f"{range_name}_packet_spread_pct"] = 0.001
        values[f"{range_name}_error_pct"] = 0.1 * (number - 10.5)
    return values


def write_sample(reports, corner, number, log=None, conditions=None, seed=None, core=CORE):
    folder = reports / corner / "spec" / "gain_mismatch" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    process, vdd, temp = conditions or CONDITIONS[corner]
    (folder / "header.spice").write_text(f"* {corner} sample {number}\n.lib /kit/cornerMOSlv.lib mos_{process}_mismatch\n"
                                         f".option seed={seed or number} \n.temp {temp}\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(f"* cells\n{core}")
    (folder / "command.log").write_text(figures_log(number, sample_values(corner, number)) if log is None else log)
    return folder


def write_reports(reports, corners=("slow", "fast"), count=20):
    for corner in corners:
        for number in range(1, count + 1):
            write_sample(reports, corner, number)


def run_corners(tmp_path, monkeypatch, *extra, corners="slow,fast"):
    monkeypatch.setattr(mismatch, "provenance", lambda: ("abc1234", []))
    record = tmp_path / "record.rst"
    status = mismatch.main(["corners", "--reports", str(tmp_path / "reports"), "--corners", corners, "--record", str(record),
                            "--made-by", "make mismatch-corners", *extra])
    return status, record


def test_spread_of_known_values():
    # sample sigma of 1 to 5 is sqrt(2.5); the population sigma, sqrt(2), would be 11 % low
    for values in ([1, 2, 3, 4, 5], [5, 4, 3, 2, 1], [3, 5, 1, 4, 2]):
        found = mismatch.spread(values)
        assert found.count == 5 and found.mean == pytest.approx(3, abs=1e-12)
        assert found.sigma == pytest.approx(2.5 ** 0.5, rel=1e-9)
        assert found.low == pytest.approx(3 - 3 * 2.5 ** 0.5, rel=1e-9)
        assert found.high == pytest.approx(3 + 3 * 2.5 ** 0.5, rel=1e-9)
        assert (found.least, found.largest) == (1, 5)
    assert mismatch.spread([-2.0, -4.0]).mean == pytest.approx(-3)
    assert mismatch.spread([1.0]) is None


def test_correlation_of_known_sets():
    first = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert mismatch.correlation(first, [2 * value + 1 for value in first]) == pytest.approx(1, abs=1e-12)
    assert mismatch.correlation(first, [-3 * value for value in first]) == pytest.approx(-1, abs=1e-12)
    assert mismatch.correlation(first, [2.0, 1.0, 4.0, 3.0, 5.0]) == pytest.approx(0.8, abs=1e-12)
    assert mismatch.correlation(first, [4.0, 5.0, 2.0, 3.0, 1.0]) == pytest.approx(-0.8, abs=1e-12)


@pytest.mark.parametrize("first, second", [([1.0, 2.0, 3.0], [1.0, 1.0, 1.0]), ([1.0, 2.0], [1.0, 2.0]), ([1.0, 2.0, 3.0], [1.0, 2.0])])
def test_correlation_refuses_what_it_cannot_compute(first, second):
    with pytest.raises(mismatch.MismatchError):
        mismatch.correlation(first, second)


def test_bound_of_uncorrelated_samples():
    # exact 5 % bound for 20 samples is 0.4438
    assert mismatch.uncorrelated_bound(20) == pytest.approx(0.4438, abs=0.002)
    assert mismatch.uncorrelated_bound(10) > mismatch.uncorrelated_bound(20)
    with pytest.raises(mismatch.MismatchError):
        mismatch.uncorrelated_bound(3)


def gain_row(corner, low, high):
    row = mismatch.RangeRow(corner, "low")
    row.gain = mismatch.Spread(20, (low + high) / 2, (high - low) / 6, low, high)
    return row


def test_nearest_row_to_the_limits_in_either_order():
    limits = {"low": (-4.0, 4.0), "high": (-4.0, 4.0)}
    wide, narrow = gain_row("slow", -3.5, 2.0), gain_row("fast", -1.0, 1.0)
    assert mismatch.nearest([wide, narrow], limits) is wide
    assert mismatch.nearest([narrow, wide], limits) is wide
    outside, inside = gain_row("slow", -4.5, 0.0), gain_row("fast", -3.9, 3.9)
    assert mismatch.nearest([outside, inside], limits) is outside
    assert mismatch.nearest([inside, outside], limits) is outside
    assert mismatch.margin(outside, limits) == pytest.approx(-0.5)


def test_limits_come_from_the_locked_rows():
    limits, corners = mismatch.mismatch_limits()
    assert limits == {"low": (-4.0, 4.0), "high": (-4.0, 4.0)}
    assert {name: (corner["process"], corner["vdd"], corner["temp"]) for name, corner in corners.items()} == CONDITIONS


def test_corners_give_statistics_and_correlations(tmp_path, monkeypatch, capsys):
    print("corners: 20 samples at slow and fast, block errors equal at slow and opposite at fast")
    write_reports(tmp_path / "reports")
    status, record = run_corners(tmp_path, monkeypatch, "--simulation", "signoff sim CONFIG gain_mismatch --corner CORNER")
    out = capsys.readouterr().out
    assert status == 0

    # 0.1 (k - 10.5) for k = 1 to 20: mean 0, sample sigma 0.1 sqrt(35)
    sigma = 0.1 * 35 ** 0.5
    for corner, sign in (("slow", "+"), ("fast", "-")):
        for range_name in ("low", "high"):
            assert (f"{corner}, {range_name} range: gain error mean +0.000 %, sigma {sigma:.3f} %, 3 sigma {-3 * sigma:+.3f} to "
                    f"{3 * sigma:+.3f} %, samples -0.950 to +0.950 %; mirror and I_B errors correlate at {sign}1.000") in out
    text = record.read_text()
    assert text.startswith(".. Generated by python3 -m imara.mismatch corners, run by make mismatch-corners; do not edit.")
    assert "commit abc1234," in text and "``signoff sim CONFIG gain_mismatch --corner CORNER``" in text
    assert "within the specification's ±4 %" in text and "Every sample gave a value." in text
    assert "so its input stage is the first one" in text
    assert "     - 20 of 20\n     - +0.00\n     - 0.59\n     - -1.77\n     - +1.77\n     - -0.95\n     - +0.95" in text
    assert text.count("     - +1.00\n     - ±0.44") == 2 and text.count("     - -1.00\n     - ±0.44") == 2
    assert "lies beyond the bound that uncorrelated samples exceed 5 % of the time in slow in the low range (+1.00)" in text
    assert "     - ss, 1.08 V, 0 C\n     - 1 to 20" in text


def test_range_outside_the_limits_is_named(tmp_path, monkeypatch):
    reports = tmp_path / "reports"
    for number in range(1, 21):
        log = figures_log(number, sample_values("slow", number) | {"high_error_pct": 0.5 * (number - 10.5)})
        write_sample(reports, "slow", number, log=log)
    status, record = run_corners(tmp_path, monkeypatch, corners="slow")
    assert status == 0
    assert "At 3 sigma, slow in the high range (-8.87 to +8.87 %) lies outside the specification's ±4 %." in record.read_text()


def test_second_input_stage_is_named(tmp_path, monkeypatch):
    reports = tmp_path / "reports"
    for number in range(1, 21):
        write_sample(reports, "slow", number, core=CORE.replace(" vdd vss", " vwe vdd vss", 1))
    status, record = run_corners(tmp_path, monkeypatch, corners="slow")
    assert status == 0 and "so its input stage is the second one" in record.read_text()


FAILED_LOG = ("sample 7: simulating the input mirror, bias distributor and discharge mirror\n"
              "error: mirror current at 5nA is more than 20% from I_S: [(0.4, -5.8e-05)], so the operating point is wrong\n")


@pytest.mark.parametrize("log, reason", [
    (FAILED_LOG, "so the operating point is wrong"),
    (figures_log(7, sample_values("slow", 7)).replace("low_error_pct = -0.35000", "low_error_pct = nan"), "unparsed figure line"),
    ("\n".join(figures_log(7, sample_values("slow", 7)).splitlines()[:4]) + "\n", "the log ends without"),
    ("", "the log ends without"),
    (figures_log(7, sample_values("slow", 7)) + "low_error_pct = 1.00000\n", "printed twice"),
])
def test_sample_without_a_value_fails_by_its_seed(tmp_path, monkeypatch, capsys, log, reason):
    reports = tmp_path / "reports"
    for number in range(1, 21):
        write_sample(reports, "slow", number, log=log if number == 7 else None, seed=100 + number)
    status, record = run_corners(tmp_path, monkeypatch, corners="slow")
    error = capsys.readouterr().err
    assert status == 1
    assert "slow sample 7 (seed 107) gave no value" in error and reason in error and "value: error:" not in error
    text = record.read_text()
    assert "- slow, sample 7 (seed 107): " in text and "     - 19 of 20" in text
    assert "Of the 20 samples, 1 gave no value" in text


def test_missing_sample_folder_fails(tmp_path, monkeypatch, capsys):
    reports = tmp_path / "reports"
    for number in range(1, 21):
        if number != 12:
            write_sample(reports, "slow", number)
    status, record = run_corners(tmp_path, monkeypatch, corners="slow")
    assert status == 1 and "slow sample 12 (seed unknown) gave no value: no run folder" in capsys.readouterr().err
    assert "- slow, sample 12 (seed unknown): no run folder" in record.read_text()


def test_missing_report_fails_and_keeps_the_old_record(tmp_path, monkeypatch, capsys):
    write_reports(tmp_path / "reports", corners=("slow",))
    (tmp_path / "record.rst").write_text("old record\n")
    status, record = run_corners(tmp_path, monkeypatch)
    assert status == 2 and "fast" in capsys.readouterr().err
    assert record.read_text() == "old record\n"


@pytest.mark.parametrize("garble", ["other corner", "extra sample", "shared seed", "stray file", "no seed", "no core"])
def test_garbled_report_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, garble):
    reports = tmp_path / "reports"
    for number in range(1, 21):
        conditions = CONDITIONS["fast"] if garble == "other corner" and number == 3 else None
        seed = 5 if garble == "shared seed" and number == 4 else None
        write_sample(reports, "slow", number, conditions=conditions, seed=seed, core="* none\n" if garble == "no core" else CORE)
    bench_folder = reports / "slow" / "spec" / "gain_mismatch"
    if garble == "extra sample":
        write_sample(reports, "slow", 21)
    if garble == "stray file":
        (bench_folder / "notes.txt").write_text("x\n")
    if garble == "no seed":
        header = bench_folder / "slow_sample_9" / "header.spice"
        header.write_text(header.read_text().replace(".option seed=9", "* no seed"))
    status, record = run_corners(tmp_path, monkeypatch, corners="slow")
    assert status == 2 and capsys.readouterr().err.startswith("error: ")
    assert not record.exists()


@pytest.mark.parametrize("arguments", [["--samples", "3"], ["--corners", "slow,slow"], ["--corners", " "]])
def test_corners_refuse_bad_arguments(arguments, tmp_path):
    with pytest.raises(SystemExit):
        mismatch.main(["corners", "--reports", str(tmp_path), "--record", str(tmp_path / "record.rst"), *arguments])
    assert not (tmp_path / "record.rst").exists()
