import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402


def test_run_unlisted_failure_fails():
    lines, passed = run.verdict({"a": "passed", "b": "failed"}, set())
    assert not passed and lines[-1] == "1 passed, 1 failed"


def test_run_listed_miss_passes():
    lines, passed = run.verdict({"a": "passed", "b": "failed"}, {"b"})
    assert passed and "listed miss: b (failed)" in lines


def test_run_listed_miss_that_passes_fails():
    lines, passed = run.verdict({"a": "passed", "b": "passed"}, {"b"})
    assert not passed and "listed miss now passes, remove its row: misses:tests:b" in lines


def test_run_skip_counts_as_failure():
    lines, passed = run.verdict({"a": "skipped"}, set())
    assert not passed and lines[-1] == "0 passed, 1 failed"


def test_run_no_tests_fails():
    assert run.verdict({}, set()) == (["0 passed, 0 failed"], False)


def test_run_misses_need_a_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("misses:tests:a   the bench is not built yet\nmisses:tests:b\nsil_vco:spec:area  not laid out yet\n")
    assert run.listed_misses(pending) == {"a"}


def test_run_missing_pending_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.listed_misses(tmp_path / "pending")


def test_run_garbled_report_fails(tmp_path):
    report = tmp_path / "report.xml"
    report.write_text("<testsuite><testcase")
    with pytest.raises(Exception):
        run.read_report(report)


def test_run_duplicate_pytest_name_fails(tmp_path):
    report = tmp_path / "report.xml"
    report.write_text('<testsuite><testcase name="a"/><testcase name="a"><failure/></testcase></testsuite>')
    with pytest.raises(run.SuiteError):
        run.read_report(report)


# tcltest output

HEADER = """Tests running in interp:  tclsh
Test files sourced into current interpreter
Running tests that match:  *
size.test
"""

CLEAN = HEADER + """++++ size-1 PASSED
++++ size-2 PASSED

all.tcl:\tTotal\t2\tPassed\t2\tSkipped\t0\tFailed\t0
Sourced 1 Test Files.
"""

FAILURE = HEADER + """++++ size-1 PASSED


==== size-2 rppd load for 7 GHz FAILED
---- Result was:
++++ size-9 PASSED
==== size-9 FAILED
---- Result should have been (exact matching):
1200
==== size-2 FAILED



==== size-3  FAILED
---- Test generated error; Return code was: 1
==== size-3 FAILED

++++ size-4 SKIPPED: ngspice
stray output from a test body

all.tcl:\tTotal\t4\tPassed\t1\tSkipped\t1\tFailed\t2
Sourced 1 Test Files.
Files with failing tests: size.test
Number of tests skipped for each constraint:
\t1\tngspice
"""


def test_run_tcltest_clean_output():
    assert run.read_tcltest(CLEAN) == {"size-1": "passed", "size-2": "passed"}


def test_run_tcltest_failure_and_skip():
    assert run.read_tcltest(FAILURE) == {"size-1": "passed", "size-2": "failed", "size-3": "failed", "size-4": "skipped"}


def test_run_tcltest_skip_counts_as_failure():
    lines, passed = run.verdict(run.read_tcltest(FAILURE), {"size-2", "size-3"})
    assert not passed and "FAILED: size-4 (skipped)" in lines and lines[-1] == "1 passed, 3 failed"


def test_run_tcltest_missing_total_fails():
    with pytest.raises(run.SuiteError, match="0 Total lines"):
        run.read_tcltest(CLEAN.replace("all.tcl:\tTotal\t2\tPassed\t2\tSkipped\t0\tFailed\t0\n", ""))


def test_run_tcltest_garbled_total_fails():
    with pytest.raises(run.SuiteError, match="unreadable Total"):
        run.read_tcltest(CLEAN.replace("Passed\t2", "Passed\ttwo"))


def test_run_tcltest_two_totals_fail():
    with pytest.raises(run.SuiteError, match="2 Total lines"):
        run.read_tcltest(CLEAN + "all.tcl:\tTotal\t2\tPassed\t2\tSkipped\t0\tFailed\t0\n")


