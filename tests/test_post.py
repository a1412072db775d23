"""Post scripts on data files written here, with known answers."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from phasor import post, search
from phasor.dataio import read_table, read_vectors
from phasor.measure import MeasureError

CASES = Path(__file__).parent / "cases"

STEPS = np.arange(16)


def write_states(folder, tx_gains, rx_gains, residual):
    gain = np.concatenate([tx_gains, rx_gains])
    lines = []
    for stem, values in (("gain", gain), ("com", np.full(32, 0.1 + 0j)), ("ant", np.full(32, 0.2 + 0j)),
                         ("residual", residual)):
        lines.append(f"{stem}_re " + " ".join(f"{v.real:.9g}" for v in values))
        lines.append(f"{stem}_im " + " ".join(f"{v.imag:.9g}" for v in values))
    (folder / "states.dat").write_text("\n".join(lines) + "\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


def test_states_figures(tmp_path, capsys):
    tx = 0.5 * np.exp(1j * np.deg2rad(22.5 * STEPS))
    rx = 0.25 * np.exp(-1j * np.deg2rad(22.5 * STEPS))
    residual = np.array([1.0, 0.5, 0.005, 1.0, 1.0, 0.01])
    write_states(tmp_path, tx, rx, residual)
    post.states(str(tmp_path))
    values = figures(capsys)
    assert values["tx_states_steered"] == 16
    assert values["rx_states_steered"] == 2
    assert values["tx_avg_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert values["rx_avg_gain_db"] == pytest.approx(-12.04, abs=0.01)
    assert values["tx_residual_db"] == pytest.approx(-40.0, abs=0.01)
    assert values["rx_residual_db"] == pytest.approx(-40.0, abs=0.01)
    assert values["com_s11_db"] == pytest.approx(-20.0, abs=0.01)
    assert values["ant_s11_db"] == pytest.approx(-13.98, abs=0.01)


def test_states_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        post.states(str(tmp_path))
    (tmp_path / "states.dat").write_text("gain_re 1 2 x\n")
    with pytest.raises(MeasureError):
        post.states(str(tmp_path))


def test_main_fails_on_missing_data(tmp_path):
    assert post.main(["states", str(tmp_path)]) == 1
    assert post.main(["nobench", str(tmp_path)]) == 2


def test_read_vectors_missing_name(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text("alpha 1 2 3\n")
    assert read_vectors(path, ["alpha"])["alpha"].tolist() == [1, 2, 3]
    with pytest.raises(MeasureError):
        read_vectors(path, ["alpha", "beta"])


def test_read_table_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time out\n 0 1\n 1e-12 oops\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_current_picks_the_worst_in_either_order(tmp_path, capsys):
    for order in (1, -1):
        idd = np.linspace(0.010, 0.020, 32)[::order]
        (tmp_path / "current.dat").write_text(
            "idd " + " ".join(f"{v:.9g}" for v in idd) + "\nvga_full_code 0.0072\ndac_full_code 300e-6\n")
        post.current(str(tmp_path))
        values = figures(capsys)
        assert values["idd_ma"] == pytest.approx(20.0)
        assert values["idd_worst_entry"] == (31 if order == 1 else 0)
        assert values["mirror_ratio"] == pytest.approx(1.0)


def test_noise_picks_the_worst_state(tmp_path, capsys):
    density = np.full(16, 1e-10)
    density[5] = 2e-9
    (tmp_path / "noise.dat").write_text(
        "input_noise " + " ".join(f"{v:.9g}" for v in density) + "\nsource_ohms 50\n")
    post.noise(str(tmp_path))
    values = figures(capsys)
    assert values["rx_nf_worst_state"] == 5
    assert values["rx_nf_db"] == pytest.approx(values["rx_nf_s05_db"])


def quadrature_sweep(amplitude, residual=0.001, skew_deg=0.0):
    sweep = {}
    for inv_i in (0, 1):
        for inv_q in (0, 1):
            branch_i = amplitude * (-1) ** inv_i + residual
            branch_q = amplitude * np.exp(1j * np.deg2rad(90 + skew_deg)) * (-1) ** inv_q + residual
            sweep[(inv_i, inv_q)] = (branch_i, branch_q)
    return sweep


def superposed(sweep):
    """Every sign pair and code pair as G(a, 0) + G(0, b) - G(0, 0), in the model's candidate order."""
    entries, gains = [], []
    for (inv_i, inv_q), (branch_i, branch_q) in sweep.items():
        for a in range(16):
            for b in range(16):
                entries.append((inv_i, inv_q, a, b))
                gains.append(branch_i[a] + branch_q[b] - branch_i[0])
    return entries, np.array(gains)


