"""Model against ripple bench sidebands from a sign-off run."""

import os
import shutil

import pytest

from phasor import compare
from phasor.measure import MeasureError

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "compare", "run")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "phasor"
    shutil.copytree(CASE, folder)
    return folder


def test_differences_at_each_corner_and_the_worst():
    result = compare.differences(compare.read_report(CASE), compare.read_values(CASE))
    assert result[("tx", "tt")] == (-42.5, -46.2)
    assert result[("tx", "ss_cold")] == (-40.5, -41.9)
    assert result[("rx", "ss_cold")] == (-45.0, -42.7)
    assert result[("tx", "worst")] == (-40.5, -41.9)
    assert result[("rx", "worst")] == (-44.0, -42.7)
    assert len(result) == 6


def test_printed_difference_is_model_less_bench(capsys):
    assert compare.main([CASE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split() == ["tx", "tt", "-42.50", "-46.20", "3.70"] for line in lines)
    assert any(line.split() == ["rx", "ss_cold", "-45.00", "-42.70", "-2.30"] for line in lines)


def test_missing_report_fails(run_folder):
    os.remove(run_folder / "report.json")
    assert compare.main([str(run_folder)]) == 1


def test_garbled_report_fails(run_folder):
    (run_folder / "report.json").write_text('{"figures": ')
    with pytest.raises(MeasureError, match="not JSON"):
        compare.read_report(str(run_folder))


def test_report_without_the_model_figure_fails(run_folder):
    text = (run_folder / "report.json").read_text().replace("spec.model_rx_ripple_sideband", "spec.other")
    (run_folder / "report.json").write_text(text)
    with pytest.raises(MeasureError, match="no figure for model_rx_ripple_sideband"):
        compare.differences(compare.read_report(str(run_folder)), compare.read_values(str(run_folder)))


def test_corner_missing_from_one_row_fails(run_folder):
    lines = (run_folder / "spec" / "values.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("model_tx_ripple_sideband,ss_cold")]
    (run_folder / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no value of model_tx_ripple_sideband at ss_cold"):
        compare.differences(compare.read_report(str(run_folder)), compare.read_values(str(run_folder)))


def test_garbled_value_fails(run_folder):
    path = run_folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-46.2", "n/a"))
    with pytest.raises(MeasureError, match="garbled"):
        compare.read_values(str(run_folder))


def test_missing_values_fail(run_folder):
    os.remove(run_folder / "spec" / "values.csv")
    with pytest.raises(MeasureError, match="cannot read"):
        compare.read_values(str(run_folder))
