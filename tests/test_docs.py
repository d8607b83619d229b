import io
import re
from pathlib import Path

import docutils.core
import docutils.nodes
import pytest

ROOT = Path(__file__).resolve().parent.parent
REVIEW = ROOT / "doc" / "design_review.rst"
REVIEW_IDS = ([f"R{number}" for number in range(1, 13)] + ["S1", "S2"] + [f"T{number}" for number in range(1, 5)]
              + [f"O{number}" for number in range(1, 5)] + [f"V{number}" for number in range(1, 7)]
              + [f"M{number}" for number in range(1, 6)] + [f"N{number}" for number in range(1, 13)])


def parse_rst(path):
    """The doctree of an RST file and every message docutils wrote at WARNING or above."""
    text = Path(path).read_text(encoding="utf-8")
    stream = io.StringIO()
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": stream, "_disable_config": True}
    doctree = docutils.core.publish_doctree(text, source_path=str(path), settings_overrides=settings)
    return doctree, stream.getvalue().splitlines()


def table_ids(doctree):
    """First cell of every body row of every table."""
    ids = []
    for table in doctree.findall(docutils.nodes.table):
        for body in table.findall(docutils.nodes.tbody):
            for row in body.children:
                ids.append(row.children[0].astext().strip())
    return ids


def missing_ids(path, wanted=REVIEW_IDS):
    doctree, messages = parse_rst(path)
    found = set(table_ids(doctree))
    return [name for name in wanted if name not in found]


# the review table

def test_review_parses():
    doctree, messages = parse_rst(REVIEW)
    assert messages == []


def test_review_has_every_finding():
    assert missing_ids(REVIEW) == []


# the checks themselves

def test_broken_table_is_reported(tmp_path):
    text = REVIEW.read_text(encoding="utf-8")
    broken = text.replace("     - high\n", "", 1)
    assert broken != text
    copy = tmp_path / "design_review.rst"
    copy.write_text(broken, encoding="utf-8")

    doctree, messages = parse_rst(copy)
    assert messages


def test_unknown_directive_is_reported(tmp_path):
    copy = tmp_path / "design_review.rst"
    copy.write_text(REVIEW.read_text(encoding="utf-8").replace(".. list-table::", ".. list-tabel::", 1), encoding="utf-8")

    doctree, messages = parse_rst(copy)
    assert messages


def test_missing_row_is_named(tmp_path):
    # R1 is dropped while R10 to R12 stay, so a substring match would miss it.
    text = REVIEW.read_text(encoding="utf-8")
    dropped = re.sub(r"   \* - R1\n(     - .*\n)+", "", text, count=1)
    assert dropped != text
    copy = tmp_path / "design_review.rst"
    copy.write_text(dropped, encoding="utf-8")

    assert missing_ids(copy) == ["R1"]


def test_id_in_prose_only_is_missing(tmp_path):
    copy = tmp_path / "design_review.rst"
    copy.write_text("Review table\n============\n\nFinding O4 is named here but has no row.\n", encoding="utf-8")

    assert missing_ids(copy, ["O4"]) == ["O4"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse_rst(tmp_path / "design_review.rst")
