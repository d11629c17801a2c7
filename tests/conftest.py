"""Shared test fixtures."""
from __future__ import annotations

import pytest

from idle_swing import rules as rule_table, template


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture(scope="module")
def row(rules):
    return template.derive(rules)
