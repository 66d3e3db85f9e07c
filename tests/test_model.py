"""Known-answer tests of the clock-by-clock model."""

from fractions import Fraction

import pytest

from imara import measure, model

NANO = Fraction(1, 10**9)
PICO = Fraction(1, 10**12)
LOW = {"f_clock": Fraction(50000), "c_int": 4 * PICO, "v_start": Fraction(1, 2), "v_threshold": Fraction(3, 5)}


def exact_gain(points, packet):
    options = {key: value for key, value in LOW.items() if key != "f_clock"}
    return model.gain_error_pct(points, packet, LOW["f_clock"], 40 * NANO, **options)


def test_ideal_ratio_gives_exact_count():
    # 2 nA against 40 nA: one 0.8 pC packet every 20 clocks, so 205 pulses in a 4096-clock gate
    run = model.step(2 * NANO, Fraction(8, 10) * PICO, LOW["f_clock"], 4200, **{k: v for k, v in LOW.items() if k != "f_clock"})
    record = run.record(4096)
    assert record.count == 205
    assert record.frequency == 2500
    assert all(b - a == 20 / LOW["f_clock"] for a, b in zip(record.pulses, record.pulses[1:]))


def test_first_pulse_follows_the_threshold():
    # 5 mV in the half period before the first edge, then 10 mV a clock: above 0.60 V at edge 10
    run = model.step(2 * NANO, Fraction(8, 10) * PICO, LOW["f_clock"], 30, **{k: v for k, v in LOW.items() if k != "f_clock"})
    assert run.clocking.discharged.index(True) == 10
    assert run.integ[10] == Fraction(605, 1000)
    assert run.integ[11] == Fraction(415, 1000)
    assert run.pulses[0] == run.clocking.edges[10] + 1 / (2 * LOW["f_clock"])


def test_ideal_blocks_give_zero_gain_error():
    packet = Fraction(8, 10) * PICO
    assert exact_gain([(5 * NANO, 5 * NANO), (10 * NANO, 10 * NANO)], packet) == 0


def test_known_discharge_error_moves_the_slope():
    # I_B 25 % high: pulses every 10 and 5 clocks, so the slope reads exactly 20 % low
    packet = Fraction(8, 10) * PICO * Fraction(5, 4)
    assert exact_gain([(5 * NANO, 5 * NANO), (10 * NANO, 10 * NANO)], packet) == -20


def test_mirror_and_discharge_errors_cancel():
    # both 1 % high: periods of 8 and 4 clocks again, no gain error
    points = [(5 * NANO, Fraction(505, 100) * NANO), (10 * NANO, Fraction(101, 10) * NANO)]
    assert exact_gain(points, Fraction(808, 1000) * PICO) == 0


def test_mirror_error_alone_moves_the_slope():
    # a mirror of gain 2 puts 10 and 20 nA on integ: periods of 4 and 2 clocks, slope exactly doubled
    points = [(5 * NANO, 10 * NANO), (10 * NANO, 20 * NANO)]
    assert exact_gain(points, Fraction(8, 10) * PICO) == 100

    # 1 % high reads within the record's quantisation of one clock over the span
    points = [(5 * NANO, Fraction(505, 100) * NANO), (10 * NANO, Fraction(101, 10) * NANO)]
    assert 0.5 < exact_gain(points, Fraction(8, 10) * PICO) < 1.5


def test_swapped_points_give_the_same_slope():
    points = [(5 * NANO, 5 * NANO), (10 * NANO, 10 * NANO)]
    packet = Fraction(8, 10) * PICO * Fraction(5, 4)
    assert exact_gain(points[::-1], packet) == exact_gain(points, packet)


def test_current_against_integ_voltage():
    # a current that depends on integ still balances on average at its value near the threshold
    current = model.interpolate([(0.3, 4.9e-9), (0.7, 5.1e-9)])
    assert current(0.5) == pytest.approx(5.0e-9)
    assert current(0.2) == 4.9e-9 and current(0.9) == 5.1e-9
    frequency = model.record_frequency(current, 0.8e-12, 50e3)
    assert frequency == pytest.approx(50e3 * 5.0e-9 / 40e-9, rel=0.02)


def test_largest_error_in_both_orders():
    assert model.largest_error([0.3, -0.5, 0.1]) == -0.5
    assert model.largest_error([-0.5, 0.3, 0.1]) == -0.5
    assert model.largest_error([0.7, -0.5]) == 0.7
    assert model.largest_error([-0.5, 0.7]) == 0.7


@pytest.mark.parametrize("current, packet, f_clock, clocks", [
    (-1e-9, 0.8e-12, 50e3, 100),
    (2e-9, 0, 50e3, 100),
    (2e-9, 0.8e-12, float("nan"), 100),
    (2e-9, 0.8e-12, 50e3, 2),
    (2e-9, 0.8e-12, 50e3, 100.5),
    ("2n", 0.8e-12, 50e3, 100),
])
def test_bad_input_is_refused(current, packet, f_clock, clocks):
    with pytest.raises(model.ModelError):
        model.step(current, packet, f_clock, clocks)


def test_bad_points_are_refused():
    with pytest.raises(model.ModelError):
        model.largest_error([])
    with pytest.raises(model.ModelError):
        model.interpolate([(0.5, 1e-9)])
    with pytest.raises(model.ModelError):
        model.interpolate([(0.5, 1e-9), (0.5, 2e-9)])
    with pytest.raises(model.ModelError):
        model.gain_error_pct([(5e-9, 5e-9)], 0.8e-12, 50e3, 40e-9)


def test_run_too_short_for_the_record_fails():
    run = model.step(2e-9, 0.8e-12, 50e3, 100)
    with pytest.raises(measure.MeasureError):
        run.record(400)


def test_zero_input_prints_the_zero_point(capsys):
    # I_S = 0 is the zero-point case: a count and the noise, with no share of I_S
    assert model.main(["--range", "low", "--is", "0"]) == 0
    printed = capsys.readouterr().out
    assert "zero input" in printed
    assert "resolution" in printed
    assert "% of I_S" not in printed
