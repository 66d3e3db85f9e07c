"""ASCII raw files that make typ reads while and after ngspice writes them."""

import pytest

from imara.waveform import WaveformError, last_time, read_raw

HEADER = """Title: * test
Date: Thu Dec 24 16:26:52  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: {points}
Variables:
\t0\ttime\ttime
\t1\tv(clk_pin)\tvoltage
\t2\ti(vmeas_vdd)\tcurrent
Values:
"""


def raw_text(rows, points=None):
    body = "".join(f"{index}\t\t{t:.15e}\n\t{v:.15e}\n\t{i:.15e}\n" for index, (t, v, i) in enumerate(rows))
    return HEADER.format(points=len(rows) if points is None else points) + body


def test_reads_every_vector(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_text(raw_text([(0, 0, 1e-7), (1e-9, 0.6, 2e-7), (2e-9, 1.2, 3e-7)]))
    wave = read_raw(path)
    assert wave["time"] == [0, 1e-9, 2e-9]
    assert wave["v(clk_pin)"] == [0, 0.6, 1.2]
    assert wave["i(vmeas_vdd)"] == [1e-7, 2e-7, 3e-7]


def test_progress_reads_the_last_whole_point(tmp_path):
    path = tmp_path / "wave.raw"
    text = raw_text([(0, 0, 0), (1e-9, 0.6, 0), (2e-9, 1.2, 0)], points=0)
    path.write_text(text + "3\t\t3.0e-09\n\t1.2")
    assert last_time(path) == pytest.approx(3e-9)
    assert last_time(tmp_path / "missing.raw") is None


def test_points_short_of_the_declared_count_fail(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_text(raw_text([(0, 0, 0), (1e-9, 0.6, 0)], points=3))
    with pytest.raises(WaveformError, match="declared"):
        read_raw(path)


def test_falling_time_fails(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_text(raw_text([(0, 0, 0), (2e-9, 0.6, 0), (1e-9, 1.2, 0)]))
    with pytest.raises(WaveformError, match="does not rise"):
        read_raw(path)


@pytest.mark.parametrize("text", ["", "Title: x\nValues:\n", HEADER.format(points=0).replace("Flags: real", "Flags: complex")])
def test_garbled_or_empty_raw_fails(tmp_path, text):
    path = tmp_path / "wave.raw"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_raw(tmp_path / "none.raw")


def test_non_number_fails(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_text(raw_text([(0, 0, 0), (1e-9, 0.6, 0)]).replace("6.000000000000000e-01", "x"))
    with pytest.raises(WaveformError, match="not a number"):
        read_raw(path)
