"""Known-answer tests of the pulse-train measurements."""

import pytest

from imara import measure
from imara.units import parse_si
from imara.waveform import WaveformError, read_wrdata

from pulse_train import train, write_wrdata

F_CLOCK = 50e3
VDD = 1.2


def every(n, clocks, start=0):
    return [k >= start and (k - start) % n == 0 for k in range(clocks)]


def analyse(flags):
    wave = train(flags, F_CLOCK, VDD)
    clocks = measure.clocking(wave["time"], wave["v(clk_pin)"], wave["v(dis)"], VDD)
    pulses = measure.crossings(wave["time"], wave["v(pulse)"], VDD / 2)
    return wave, clocks, pulses


def test_quarter_duty_gives_quarter_clock_rate():
    # discharge every fourth clock from clock 2: the record holds exactly 100 pulses at f_CLK / 4
    wave, clocks, pulses = analyse(every(4, 420, start=2))
    assert clocks.period == pytest.approx(1 / F_CLOCK, rel=1e-9)
    assert pulses == pytest.approx(wave["pulse_rises"], abs=1e-12)
    record = measure.record(pulses, clocks)
    assert record.start == pytest.approx(wave["pulse_rises"][0], abs=1e-12)
    assert record.count == 100
    assert record.frequency == pytest.approx(F_CLOCK / 4, rel=1e-9)
    assert measure.error_pct(record.frequency, measure.ideal_frequency(F_CLOCK, 10e-9, 40e-9)) == pytest.approx(0, abs=1e-6)


def test_overloaded_start_is_not_settled():
    # discharge three clocks in a row after one idle clock, then every fifth clock
    flags = [False, True, True, True] + every(5, 420, start=2)
    wave, clocks, pulses = analyse(flags)
    first = measure.first_settled_pulse(pulses, clocks)
    assert pulses[first] == pytest.approx(wave["pulse_rises"][3], abs=1e-12)
    assert clocks.index(pulses[first]) == 6


def test_lone_first_pulse_after_reset_counts_when_no_overload_follows():
    flags = [False, True] + every(10, 430, start=5)
    wave, clocks, pulses = analyse(flags)
    assert clocks.index(pulses[measure.first_settled_pulse(pulses, clocks)]) == 1


def test_loop_that_never_leaves_overload_has_no_settled_pulse():
    flags = [False] + [True] * 60
    wave, clocks, pulses = analyse(flags)
    assert measure.first_settled_pulse(pulses, clocks) is None
    with pytest.raises(measure.MeasureError):
        measure.record(pulses, clocks)


def test_frequency_error_sign_and_size():
    assert measure.error_pct(10.5, 10.0) == pytest.approx(5.0)
    assert measure.error_pct(9.5, 10.0) == pytest.approx(-5.0)
    with pytest.raises(measure.MeasureError):
        measure.error_pct(1.0, 0.0)


def test_gain_error_in_both_orders():
    # ideal slope f_CLK / I_B = 1.25e12 Hz/A; a 2 % steeper slope reads +2 %
    low, high = (5e-9, 6250.0), (10e-9, 6250.0 + 1.02 * 6250.0)
    assert measure.gain_error_pct([low, high], 50e3, 40e-9) == pytest.approx(2.0, abs=1e-9)
    assert measure.gain_error_pct([high, low], 50e3, 40e-9) == pytest.approx(2.0, abs=1e-9)
    flatter = (10e-9, 6250.0 + 0.97 * 6250.0)
    assert measure.gain_error_pct([flatter, low], 50e3, 40e-9) == pytest.approx(-3.0, abs=1e-9)


def test_worst_margin_in_both_orders():
    assert measure.worst([12.0, -3.5]) == -3.5
    assert measure.worst([-3.5, 12.0]) == -3.5
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_window_margin_nearest_edge():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.window_margin_mv(time, [0.40, 0.50, 0.70, 0.60], 0.0, 3.0) == pytest.approx(50.0)
    assert measure.window_margin_mv(time, [0.45, 0.50, 0.74, 0.60], 0.0, 3.0) == pytest.approx(10.0)
    assert measure.window_margin_mv(time, [0.30, 0.50, 0.60, 0.60], 0.0, 3.0) == pytest.approx(-50.0)
    assert measure.window_margin_mv(time, [0.30, 0.50, 0.60, 0.60], 1.0, 3.0) == pytest.approx(150.0)


def test_mean_of_a_ramp():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    assert measure.mean(time, values, 0.0, 2.0) == pytest.approx(1.0)
    assert measure.mean(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.mean(time, values, 1.0, 2.0) == pytest.approx(1.5)


def test_falling_crossings_are_separate():
    time, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, values, 0.5, rising=False) == pytest.approx([1.5])


def test_si_numbers():
    assert parse_si("2n") == pytest.approx(2e-9)
    assert parse_si("37.5n") == pytest.approx(3.75e-8)
    assert parse_si("20m") == pytest.approx(0.02)
    assert parse_si("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        parse_si("2 nano")


def test_wrdata_round_trip(tmp_path):
    wave = train(every(4, 10, start=1), F_CLOCK, VDD)
    path = tmp_path / "wave_10n.txt"
    write_wrdata(path, wave)
    read = read_wrdata(path)
    assert read["v(pulse)"] == pytest.approx(wave["v(pulse)"])


@pytest.mark.parametrize("case", ["empty_wave.txt", "garbled_wave.txt", "short_row_wave.txt", "backwards_wave.txt"])
def test_bad_wave_files_fail(case, cases):
    with pytest.raises(WaveformError):
        read_wrdata(cases / case)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


def test_dis_edge_between_clock_edges_fails():
    wave, clocks, pulses = analyse(every(4, 40, start=2))
    measure.check_synchronous(wave["time"], wave["v(dis)"], clocks, VDD)
    late = train(every(4, 40, start=2), F_CLOCK, VDD, delay=3e-6)
    late_clocks = measure.clocking(late["time"], late["v(clk_pin)"], late["v(dis)"], VDD)
    with pytest.raises(measure.MeasureError, match="not at a rising clock edge"):
        measure.check_synchronous(late["time"], late["v(dis)"], late_clocks, VDD)


def test_dis_edge_slightly_ahead_of_the_clock_is_accepted():
    early = train(every(4, 40, start=2), F_CLOCK, VDD, delay=-4e-9)
    clocks = measure.clocking(early["time"], early["v(clk_pin)"], early["v(dis)"], VDD)
    measure.check_synchronous(early["time"], early["v(dis)"], clocks, VDD)