def test_search_steers_a_known_vector_sum():
    sweep = quadrature_sweep(np.sqrt(STEPS / 15))
    entries, gains = superposed(sweep)
    anchor, radius, chosen = search.search_direction(entries, gains)
    predicted = gains[chosen]
    assert entries[anchor][3] == 0
    assert radius <= 1.0
    assert np.abs(predicted).max() <= np.abs(gains[[i for i, e in enumerate(entries) if e[2] == 0 or e[3] == 0]]).max() + 1e-9
    errors = np.angle(predicted / predicted[0], deg=True) % 360
    assert errors[4] == pytest.approx(90, abs=3)
    assert errors[8] == pytest.approx(180, abs=3)


def test_search_fails_without_a_reachable_radius():
    sweep = quadrature_sweep(np.zeros(16), residual=0.0)
    entries, gains = superposed(sweep)
    with pytest.raises(MeasureError):
        search.search_direction(entries, gains)


def write_stability(folder, vga_s11):
    lines = ["runs 1", "vga_runs 1", "frequency_hz 1e9 6e9"]
    for group, s11 in (("channel", 0.1), ("vga", vga_s11)):
        for name, value in (("s11", s11), ("s12", 0.05), ("s21", 0.5), ("s22", 0.1)):
            lines.append(f"{group}00_{name}_re {value} {value}")
            lines.append(f"{group}00_{name}_im 0 0")
    (folder / "stability.dat").write_text("\n".join(lines) + "\n")


def test_stability_reports_each_group(tmp_path, capsys):
    write_stability(tmp_path, vga_s11=1.2)
    post.stability(str(tmp_path))
    values = figures(capsys)
    assert values["mu_min"] > 1
    assert values["mu_min_above_5ghz"] == pytest.approx(values["mu_min"])
    assert values["vga_mu_min"] < 1
    assert values["vga_mu_min_above_5ghz"] == pytest.approx(values["vga_mu_min"])


def test_stability_without_frequencies_fails(tmp_path):
    write_stability(tmp_path, vga_s11=0.1)
    text = (tmp_path / "stability.dat").read_text().replace("frequency_hz 1e9 6e9\n", "")
    (tmp_path / "stability.dat").write_text(text)
    with pytest.raises(MeasureError):
        post.stability(str(tmp_path))


def supply_stability_case(folder, text=None, reverse=False):
    """The 32-run case file, its runs renumbered backwards where reverse is set.

    With s12 = 0, mu is 1/|s22| and mu' is 1/|s11|. Run 3 holds s11 = 0.8 at
    1 GHz (1.25, the least of the sweep), run 7 s11 = 0.6 at exactly 5 GHz
    (1.67, not above 5 GHz), run 20 s22 = 0.5 at 20 GHz (2.0, the least above
    5 GHz) and run 25 s22 = 0.4 at 6 GHz (2.5). Every other value gives 10.
    """
    text = text if text is not None else (CASES / "stability" / "supply_stability.dat").read_text()
    if reverse:
        text = re.sub(r"^channel(\d\d)_", lambda match: f"channel{31 - int(match.group(1)):02d}_", text,
                      flags=re.MULTILINE)
    (folder / "supply_stability.dat").write_text(text)


@pytest.mark.parametrize("reverse", [False, True])
def test_supply_stability_known_answer(tmp_path, capsys, reverse):
    supply_stability_case(tmp_path, reverse=reverse)
    post.supply_stability(str(tmp_path))
    values = figures(capsys)
    assert values["mu_min"] == pytest.approx(1.25, rel=1e-6)
    assert values["mu_min_above_5ghz"] == pytest.approx(2.0, rel=1e-6)


