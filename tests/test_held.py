"""Held input stage record"""

from pathlib import Path

import pytest

from imara import held

ROOT = Path(__file__).resolve().parent.parent


def loop_log(current="5E-10", margin=60.0, skip=None, override=None, count=None):
    """A loop run's log with every load, one margin for all but the overridden ones."""
    lines = ["Circuit: * imara-pulse held input stage, loop gain at we over a grid of cells"]
    failed = 0
    for load in held.LOADS:
        if load == held.UNLOADED:
            label = f"unloaded is={current}"
        else:
            capacitance, resistance, bandwidth = load
            label = f"cell cdl={capacitance} rsol={resistance} gbw={bandwidth} is={current}"
            lines.append(f"level {label}: we 0.751961 V counter 0.151959 V")
        if load == skip:
            continue
        text = (override or {}).get(load, f"crossover 423.2 Hz margin {margin} deg")
        failed += not text.startswith("crossover")
        lines.append(f"point {label}: {text}")
    lines.append(f"failed points: {failed if count is None else count}")
    return "\n".join(lines) + "\n"


# read a hold run
def test_parse_hold_reads_every_figure(cases):
    run = held.parse_hold((cases / "held_hold_run.log").read_text(), "0.35")
    assert run["start"] == (0.00143698, 0.000366085, 3.54889e-08)
    assert run["worst"]["0.5n"] == (0.00196118, 5e-10, 0.00040428, 2.2e-09)
    assert run["end"]["100n"] == (1e-07, 0.000635135, 0.000192901, 2.16851e-07)


def test_hold_figures_pick_the_worse_sweep_in_both_orders(cases):
    text = (cases / "held_hold_run.log").read_text()
    row = held.hold_figures(held.parse_hold(text, "0.35"), 0.398)
    assert row["error"] == (0.00196118, 5e-10)
    assert row["copy"] == (0.00040428, 2.2e-09)
    assert row["offsets"] == {"0": 0.398, "0.5n": 0.00196118, "10n": 0.00143698, "100n": 0.000635135}
    assert row["supplies"]["10n"] == 3.54889e-08

    # the sweep up the worse one
    swapped = text.replace("to 100n worst: we-vwe 0.00143698 V at 1E-08 A copy 0.000366085",
                           "to 100n worst: we-vwe 0.00312 V at 8.5E-08 A copy 0.000912")
    row = held.hold_figures(held.parse_hold(swapped, "0.35"), 0.398)
    assert row["error"] == (0.00312, 8.5e-08)
    assert row["copy"] == (0.000912, 1e-08)


def test_pick_largest_in_both_orders():
    assert held.pick_largest([(2e-3, 5e-10), (1e-3, 1e-7)]) == (2e-3, 5e-10)
    assert held.pick_largest([(1e-3, 1e-7), (2e-3, 5e-10)]) == (2e-3, 5e-10)


# a missing, garbled or repeated hold line fails
def test_parse_hold_refuses_a_missing_line(cases):
    text = "".join(line for line in (cases / "held_hold_run.log").read_text().splitlines(True) if "to 0.5n end" not in line)
    with pytest.raises(held.HeldError, match="sweep to 0.5n end"):
        held.parse_hold(text, "0.35")


def test_parse_hold_refuses_a_garbled_line(cases):
    text = (cases / "held_hold_run.log").read_text().replace("we-vwe 0.000635135 V", "we-vwe 0.0006x35 V")
    with pytest.raises(held.HeldError, match="unreadable hold line"):
        held.parse_hold(text, "0.35")


def test_parse_hold_refuses_a_repeated_line(cases):
    text = (cases / "held_hold_run.log").read_text()
    text += "hold sweep to 100n end is=1E-07: we-vwe 0.0006 V copy 0.0002 extra 2.1E-07 A\n"
    with pytest.raises(held.HeldError, match="twice"):
        held.parse_hold(text, "0.35")


