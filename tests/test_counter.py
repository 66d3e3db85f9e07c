"""Case generator and case-file reader of the gated counter's bench."""

from fractions import Fraction

import pytest

import counter_cases as generator
from counter_cases import Clock
from imara import counter, model


@pytest.fixture(scope="module")
def built():
    return generator.build()


def stimulus(*runs):
    """Clocks from (reset_n, rng, k, dis pattern, repeats) runs."""
    clocks = []
    for reset_n, rng, k, pattern, repeats in runs:
        clocks += [Clock(reset_n, int(bit), rng, k) for bit in pattern * repeats]
    return clocks


def test_quarter_duty_over_256_clocks_gives_64():
    clocks = stimulus((0, 0, 8, "0", 2), (1, 0, 8, "0001", 128))
    found = generator.gates(clocks)
    assert [(gate.first, gate.last, gate.withheld) for gate in found] == [(2, 257, True), (258, 513, False)]
    assert generator.codes(clocks)[513].code == 64
    assert not generator.codes(clocks)[513].overload


def test_model_at_a_quarter_of_i_b_gives_64():
    discharged = generator.discharges(Fraction(10, 10**9), "low", 3 * 256)
    clocks = [Clock(0, 0, 0, 8)] + [Clock(1, int(dis), 0, 8) for dis in discharged]
    assert [gate.code for gate in generator.codes(clocks).values()] == [64, 64]


def test_discharges_follow_the_model():
    run = model.step(Fraction(2, 10**9), Fraction(4, 5 * 10**12), Fraction(50000), 300)
    assert generator.discharges(Fraction(2, 10**9), "low", 300) == run.clocking.discharged[:300]
    assert sum(run.clocking.discharged[40:240]) == 10


def test_reset_and_range_change_withhold_their_gates():
    clocks = stimulus(
        (0, 0, 8, "0", 1),
        (1, 0, 8, "01", 128 + 128 + 20),   # withheld, code 128, then 40 clocks
        (0, 0, 8, "0", 1),                 # reset inside the gate: no code
        (1, 0, 8, "1", 256 + 256 + 7),     # withheld, code 256 with overload, then 7 clocks
        (1, 1, 8, "1", 255),               # range change: withheld gate, cut short
        (1, 0, 8, "0", 256 + 256),         # range change again: withheld, then code 0
    )
    due = generator.codes(clocks)
    assert [(last, gate.code, gate.rng, gate.overload) for last, gate in due.items()] == [
        (512, 128, 0, False), (1065, 256, 0, True), (1839, 0, 0, False)]


def test_k_is_held_and_taken_at_the_first_clock():
    clocks = stimulus((0, 0, 3, "0", 1), (1, 0, 3, "1", 256), (1, 0, 30, "1", 2), (1, 0, 9, "1", 65536 - 2 + 512))
    found = generator.gates(clocks)
    assert [(gate.k, gate.last - gate.first + 1) for gate in found] == [(8, 256), (16, 65536), (9, 512)]


def test_steady_codes_lie_within_one_count(built):
    for case in built:
        for gate in generator.codes(case.clocks).values():
            steady = [part for part in case.steady if part.first <= gate.first and gate.last < part.end]
            assert len(steady) == 1, f"{case.name}: the gate ending at clock {gate.last} spans two inputs"
            part = steady[0]
            ratio = min(part.current / Fraction(repr(model.RANGES[part.range_name]["i_discharge"])), 1)
            assert abs(gate.code - 2**gate.k * ratio) <= 1, f"{case.name}: code {gate.code} at clock {gate.last}"


def test_cases_cover_the_rules(built):
    every = [gate for case in built for gate in generator.gates(case.clocks)]
    codes = [gate for gate in every if not gate.withheld]
    ks = {clock.k for case in built for clock in case.clocks}
    assert {8, 10, 16} <= {gate.k for gate in codes}
    assert min(ks) < 8 and max(ks) > 16
    assert {0, 1} == {gate.rng for gate in codes}
    assert any(gate.code == 0 for gate in codes)
    assert any(gate.overload for gate in codes)
    assert any(gate.code == 2**gate.k - 1 and not gate.overload for gate in codes)
    assert sum(gate.withheld for gate in every) >= 20


def test_case_files_are_up_to_date(cases, built):
    for case in built:
        path = generator.path(case, cases)
        assert path.read_text() == generator.text(case), f"run {generator.COMMAND}: {path.name} is stale"