def test_supply_stability_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        post.supply_stability(str(tmp_path))
    text = (CASES / "stability" / "supply_stability.dat").read_text()
    for broken in (text.replace("runs 32", "runs 31"),
                   text.replace("frequency_hz 1e+09 5e+09", "frequency_hz 5e+09 1e+09"),
                   text.replace("frequency_hz 1e+09 5e+09 6e+09 2e+10", "frequency_hz 1e+09 5e+09 6e+09"),
                   text.replace("channel31_s21_re 0.5", "channel31_s21_re x"),
                   re.sub(r"^channel17_s22_im.*\n", "", text, flags=re.MULTILINE)):
        supply_stability_case(tmp_path, broken)
        with pytest.raises(MeasureError):
            post.supply_stability(str(tmp_path))
    assert post.main(["supply_stability", str(tmp_path / "nowhere")]) == 1


def test_stability_missing_run_fails(tmp_path):
    write_stability(tmp_path, vga_s11=0.1)
    text = (tmp_path / "stability.dat").read_text().replace("vga00_s21_re", "vga00_s2x_re")
    (tmp_path / "stability.dat").write_text(text)
    with pytest.raises(MeasureError):
        post.stability(str(tmp_path))


def write_saturation(folder, tx_cs_drain=0.40, rx_copy_drain=0.90):
    lines = ["supply 1.2",
             f"tx_cs {tx_cs_drain} 0.8 0.0 0.30", "tx_replica 0.38 0.8 0 0.30", "tx_copy 0.85 0.6 0.20",
             "rx_cs 0.36 0.8 0.0 0.30", "rx_replica 0.38 0.8 0 0.30", f"rx_copy {rx_copy_drain} 0.6 0.20"]
    (folder / "saturation.dat").write_text("\n".join(lines) + "\n")


def test_saturation_margins(tmp_path, capsys):
    write_saturation(tmp_path)
    post.saturation(str(tmp_path))
    values = figures(capsys)
    assert values["tx_cs_margin_v"] == pytest.approx(0.10)
    assert values["rx_cs_margin_v"] == pytest.approx(0.06)
    assert values["tx_replica_margin_v"] == pytest.approx(0.08)
    assert values["tx_copy_margin_v"] == pytest.approx(0.15)
    assert values["rx_copy_margin_v"] == pytest.approx(0.10)


def test_saturation_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        post.saturation(str(tmp_path))
    write_saturation(tmp_path)
    text = (tmp_path / "saturation.dat").read_text().replace("tx_copy 0.85 0.6 0.20", "tx_copy 0.85 0.6")
    (tmp_path / "saturation.dat").write_text(text)
    with pytest.raises(MeasureError):
        post.saturation(str(tmp_path))


def write_switch(folder, taus, codes=((1, 15, 0), (0, 1, 14))):
    """Two entries whose new-direction signals settle with the given time constants."""
    edges = np.array([5e-9, 305e-9, 605e-9])
    time = np.arange(0, 605.05e-9, 0.1e-9)
    lines = ["entries 2", "edges_s " + " ".join(f"{e:g}" for e in edges)]
    for number, (start_tx, code_i, code_q) in enumerate(codes):
        lines.append(f"entry{number} {start_tx} {code_i} {code_q}")
        start, other = ("tx", "rx") if start_tx else ("rx", "tx")
        spans = ((0.0, edges[0], start), (edges[0], edges[1], other), (edges[1], time[-1] + 1e-9, start))
        columns = {}
        for direction in ("tx", "rx"):
            for signal in ("current", "bias", "cascode"):
                for branch in ("i", "q"):
                    tau = taus.get((number, direction, signal, branch), 5e-9)
                    level = np.zeros_like(time)
                    for begin, end, active in spans:
                        span = (time >= begin) & (time < end)
                        if active == direction:
                            level[span] = 1.0 if begin == 0 else 1 - np.exp(-(time[span] - begin) / tau)
                    columns[f"{direction}_{signal}_{branch}"] = level
        rows = np.column_stack([time] + list(columns.values()))
        np.savetxt(folder / f"switch{number}.txt", rows, header="time " + " ".join(columns), comments="")
    (folder / "switch.dat").write_text("\n".join(lines) + "\n")