def test_parse_hold_refuses_a_sweep_that_stopped_early(cases):
    text = (cases / "held_hold_run.log").read_text().replace("end is=5E-10", "end is=3.2E-09")
    with pytest.raises(held.HeldError, match="ended at"):
        held.parse_hold(text, "0.35")


def test_parse_hold_refuses_another_level(cases):
    with pytest.raises(held.HeldError, match="not 0.75 V"):
        held.parse_hold((cases / "held_hold_run.log").read_text(), "0.75")


def test_parse_zero():
    assert held.parse_zero("hold zero integ=0.75: we-vwe 0.427459 V\n", "0.75") == 0.427459
    with pytest.raises(held.HeldError, match="where one is due"):
        held.parse_zero("Note: Simulation executed from .control section\n", "0.75")
    with pytest.raises(held.HeldError, match="unreadable"):
        held.parse_zero("hold zero integ=0.75: we-vwe nan V\n", "0.75")


# read a loop run
def test_parse_loop_reads_every_point():
    points, levels = held.parse_loop(loop_log(margin=55.5), 0.5e-9)
    assert len(points) == 17 and len(levels) == 16
    assert points[held.UNLOADED] == (423.2, 55.5)
    assert points[("1u", "10k", "1meg")] == (423.2, 55.5)
    assert levels[("0.1n", "100", "10k")] == (0.751961, 0.151959)


def test_parse_loop_keeps_a_failed_point():
    key = ("10n", "100", "10k")
    text = "operating point off, we-vwe 0.0312 V out/I_S 0.93 split 2E-06 V"
    points, _ = held.parse_loop(loop_log(override={key: text, held.UNLOADED: held.NO_CROSSOVER}), 0.5e-9)
    assert points[key] == text and points[held.UNLOADED] == held.NO_CROSSOVER


def test_parse_loop_refuses_a_missing_point():
    with pytest.raises(held.HeldError, match="not printed"):
        held.parse_loop(loop_log(skip=("1n", "10k", "10k")), 0.5e-9)


def test_parse_loop_refuses_a_garbled_point():
    with pytest.raises(held.HeldError, match="unreadable point"):
        held.parse_loop(loop_log(override={("1n", "100", "1meg"): "crossover 423.2 Hz margin 4x.1 deg"}), 0.5e-9)


def test_parse_loop_refuses_an_unknown_reason():
    with pytest.raises(held.HeldError, match="unreadable point"):
        held.parse_loop(loop_log(override={held.UNLOADED: "something else"}), 0.5e-9)


def test_parse_loop_refuses_a_count_that_disagrees():
    with pytest.raises(held.HeldError, match="counted 2"):
        held.parse_loop(loop_log(override={held.UNLOADED: held.NO_CROSSOVER}, count=2), 0.5e-9)


def test_parse_loop_refuses_another_current():
    with pytest.raises(held.HeldError, match="unreadable"):
        held.parse_loop(loop_log(current="1E-08"), 0.5e-9)


# pick the least margin whichever order the points come in
def test_least_margin_in_both_orders():
    low, high = ("10n", ("1n", "100", "10k")), ("0.5n", held.UNLOADED)
    assert held.least_margin({low: (558.3, 6.0), high: (423.2, 78.8)}) == (6.0, "10n", ("1n", "100", "10k"), 558.3)
    assert held.least_margin({high: (423.2, 78.8), low: (558.3, 6.0)}) == (6.0, "10n", ("1n", "100", "10k"), 558.3)
    assert held.least_margin({low: held.NO_CROSSOVER, high: (423.2, 78.8)}) == (78.8, "0.5n", held.UNLOADED, 423.2)
    assert held.least_margin({low: held.NO_CROSSOVER}) is None


