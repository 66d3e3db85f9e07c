"""Cell grid of the input loop"""

import itertools

import pytest

from imara import cells


def grid_log(margin=60.0, skip=None, override=None):
    """A run log with every grid point, one margin for all but the overridden ones."""
    lines = ["Circuit: * stability_cells.sp on the sign-off corner"]
    for capacitance, resistance, bandwidth, current in itertools.product(cells.CAPACITANCES, cells.RESISTANCES,
                                                                         cells.BANDWIDTHS, cells.CURRENTS):
        key = (capacitance, resistance, bandwidth, current)
        if key == skip:
            continue
        label = f"cell cdl={capacitance} rsol={resistance} gbw={bandwidth} is={current}"
        lines.append(f"level {label}: we 0.75 V counter 0.149 V iref 0.61 V")
        text = (override or {}).get(key, f"crossover 1000 Hz margin {margin} deg")
        lines.append(f"point {label}: {text}")
    return "\n".join(lines) + "\n"


# read a whole grid
def test_parse_reads_every_point():
    points, levels, problems = cells.parse(grid_log(55.5))
    assert len(points) == 48 and not problems
    assert points[("1n", "10k", "1meg", "100n")] == (1000.0, 55.5)
    assert levels[("0.1n", "100", "10k", "0.5n")] == (0.75, 0.149, 0.61)


# a point without a margin stays in as a miss
def test_parse_keeps_a_miss():
    key = ("1u", "100", "10k", "0.5n")
    points, _, problems = cells.parse(grid_log(override={key: "no crossover, or loop gain at 0.01 Hz below 1"}))
    assert points[key] is None
    assert len(problems) == 1 and "cdl=1u" in problems[0]


# a missing, garbled or repeated point fails
def test_parse_refuses_a_missing_point():
    with pytest.raises(cells.CellsError, match="not printed"):
        cells.parse(grid_log(skip=("10n", "10k", "1meg", "10n")))


def test_parse_refuses_a_garbled_number():
    key = ("10n", "10k", "1meg", "10n")
    with pytest.raises(cells.CellsError, match="unreadable"):
        cells.parse(grid_log(override={key: "crossover 1000 Hz margin 4x.1 deg"}))


def test_parse_refuses_a_repeated_point():
    log = grid_log() + "point cell cdl=1n rsol=100 gbw=10k is=10n: crossover 10 Hz margin 50 deg\n"
    with pytest.raises(cells.CellsError, match="twice"):
        cells.parse(log)


def test_parse_refuses_an_empty_log():
    with pytest.raises(cells.CellsError):
        cells.parse("")


# pick the least margin whichever order the points come in
def test_worst_in_both_orders():
    low, high = ("1n", "100", "10k", "10n"), ("0.1n", "10k", "1meg", "100n")
    assert cells.worst({low: (1.0, 20.0), high: (1.0, 70.0)}) == (20.0, low)
    assert cells.worst({high: (1.0, 70.0), low: (1.0, 20.0)}) == (20.0, low)
    assert cells.worst({low: None, high: (1.0, 70.0)}) == (70.0, high)
    assert cells.worst({low: None}) is None


# write one corner's models from the locked corner
def test_header_names_the_corner_sections(monkeypatch, tmp_path):
    models = tmp_path / cells.KIT_MODELS
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = cells.header({"name": "slow", "process": "ss", "vdd": 1.08, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"})
    assert "cornerMOSlv.lib mos_ss\n" in text and "cornerRES.lib res_wcs\n" in text and "cornerDIO.lib dio_ss\n" in text
    assert ".temp 0\n" in text and ".param vdd=1.08\n" in text
    assert "mismatch" not in text


def test_header_refuses_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(cells.CellsError, match="models are missing"):
        cells.header({"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27})


def test_locked_corners_are_read():
    assert set(cells.corners()) >= {"typ", "slow", "fast"}


# the record shows a miss as such
def test_record_lists_misses():
    key = ("1u", "100", "10k", "0.5n")
    points, levels, problems = cells.parse(grid_log(override={key: "no crossover, or loop gain at 0.01 Hz below 1"}))
    text = cells.record({"typ": (points, levels, problems, 150.0)}, "make stability-cells", "abc1234")
    assert "no margin" in text and "Points without a margin" in text and "abc1234" in text
    assert "Least margin 60.0 deg" in text


def test_parse_refuses_a_garbled_level():
    log = grid_log().replace("we 0.75 V counter 0.149 V iref 0.61 V", "we 0.75 V counter 0,149 V iref 0.61 V", 1)
    with pytest.raises(cells.CellsError, match="unreadable level"):
        cells.parse(log)
