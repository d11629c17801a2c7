"""Design review table tests."""
from __future__ import annotations

import io

import pytest
from docutils import nodes
from docutils.core import publish_doctree

from idle_swing import ROOT

REVIEW = ROOT / "doc" / "design_review.rst"
COLUMNS = ["No.", "Failing case", "Severity", "Fix", "Covered by"]
SEVERITIES = {"function", "specification", "check", "budget"}
FINDINGS = {"First review": set(range(1, 13)), "Second review": set(range(1, 5)), "Third review": set(range(1, 7)),
            "Fourth review": set(range(1, 5)), "Later findings": {1, 2}}


class ReviewError(Exception):
    pass


def review_tables(text: str) -> dict[str, list[list[str]]]:
    """Rows of each review table by its section title; any docutils warning is an error."""

    # Parse, keeping every message at warning level or above
    stream = io.StringIO()
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": stream, "input_encoding": "unicode"}
    tree = publish_doctree(text, settings_overrides=settings)
    messages = [m for m in tree.findall(nodes.system_message) if m["level"] >= 2]
    if messages or stream.getvalue():
        raise ReviewError(f"docutils: {stream.getvalue().strip() or messages[0].astext()}")

    # Collect the table under each review section
    tables: dict[str, list[list[str]]] = {}
    for section in tree.findall(nodes.section):
        title = section[0].astext()
        if title not in FINDINGS:
            continue
        found = [t for t in section.findall(nodes.table)]
        if len(found) != 1:
            raise ReviewError(f"{title}: {len(found)} tables, expected one")
        header = [e.astext().strip() for e in next(found[0].findall(nodes.thead)).findall(nodes.entry)]
        if header != COLUMNS:
            raise ReviewError(f"{title}: columns {header}, expected {COLUMNS}")
        rows = []
        for row in next(found[0].findall(nodes.tbody)).findall(nodes.row):
            rows.append([" ".join(e.astext().split()) for e in row.findall(nodes.entry)])
        tables[title] = rows
    return tables


def check_review(text: str) -> dict[str, list[list[str]]]:
    tables = review_tables(text)
    for title, wanted in FINDINGS.items():
        if title not in tables:
            raise ReviewError(f"no section '{title}' with its table")

        # Check every cell, severity and number
        numbers = []
        for row in tables[title]:
            if len(row) != len(COLUMNS) or any(not cell for cell in row):
                raise ReviewError(f"{title}: row {row[:1]} has an empty cell")
            if row[2] not in SEVERITIES:
                raise ReviewError(f"{title}: row {row[0]} has the severity '{row[2]}'")
            if not row[0].isdigit():
                raise ReviewError(f"{title}: row number '{row[0]}' is not a number")
            numbers.append(int(row[0]))
        if len(numbers) != len(set(numbers)):
            raise ReviewError(f"{title}: a number stands twice in {numbers}")
        missing = sorted(wanted - set(numbers))
        extra = sorted(set(numbers) - wanted)
        if missing or extra:
            raise ReviewError(f"{title}: missing {missing}, unknown {extra}")
    return tables


def planted(old: str, new: str) -> str:
    text = REVIEW.read_text(encoding="utf-8")
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_the_review_table_is_complete():
    tables = check_review(REVIEW.read_text(encoding="utf-8"))
    for title, rows in tables.items():
        print(f"design review: {title}: {len(rows)} rows")
    assert [len(tables[t]) for t in FINDINGS] == [12, 4, 6, 4, 2]


@pytest.mark.parametrize("old, message", [
    ("     - The order of work. The tie and fill cells pass ``drc``, ``lvs`` and ``lef`` in\n"
     "       ``make test`` today.\n", "First review: row \\['10'\\] has an empty cell"),
    ("     - ``flow/platform/config.mk`` sets ``DONT_BUFFER_PORTS``, and the flow inserts no port buffer.\n"
     "       ``flow/platform/vint_nets.tcl`` marks each converter's V_int input net don't-touch after\n"
     "       synthesis. ``make block`` runs ``python -m idle_swing.vint_ports`` on the final netlist of\n"
     "       ``hv_block``, which places all four converters. ``tests/test_block_flow.py`` holds each\n"
     "       converter's A to its port and fails on the final netlist with an ``hv_buf_x4`` put in.\n",
     "Second review: row \\['2'\\] has an empty cell"),
])
def test_an_empty_cell_fails(old, message):
    with pytest.raises(ReviewError, match=message):
        check_review(planted(old, "     -\n"))


@pytest.mark.parametrize("old, new, message", [
    ("   * - 12\n", "   * - 13\n", "First review: missing \\[12\\], unknown \\[13\\]"),
    ("   * - 1\n     - D passes", "   * - 5\n     - D passes", "Second review: missing \\[1\\], unknown \\[5\\]"),
    ("   * - 11\n", "   * - 10\n", "First review: a number stands twice"),
])
def test_a_missing_or_doubled_number_fails(old, new, message):
    with pytest.raises(ReviewError, match=message):
        check_review(planted(old, new))


def test_an_unknown_severity_fails():
    text = planted("     - budget\n     - Constraint tables", "     - slow\n     - Constraint tables")
    with pytest.raises(ReviewError, match="row 9 has the severity 'slow'"):
        check_review(text)


def test_a_docutils_warning_fails():
    text = planted("Second review\n-------------\n", "Second review\n--------\n")
    with pytest.raises(ReviewError, match="docutils: .*Title underline too short"):
        check_review(text)


def test_a_missing_table_fails():
    text = planted("Second review\n-------------\n", "Later review\n------------\n")
    with pytest.raises(ReviewError, match="no section 'Second review'"):
        check_review(text)


def test_an_empty_file_fails():
    with pytest.raises(ReviewError, match="no section 'First review'"):
        check_review("")


def test_a_row_with_a_cell_dropped_fails():
    text = planted("     - check\n     - A second hand check at K_r = 4.\n", "     - check\n")
    with pytest.raises(ReviewError, match="docutils: .*uniform two-level bullet list"):
        check_review(text)
