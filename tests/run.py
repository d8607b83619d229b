#!/usr/bin/env python3
"""Runs the project's test suites and prints one closing line, N passed, N failed.

A failing case listed as misses:tests:NAME in signoff/pending is reported but does not fail the run.
"""

import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "tests" / "pytest.xml"


def listed_misses(pending):
    names = set()
    for line in pending.read_text().splitlines():
        match = re.match(r"misses:tests:(\S+)\s+\S", line)
        if match:
            names.add(match.group(1))
    return names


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
        results[case.get("name")] = "skipped" if skipped else "failed" if failed else "passed"
    return results


def verdict(results, misses):
    """The lines to print, the last being the count, and whether the run passes. A skip counts as a failure."""
    failed = [name for name, state in results.items() if state != "passed"]
    lines = [f"{'listed miss' if name in misses else 'FAILED'}: {name} ({results[name]})" for name in failed]
    lines += [f"listed miss now passes, remove its row: misses:tests:{name}" for name in sorted(misses - set(failed))]
    lines.append(f"{len(results) - len(failed)} passed, {len(failed)} failed")
    return lines, bool(results) and set(failed) == misses


def main():
    misses = listed_misses(ROOT / "signoff" / "pending")
    lines, passed = verdict(pytest_results(REPORT), misses)
    print("\n".join(lines))
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
