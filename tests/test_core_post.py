"""Post script of the drawn core's stability bench."""

import pytest

from phasor import post
from phasor.measure import MeasureError


def write_runs(folder, count, unstable_run=None):
    lines = [f"vga_runs {count}"]
    for run in range(count):
        s11 = 1.2 if run == unstable_run else 0.1
        for name, value in (("s11", s11), ("s12", 0.05), ("s21", 0.5), ("s22", 0.1)):
            lines.append(f"vga{run:02d}_{name}_re {value} {value}")
            lines.append(f"vga{run:02d}_{name}_im 0 0")
    (folder / "core_stability.dat").write_text("\n".join(lines) + "\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


def test_every_run_counts(tmp_path, capsys):
    write_runs(tmp_path, 32)
    post.core_stability(str(tmp_path))
    stable = figures(capsys)["vga_mu_min"]
    assert stable > 1
    write_runs(tmp_path, 32, unstable_run=31)
    post.core_stability(str(tmp_path))
    assert figures(capsys)["vga_mu_min"] < 1


def test_short_or_missing_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        post.core_stability(str(tmp_path))
    write_runs(tmp_path, 16)
    with pytest.raises(MeasureError):
        post.core_stability(str(tmp_path))
    write_runs(tmp_path, 32)
    text = (tmp_path / "core_stability.dat").read_text().replace("vga17_s12_im", "vga17_s1x_im")
    (tmp_path / "core_stability.dat").write_text(text)
    with pytest.raises(MeasureError):
        post.core_stability(str(tmp_path))


def test_command_line_fails_on_missing_data(tmp_path):
    assert post.main(["core_stability", str(tmp_path)]) == 1
