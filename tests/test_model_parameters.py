"""Known-answer tests of the converter model with block-run parameters, its noise and its files."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from imara import model, parameters

ROOT = Path(__file__).resolve().parent.parent
VOLTS = [0.35, 0.45, 0.55, 0.65, 0.75]
SENSORS = {"low": [0.1e-9, 0.5e-9, 2e-9, 5e-9, 10e-9, 12e-9], "high": [1e-9, 5e-9, 20e-9, 50e-9, 100e-9, 120e-9]}


def tables(net=lambda sensor, volts: sensor, packet=0.8e-12, rise=0.6, fall=0.6, delay=0.0):
    """Parameter tables of a converter whose blocks behave as given (ideal by default)."""
    ranges = {}
    for name, sensors in SENSORS.items():
        f_clock = parameters.RANGES[name]["f_clock"]
        ranges[name] = {
            "f_clock_hz": f_clock,
            "i_discharge_a": parameters.RANGES[name]["i_discharge"],
            "sensor_a": list(sensors),
            "volts_v": list(VOLTS),
            "net_current_a": [[net(sensor, volts) for volts in VOLTS] for sensor in sensors],
            "packet_volts_v": [0.4, 0.7],
            "packet_after_idle_c": [packet, packet],
            "packet_after_packet_c": [packet, packet],
            "comparator_rise_v": rise,
            "comparator_fall_v": fall,
            "comparator_delay_s": delay * 50e3 / f_clock,
        }
    return ranges


def white(density=1e-26):
    return parameters.Spectra([1.0, 1e6], [density, density], [0.0, 0.0])


def converter(range_name="low", spectra=None, **options):
    found = parameters.Parameters.from_tables(tables(**options), spectra or white(), {"corner": "test"})
    return model.Converter(found, range_name)


# counts

def test_ideal_ratio_gives_exact_count():
    # 2 nA against 40 nA: integ climbs 10 mV a clock from 0.505 V, so packets fall on clocks 10, 30,
    # 50 and so on, and the gate of clocks 4096 to 8191 holds those from 4110 to 8190: 205
    assert converter().count(2e-9, 2**12) == 205

    # 2.5 nA: one packet in 16 clocks, so any 4096 clocks hold 256
    assert converter().count(2.5e-9, 2**12) == 256
    assert converter("high").count(25e-9, 2**12) == 256


@pytest.mark.parametrize("sensor", [0.5e-9, 1.3e-9, 3.7e-9, 7.77e-9, 10e-9])
@pytest.mark.parametrize("gate", [2**8, 2**11])
def test_quantisation_bounds_hold_at_a_gate_boundary(sensor, gate):
    ideal = converter().ideal_count(sensor, gate)
    assert math.floor(ideal) - 1 < converter().count(sensor, gate) < math.ceil(ideal) + 1


def test_known_leakage_moves_the_zero_point():
    # 40 pA into integ at zero input: 2^14 clocks of 0.8 pC packets carry 16.384 packets of it
    leaky = converter(net=lambda sensor, volts: sensor + 40e-12)
    assert leaky.leakage(0.5) == pytest.approx(40e-12)
    assert leaky.count(0.0, 2**14) in (16, 17)
    assert converter().count(0.0, 2**14) == 0


def test_leakage_against_voltage_is_interpolated():
    # let the leakage rise from 0 at 0.35 V to 40 pA at 0.75 V
    leaky = converter(net=lambda sensor, volts: sensor + 100e-12 * (volts - 0.35))
    assert leaky.leakage(0.55) == pytest.approx(20e-12)
    assert leaky.leakage(0.95) == pytest.approx(40e-12)


def test_record_frequency_of_an_ideal_converter():
    assert converter().record_frequency(5e-9) == pytest.approx(50e3 * 5 / 40, rel=1e-9)
    assert converter("high").record_frequency(50e-9) == pytest.approx(500e3 * 50 / 400, rel=1e-9)


def test_comparator_delay_and_hysteresis_keep_the_rate():
    # the comparator moves the window, not the rate
    slow = converter(rise=0.605, fall=0.595, delay=5e-6)
    assert slow.count(2.5e-9, 2**12) == 256
    assert slow.record_frequency(5e-9) == pytest.approx(6250, rel=3e-3)


def test_hysteresis_holds_the_decision():
    comparator = model.Comparator(0.61, 0.59)
    assert comparator.follow(False, 0.605) is False
    assert comparator.follow(False, 0.611) is True
    assert comparator.follow(True, 0.595) is True
    assert comparator.follow(True, 0.59) is False


def test_delay_uses_the_earlier_integ():
    # integ reaches 0.605 V at edge 10; with a 1 us delay the comparator sees 0.6045 V there, and
    # with a trip at 0.6048 V only a delay-free comparator discharges at edge 10
    step = lambda delay: model.step(2e-9, 0.8e-12, 50e3, 30, comparator=model.Comparator(0.6048, 0.6048, delay))
    assert step(0).clocking.discharged.index(True) == 10
    assert step(1e-6).clocking.discharged.index(True) == 11


def test_inl_of_an_ideal_converter_is_only_quantisation():
    figure, points = converter().inl_pct(points=6, gate_clocks=2**12)
    assert figure <= 2 / points[-1][1] * 100
    assert len(points) == 6 and points[0][0] == 0.5e-9 and points[-1][0] == 10e-9


def test_inl_of_a_known_bow():
    # A mirror error of 2 % of full scale at 5 nA, a table row, and none at 0.5 and 10 nA. Between
    # rows the model interpolates, so the INL point at 5.25 nA sees 95 % of it.
    bow = lambda sensor, volts: sensor + (0.02 * 10e-9 if sensor == 5e-9 else 0.0)
    figure, points = converter(net=bow).inl_pct(points=5, gate_clocks=2**13)
    assert points[2][0] == pytest.approx(5.25e-9)
    assert figure == pytest.approx(1.9, abs=2 / points[-1][1] * 100)


def test_packet_error_moves_the_count():
    # packets 1 % large: 5 nA gives one packet in 8.08 clocks
    heavy = converter(packet=0.808e-12)
    assert heavy.count(5e-9, 2**13) in (1013, 1014)


def test_sensor_outside_the_tables_is_refused():
    with pytest.raises(model.ModelError):
        converter().current(20e-9)
    with pytest.raises(model.ModelError):
        converter().current(-1e-9)


# noise

def test_band_noise_of_a_white_spectrum():
    # 1e-26 A^2/Hz over 1 Hz to 1 kHz: 999e-26 A^2
    assert model.band_noise_rms(white(), 0.25) == pytest.approx(math.sqrt(999e-26), rel=1e-3)


def test_branch_noise_is_weighted_by_duty():
    spectra = parameters.Spectra([1.0, 1e6], [0.0, 0.0], [4e-26, 4e-26])
    assert model.band_noise_rms(spectra, 0.25) == pytest.approx(math.sqrt(999e-26), rel=1e-3)


def test_gate_noise_of_a_white_spectrum():
    # a mean over T of white noise S has a variance S / (2 T)
    gate = 0.01
    assert model.gate_noise_rms(white(), 0, gate) == pytest.approx(math.sqrt(1e-26 / (2 * gate)), rel=0.03)


def test_quantisation_noise():
    assert model.quantisation_rms(0.8e-12, 0.02) == pytest.approx(0.8e-12 / 0.02 / math.sqrt(6))


def test_resolution_improves_with_gate_time():
    low = converter()
    short = model.resolution(low, 5e-9, 2**8 / 50e3)
    long = model.resolution(low, 5e-9, 2**16 / 50e3)
    assert long[2] < short[2]
    assert short[2] == pytest.approx(math.hypot(short[0], short[1]))


# malformed spectra and parameter files

def write_spectra(folder, text):
    path = folder / "noise.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    ("# only a title\n", "empty"),
    ("frequency_hz,mirror_a2_per_hz\n1,1e-25\n10,1e-26\n", "no column branch_a2_per_hz"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n10,1e-25,1e-25\n1,1e-26,1e-26\n", "increasing"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n1,1e-25,1e-25\n1,1e-26,1e-26\n", "increasing"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n1,-1e-25,1e-25\n10,1e-26,1e-26\n", "negative"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n1,nan,1e-25\n10,1e-26,1e-26\n", "finite"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n1,1e-25,inf\n10,1e-26,1e-26\n", "finite"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n1,1e-25,1e-25\n10,1e-26\n", "fields"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n1,1e-25,1e-25\n10,abc,1e-26\n", "not a number"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n1,1e-25,1e-25\n", "at least two"),
    ("frequency_hz,mirror_a2_per_hz,branch_a2_per_hz\n0,1e-25,1e-25\n10,1e-26,1e-26\n", "positive"),
])
def test_malformed_spectra_are_refused(tmp_path, text, says):
    with pytest.raises(parameters.ParameterError, match=says):
        parameters.Spectra.read(write_spectra(tmp_path, text))


def test_missing_spectrum_file_is_refused(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no such"):
        parameters.Spectra.read(tmp_path / "absent.csv")


def written(tmp_path, **options):
    found = parameters.Parameters.from_tables(tables(**options), white(), {"corner": "test"})
    return found.write(tmp_path / "model.toml", "a test")


def test_parameter_file_reads_back(tmp_path):
    path = written(tmp_path)
    assert path.read_text().startswith("# Generated by a test; do not edit.")
    assert (tmp_path / "model_noise.csv").read_text().startswith("# Generated by a test")
    again = parameters.Parameters.read(path)
    assert model.Converter(again, "low").count(2e-9, 2**12) == 205


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("comparator_delay_s", "comparator_wait_s", 1), "missing comparator_delay_s"),
    (lambda text: text.replace("[high]", "[hi]"), "no table for range high"),
    (lambda text: text.replace("sensor_a = [1.0", "sensor_a = [9.0", 1), "increasing"),
    (lambda text: text.replace("1.000000e-08, 1.200000e-08]", "8.000000e-09, 9.000000e-09]", 1), "not the full range"),
    (lambda text: text.replace("volts_v = [3.500000e-01", "volts_v = [4.000000e-01", 1), "not the window"),
    (lambda text: text.replace("packet_after_idle_c = [8.000000e-13", "packet_after_idle_c = [-8.000000e-13", 1), "not positive"),
    (lambda text: text.replace('spectra = "model_noise.csv"', 'spectra = "other.csv"'), "no such spectrum"),
    (lambda text: text.replace("[noise]", "[sound]"), "needs the tables"),
    (lambda text: text + "\n[low]\n", "twice"),
    (lambda text: text.replace("comparator_fall_v = 6.000000e-01", "comparator_fall_v = 6.100000e-01", 1), "below"),
    (lambda text: text.replace("comparator_delay_s = 0.000000e+00", "comparator_delay_s = 1.000000e-03", 1), "half a clock"),
    (lambda text: text.replace("f_clock_hz = 5.000000e+04", "f_clock_hz = nan", 1), "finite"),
    (lambda text: "", "needs the tables"),
])
def test_malformed_parameter_files_are_refused(tmp_path, change, says):
    path = written(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(parameters.ParameterError, match=says):
        parameters.Parameters.read(path)


def test_net_current_rows_of_the_wrong_length_are_refused():
    ranges = tables()
    ranges["low"]["net_current_a"][2] = ranges["low"]["net_current_a"][2][:-1]
    with pytest.raises(parameters.ParameterError, match="each row"):
        parameters.Parameters.from_tables(ranges, white(), {})


# the command line

def test_command_line_prints_count_error_and_noise():
    result = subprocess.run([sys.executable, "-m", "imara.model", "--range", "high", "--is", "37n", "--gate", "20m"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "count " in result.stdout and "error" in result.stdout and "resolution" in result.stdout


@pytest.mark.parametrize("arguments", [
    ["--is", "abc"],
    ["--is", "2n", "--range", "middle"],
    ["--is", "2n", "--gate", "1u"],
    ["--is", "2n", "--params", "no/such/file.toml"],
    ["--is", "500n"],
])
def test_command_line_refuses_bad_input(arguments):
    result = subprocess.run([sys.executable, "-m", "imara.model", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "error" in result.stderr
