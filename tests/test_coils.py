"""Coil Q and its temperature law."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COILS = os.path.join(ROOT, "spice", "coils.spice")
TEMPERATURES = (-40, 27, 105)
TC1 = 1.9e-3
WINDINGS = ("single", "pair_first", "pair_second")

# The pair is driven on one winding at a time, so that the open winding carries
# no current and the driven one shows its own R and L alone.
DECK = """coil Q at 28 GHz
.include {coils}
Isingle 0 single dc 0 ac 1
Xsingle single 0 coil l=300p
Ifirst 0 pair_first dc 0 ac 1
Xfirst pair_first 0 open_second 0 coil_pair l=180p k=0.7
Isecond 0 pair_second dc 0 ac 1
Xsecond open_first 0 pair_second 0 coil_pair l=180p k=0.7
.control
foreach celsius {temperatures}
  option temp=$celsius
  ac lin 1 28e9 28e9
  foreach node {windings}
    let resistance = real(v($node))
    let reactance = imag(v($node))
    echo "winding $node at $celsius C: resistance $&resistance reactance $&reactance"
  end
  destroy
end
.endc
.end
"""
LINE = re.compile(r"^winding (\w+) at (-?\d+) C: resistance (\S+) reactance (\S+)$")


def simulate(folder, coils=COILS):
    """Resistance and reactance of every winding at every temperature, from ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = folder / "coils.sp"
    deck.write_text(DECK.format(coils=coils, temperatures=" ".join(str(t) for t in TEMPERATURES),
                                windings=" ".join(WINDINGS)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[(match[1], int(match[2]))] = (float(match[3]), float(match[4]))
    expected = {(winding, celsius) for winding in WINDINGS for celsius in TEMPERATURES}
    assert set(found) == expected, output
    return found


@pytest.fixture(scope="module")
def windings(tmp_path_factory):
    found = simulate(tmp_path_factory.mktemp("coils"))
    for (winding, celsius), (resistance, reactance) in sorted(found.items()):
        print(f"{winding} at {celsius} C: R {resistance:.4f} ohm, Q {reactance / resistance:.3f}")
    return found


@pytest.mark.parametrize("winding", WINDINGS)
def test_q_is_15_at_27_c(windings, winding):
    resistance, reactance = windings[(winding, 27)]
    assert reactance / resistance == pytest.approx(15.0, rel=1e-4)


@pytest.mark.parametrize("winding", WINDINGS)
@pytest.mark.parametrize("celsius", [-40, 105])
def test_resistance_follows_half_the_top_metal_coefficient(windings, winding, celsius):
    ratio = windings[(winding, celsius)][0] / windings[(winding, 27)][0]
    assert ratio == pytest.approx(1 + TC1 * (celsius - 27), rel=5e-3)


@pytest.mark.parametrize("winding", WINDINGS)
def test_q_at_the_temperature_corners(windings, winding):
    resistance, reactance = windings[(winding, -40)]
    assert reactance / resistance == pytest.approx(17.2, abs=0.05)
    resistance, reactance = windings[(winding, 105)]
    assert reactance / resistance == pytest.approx(13.1, abs=0.05)


def test_inductance_does_not_move_with_temperature(windings):
    for winding in WINDINGS:
        reactances = [windings[(winding, celsius)][1] for celsius in TEMPERATURES]
        assert max(reactances) == pytest.approx(min(reactances), rel=1e-9)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, coils=tmp_path / "missing.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        simulate(tmp_path)
