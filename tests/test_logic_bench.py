import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
MODEL, RESET = logic_bench.BENCHES


def small_bench(name):
    return logic_bench.Bench(name, f"tests/cases/{name}.sv", [], "failures", "cases", "FAIL ", 0)


# known outputs

def test_tie_rule_run_counts_its_failed_cases():
    figures, notes = logic_bench.parse((CASES / "logic_bench_tie_rule.log").read_text(), MODEL)
    assert figures == {"failures": 8, "cases": 41}
    assert notes[2] == "FAIL tie_every_step: end code 31, expected 0; 5 trims applied, expected 6"


def test_reset_run_prints_twenty_of_its_unknowns():
    figures, notes = logic_bench.parse((CASES / "logic_bench_reset_short.log").read_text(), RESET)
    assert figures == {"reset_unknowns": 1055, "reset_checks": 2145}
    assert len(notes) == 20


def test_clean_run():
    figures, notes = logic_bench.parse("failures = 0\ncases = 41\n", MODEL)
    assert figures == {"failures": 0, "cases": 41} and notes == []


# outputs that must not pass

def test_truncated_output_fails():
    with pytest.raises(logic_bench.BenchError, match="printed no failures, cases"):
        logic_bench.parse((CASES / "logic_bench_truncated.log").read_text(), MODEL)


def test_stray_line_fails():
    with pytest.raises(logic_bench.BenchError, match="unparsable line"):
        logic_bench.parse((CASES / "logic_bench_garbled.log").read_text(), MODEL)


@pytest.mark.parametrize("text, reason", [
    ("failures = 0\nfailures = 0\ncases = 3\n", "twice"),
    ("failures = 4\ncases = 3\n", "of 3"),
    ("failures = 0\ncases = 0\n", "of 0"),
    ("failures = 1\ncases = 3\n", "0 lines for 1"),
    ("FAIL a: x\nfailures = 0\ncases = 3\n", "1 lines for 0"),
    ("failures = -1\ncases = 3\n", "unparsable"),
    ("reset_unknowns = 0\ncases = 3\n", "unparsable"),
])
def test_inconsistent_figures_fail(text, reason):
    with pytest.raises(logic_bench.BenchError, match=reason):
        logic_bench.parse(text, MODEL)


# compile and run

def test_small_bench_runs(tmp_path):
    figures, notes = logic_bench.run(small_bench("logic_bench_small_tb"), tmp_path)
    assert figures == {"failures": 1, "cases": 2} and len(notes) == 1


@pytest.mark.parametrize("name, reason", [
    ("logic_bench_syntax_error_tb", "iverilog stopped"),
    ("logic_bench_fatal_tb", "vvp stopped"),
    ("logic_bench_stray_tb", "unparsable"),
])
def test_failed_bench_raises(tmp_path, name, reason):
    with pytest.raises(logic_bench.BenchError, match=reason):
        logic_bench.run(small_bench(name), tmp_path)


def test_failed_bench_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "BENCHES", [small_bench("logic_bench_small_tb"),
                                                 small_bench("logic_bench_syntax_error_tb")])
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_figures_printed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "BENCHES", [small_bench("logic_bench_small_tb")])
    assert logic_bench.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "FAIL tie_bit0: end code 21, expected 20", "failures = 1", "cases = 2"]
