"""The decks' table loader accepts the committed table and refuses broken ones."""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tables")

DECK = """table loader check
V1 a 0 dc 0
R1 a 0 1k
.control
set project = "{project}"
source {root}/benches/lib/load_table.ngs
echo "table loaded: tx_max_state $&tx_max_state"
op
.endc
.end
"""

def load(tmp_path, table):
    project = tmp_path / "project"
    (project / "tables").mkdir(parents=True)
    if table is not None:
        shutil.copy(table, project / "tables" / "phase_table.ngs")
    deck = tmp_path / "check.sp"
    deck.write_text(DECK.format(project=project, root=ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    return result.stdout + result.stderr


def test_committed_table_loads(tmp_path):
    output = load(tmp_path, os.path.join(ROOT, "tables", "phase_table.ngs"))
    assert "table loaded" in output
    assert "error" not in output.lower()


def test_missing_table_fails(tmp_path):
    output = load(tmp_path, None)
    assert "table loaded" not in output
    assert "phase_table.ngs: No such file" in output


@pytest.mark.parametrize("case", ["short_row", "code_out_of_range", "bad_max_state"])
def test_garbled_table_fails_clearly(tmp_path, case):
    output = load(tmp_path, os.path.join(CASES, f"{case}.ngs"))
    assert "table loaded" not in output
    assert "is garbled" in output


@pytest.mark.parametrize("case", ["missing_row", "not_a_table"])
def test_broken_table_stops_the_deck(tmp_path, case):
    output = load(tmp_path, os.path.join(CASES, f"{case}.ngs"))
    assert "table loaded" not in output
    assert "error" in output.lower()
