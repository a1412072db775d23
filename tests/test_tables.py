"""The table reader and the logic's generated tables."""

import os

import pytest

from phasor import tables
from phasor.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tables", "phase_table.ngs")
CASES = os.path.join(ROOT, "tests", "cases", "tables")


def test_committed_table_reads():
    read = tables.read(TABLE)
    assert sorted(read) == ["rx", "tx"]
    assert all(len(rows) == 16 for rows in read.values())


def test_committed_logic_tables_match_the_table():
    with open(os.path.join(ROOT, "rtl", "phase_table.svh")) as handle:
        committed = handle.read()
    assert committed == tables.systemverilog(tables.read(TABLE), "tables/phase_table.ngs")


def test_entry_packs_signs_above_codes():
    rows = {"tx": [(1, 0, 9, 6)] * 16, "rx": [(0, 1, 3, 12)] * 16}
    text = tables.systemverilog(rows, "case")
    assert "4'd0: tx_entry = {1'b1, 1'b0, 4'd9, 4'd6};" in text
    assert "4'd15: rx_entry = {1'b0, 1'b1, 4'd3, 4'd12};" in text


@pytest.mark.parametrize("case", ["bad_max_state", "code_out_of_range", "missing_row", "not_a_table",
                                  "short_row"])
def test_broken_table_fails(case):
    with pytest.raises(MeasureError):
        tables.read(os.path.join(CASES, f"{case}.ngs"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        tables.read(str(tmp_path / "absent.ngs"))
