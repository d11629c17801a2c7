"""Order results against the pending list."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from idle_swing import ROOT
from idle_swing.order import report

RESULTS = ROOT / "build" / "order"
PENDING = ROOT / "signoff" / "pending"


def results(folder: Path, statuses: dict[str, str]) -> Path:
    folder.mkdir()
    for cell, status in statuses.items():
        (folder / f"{cell}.json").write_text(json.dumps({"cell": cell, "status": status}))
    return folder


def pending(path: Path, *rows: str) -> Path:
    path.write_text("# Open items\n" + "".join(f"{row:40} reason\n" for row in rows))
    return path


def test_the_build_and_the_pending_list_agree():
    if not RESULTS.is_dir():
        pytest.fail(f"{RESULTS.relative_to(ROOT)} is missing: run make first")
    problems = report.pending_problems(RESULTS, PENDING)
    print(problems)
    assert problems == []


def test_a_feasible_cell_without_a_row_fails(tmp_path):
    folder = results(tmp_path / "order", {"cell_a": "OPTIMAL", "cell_b": "FEASIBLE"})
    problems = report.pending_problems(folder, pending(tmp_path / "pending"))
    assert problems == ["cell_b ended FEASIBLE and has no plan:order:cell_b row"]


def test_a_row_for_an_optimal_cell_fails(tmp_path):
    folder = results(tmp_path / "order", {"cell_a": "OPTIMAL", "cell_b": "FEASIBLE"})
    problems = report.pending_problems(folder, pending(tmp_path / "pending", "plan:order:cell_b", "plan:order:cell_a"))
    assert problems == ["plan:order:cell_a stands for a cell that ended OPTIMAL"]


def test_a_row_for_a_cell_with_no_result_fails(tmp_path):
    folder = results(tmp_path / "order", {"cell_a": "OPTIMAL"})
    problems = report.pending_problems(folder, pending(tmp_path / "pending", "plan:order:cell_c"))
    assert problems == ["plan:order:cell_c stands for a cell that ended with no result"]


def test_matching_rows_pass(tmp_path):
    folder = results(tmp_path / "order", {"cell_a": "OPTIMAL", "cell_b": "FEASIBLE"})
    assert report.pending_problems(folder, pending(tmp_path / "pending", "plan:order:cell_b")) == []


def test_a_garbled_result_fails(tmp_path):
    folder = results(tmp_path / "order", {"cell_a": "OPTIMAL"})
    (folder / "cell_b.json").write_text("{ not json")
    with pytest.raises(report.ReportError, match="cell_b.json: not an order result"):
        report.pending_problems(folder, pending(tmp_path / "pending"))


def test_no_results_fails(tmp_path):
    (tmp_path / "order").mkdir()
    with pytest.raises(report.ReportError, match="no order results"):
        report.pending_problems(tmp_path / "order", pending(tmp_path / "pending"))
