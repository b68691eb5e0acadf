"""Result lines and synthesis verdicts of the trim register's logic bench."""

import pytest

from tidmix import logic
from tidmix.logic import LogicError

BENCH_OUTPUT = """12100 ns: trim of first register after the edge is 000101, expected 100101
checks = 14572
failures = 3
tb_tidmix_trim.sv:177: $finish called at 178775000 (1ps)
"""


def test_result_is_read():
    assert logic.bench_result(BENCH_OUTPUT) == (3, 14572)


def test_clean_result_is_read():
    assert logic.bench_result("checks = 85\nfailures = 0\n") == (0, 85)


def test_bench_without_failures_line_fails():
    with pytest.raises(LogicError, match="no failures line"):
        logic.bench_result("checks = 85\nerror: the reset test did not finish within 1000 cycles\n")


@pytest.mark.parametrize("line", ["failures = 3x", "failures: 3", "failures = -1", "failures ="])
def test_garbled_failures_line_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        logic.bench_result(f"checks = 85\n{line}\n")


def test_repeated_failures_line_fails():
    with pytest.raises(LogicError, match="twice"):
        logic.bench_result("checks = 85\nfailures = 0\nfailures = 2\n")


def test_bench_without_checks_fails():
    with pytest.raises(LogicError, match="no checks"):
        logic.bench_result("checks = 0\nfailures = 0\n")


def fake_yosys(monkeypatch, code, log):
    def run(command, output, cwd):
        (cwd / "synth.log").write_text(log)
        return code, ""
    monkeypatch.setattr(logic, "run", run)


def test_clean_synthesis_counts_nothing(monkeypatch, tmp_path):
    fake_yosys(monkeypatch, 0, "End of script.\n")
    assert logic.synthesis_failures(tmp_path) == 0


@pytest.mark.parametrize("error", [
    "ERROR: Assertion failed: selection is not empty: t:$_DLATCH*",
    "ERROR: Found 1 problems in 'check -assert'.",
])
def test_failed_synthesis_check_counts_one(monkeypatch, tmp_path, error):
    fake_yosys(monkeypatch, 1, f"2.5. Executing CHECK pass\n{error}\n")
    assert logic.synthesis_failures(tmp_path) == 1


def test_synthesis_that_cannot_read_the_design_fails(monkeypatch, tmp_path):
    fake_yosys(monkeypatch, 1, "ERROR: tidmix_trim.sv:12: syntax error\n")
    with pytest.raises(LogicError, match="could not synthesise"):
        logic.synthesis_failures(tmp_path)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    with pytest.raises(LogicError, match="missing: iverilog"):
        logic.main()