def test_switch_takes_the_slowest_signal_in_either_order(tmp_path, capsys):
    slow = 20e-9 * np.log(50)
    write_switch(tmp_path, {(0, "rx", "bias", "i"): 20e-9, (1, "tx", "current", "q"): 10e-9})
    post.switch(str(tmp_path))
    values = figures(capsys)
    assert values["rx_settle_ns"] == pytest.approx(slow * 1e9, abs=0.3)
    assert values["tx_settle_ns"] == pytest.approx(slow / 2 * 1e9, abs=0.3)
    write_switch(tmp_path, {(1, "rx", "cascode", "q"): 20e-9, (0, "tx", "current", "i"): 10e-9})
    post.switch(str(tmp_path))
    values = figures(capsys)
    assert values["rx_settle_ns"] == pytest.approx(slow * 1e9, abs=0.3)
    assert values["tx_settle_ns"] == pytest.approx(slow / 2 * 1e9, abs=0.3)


def test_switch_skips_a_branch_at_code_0_only(tmp_path, capsys):
    write_switch(tmp_path, {(0, "rx", "bias", "q"): 40e-9})
    post.switch(str(tmp_path))
    assert figures(capsys)["rx_settle_ns"] < 30


def test_switch_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        post.switch(str(tmp_path))
    write_switch(tmp_path, {})
    (tmp_path / "switch1.txt").write_text("time tx_current_i\n0 x\n")
    with pytest.raises(MeasureError):
        post.switch(str(tmp_path))


def copy_case(name, folder):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)


def test_kick_case_figures(tmp_path, capsys):
    # the case rings 1 mV at 0.8 GHz with a 2 ns decay on every node, but for
    # TX supply step pin (a 30 mV step, a 1 mV/ns ramp and 5 mV at 0.5 GHz decaying in 8 ns),
    # RX sign edge com (2 mV decaying in 5 ns) and RX supply step gate_rx (2 uV growing in 5 ns)
    post.kick(str(CASES / "kick"))
    values = figures(capsys)
    assert values["ringing_ratio"] == pytest.approx(np.exp(-10 / 8), rel=0.03)
    assert values["tx_supply_step_pin_ratio"] == pytest.approx(np.exp(-10 / 8), rel=0.03)
    assert values["rx_sign_edge_com_ratio"] == pytest.approx(np.exp(-2), rel=0.03)
    assert values["tx_sign_edge_ant_ratio"] == pytest.approx(np.exp(-5), rel=0.1)
    assert values["rx_supply_step_gate_rx_early_rms_uv"] < 10
    assert values["ringing_nodes_counted"] == 47


def test_kick_takes_the_worst_in_either_order(tmp_path, capsys):
    copy_case("kick", tmp_path)
    tx, rx = tmp_path / "kick_tx_supply_step.txt", tmp_path / "kick_rx_sign_edge.txt"
    first, second = tx.read_text(), rx.read_text()
    tx.write_text(second)
    rx.write_text(first)
    post.kick(str(tmp_path))
    output = capsys.readouterr().out
    assert "rx sign_edge pin" in output
    assert "ringing_ratio = 0.28" in output
    assert "rx_sign_edge_pin_ratio = 0.28" in output
    assert "tx_supply_step_com_ratio = 0.13" in output


def test_kick_floor_left_alone_is_an_error(tmp_path):
    copy_case("kick", tmp_path)
    for path in tmp_path.glob("kick_*.txt"):
        lines = path.read_text().splitlines()
        rows = [np.array(line.split(), dtype=float) for line in lines[1:]]
        quiet = [" ".join([f"{row[0]:g}"] + [f"{value * 1e-3:.7g}" for value in row[1:]]) for row in rows]
        path.write_text("\n".join([lines[0]] + quiet) + "\n")
    with pytest.raises(MeasureError, match="floor"):
        post.kick(str(tmp_path))


def test_kick_missing_and_garbled_inputs_fail(tmp_path):
    copy_case("kick", tmp_path)
    wave = tmp_path / "kick_rx_supply_step.txt"
    intact = wave.read_text()

    # a missing node
    lines = intact.splitlines()
    wave.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="rail_b"):
        post.kick(str(tmp_path))

    # time out of order
    wave.write_text("\n".join([lines[0], lines[20], lines[19]] + lines[1:19] + lines[21:]) + "\n")
    with pytest.raises(MeasureError, match="time order"):
        post.kick(str(tmp_path))

    # too short for the late window
    wave.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(MeasureError, match="cover"):
        post.kick(str(tmp_path))

    # a garbled number
    fields = lines[30].split()
    fields[3] = "1.2.3"
    wave.write_text("\n".join(lines[:30] + [" ".join(fields)] + lines[31:]) + "\n")
    with pytest.raises(MeasureError):
        post.kick(str(tmp_path))

    wave.unlink()
    with pytest.raises(MeasureError):
        post.kick(str(tmp_path))


