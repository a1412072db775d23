"""The vector writer and output reader of the logic bench."""

import os

import pytest

from phasor import logic, tables
from phasor.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tables", "phase_table.ngs")


def entries(text):
    return [int(line, 16) for line in text.splitlines() if line and not line.startswith("//")]


def test_vectors_hold_receive_then_transmit():
    rows = {"rx": [(0, 1, 3, 12)] * 16, "tx": [(1, 0, 9, 6)] * 16}
    words = entries(logic.vectors(rows, "case"))
    assert len(words) == 32
    assert words[0] == 0b01_0011_1100
    assert words[16] == 0b10_1001_0110


def test_committed_table_vectors():
    words = entries(logic.vectors(tables.read(TABLE), "tables/phase_table.ngs"))
    assert words[0] == 0x1F0
    assert words[16] == 0x0F0
    assert all(0 <= word < 1024 for word in words)


def test_summary_reads_its_line():
    output = "section coverage at 5 ns\nsummary checks=8635 failures=3 unknown_outputs=2\n"
    assert logic.summary(output) == (8635, 3, 2)


@pytest.mark.parametrize("output", [
    "section coverage at 5 ns\n",
    "summary checks=10 failures=0 unknown_outputs=0\nsummary checks=10 failures=0 unknown_outputs=0\n",
    "summary checks=0 failures=0 unknown_outputs=0\n",
    "summary checks=10 failures=x unknown_outputs=0\n",
])
def test_summary_fails_without_one_good_line(output):
    with pytest.raises(MeasureError):
        logic.summary(output)