# write the loop runs' starting points from a hold run's raw file
def test_nodesets_from_the_last_point(cases):
    values = held.last_point((cases / "held_sweep_raw.txt").read_text())
    assert values["v(we)"] == 0.75196 and values["i(i-sweep)"] == 5e-10
    lines = held.nodesets(values, 0.5e-9).splitlines()
    for load in ("c", "u", "r"):
        assert f".nodeset v(xheld_{load}.xdrive.z)=0.42" in lines
        assert f".nodeset v(we_{load})=0.75196" in lines and f".nodeset v(vbn_{load})=0.3602" in lines
    assert ".nodeset v(sense_c)=0.75196" in lines and ".nodeset v(break_u)=0.75196" in lines
    assert not any("sense_r" in line or "#" in line or "vsensor" in line for line in lines)
    assert len(lines) == 3 * 5 + 2 * 2


def test_nodesets_refuse_another_current(cases):
    values = held.last_point((cases / "held_sweep_raw.txt").read_text())
    with pytest.raises(held.HeldError, match="not 1e-07"):
        held.nodesets(values, 100e-9)


def test_last_point_refuses_a_cut_file(cases):
    text = (cases / "held_sweep_raw.txt").read_text()
    with pytest.raises(held.HeldError, match="whole number of points"):
        held.last_point(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(held.HeldError, match="not an ASCII raw file"):
        held.last_point(text.replace("Values:", "Data:"))


# split the block at its drive
def test_split_moves_the_drive_to_sense(cases):
    text = held.split_block((cases / "held_block.spice").read_text())
    lines = text.splitlines()
    assert ".subckt input_mirror_held_split we vwe out vbn vdd vss sense" in lines
    assert "Xdrive sense vwe gate vdd vss held_drive  ; drive of the mirror gate" in lines
    assert "Xmirror we gate out vdd held_mirror" in lines
    assert lines[-1] == ".ends input_mirror_held_split"


def test_split_refuses_a_block_without_its_drive(cases):
    text = (cases / "held_block.spice").read_text().replace("+ held_drive", "+ other_drive")
    with pytest.raises(held.HeldError, match="found 0 instances"):
        held.split_block(text)


def test_split_follows_the_committed_deck():
    assert "input_mirror_held_split" in (ROOT / "benches" / "held_loop.sp").read_text()


# put the bench on a corner
def test_corner_deck_states_the_corner_last(tmp_path):
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_ss\n.temp 0\n.param vdd=1.08\n")
    text = held.corner_deck(held.LOOP_DECK, tmp_path / "header.spice", tmp_path / "block.spice",
                            [tmp_path / "split.spice"], [("is_sensor", "0.5n")])
    lines = text.splitlines()
    assert lines[0].startswith("* imara-pulse held input stage")
    assert f".include {tmp_path / 'header.spice'}" in lines and "kit_typ" not in text
    at = lines.index(f".include {tmp_path / 'block.spice'}")
    assert lines[at + 1] == f".include {tmp_path / 'split.spice'}"
    assert f".include {ROOT / 'benches' / 'lib' / 'cell.spice'}" in lines
    assert lines[-3:] == [".param vdd=1.08", ".param is_sensor=0.5n", ".end"]


# refuse bad arguments before anything is made
def test_unknown_corner_makes_nothing(tmp_path, capsys):
    out = tmp_path / "held"
    assert held.main(["--corners", "typ,hot", "--out", str(out)]) == 2
    assert "unknown" in capsys.readouterr().err and not out.exists()


def test_out_that_is_a_file_makes_nothing(tmp_path, capsys):
    (tmp_path / "held").write_text("")
    record = tmp_path / "held.rst"
    assert held.main(["--corners", "typ", "--out", str(tmp_path / "held"), "--record", str(record)]) == 2
    assert "not a folder" in capsys.readouterr().err and not record.exists()


def test_record_in_a_missing_folder_makes_nothing(tmp_path, capsys):
    out = tmp_path / "held"
    assert held.main(["--corners", "typ", "--out", str(out), "--record", str(tmp_path / "no" / "held.rst")]) == 2
    assert "cannot be written" in capsys.readouterr().err and not out.exists()


def noise_log(stage="held", current="1E-08", skip=None, override=None, count=None, resistance="1k"):
    """A noise run's log with every cell of the stage, one figure for all but the overridden ones."""
    lines = ["Circuit: * imara-pulse held input stage, input-referred current noise against cdl, from .noise"]
    failed = 0
    for capacitance, bandwidth in held.STAGES[stage]:
        if (capacitance, bandwidth) == skip:
            continue
        text = (override or {}).get((capacitance, bandwidth), "input 5.24423E-12 A output 4.69049E-12 A")
        failed += not text.startswith("input")
        lines.append(f"point {stage} cdl={capacitance} rsol={resistance} gbw={bandwidth} is={current}: {text}")
    lines.append(f"failed points: {failed if count is None else count}")
    return "\n".join(lines) + "\n"


# read a noise run
def test_parse_noise_reads_every_point():
    points = held.parse_noise(noise_log(override={("1u", "10k"): "input 9.97778E-09 A output 1.67534E-11 A"}), "held")
    assert len(points) == 8
    assert points[("0.1n", "10k")] == (5.24423e-12, 4.69049e-12)
    assert points[("1u", "10k")] == (9.97778e-09, 1.67534e-11)
    assert held.parse_noise(noise_log("present"), "present") == {("1n", "1meg"): (5.24423e-12, 4.69049e-12)}


def test_parse_noise_keeps_a_failed_point():
    text = "operating point off, we-vwe 0.0312 V out/I_S 0.93"
    points = held.parse_noise(noise_log(override={("10n", "1meg"): text}), "held")
    assert points[("10n", "1meg")] == text


def test_parse_noise_refuses_a_missing_point():
    with pytest.raises(held.HeldError, match="not printed"):
        held.parse_noise(noise_log(skip=("1n", "10k")), "held")


def test_parse_noise_refuses_a_garbled_point():
    with pytest.raises(held.HeldError, match="unreadable noise"):
        held.parse_noise(noise_log(override={("1n", "10k"): "input 5.2x E-12 A output 4.7E-12 A"}), "held")


def test_parse_noise_refuses_another_stage_current_or_cell():
    with pytest.raises(held.HeldError, match="unreadable noise"):
        held.parse_noise(noise_log("present"), "held")
    with pytest.raises(held.HeldError, match="unreadable noise"):
        held.parse_noise(noise_log(current="5E-10"), "held")
    with pytest.raises(held.HeldError, match="unreadable noise"):
        held.parse_noise(noise_log(resistance="100"), "held")
    with pytest.raises(held.HeldError, match="unexpected"):
        held.parse_noise(noise_log("present").replace("cdl=1n", "cdl=10n"), "present")


def test_parse_noise_refuses_a_count_that_disagrees():
    with pytest.raises(held.HeldError, match="counted 1"):
        held.parse_noise(noise_log(count=1), "held")


# the noise deck's cell is the bench cell, with a noiseless potentiostat
def test_noise_deck_writes_out_the_bench_cell():
    cell, inside = {}, False
    for line in (ROOT / "benches" / "lib" / "cell.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", "three_electrode_cell_tap"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] != "*":
            cell[words[0]] = words[1:]
    deck = {line.split()[0]: line.split()[1:] for line in held.NOISE_DECK.read_text().splitlines()
            if line.split() and line.split()[0] in cell}
    assert set(deck) == set(cell)
    assert deck["Ifar"][-2:] == ["ac", "1"]
    assert deck["Rpole"][-1] == "noisy=0" and deck["Rdrive"][-1] == "noisy=0"
    deck["Ifar"], deck["Rpole"], deck["Rdrive"] = deck["Ifar"][:-2], deck["Rpole"][:-1], deck["Rdrive"][:-1]
    for name, words in cell.items():
        assert [word.replace("is_sensor", "is") for word in deck[name]] == words, name


# recovery figures from a run's waveform
def wave(rows):
    lines = ["time v(we) v(vwe) i(vhold) i(vsensor)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return held.read_wave("\n".join(lines) + "\n")


def overload_rows(last=2.01e-9):
    """80 nA stepped to 2 nA at 2 ms: out outside 1 % of 2 nA last at 5 ms, 5665 fC gained after the step."""
    times = [0, 2e-3, 2.01e-3, 3e-3, 5e-3, 7e-3, 302e-3]
    we = [0.751, 0.751, 0.9, 0.95, 0.8, 0.76, 0.752]
    out = [80e-9, 80e-9, 10e-9, 1e-9, 2.1e-9, 2.01e-9, last]
    sensor = [80e-9, 80e-9, 2e-9, 2e-9, 2e-9, 2e-9, 2e-9]
    return [[time, level, 0.75, current, drawn] for time, level, current, drawn in zip(times, we, out, sensor)]


def test_recovery_figures_of_a_known_waveform():
    figures = held.recovery_figures(wave(overload_rows()), 80e-9, 2e-3)
    assert figures["settle"] == pytest.approx(3e-3)
    assert figures["charge"] == pytest.approx(5.665e-12)
    assert figures["packets"] == pytest.approx(5.665 / 0.8)
    assert figures["we"] == (0.751, 0.95)


def test_recovery_charge_starts_between_points():
    rows = [[0, 0.754, 0.75, 0, 0], [10e-3, 0.754, 0.75, 0, 0], [30e-3, 0.6, 0.75, 4e-9, 2e-9], [320e-3, 0.75, 0.75, 2e-9, 2e-9]]
    figures = held.recovery_figures(wave(rows), 0, 20e-3)
    assert figures["settle"] == pytest.approx(10e-3)
    assert figures["charge"] == pytest.approx(1.5e-9 * 10e-3 + 1e-9 * 290e-3)
    assert figures["we"] == (0.6, 0.75)


def test_recovery_that_never_settles_fails():
    with pytest.raises(held.RecoveryFailed, match="never stays within 1 % of 2 nA"):
        held.recovery_figures(wave(overload_rows(last=2.5e-9)), 80e-9, 2e-3)


def test_recovery_from_a_wrong_operating_point_fails():
    rows = overload_rows()
    rows[0][3] = 70e-9
    with pytest.raises(held.RecoveryFailed, match="out/I_S 0.8750"):
        held.recovery_figures(wave(rows), 80e-9, 2e-3)
    rows = overload_rows()
    rows[0][1] = 0.78
    with pytest.raises(held.RecoveryFailed, match="we - vwe \\+30.0 mV"):
        held.recovery_figures(wave(rows), 80e-9, 2e-3)
    rows = [[0, 0.754, 0.75, 60e-12, 0], [20e-3, 0.754, 0.75, 0, 0], [320e-3, 0.75, 0.75, 2e-9, 2e-9]]
    with pytest.raises(held.RecoveryFailed, match="out 60.0 pA"):
        held.recovery_figures(wave(rows), 0, 20e-3)


def test_recovery_refuses_a_run_of_another_length_or_current():
    rows = overload_rows()
    rows[-1][0] = 200e-3
    with pytest.raises(held.HeldError, match="ends at"):
        held.recovery_figures(wave(rows), 80e-9, 2e-3)
    with pytest.raises(held.HeldError, match="I_S runs from"):
        held.recovery_figures(wave(overload_rows()), 0, 2e-3)


def test_read_wave_refuses_other_columns_or_time():
    text = "time v(we) v(vwe) i(vhold) i(vsensor)\n0 0.75 0.75 0 0\n1e-3 0.75 0.75 0 0\n"
    assert held.read_wave(text)["i(vhold)"] == [0.0, 0.0]
    with pytest.raises(held.HeldError, match="columns"):
        held.read_wave(text.replace("i(vhold)", "i(vout)"))
    with pytest.raises(held.HeldError, match="rise"):
        held.read_wave(text.replace("1e-3", "0"))
    with pytest.raises(held.HeldError, match="not finite"):
        held.read_wave(text.replace("1e-3 0.75", "1e-3 nan"))
    with pytest.raises(held.HeldError, match="fewer than two"):
        held.read_wave(text + "2e-3 0.75 0.75\n")


# zero-input figures from a run's waveform
def zero_wave(rows):
    lines = [" ".join(held.IDLE_COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return held.read_wave("\n".join(lines) + "\n", names=held.IDLE_COLUMNS)


def zero_rows(we):
    """we at 0, 0.5, 1, 1.3, 1.5, 1.8 and 2 s against vwe at 0.75 V, out from 0.45 to 48 pA."""
    times = [0, 0.5, 1.0, 1.3, 1.5, 1.8, 2.0]
    out = [0.45e-12, 2e-12, -5e-12, 10e-12, 30e-12, 45e-12, 48e-12]
    return [[time, level, 0.75, current] for time, level, current in zip(times, we, out)]


def test_zero_input_inside_the_band():
    # The tail starts at 1.4 s, between points, at +2.85 mV. The point at 1.3 s (+2 mV) is outside it.
    figures = held.idle_figures(zero_wave(zero_rows([0.754, 0.80, 0.72, 0.752, 0.7537, 0.7541, 0.7538])))
    assert figures["start"] == pytest.approx(4e-3)
    assert figures["tail"] == pytest.approx((2.85e-3, 4.1e-3))
    assert figures["out"] == pytest.approx((0.45e-12, 48e-12))
    assert figures["within"] and not figures["wrong"]


def test_zero_input_outside_the_band():
    figures = held.idle_figures(zero_wave(zero_rows([0.754, 0.72, 0.78, 0.70, 0.843, 0.698, 0.835])))
    assert figures["tail"] == pytest.approx((-52e-3, 93e-3))
    assert not figures["within"] and not figures["wrong"]
    assert "outside 10 mV" in held.idle_summary(figures)


def test_zero_input_from_a_wrong_start():
    figures = held.idle_figures(zero_wave(zero_rows([-0.88, 0.60, 0.77, 0.78, 0.785, 0.79, 0.788])))
    assert figures["wrong"] and figures["start"] == pytest.approx(-1.63)
    assert figures["tail"] == pytest.approx((32.5e-3, 40e-3))
    assert not figures["within"]
    assert held.idle_summary(figures).startswith("wrong operating point (-1630.0 mV)")


def test_zero_input_refuses_a_run_of_another_length():
    rows = zero_rows([0.754] * 7)
    rows[-1][0] = 1.9
    with pytest.raises(held.HeldError, match="ends at 1.9 s"):
        held.idle_figures(zero_wave(rows))


def test_zero_input_without_data_fails(tmp_path):
    runs = held.Runs(tmp_path, ["typ"], held.corners())
    text = "time v(we) v(vwe) i(vhold)\n0 0.754 0.75 4.5e-13\n2 0.7x4 0.75 4.8e-11\n"
    with pytest.raises(held.HeldError, match="not a number"):
        held.read_wave(text, names=held.IDLE_COLUMNS)

    # garbled, missing, and from a run that ngspice stopped
    (tmp_path / held.IDLE_WAVE).write_text(text)
    runs.read_idle("typ", "cell", tmp_path, 0, "", "")
    assert "not a number" in runs.idle[("typ", "cell")]
    runs.read_idle("typ", "bare", tmp_path / "none", 0, "", "")
    assert runs.idle[("typ", "bare")].startswith("no data")
    runs.read_idle("typ", "bare", tmp_path, 0, "", "doAnalyses: TRAN:  Timestep too small; time = 1.2, timestep = 1e-20\n")
    assert "Timestep too small" in runs.idle[("typ", "bare")]


def test_zero_deck_writes_the_columns_read():
    assert f"wrdata {held.IDLE_WAVE} {' '.join(held.IDLE_COLUMNS[1:])}" in held.IDLE_DECK.read_text()
