"""The configuration that make crossings writes."""

import tomllib

import pytest

from imara import crossings


def test_crossings_add_corners_to_the_configuration(tmp_path):
    path = crossings.crossing_config(tmp_path)
    corners = {corner["name"]: corner for corner in tomllib.loads(path.read_text())["corner"]}
    assert set(crossings.CROSSINGS) <= set(corners)
    assert corners["fast_hot_low"]["vdd"] == 1.08 and corners["fast_hot_low"]["process"] == "ff"
    assert corners["fast_passives_wcs"]["cap"] == "wcs" and corners["slow_passives_bcs"]["cap"] == "bcs"


def test_unknown_bench_is_refused(capsys):
    with pytest.raises(SystemExit):
        crossings.main(["--benches", "nosuchbench"])
    assert "no bench nosuchbench" in capsys.readouterr().err