def test_reader_reads_what_the_generator_wrote(tmp_path, built):
    for case in built:
        path = generator.path(case, tmp_path)
        path.write_text(generator.text(case))
        read = counter.read_case(path)
        assert read.clocks == [(clock.reset_n, clock.dis, clock.rng, clock.k) for clock in case.clocks]
        assert read.codes == {last: (gate.code, gate.rng, int(gate.overload))
                              for last, gate in generator.codes(case.clocks).items()}


GOOD = "# a case\nclocks 0 0 8 00\nclocks 1 0 8 0101\ncode 2 0 0\n"


@pytest.mark.parametrize("text, message", [
    ("", "holds no clocks"),
    ("# only a comment\n", "holds no clocks"),
    ("code 2 0 0\nclocks 0 0 8 00\n", "line 1: a code line must follow a clocks line"),
    (GOOD + "code 2 0 0\n", "line 5: a code line must follow a clocks line"),
    (GOOD.replace("0101", "01x1"), "line 3: DIS may hold only 0 and 1"),
    (GOOD.replace("clocks 1 0 8", "clocks 2 0 8"), "line 3: RST_Q_N must be a whole number from 0 to 1"),
    (GOOD.replace("clocks 1 0 8", "clocks 1 0 32"), "line 3: K must be a whole number from 0 to 31"),
    (GOOD.replace("clocks 1 0 8", "clocks 1 0 -1"), "line 3: K must be"),
    (GOOD.replace("clocks 1 0 8 0101", "clocks 1 0 8"), "line 3: a clocks line holds"),
    (GOOD.replace("code 2 0 0", "code 2 0"), "line 4: a code line holds"),
    (GOOD.replace("code 2 0 0", "code 65537 0 0"), "line 4: CODE must be a whole number from 0 to 65536"),
    (GOOD.replace("code 2 0 0", "code 2.5 0 0"), "line 4: CODE must be"),
    (GOOD.replace("code 2 0 0", "code 2 0 x"), "line 4: OVERLOAD must be"),
    (GOOD.replace("code", "cod"), "line 4: unknown keyword 'cod'"),
    (GOOD.replace("clocks 0 0 8 00", "clocks 1 0 8 00"), "the first clock must hold rst_q_n low"),
    (GOOD.replace("code 2 0 0\n", ""), "expects no code"),
    (GOOD.replace("clocks 1 0 8 0101", "clocks 0 0 8 0101"), "line 4: a code is due on a clock that holds rst_q_n low"),
])
def test_malformed_case_is_refused(tmp_path, text, message):
    path = tmp_path / "counter_bad.txt"
    path.write_text(text)
    with pytest.raises(counter.CaseError, match=message):
        counter.read_case(path)


def test_good_case_is_read(tmp_path):
    path = tmp_path / "counter_good.txt"
    path.write_text(GOOD)
    case = counter.read_case(path)
    assert case.clocks == [(0, 0, 0, 8), (0, 0, 0, 8), (1, 0, 0, 8), (1, 1, 0, 8), (1, 0, 0, 8), (1, 1, 0, 8)]
    assert case.codes == {5: (2, 0, 0)}


def test_missing_case_files_fail(tmp_path):
    with pytest.raises(counter.CaseError, match="cannot read case file"):
        counter.read_case(tmp_path / "counter_missing.txt")
    with pytest.raises(counter.CaseError, match="no case files"):
        counter.read_cases(tmp_path)


def test_result_line_must_appear_once():
    line = "gated_counter_tb result: failures 3 codes 12 clocks 5969"
    assert counter.result(["start", line], counter.BENCH_RESULT, "bench") == [3, 12, 5969]
    with pytest.raises(counter.CounterError, match="0 result lines"):
        counter.result(["gated_counter_tb result: failures codes 12 clocks 5969"], counter.BENCH_RESULT, "bench")
    with pytest.raises(counter.CounterError, match="2 result lines"):
        counter.result([line, line], counter.BENCH_RESULT, "bench")


def test_missing_tool_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert counter.main([]) == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "failures =" not in captured.out and "unknown_outputs =" not in captured.out


def test_malformed_case_stops_before_any_run(monkeypatch, tmp_path, capsys):
    (tmp_path / "counter_bad.txt").write_text(GOOD.replace("code 2 0 0", "code 2 0"))
    monkeypatch.setattr(counter, "tool", lambda name: name)
    monkeypatch.setattr(counter, "stream", lambda command: pytest.fail("a tool ran"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert counter.main(["--cases", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "counter_bad.txt line 4" in captured.err and "failures =" not in captured.out