def test_supply_impedance_case_figures(capsys):
    # every entry is 100 ohm beside 1 pF, but for -3+5j ohm in entry 21 at 5 GHz
    # and -1-2j ohm in entry 5 at 20 GHz
    post.supply_impedance(str(CASES / "supply_impedance"))
    values = figures(capsys)
    assert values["re_min_ohm"] == pytest.approx(-3.0)
    assert values["re_min_entry"] == 21
    assert values["re_min_ghz"] == pytest.approx(5.0)
    assert values["tx_re_min_ohm"] == pytest.approx(-1.0)
    assert values["tx_re_min_state"] == 5
    assert values["tx_re_min_ghz"] == pytest.approx(20.0)
    assert values["rx_re_min_state"] == 5
    assert values["abs_min_ohm"] == pytest.approx(np.sqrt(5))
    assert values["abs_min_entry"] == 5


def test_supply_impedance_worst_in_either_order(tmp_path, capsys):
    copy_case("supply_impedance", tmp_path)
    first, second = tmp_path / "supply_impedance_5.txt", tmp_path / "supply_impedance_21.txt"
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    post.supply_impedance(str(tmp_path))
    values = figures(capsys)
    assert values["re_min_ohm"] == pytest.approx(-3.0)
    assert values["re_min_entry"] == 5
    assert values["rx_re_min_ohm"] == pytest.approx(-1.0)


def test_supply_impedance_resistive_entries(tmp_path, capsys):
    # the source's current flows out of the IP, so a 100 ohm load reads +100 ohm
    copy_case("supply_impedance", tmp_path)
    for entry in range(32):
        path = tmp_path / f"supply_impedance_{entry}.txt"
        lines = path.read_text().splitlines()
        rows = [f"{line.split()[0]} 1 0 -0.01 0" for line in lines[1:]]
        path.write_text("\n".join([lines[0]] + rows) + "\n")
    post.supply_impedance(str(tmp_path))
    values = figures(capsys)
    assert values["re_min_ohm"] == pytest.approx(100.0)
    assert values["abs_min_ohm"] == pytest.approx(100.0)


