"""Per-state table on known states."""

import os

import numpy as np
import pytest

from phasor import post, states_table
from phasor.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "states")
KNOWN = os.path.join(CASES, "known")
SIX_DB = 20 * np.log10(2)

# tests/cases/states/known/states.dat holds, at 28 GHz:
#   TX  0.5 at 30 + 22.5 k deg, state 3 at 0.25, state 5 4 deg late, state 9 2 deg early
#   RX  0.25 at -60 + 22.5 k deg, state 8 at 0.5, state 2 3 deg early, state 15 24 deg late
#   common port 0.1, TX state 7 at 0.2 and RX state 4 at 0.05j
#   antenna port -0.2, TX state 12 at 0.316 and RX state 0 at -0.06 + 0.08j


@pytest.fixture(scope="module")
def known():
    states = states_table.read_states(KNOWN)
    return {direction: (states_table.state_rows(*states[direction]), states_table.summary(*states[direction]))
            for direction in ("TX", "RX")}


def column(rows, index):
    return np.array([row[index] for row in rows])


def test_targets_and_relative_phases(known):
    rows, _ = known["TX"]
    assert column(rows, 0).tolist() == list(range(16))
    assert column(rows, 1) == pytest.approx(22.5 * np.arange(16))
    expected = 22.5 * np.arange(16)
    expected[5] += 4.0
    expected[9] -= 2.0
    assert column(rows, 2) == pytest.approx(expected, abs=1e-6)


def test_phase_errors_keep_their_sign(known):
    errors = column(known["TX"][0], 3)
    assert errors[5] == pytest.approx(4.0, abs=1e-6)
    assert errors[9] == pytest.approx(-2.0, abs=1e-6)
    assert np.delete(errors, [5, 9]) == pytest.approx(np.zeros(14), abs=1e-6)
    errors = column(known["RX"][0], 3)
    assert errors[2] == pytest.approx(-3.0, abs=1e-6)
    assert errors[15] == pytest.approx(24.0, abs=1e-6)


def test_relative_phase_wraps_past_360(known):
    rows, _ = known["RX"]
    assert rows[15][2] == pytest.approx(1.5, abs=1e-6)
    assert rows[2][2] == pytest.approx(42.0, abs=1e-6)


def test_gains_and_gain_errors(known):
    rows, figures = known["TX"]
    gains, errors = column(rows, 4), column(rows, 5)
    assert gains[3] == pytest.approx(-2 * SIX_DB, abs=1e-6)
    assert np.delete(gains, 3) == pytest.approx(np.full(15, -SIX_DB), abs=1e-6)
    assert errors[3] == pytest.approx(-SIX_DB * 15 / 16, abs=1e-6)
    assert np.delete(errors, 3) == pytest.approx(np.full(15, SIX_DB / 16), abs=1e-6)
    assert figures["avg_gain_db"] == pytest.approx(-SIX_DB * 17 / 16, abs=1e-6)
    assert figures["rms_gain_db"] == pytest.approx(SIX_DB * np.sqrt(15) / 16, abs=1e-6)
    rows, figures = known["RX"]
    assert rows[8][4] == pytest.approx(-SIX_DB, abs=1e-6)
    assert rows[8][5] == pytest.approx(SIX_DB * 15 / 16, abs=1e-6)


def test_reflections_of_each_state(known):
    rows, figures = known["TX"]
    common, antenna = column(rows, 6), column(rows, 7)
    assert common[7] == pytest.approx(SIX_DB - 20, abs=1e-6)
    assert np.delete(common, 7) == pytest.approx(np.full(15, -20.0), abs=1e-6)
    assert antenna[12] == pytest.approx(-10.0, abs=1e-6)
    assert figures["common_db"] == pytest.approx(SIX_DB - 20, abs=1e-6)
    assert figures["antenna_db"] == pytest.approx(-10.0, abs=1e-6)
    rows, figures = known["RX"]
    assert rows[4][6] == pytest.approx(-20 - SIX_DB, abs=1e-6)
    assert rows[0][7] == pytest.approx(-20.0, abs=1e-6)
    assert figures["common_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["antenna_db"] == pytest.approx(SIX_DB - 20, abs=1e-6)


def test_rms_phase_and_steering(known):
    assert known["TX"][1]["rms_phase_deg"] == pytest.approx(np.sqrt(20 / 15), abs=1e-6)
    assert known["TX"][1]["states_steered"] == 16
    assert known["RX"][1]["rms_phase_deg"] == pytest.approx(np.sqrt((9 + 576) / 15), abs=1e-6)
    assert known["RX"][1]["states_steered"] == 15


def test_worst_reflection_in_either_order():
    gains = 0.5 * np.exp(1j * np.deg2rad(22.5 * np.arange(16)))
    common = np.full(16, 0.1 + 0j)
    common[2] = 0.3
    for order in (1, -1):
        figures = states_table.summary(gains, common[::order], common[::-order])
        assert figures["common_db"] == pytest.approx(20 * np.log10(0.3))
        assert figures["antenna_db"] == pytest.approx(20 * np.log10(0.3))


def test_figures_agree_with_the_states_bench(known, capsys):
    post.states(KNOWN)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    for direction in ("TX", "RX"):
        figures, prefix = known[direction][1], direction.lower()
        assert figures["rms_phase_deg"] == pytest.approx(printed[f"{prefix}_rms_phase_deg"], rel=1e-5, abs=1e-5)
        assert figures["rms_gain_db"] == pytest.approx(printed[f"{prefix}_rms_gain_db"], rel=1e-5, abs=1e-5)
        assert figures["avg_gain_db"] == pytest.approx(printed[f"{prefix}_avg_gain_db"], rel=1e-5, abs=1e-5)
        for k, row in enumerate(known[direction][0]):
            assert row[3] == pytest.approx(printed[f"{prefix}_phase_error_s{k:02d}_deg"], rel=1e-5, abs=1e-5)
            assert row[5] == pytest.approx(printed[f"{prefix}_gain_error_s{k:02d}_db"], rel=1e-5, abs=1e-5)


def test_main_prints_every_state(capsys):
    assert states_table.main([KNOWN]) == 0
    output = capsys.readouterr().out
    assert "== TX states at 28 GHz" in output and "== RX states at 28 GHz" in output
    rows = [line for line in output.splitlines() if line.split() and line.split()[0].isdigit()]
    assert len(rows) == 32
    assert "TX: RMS phase error 1.155 deg" in output


@pytest.mark.parametrize("case", ["garbled", "short"])
def test_garbled_or_short_file_fails(case, capsys):
    with pytest.raises(MeasureError):
        states_table.read_states(os.path.join(CASES, case))
    assert states_table.main([os.path.join(CASES, case)]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_file_or_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        states_table.read_states(str(tmp_path))
    assert states_table.main([str(tmp_path)]) == 1
    assert states_table.main([]) == 1
