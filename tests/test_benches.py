"""Bench deck tests."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from idle_swing.char import ngspice
from idle_swing.char.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted((ROOT / "benches").glob("*.sp"))
CASES = Path(__file__).parent / "cases" / "ngspice"


def test_benches_are_there():
    print(f"benches: {len(BENCHES)} decks in {ROOT / 'benches'}")
    assert len(BENCHES) >= 5
    assert ROOT / "benches" / "rails.sp" in BENCHES


@pytest.mark.parametrize("deck", BENCHES, ids=lambda path: path.name)
def test_bench_sets_one_thread(deck):
    print(f"benches: {deck.name} sets '{ngspice.THREADS}' before its first analysis")
    ngspice.check_threads(deck.read_text(), deck)


def test_check_refuses_a_bench_without_one_thread():
    deck = CASES / "no_threads.sp"
    print(f"benches: {deck.name} must be refused by the same check")
    message = f"{deck}: deck line 6 runs 'op' before '{ngspice.THREADS}'"
    with pytest.raises(SimulationError, match=re.escape(message)):
        ngspice.check_threads(deck.read_text(), deck)