def test_supply_impedance_missing_and_garbled_inputs_fail(tmp_path):
    copy_case("supply_impedance", tmp_path)
    path = tmp_path / "supply_impedance_7.txt"
    intact = path.read_text()
    lines = intact.splitlines()

    path.write_text(lines[0].replace("source_im", "source_q") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="source_im"):
        post.supply_impedance(str(tmp_path))

    path.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(MeasureError, match="frequencies"):
        post.supply_impedance(str(tmp_path))

    path.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(MeasureError):
        post.supply_impedance(str(tmp_path))

    fields = lines[2].split()
    fields[1] = "one"
    path.write_text("\n".join(lines[:2] + [" ".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(MeasureError):
        post.supply_impedance(str(tmp_path))

    path.unlink()
    with pytest.raises(MeasureError):
        post.supply_impedance(str(tmp_path))

    (tmp_path / "supply_impedance.dat").write_text("entries 31\n")
    with pytest.raises(MeasureError):
        post.supply_impedance(str(tmp_path))


def test_switch_carrier_figures_and_missing(tmp_path, capsys):
    (tmp_path / "switch_carrier.dat").write_text("edge_s 5e-9\nstop_s 60e-9\nturn_tx 1\nturn_rx 1\n")
    time = np.arange(0, 60.001e-9, 0.5e-12)
    for direction, tau in (("tx", 4e-9), ("rx", 8e-9)):
        signal = (1 - np.exp(-np.maximum(time - 5e-9, 0) / tau)) * np.sin(2 * np.pi * 28e9 * time)
        np.savetxt(tmp_path / f"switch_carrier_{direction}.txt", np.column_stack([time, signal]),
                   header="time out", comments="")
    post.switch_carrier(str(tmp_path))
    values = figures(capsys)
    # within 0.2 dB once exp(-t/tau) < 0.0228
    assert values["tx_gain_settle_ns"] == pytest.approx(4 * np.log(1 / 0.0228), abs=1.0)
    assert values["rx_settle_ns"] == pytest.approx(8 * np.log(1 / 0.0228), abs=1.0)
    (tmp_path / "switch_carrier_rx.txt").write_text("time out\n0 x\n")
    with pytest.raises(MeasureError):
        post.switch_carrier(str(tmp_path))

    # A run that turns to TX alone reads only the TX waveform
    (tmp_path / "switch_carrier.dat").write_text("edge_s 5e-9\nstop_s 60e-9\nturn_tx 1\nturn_rx 0\n")
    post.switch_carrier(str(tmp_path))
    values = figures(capsys)
    assert "rx_settle_ns" not in values
    assert values["tx_gain_settle_ns"] == pytest.approx(4 * np.log(1 / 0.0228), abs=1.0)
    (tmp_path / "switch_carrier_tx.txt").unlink()
    with pytest.raises(MeasureError):
        post.switch_carrier(str(tmp_path))
    (tmp_path / "switch_carrier.dat").write_text("edge_s 5e-9\nstop_s 60e-9\nturn_tx 0\nturn_rx 0\n")
    with pytest.raises(MeasureError):
        post.switch_carrier(str(tmp_path))


STEPPING_RX = (0, 1, 1, 5, 15)
STEPPING_TX = (1, 1, 0, 0, 14)
STEPPING_PLAN = {
    "start": ((20e-9, 100e-9), (0, 0, 0, 0, 0), (10e-9, 20e-9)),
    "rx_step": ((105e-9, 305e-9), STEPPING_RX, (980e-9, 1000e-9)),
    "tx_step": ((305e-9, 505e-9), STEPPING_TX, (1180e-9, 1200e-9)),
    "hold": ((500e-9, 600e-9), STEPPING_TX, (1180e-9, 1200e-9)),
    "reset": ((600e-9, 800e-9), (0, 0, 0, 0, 0), (10e-9, 20e-9)),
}

STEPPING_HELD = {"rx_held": (800e-9, 1000e-9), "tx_held": (1000e-9, 1200e-9)}


def write_stepping(folder, taus=None, supply_scale=None, pin_faults=None):
    """The bench's sequence with first-order steps: one time constant per step and signal."""
    taus, supply_scale, pin_faults = taus or {}, supply_scale or {}, pin_faults or {}
    lines = ["supply_v 1.2"]
    for step, (window, entry, reference) in STEPPING_PLAN.items():
        lines += [f"{step}_window_s {window[0]:g} {window[1]:g}", f"{step}_entry " + " ".join(map(str, entry)),
                  f"{step}_reference_s {reference[0]:g} {reference[1]:g}"]
    lines += ["rx_held_window_s 800e-9 1000e-9", "rx_held_entry " + " ".join(map(str, STEPPING_RX)),
              "tx_held_window_s 1000e-9 1200e-9", "tx_held_entry " + " ".join(map(str, STEPPING_TX))]
    (folder / "stepping.dat").write_text("\n".join(lines) + "\n")

    # each segment: its start, entry, supply in mA and the step it belongs to
    segments = [(0, (0, 0, 0, 0, 0), 0.35, "start"), (105e-9, STEPPING_RX, 12.5, "rx_step"),
                (305e-9, STEPPING_TX, 8.7, "tx_step"), (600e-9, (0, 0, 0, 0, 0), 0.35, "reset"),
                (800e-9, STEPPING_RX, 12.5, "rx_held"), (1000e-9, STEPPING_TX, 8.7, "tx_held")]
    time = np.arange(0, 1200.05e-9, 0.5e-9)
    columns = {"supply": np.zeros_like(time)}
    for pin in measure_pins():
        columns[f"pin_{pin}"] = np.zeros_like(time)
    for direction in ("tx", "rx"):
        for signal in ("bias", "cascode"):
            for branch in ("i", "q"):
                columns[f"{direction}_{signal}_{branch}"] = np.zeros_like(time)
    previous = {name: 0.0 for name in columns}
    previous["supply"] = 0.35e-3
    for number, (begin, entry, supply, step) in enumerate(segments):
        end = segments[number + 1][0] if number + 1 < len(segments) else np.inf
        span = (time >= begin) & (time < end)
        elapsed = time[span] - begin
        targets = {"supply": supply * 1e-3 * supply_scale.get(step, 1.0)}
        for pin, bit in zip(measure_pins(), post.measure.entry_bits(*entry)):
            targets[f"pin_{pin}"] = 1.2 * bit
        direction = "tx" if entry[0] else "rx"
        for branch, code in (("i", entry[3]), ("q", entry[4])):
            for signal, level in (("bias", 0.7), ("cascode", 1.2)):
                targets[f"{direction}_{signal}_{branch}"] = level if code else 0.0
        for name in columns:
            target = targets.get(name, 0.0)
            tau = taus.get((step, name), 1e-9 if name.startswith("pin_") else 5e-9)
            columns[name][span] = target + (previous[name] - target) * np.exp(-elapsed / tau)
            previous[name] = columns[name][span][-1] if np.any(span) else previous[name]
    # a faulty pin moves at the first clock edge of its step
    for (step, pin), level in pin_faults.items():
        window = STEPPING_HELD[step] if step in STEPPING_HELD else STEPPING_PLAN[step][0]
        span = (time >= window[0] + 5e-9) & (time < window[1])
        columns[f"pin_{pin}"][span] = level
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / "stepping.txt", rows, header="time " + " ".join(columns), comments="")


def measure_pins():
    return post.measure.PIN_ORDER


def test_stepping_takes_the_slowest_signal_in_either_order(tmp_path, capsys):
    def band_time(tau, start, final):
        return tau * np.log(50) * 1e9

    write_stepping(tmp_path, {("rx_step", "supply"): 20e-9, ("tx_step", "tx_bias_q"): 15e-9})
    post.stepping(str(tmp_path))
    values = figures(capsys)
    assert values["failures"] == 0
    assert values["rx_step_settle_ns"] == pytest.approx(band_time(20e-9, 0.35, 12.5), abs=0.6)
    assert values["tx_step_settle_ns"] == pytest.approx(band_time(15e-9, 0.0, 0.7), abs=0.6)
    assert values["reset_settle_ns"] == pytest.approx(band_time(5e-9, 8.7, 0.35), abs=0.6)
    write_stepping(tmp_path, {("rx_step", "rx_cascode_q"): 20e-9, ("tx_step", "supply"): 15e-9})
    post.stepping(str(tmp_path))
    values = figures(capsys)
    assert values["rx_step_settle_ns"] == pytest.approx(band_time(20e-9, 0.0, 1.2), abs=0.6)
    assert values["tx_step_settle_ns"] == pytest.approx(band_time(15e-9, 12.5, 8.7), abs=0.6)


def test_stepping_counts_each_pin_and_current_that_misses(tmp_path, capsys):
    write_stepping(tmp_path)
    post.stepping(str(tmp_path))
    assert figures(capsys)["failures"] == 0

    # the change without strobe raises a code bit, reset leaves tx half way, the
    # logic lifts a pin under the held RX entry, and the reset current stays 5% high
    write_stepping(tmp_path, pin_faults={("hold", "cq0"): 1.2, ("reset", "tx"): 0.6, ("rx_held", "ci2"): 0.0},
                   supply_scale={"reset": 1.05})
    post.stepping(str(tmp_path))
    values = figures(capsys)
    assert values["hold_level_misses"] == 1
    assert values["reset_level_misses"] == 1
    assert values["rx_held_level_misses"] == 1
    assert values["reset_current_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert values["failures"] == 4


def test_stepping_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        post.stepping(str(tmp_path))
    write_stepping(tmp_path)
    text = (tmp_path / "stepping.txt").read_text().replace("rx_bias_q", "rx_bias_z")
    (tmp_path / "stepping.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.stepping(str(tmp_path))
    write_stepping(tmp_path)
    plan = (tmp_path / "stepping.dat").read_text().replace("tx_step_entry 1 1 0 0 14", "tx_step_entry 1 1 0 0 16")
    (tmp_path / "stepping.dat").write_text(plan)
    with pytest.raises(MeasureError):
        post.stepping(str(tmp_path))
    write_stepping(tmp_path)
    plan = (tmp_path / "stepping.dat").read_text().replace("hold_window_s", "hold_span_s")
    (tmp_path / "stepping.dat").write_text(plan)
    with pytest.raises(MeasureError):
        post.stepping(str(tmp_path))
