# ==============================================================================
# test_logic_bench.py  Result parsing of the logic bench
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def summary(results, checks):
    outcomes = logic.read_junit(CASES / results)
    found, finished = logic.read_checks(CASES / checks)
    return logic.summarise(outcomes, found, finished)


def test_passing_run_counts():
    result = summary("logic_results_pass.xml", "logic_checks_pass.txt")
    assert result["failures"] == []
    assert result["cases"] == 2
    assert result["checks"] == 4
    assert result["timeout_flagged"] == 1


def test_failing_run_counts():
    result = summary("logic_results_fail.xml", "logic_checks_fail.txt")
    # one failed check in each of two cases, and timeout_low did not finish
    assert result["cases"] == 3
    assert result["checks"] == 4
    assert len(result["failures"]) == 3
    assert any("timeout_low: did not finish" in line for line in result["failures"])
    assert result["timeout_flagged"] == 0


def test_timeout_needs_every_side_flagged():
    outcomes = {"timeout_low": "pass", "timeout_high": "pass"}
    checks = [("timeout_low", "dcc_range", True, ""), ("timeout_high", "dcc_range", False, "")]
    assert logic.summarise(outcomes, checks, set(outcomes))["timeout_flagged"] == 0
    checks.reverse()
    assert logic.summarise(outcomes, checks, set(outcomes))["timeout_flagged"] == 0


def test_no_timeout_case_is_not_flagged():
    outcomes = {"training_tt": "pass"}
    assert logic.summarise(outcomes, [], {"training_tt"})["timeout_flagged"] == 0


def test_crash_without_checks_counts_as_failure():
    outcomes = {"training_tt": "fail"}
    result = logic.summarise(outcomes, [], set())
    assert result["failures"] == ["training_tt: did not finish"]


def test_skipped_case_counts_as_failure():
    result = logic.summarise({"estimator": "skip"}, [], set())
    assert result["failures"] == ["estimator: skipped"]


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no results file"):
        logic.read_junit(tmp_path / "results.xml")


def test_missing_check_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no check file"):
        logic.read_checks(tmp_path / "checks.txt")


def test_garbled_results_file_fails():
    with pytest.raises(logic.BenchError):
        logic.read_junit(CASES / "logic_results_garbled.xml")


def test_garbled_check_line_fails():
    with pytest.raises(logic.BenchError, match="unreadable check line"):
        logic.read_checks(CASES / "logic_checks_garbled.txt")


def test_empty_results_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(logic.BenchError, match="no test cases"):
        logic.read_junit(path)


def test_case_list_matches_the_testbench():
    text = (ROOT / "logic" / "tb" / "test_link.py").read_text()
    names = [line.split("(")[0].split()[-1] for line in text.splitlines() if line.startswith("async def ")]
    decorated = [name for name in names if f"@cocotb.test()\nasync def {name}(" in text]
    grouped = [name for cases in {**logic.GROUPS, **logic.SWEEP}.values() for name in cases]
    assert sorted(grouped) == sorted(decorated)

    # a group runs its cases in the testbench's order, so shared starts hold
    for cases in logic.GROUPS.values():
        assert cases == sorted(cases, key=decorated.index)
