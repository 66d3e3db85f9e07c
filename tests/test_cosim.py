"""Counter wiring, run decks and the counter's codes against the waves of a whole-circuit run."""

import subprocess
from pathlib import Path

import pytest

from imara import cosim, measure
from imara.waveform import WaveformError
from pulse_train import square

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20e-6
DELAY = 2e-9
INPUTS = ["clk", "rst_q_n", "dis", "rng", "k4", "k3", "k2", "k1", "k0"]
OUTPUTS = ["code_rng", "valid", "overload"] + [f"code{bit}" for bit in range(16, -1, -1)]


@pytest.fixture
def ports(cases):
    return tuple(cosim.header_bits((cases / name).read_text(), name) for name in ("cosim_inputs.h", "cosim_outputs.h"))


# library headers

def test_header_bits_in_library_order(ports):
    assert ports == (INPUTS, OUTPUTS)


def test_garbled_header_fails(cases):
    with pytest.raises(cosim.CosimError, match="not a port line"):
        cosim.header_bits((cases / "cosim_garbled_outputs.h").read_text(), "outputs.h")


def test_empty_header_fails():
    with pytest.raises(cosim.CosimError, match="no ports"):
        cosim.header_bits("/* Generated code: do not edit. */\n")


def test_missing_library_headers_fail(tmp_path):
    with pytest.raises(cosim.CosimError, match="make counter-lib"):
        cosim.library_ports(tmp_path)


# deck wiring

@pytest.mark.parametrize("deck", ["typ_counter.sp", "range_switch.sp"])
def test_benches_match_library_order(deck, ports):
    assert cosim.check_wiring((ROOT / "benches" / deck).read_text(), ports) == 8


def test_swapped_inputs_fail(cases, ports):
    with pytest.raises(cosim.CosimError, match="inputs"):
        cosim.check_wiring((cases / "cosim_swapped.sp").read_text(), ports)


def test_gate_exponent_from_ties(cases):
    assert cosim.deck_wiring((cases / "cosim_gate_12.sp").read_text())[2] == 12


def test_untied_gate_bit_fails(cases):
    with pytest.raises(cosim.CosimError, match="k0 is not tied"):
        cosim.deck_wiring((cases / "cosim_untied.sp").read_text())


def test_deck_without_counter_fails():
    with pytest.raises(cosim.CosimError, match="0 d_cosim instances"):
        cosim.deck_wiring("* no counter\nR1 a 0 1k\n.end\n")


def test_two_counters_fail(cases):
    text = (cases / "cosim_gate_12.sp").read_text()
    counter = text[text.index("Acounter"):text.index(".model gated_counter")]
    with pytest.raises(cosim.CosimError, match="2 d_cosim instances"):
        cosim.deck_wiring(text.replace(".model gated_counter", counter.replace("Acounter", "Asecond") + ".model gated_counter"))


# run decks

def test_parameters_on_continuation_lines():
    text = "* t\n.param a=1 b={2*a}\n+ c=3 d={a + b}\n"
    assert cosim.set_params(text, {"a": 5, "d": "{7}"}) == "* t\n.param a=5 b={2*a}\n+ c=3 d={7}\n"


def test_missing_parameter_fails():
    with pytest.raises(cosim.CosimError, match="no parameter clocks"):
        cosim.set_params("* t\n.param fclk=50k\n", {"clocks": 516})


def test_largest_step_keeps_its_frequency():
    text = "* t\n.tran 100n {stop} 0 {0.0125/fclk_high}\n"
    assert cosim.set_max_step(text, 0.008) == "* t\n.tran 100n {stop} 0 {0.008/fclk_high}\n"
    with pytest.raises(cosim.CosimError):
        cosim.set_max_step("* t\n.tran 100n 1m\n", 0.01)


def test_run_deck_for_typ():
    text = cosim.run_deck(ROOT / "benches" / "typ_counter.sp", {"clocks": 600, "release": "{0.5/fclk-2n}"})
    assert f".include {ROOT / 'analog' / 'imara_pulse.spice'}" in text
    assert f'simulation="{ROOT / "build" / "counter" / "gated_counter.so"}"' in text
    assert "\n.param vdd=1.2\n.param is_sensor=2n " in text
    assert " clocks=600 release={0.5/fclk-2n}\n" in text
    assert ".control" not in text and "wrdata" not in text


