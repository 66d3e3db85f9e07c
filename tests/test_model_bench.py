"""The model benches' figures, with the simulations replaced."""

import pytest

from imara import model_bench

from test_model_parameters import tables, white
from imara import parameters


def ideal():
    return parameters.Parameters.from_tables(tables(), white(), {"corner": "test"})


def test_agreement_prints_the_largest_error_as_a_magnitude(tmp_path, monkeypatch, capsys):
    # the whole circuit reads 0.5 % high at 4 nA and 0.8 % low at 68 nA
    circuit = {"low": {"4n": 5000 * 1.005, "6.8n": 8500.0, "10n": 12500.0},
               "high": {"40n": 50000.0, "68n": 85000 / 0.992, "100n": 125000.0}}
    monkeypatch.setattr(model_bench, "whole_records", lambda folder, header, netlist, name: circuit[name])
    monkeypatch.setattr(model_bench, "parameters_of_corner", lambda folder, header, netlist: ideal())
    assert model_bench.agree(tmp_path, None, None) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["worst_low_pct"]) == pytest.approx(0.4975, abs=0.01)
    assert float(printed["worst_high_pct"]) == pytest.approx(0.8, abs=0.05)


def test_inl_prints_both_ranges(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "parameters_of_corner", lambda folder, header, netlist: ideal())
    assert model_bench.inl(tmp_path, None, None) == 0
    output = capsys.readouterr().out
    assert "inl_low_pct = " in output and "inl_high_pct = " in output


def test_outside_signoff_the_bench_refuses(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["inl"]) == 1
    assert "runs under signoff" in capsys.readouterr().err
