"""Splitting the extracted core at we for the input loop's loop gain."""

from pathlib import Path

import pytest

from imara import stability

ROOT = Path(__file__).resolve().parent.parent
MOVED = {"X1", "X4", "X5", "X6", "X7", "X9", "X11", "X14"}


def split_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ("X", "C")}


def test_gate_drive_moves_to_sense(cases):
    print("splitting the hand-written core")
    text = stability.split_core((cases / "core_extracted.spice").read_text())
    lines = text.splitlines()
    assert lines[1] == ".subckt core_split we integ vdump steer_a steer_a_b steer_b steer_b_b vbn vcn en_hi iref vdd vss sense"
    assert lines[-1] == ".ends core_split"
    assert "comparator" not in text
    devices = split_lines(text)
    assert {name for name, words in devices.items() if "sense" in words} == MOVED

    # check the follower's gate and well on sense, its drain and source kept
    assert devices["X6"][1:5] == ["xmirror_gate", "sense", "xmirror_copy", "sense"]

    # find the bridge in either terminal order, continuation line joined
    assert devices["X4"][1:3] == ["xmirror_gate", "sense"]
    assert devices["X9"] == ["X9", "sense", "xmirror_gate", "cap_cmim", "l=25.765u", "w=25.77u"]

    # check that the hold, input cascode and wiring stay on we
    for name in ("X3", "X8", "X13"):
        assert devices[name][1:3] == ["we", "vdd"]
    assert devices["X2"][3] == "we"
    assert devices["Cw0"][1:3] == ["vss", "we"] and devices["Cw1"][1:3] == ["we", "xmirror_gate"]


def test_split_changes_nothing_but_the_moved_terminals(cases):
    source = stability.split_core((cases / "core_extracted.spice").read_text())
    restored = {name: ["we" if word == "sense" else word for word in words] for name, words in split_lines(source).items()}
    original = {}
    for number, line in stability.logical_lines((cases / "core_extracted.spice").read_text()):
        if line[:1] in ("X", "C") and number < 26:
            original[line.split()[0]] = line.split()
    assert restored == original and len(original) == 19


def test_missing_follower_is_refused(cases):
    print("splitting a core without its follower")
    with pytest.raises(stability.SplitError, match=r"found 0 follower\(s\) and 7 bridge"):
        stability.split_core((cases / "core_extracted_no_follower.spice").read_text())


def test_missing_bridge_is_refused(cases):
    text = (cases / "core_extracted.spice").read_text().replace("X14 we xmirror_gate", "X14 we vdd")
    with pytest.raises(stability.SplitError, match=r"found 1 follower\(s\) and 6 bridge"):
        stability.split_core(text)


def test_second_follower_is_refused(cases):
    text = (cases / "core_extracted.spice").read_text().replace(
        "Cw0 vss we", "X99 xmirror_gate we xmirror_copy we sg13_lv_pmos w=0.2u l=2u\nCw0 vss we")
    with pytest.raises(stability.SplitError, match=r"found 2 follower\(s\)"):
        stability.split_core(text)


def test_follower_without_its_well_on_we_is_refused(cases):
    text = (cases / "core_extracted.spice").read_text().replace("xmirror_copy we sg13_lv_pmos", "xmirror_copy vdd sg13_lv_pmos")
    with pytest.raises(stability.SplitError, match="X6 has its gate on we"):
        stability.split_core(text)


def test_nmos_gate_on_we_is_refused(cases):
    text = (cases / "core_extracted.spice").read_text().replace(
        "Cw0 vss we", "X99 vss we vss vss sg13_lv_nmos w=1u l=1u\nCw0 vss we")
    with pytest.raises(stability.SplitError, match="X99 has its gate on we"):
        stability.split_core(text)


def test_hierarchical_core_is_refused():
    text = (ROOT / "analog" / "core.spice").read_text()
    with pytest.raises(stability.SplitError, match="flat extraction"):
        stability.split_core(text)


def test_missing_core_is_refused(cases):
    text = (cases / "core_extracted.spice").read_text().replace(".subckt core ", ".subckt core2 ")
    with pytest.raises(stability.SplitError, match="no .subckt core"):
        stability.split_core(text)


def test_unterminated_core_is_refused(cases):
    text = (cases / "core_extracted.spice").read_text().split(".ends core")[0]
    with pytest.raises(stability.SplitError, match="has no .ends"):
        stability.split_core(text)


def test_garbled_lines_are_refused(cases):
    good = (cases / "core_extracted.spice").read_text()
    for old, new, message in (
            ("X3 we vdd cap_cmim", "X3 we cap_cmim", "gives cap_cmim 1 nodes, not 2"),
            ("X12 xmirror_copy xmirror_copy vss vss", "X12 xmirror_copy vss vss", "gives sg13_lv_nmos 3 nodes"),
            ("Cw2 vdd xmirror_gate 1.5442e-13", "Cw2 vdd", "line 22 of the netlist cannot be read"),
            ("Cw2 vdd xmirror_gate", "R2 vdd xmirror_gate", "is a R element"),
            ("Cw2 vdd xmirror_gate 1.5442e-13", ".param size=1", "no control line"),
            ("X10 integ vss cap_cmim l=25.765u", "X10 integ vss l=25.765u cap_cmim", "cannot be read")):
        assert old in good
        with pytest.raises(stability.SplitError, match=message):
            stability.split_core(good.replace(old, new))


def test_core_with_a_sense_port_is_refused(cases):
    text = (cases / "core_extracted.spice").read_text().replace("vdd vss\n", "vdd vss sense\n", 1)
    with pytest.raises(stability.SplitError, match="already has a port sense"):
        stability.split_core(text)


def test_node_names_are_matched_in_any_case(cases):
    text = (cases / "core_extracted.spice").read_text().replace("X14 we xmirror_gate", "X14 WE Xmirror_Gate")
    devices = split_lines(stability.split_core(text))
    assert devices["X14"][1:3] == ["sense", "Xmirror_Gate"]
