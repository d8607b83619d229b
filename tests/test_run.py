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
