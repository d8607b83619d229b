#!/usr/bin/env python3
"""Runs the project's test suites and prints one closing line, N passed, N failed.

The pytest suites under tests/ and the sizer's tcltest suites (tests/sizer/all.tcl) count together.
A failing case listed as misses:tests:NAME in signoff/pending is reported but does not fail the run.
"""

import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "tests" / "pytest.xml"
SIZER_SUITES = Path("tests") / "sizer" / "all.tcl"

TOTAL = re.compile(r"^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$")
PASSED = re.compile(r"^\+\+\+\+ (\S+) PASSED$")
SKIPPED = re.compile(r"^\+\+\+\+ (\S+) SKIPPED: ")
FAILED = re.compile(r"^==== (\S+) .*FAILED$")
FILE_ERRORS = ("Test file error", "Test files exiting with errors", "Error in")


class SuiteError(Exception):
    """A suite whose output cannot be counted, so the run fails."""


def listed_misses(pending):
    names = set()
    for line in pending.read_text().splitlines():
        match = re.match(r"misses:tests:(\S+)\s+\S", line)
        if match:
            names.add(match.group(1))
    return names


# pytest

def pytest_results(report):
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={report}", str(ROOT / "tests")],
                   cwd=ROOT)
    if not report.is_file():
        raise SystemExit("tests: pytest wrote no report")
    return read_report(report)


def read_report(report):
    results = {}
    for case in ElementTree.parse(report).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        name = case.get("name")
        if name in results:
            raise SuiteError(f"pytest reports {name} twice, so a misses:tests row could not tell them apart")
        results[name] = "skipped" if skipped else "failed" if failed else "passed"
    return results


# tcltest

def tcltest_results(driver):
    """Runs tclsh on a tcltest driver from the top of the repository and reads its output."""
    try:
        run = subprocess.run(["tclsh", str(driver)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, errors="replace")
    except FileNotFoundError:
        raise SuiteError("tclsh is not installed") from None

    try:
        if run.returncode != 0:
            raise SuiteError(f"tclsh exited with status {run.returncode}")
        results = read_tcltest(run.stdout, run.stderr)
    except SuiteError:
        show(driver, run)
        raise
    if any(state != "passed" for state in results.values()):
        show(driver, run)
    return results


def read_tcltest(output, errors=""):
    """{name: passed|failed|skipped} from the output of runAllTests with -verbose {pass skip error}."""
    results = {}
    totals = []
    block = None

    def record(name, state):
        if name in results:
            raise SuiteError(f"tcltest reports {name} twice")
        results[name] = state

    for line in output.splitlines():
        # Lines inside a failure block are the test's own result text, so they are not read.
        if block:
            if line == f"==== {block} FAILED":
                block = None
            continue

        if match := PASSED.match(line):
            record(match.group(1), "passed")
        elif match := SKIPPED.match(line):
            record(match.group(1), "skipped")
        elif match := FAILED.match(line):
            record(match.group(1), "failed")
            block = match.group(1)
        elif line.startswith(("++++ ", "==== ")):
            raise SuiteError(f"unreadable result line: {line}")
        elif line.startswith(FILE_ERRORS):
            raise SuiteError(line)
        elif "\tTotal" in line:
            match = TOTAL.match(line)
            if not match:
                raise SuiteError(f"unreadable Total line: {line}")
            totals.append([int(count) for count in match.groups()])

    if block:
        raise SuiteError(f"the failure block of {block} does not end")
    for line in errors.splitlines():
        if line.startswith(FILE_ERRORS):
            raise SuiteError(line)

    if len(totals) != 1:
        raise SuiteError(f"{len(totals)} Total lines where one was expected")
    total, passed, skipped, failed = totals[0]
    if total == 0:
        raise SuiteError("no tests ran")
    counted = [len(results)] + [list(results.values()).count(state) for state in ("passed", "skipped", "failed")]
    if counted != totals[0]:
        raise SuiteError(f"Total {total} Passed {passed} Skipped {skipped} Failed {failed}, "
                         f"but the test lines give {counted[0]}, {counted[1]}, {counted[2]} and {counted[3]}")
    return results


def show(driver, run):
    """Prints what tclsh wrote, less the lines of passing tests."""
    print(f"tclsh {driver}:")
    for line in run.stdout.splitlines():
        if not PASSED.match(line):
            print(line)
    if run.stderr:
        print(run.stderr, end="" if run.stderr.endswith("\n") else "\n")


# verdict

def verdict(results, misses, broken=()):
    """The lines to print, the last being the count, and whether the run passes.

    A skip counts as a failure. Every entry of broken is a suite that could not be counted, which is one more failure and
    never a listed miss.
    """
    failed = [name for name, state in results.items() if state != "passed"]
    lines = [f"{'listed miss' if name in misses else 'FAILED'}: {name} ({results[name]})" for name in failed]
    lines += [f"listed miss now passes, remove its row: misses:tests:{name}" for name in sorted(misses - set(failed))]
    lines += [f"FAILED: {reason}" for reason in broken]
    lines.append(f"{len(results) - len(failed)} passed, {len(failed) + len(broken)} failed")
    return lines, bool(results) and set(failed) == misses and not broken


def merge(pytest, tcltest):
    """Both suites in one dictionary, and the names they share."""
    shared = sorted(pytest.keys() & tcltest.keys())
    return {**pytest, **{name: state for name, state in tcltest.items() if name not in shared}}, shared


def main():
    misses = listed_misses(ROOT / "signoff" / "pending")
    broken = []

    try:
        pytest = pytest_results(REPORT)
    except SuiteError as error:
        pytest = {}
        broken.append(f"pytest: {error}")

    try:
        tcltest = tcltest_results(SIZER_SUITES)
    except SuiteError as error:
        tcltest = {}
        broken.append(f"tclsh {SIZER_SUITES}: {error}")

    results, shared = merge(pytest, tcltest)
    broken += [f"{name} is both a pytest and a tcltest name" for name in shared]

    lines, passed = verdict(results, misses, broken)
    print("\n".join(lines))
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
