"""Decks and readers of the model's block runs."""

import pytest

from imara import blocks, parameters


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return header, netlist


def test_net_current_deck_measures_every_table_entry(corner):
    text = blocks.net_current_deck(*corner)
    for range_name, names in blocks.SENSORS.items():
        for name in names:
            for volts in blocks.VOLTS:
                assert f"meas dc net_{range_name}_{blocks.label(name)}_{round(volts * 1000)} " in text


def test_tables_span_both_full_ranges():
    for range_name in parameters.RANGES:
        currents = [blocks.amperes(name) for name in blocks.SENSORS[range_name]]
        assert currents == sorted(currents)
        assert currents[0] < parameters.RANGES[range_name]["full_range"][0]
        for end in parameters.RANGES[range_name]["full_range"]:
            assert min(abs(current - end) for current in currents) < 1e-6 * end
    assert blocks.VOLTS[0] == 0.35 and blocks.VOLTS[-1] == 0.75


def test_packet_deck_holds_integ_at_each_voltage(corner):
    text = blocks.packet_deck(*corner, "high")
    for volts in blocks.PACKET_VOLTS:
        assert f"alterparam integ_level={volts}" in text
        assert f"meas tran alone_{round(volts * 1000)} " in text and f"meas tran pair_{round(volts * 1000)} " in text


def test_comparator_deck_takes_the_corner_supply(corner):
    assert "v(decision)=0.6 rise=1" in blocks.comparator_deck(*corner)


def test_header_without_supply_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    with pytest.raises(parameters.ParameterError, match="vdd"):
        blocks.supply(header)


def test_missing_figure_names_its_deck():
    figures = blocks.Figures("packets_low", {"alone_400": 8e-13})
    assert figures["alone_400"] == 8e-13
    with pytest.raises(parameters.ParameterError, match="packets_low: the measure pair_400"):
        figures["pair_400"]


@pytest.mark.parametrize("text, says", [
    ("", "holds 0 lines"),
    ("frequency inoise_spectrum\n1 2\n3 4\n", "no column onoise_spectrum"),
    ("frequency onoise_spectrum\n1 2\n3 x\n", "not all numbers"),
    ("frequency onoise_spectrum\n1 2\n3\n", "unequal"),
])
def test_malformed_noise_files_are_refused(tmp_path, text, says):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(parameters.ParameterError, match=says):
        blocks.read_columns(path, ["onoise_spectrum"])


def test_missing_noise_file_is_refused(tmp_path):
    with pytest.raises(parameters.ParameterError, match="was not written"):
        blocks.read_columns(tmp_path / "noise.txt", ["onoise_spectrum"])


def test_second_bench_takes_the_shared_block_runs(tmp_path, monkeypatch):
    runs = []

    def simulate_all(folder, texts, jobs):
        runs.append(folder)
        for name in texts:
            (folder / f"{name}.log").write_text(f"{name}_figure = 1.5\n")
            (folder / f"{name}.err").write_text("")
        return {name: blocks.figures_of(folder, name) for name in texts}

    monkeypatch.setattr(blocks, "simulate_all", simulate_all)
    texts = {"net_current": "* net\n", "noise": "* noise\n"}
    first, second, root = tmp_path / "inl", tmp_path / "agree", tmp_path / "shared"
    first.mkdir()
    second.mkdir()
    found = blocks.shared_blocks(first, texts, 2, root)
    again = blocks.shared_blocks(second, texts, 2, root)
    assert len(runs) == 1 and runs[0].parent == root
    assert found["noise"]["noise_figure"] == again["noise"]["noise_figure"] == 1.5
    assert (second / "net_current.log").is_file()


def test_failed_shared_block_runs_fail_both(tmp_path, monkeypatch):
    def simulate_all(folder, texts, jobs):
        raise parameters.ParameterError("net_current.sp: ngspice exited with 1")

    monkeypatch.setattr(blocks, "simulate_all", simulate_all)
    texts = {"net_current": "* net\n"}
    root = tmp_path / "shared"
    for name in ("inl", "agree"):
        (tmp_path / name).mkdir()
        with pytest.raises(parameters.ParameterError, match="exited with 1"):
            blocks.shared_blocks(tmp_path / name, texts, 1, root)


def test_decks_hold_v_ref_apart_from_half_the_supply(tmp_path):
    # At 1.2 V, vdd/2 and V_REF are both 0.60 V; at 1.08 V a deck that used vdd/2 would give 0.54 V
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 0\n.param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    decks = [blocks.net_current_deck(header, netlist), blocks.packet_deck(header, netlist, "high"),
             blocks.noise_deck(header, netlist)]
    for text in decks:
        assert "vdd/2" not in text.replace(" ", "") and "0.5*vdd" not in text.replace(" ", "")
    assert "Vref_src vref_src 0 0.60" in decks[0] and "Vref_src vref_src 0 0.60" in decks[1]
    assert "Vhold integ 0 0.60" in decks[2]