# codes that the waves call for

def gates(*counts):
    """dis flags of whole gates of 256 clocks, each gate with its own count spread evenly."""
    flags = []
    for count in counts:
        flags += [int(number * count // 256 != (number + 1) * count // 256) for number in range(256)]
    return flags


def test_first_gate_is_withheld():
    assert cosim.expected_codes(gates(64, 64), [0] * 512, 0, 8) == [cosim.Code(511, 64, 0, 0)]


def test_code_counts_its_own_gate():
    codes = cosim.expected_codes(gates(64, 128, 3), [0] * 768, 0, 8)
    assert [(code.edge, code.code) for code in codes] == [(511, 128), (767, 3)]
    codes = cosim.expected_codes(gates(128, 64), [0] * 512, 0, 8)
    assert [(code.edge, code.code) for code in codes] == [(511, 64)]


def test_gates_start_after_reset():
    flags = [1] * 10 + gates(32, 40)
    assert cosim.expected_codes(flags, [0] * len(flags), 10, 8) == [cosim.Code(521, 40, 0, 0)]


def test_range_change_restarts_and_withholds():
    flags = gates(10, 20, 30, 40)
    rng = [0] * 300 + [1] * 724
    codes = cosim.expected_codes(flags, rng, 0, 8)
    assert codes == [cosim.Code(300 + 511, sum(flags[300 + 256:300 + 512]), 1, 0)]


def test_overload_needs_every_clock():
    assert cosim.expected_codes([1] * 512, [0] * 512, 0, 8) == [cosim.Code(511, 256, 0, 1)]
    flags = [1] * 511 + [0]
    assert cosim.expected_codes(flags, [0] * 512, 0, 8) == [cosim.Code(511, 255, 0, 0)]


def test_short_run_calls_for_no_code():
    assert cosim.expected_codes(gates(64, 64)[:-1], [0] * 511, 0, 8) == []


# the counter's codes from a run's waves

def write_raw(path, columns):
    names = list(columns)
    rows = len(columns["time"])
    lines = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}" for number, name in enumerate(names)]
    lines.append("Values:")
    for row in range(rows):
        lines.append(f"{row}\t\t{columns['time'][row]:.15e}")
        lines += [f"\t{columns[name][row]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def steps(time, changes, first=0.0):
    """A signal that jumps to each value at its time, for the code."""
    values, value, position = [], first, 0
    for when in time:
        while position < len(changes) and changes[position][0] <= when:
            value = changes[position][1]
            position += 1
        values.append(value)
    return values


def counter_run(path, flags, codes, reset=0, rng_from=None, vdd=1.2, rst_twice=False):
    """Waves of a run whose clock period p discharges when flags[p], with the counter's codes at falling edges."""
    rises = [(number + 0.5) * PERIOD for number in range(len(flags) + 2)]
    falls = [when + PERIOD / 2 for when in rises]
    after = [when + DELAY for when in rises]
    marks = {0.0}
    for when in rises + falls:
        marks |= {when, when + 0.5e-9, when + 1e-9, when + DELAY, when + DELAY + 0.5e-9, when + DELAY + 1e-9, when + PERIOD / 4}
    time = sorted(marks)
    dis_up = [after[p] for p, flag in enumerate(flags) if flag and (p == 0 or not flags[p - 1])]
    dis_down = [after[p + 1] for p, flag in enumerate(flags) if flag and (p + 1 == len(flags) or not flags[p + 1])]
    rst_up = [after[reset]] + ([after[reset + 3]] if rst_twice else [])
    rst_down = [after[reset + 2]] if rst_twice else []
    valid_up = [falls[code.edge] + DELAY for code in codes]
    valid_down = [falls[code.edge + 1] + DELAY for code in codes]
    write_raw(path, {
        "time": time,
        "v(clk_pin)": square(time, rises, falls, vdd),
        "v(dis)": square(time, dis_up, dis_down, vdd),
        "v(rst_q_n)": square(time, rst_up, rst_down, vdd),
        "v(rng)": square(time, [] if rng_from is None else [after[rng_from]], [], vdd),
        "v(valid)": square(time, valid_up, valid_down, 1.0),
        "v(code)": steps(time, [(falls[code.edge] + DELAY, code.code) for code in codes]),
        "v(code_rng)": steps(time, [(falls[code.edge] + DELAY, code.rng) for code in codes]),
        "v(overload)": steps(time, [(falls[code.edge] + DELAY, code.overload) for code in codes]),
    })
    return path


def test_counter_agrees_with_the_waves(tmp_path):
    check = cosim.check_counter(counter_run(tmp_path / "wave.raw", gates(64, 77) + [0] * 4, [cosim.Code(511, 77, 0, 0)]), 8)
    assert check.agrees
    assert check.counter == check.waves == [cosim.Code(511, 77, 0, 0)]
    assert "counter code 77 (low range) at falling clock edge 512 (512 after rst_q_n rose)" in check.lines()[0]
    assert check.lines()[0].endswith("dis high in 77 clocks of that gate from the waves")


def test_counter_one_clock_late_disagrees(tmp_path):
    check = cosim.check_counter(counter_run(tmp_path / "wave.raw", gates(64, 77) + [0] * 4, [cosim.Code(512, 77, 0, 0)]), 8)
    assert not check.agrees


def test_counter_with_first_gate_disagrees(tmp_path):
    check = cosim.check_counter(counter_run(tmp_path / "wave.raw", gates(64, 77) + [0] * 4, [cosim.Code(511, 64, 0, 0)]), 8)
    assert not check.agrees


def test_counter_in_step_with_a_late_reset(tmp_path):
    flags = [0] * 2 + gates(20, 30) + [0] * 4
    check = cosim.check_counter(counter_run(tmp_path / "wave.raw", flags, [cosim.Code(513, 30, 0, 0)], reset=2), 8)
    assert check.reset == 2 and check.agrees


def test_counter_in_the_high_range(tmp_path):
    flags = gates(64, 8, 100, 3) + [0] * 4
    path = counter_run(tmp_path / "wave.raw", flags, [cosim.Code(300 + 511, 100, 1, 0)], rng_from=300)
    assert not cosim.check_counter(path, 8).agrees
    expected = sum(flags[300 + 256:300 + 512])
    check = cosim.check_counter(counter_run(tmp_path / "wave.raw", flags, [cosim.Code(811, expected, 1, 0)], rng_from=300), 8)
    assert check.agrees and check.counter[0].rng == 1


def test_no_code_in_a_short_run_fails(tmp_path):
    check = cosim.check_counter(counter_run(tmp_path / "wave.raw", gates(64)[:-10], []), 8)
    assert not check.agrees
    assert check.lines() == ["the run is too short for a code after the withheld gate"]


def test_code_between_whole_numbers_fails(tmp_path):
    path = counter_run(tmp_path / "wave.raw", gates(64, 77) + [0] * 4, [cosim.Code(511, 77.5, 0, 0)])
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        cosim.check_counter(path, 8)


def test_reset_twice_fails(tmp_path):
    path = counter_run(tmp_path / "wave.raw", gates(64, 77) + [0] * 8, [cosim.Code(511, 77, 0, 0)], rst_twice=True)
    with pytest.raises(measure.MeasureError, match="rst_q_n rises 2"):
        cosim.check_counter(path, 8)


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(WaveformError):
        cosim.check_counter(tmp_path / "missing.raw", 8)
    path = counter_run(tmp_path / "wave.raw", gates(64, 77) + [0] * 4, [cosim.Code(511, 77, 0, 0)])
    path.write_text(path.read_text().replace("\tv(code)\t", "\tv(other)\t"))
    with pytest.raises(WaveformError, match="no vector v\\(code\\)"):
        cosim.check_counter(path, 8)


# the library itself

def test_library_builds_with_the_decks_port_order(tmp_path):
    folder = tmp_path / "counter"
    result = subprocess.run(["make", "-C", str(ROOT), "counter-lib", f"COUNTER_DIR={folder}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "gated_counter.so").is_file()
    ports = cosim.library_ports(folder / "gated_counter_obj_dir")
    for deck in ("typ_counter.sp", "range_switch.sp"):
        assert cosim.check_wiring((ROOT / "benches" / deck).read_text(), ports) == 8