@pytest.mark.parametrize("total", [
    "Total\t3\tPassed\t2\tSkipped\t0\tFailed\t0",
    "Total\t3\tPassed\t3\tSkipped\t0\tFailed\t0",
    "Total\t2\tPassed\t1\tSkipped\t0\tFailed\t1",
    "Total\t2\tPassed\t1\tSkipped\t1\tFailed\t0",
    "Total\t1\tPassed\t1\tSkipped\t0\tFailed\t0",
])
def test_run_tcltest_counts_must_match(total):
    with pytest.raises(run.SuiteError, match="the test lines give"):
        run.read_tcltest(CLEAN.replace("Total\t2\tPassed\t2\tSkipped\t0\tFailed\t0", total))


def test_run_tcltest_no_tests_fails():
    empty = HEADER + "all.tcl:\tTotal\t0\tPassed\t0\tSkipped\t0\tFailed\t0\nSourced 0 Test Files.\n"
    with pytest.raises(run.SuiteError, match="no tests ran"):
        run.read_tcltest(empty)


def test_run_tcltest_file_error_fails():
    crashed = CLEAN.replace("++++ size-2 PASSED\n", "++++ size-2 PASSED\nTest file error: can't find package gsizer\n")
    with pytest.raises(run.SuiteError, match="Test file error"):
        run.read_tcltest(crashed)


def test_run_tcltest_error_in_fails():
    with pytest.raises(run.SuiteError, match="Error in"):
        run.read_tcltest(CLEAN, "Error in startup script: invalid command name \"size\"\n")


def test_run_tcltest_duplicate_name_fails():
    twice = CLEAN.replace("++++ size-2 PASSED", "++++ size-1 PASSED")
    with pytest.raises(run.SuiteError, match="size-1 twice"):
        run.read_tcltest(twice)


def test_run_tcltest_open_failure_block_fails():
    with pytest.raises(run.SuiteError, match="does not end"):
        run.read_tcltest(FAILURE.replace("==== size-3 FAILED\n", ""))


def test_run_tcltest_unreadable_result_line_fails():
    with pytest.raises(run.SuiteError, match="unreadable result"):
        run.read_tcltest(CLEAN.replace("++++ size-2 PASSED", "++++ size-2 PASSED (12 ms)"))


def test_run_tcltest_listed_miss():
    output = FAILURE.replace("++++ size-4 SKIPPED: ngspice", "++++ size-4 PASSED")
    output = output.replace("Passed\t1\tSkipped\t1", "Passed\t2\tSkipped\t0")
    results, shared = run.merge({"test_a": "passed"}, run.read_tcltest(output))
    lines, passed = run.verdict(results, {"size-2", "size-3"})
    assert not shared and passed and "listed miss: size-2 (failed)" in lines and lines[-1] == "3 passed, 2 failed"


def test_run_name_in_both_suites():
    results, shared = run.merge({"size-1": "passed", "test_a": "passed"}, {"size-1": "failed", "size-2": "passed"})
    assert shared == ["size-1"] and results == {"size-1": "passed", "test_a": "passed", "size-2": "passed"}


def test_run_broken_suite_fails_and_is_never_a_miss():
    lines, passed = run.verdict({"a": "passed"}, set(), ["tclsh tests/sizer/all.tcl: no tests ran"])
    assert not passed and lines[-1] == "1 passed, 1 failed"


def test_run_tcltest_missing_tclsh_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(run.SuiteError, match="tclsh is not installed"):
        run.tcltest_results(Path("tests") / "cases" / "tcltest_all.tcl")


def test_run_tcltest_exit_status_fails(tmp_path):
    driver = tmp_path / "all.tcl"
    driver.write_text("puts {all.tcl:\tTotal\t0\tPassed\t0\tSkipped\t0\tFailed\t0}\nexit 3\n")
    with pytest.raises(run.SuiteError, match="status 3"):
        run.tcltest_results(driver)


def test_run_tcltest_end_to_end():
    results = run.tcltest_results(Path("tests") / "cases" / "tcltest_all.tcl")
    assert results == {"pair-sum": "passed", "pair-wrong": "failed"}
