"""Channel model: connected block networks, ideal blocks, ripple sidebands and their inputs."""

import os

import numpy as np
import pytest
import skrf

from phasor import cascade, model
from phasor.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
ROOT_HALF = 1 / np.sqrt(2)


def matched(through, reverse=0.0):
    return np.array([[0, reverse], [through, 0]], dtype=complex)


def ideal_points(quadrature=90.0, vga_i=None, vga_q=None):
    """Matched blocks: hybrid 1/sqrt(2) at 0 and at quadrature deg, PIVA +-1, Wilkinson 1/sqrt(2)."""
    coupled = ROOT_HALF * np.exp(1j * np.deg2rad(quadrature))
    hybrid = np.array([[0, ROOT_HALF, coupled], [ROOT_HALF, 0, 0], [coupled, 0, 0]], dtype=complex)
    wilkinson = np.array([[0, ROOT_HALF, ROOT_HALF], [ROOT_HALF, 0, 0], [ROOT_HALF, 0, 0]], dtype=complex)
    law = {code: matched(code / 15) for code in cascade.CODES}
    return {"hybrid": hybrid, "wilkinson": wilkinson,
            "piva": {0: np.array([[0, 1], [1, 0]], dtype=complex), 1: np.array([[0, -1], [-1, 0]], dtype=complex)},
            "vga_i": vga_i or law, "vga_q": vga_q or law}


# Connected networks

def test_matched_vector_sum_gives_its_hand_result():
    # I: 1/sqrt(2) x 1 x 2 x 1/sqrt(2) = 1; Q: j/sqrt(2) x -1 x 1 x 1/sqrt(2) = -0.5j
    points = ideal_points(vga_i={2: matched(2.0)}, vga_q={1: matched(1.0)})
    gains = cascade.point_gains(points, [(0, 1, 2, 1)], "tx")
    assert gains[0] == pytest.approx(1 - 0.5j, abs=1e-12)


def test_reverse_direction_takes_the_reverse_gain():
    points = ideal_points(vga_i={2: matched(2.0, 0.25)}, vga_q={1: matched(1.0, 0.5)})
    assert cascade.point_gains(points, [(0, 0, 2, 1)], "rx")[0] == pytest.approx(0.125 + 0.25j, abs=1e-12)
    assert cascade.point_gains(points, [(0, 0, 2, 1)], "tx")[0] == pytest.approx(1 + 0.5j, abs=1e-12)


def test_reflection_between_piva_and_vga_is_kept():
    # A21 B21 / (1 - A22 B11) with A22 = 0.5 and B11 = 0.2, I branch alone
    piva = np.array([[0, 1], [1, 0.5]], dtype=complex)
    stage = np.array([[0.2, 0], [2.0, 0]], dtype=complex)
    points = ideal_points(vga_i={2: stage}, vga_q={0: matched(0.0)})
    points["piva"] = {0: piva, 1: -piva}
    gain = cascade.point_gains(points, [(0, 0, 2, 0)], "tx")[0]
    assert gain == pytest.approx(0.5 * 2.0 / (1 - 0.1), abs=1e-12)


def test_swapped_branches_map_each_state_to_ninety_less_its_phase():
    points = ideal_points()
    entries = [(0, 0, 15, 0), (0, 0, 11, 4), (1, 0, 3, 13), (1, 1, 9, 2), (0, 1, 14, 6)]
    phase = np.angle(cascade.point_gains(points, entries, "tx"), deg=True)
    turned = np.angle(cascade.point_gains(points, cascade.swapped(entries), "tx"), deg=True)
    assert np.abs((turned - (90 - phase) + 180) % 360 - 180).max() < 1e-9


def test_candidates_follow_the_search_order():
    entries = cascade.candidate_entries()
    assert len(entries) == 1024
    assert entries[0] == (0, 0, 0, 0) and entries[1] == (0, 0, 0, 1) and entries[16] == (0, 0, 1, 0)
    assert entries[256] == (0, 1, 0, 0) and entries[-1] == (1, 1, 15, 15)


# Ideal blocks

@pytest.mark.parametrize("quadrature", [91.0, -89.0])
def test_ideal_hybrid_keeps_mean_loss_and_quadrature_sign(quadrature):
    real = np.zeros((3, 3), dtype=complex)
    real[1, 0] = 0.6 * np.exp(1j * np.deg2rad(-30))
    real[2, 0] = 0.8 * np.exp(1j * np.deg2rad(-30 + quadrature))
    ideal = cascade.ideal_hybrid(real)
    assert abs(ideal[1, 0]) == pytest.approx(0.7) and abs(ideal[2, 0]) == pytest.approx(0.7)
    assert np.angle(ideal[1, 0], deg=True) == pytest.approx(-30)
    assert np.angle(ideal[2, 0] / ideal[1, 0], deg=True) == pytest.approx(np.sign(quadrature) * 90)
    assert ideal[0, 0] == 0 and ideal[1, 2] == 0 and ideal[0, 1] == ideal[1, 0]


def test_ideal_piva_is_an_exact_sign_at_mean_loss():
    pass_s = np.array([[0.1, 0.6j], [0.6j, 0.1]])
    invert_s = np.array([[0.1, -0.8j], [-0.8j, 0.1]])
    ideal = cascade.ideal_piva(pass_s, invert_s)
    assert ideal[0][1, 0] == pytest.approx(0.7j)
    assert ideal[1][1, 0] == pytest.approx(-0.7j)
    assert ideal[0][0, 0] == 0


def test_ideal_vga_law_is_linear_in_code_in_its_direction():
    tx = cascade.ideal_vga(1.5j, "tx")
    rx = cascade.ideal_vga(1.5j, "rx")
    assert tx[10][1, 0] == pytest.approx(1.0j) and tx[10][0, 1] == 0
    assert rx[5][0, 1] == pytest.approx(0.5j) and rx[5][1, 0] == 0
    assert tx[0][1, 0] == 0


def test_quantisation_alone_is_small_with_ideal_blocks():
    points = ideal_points()
    phase, gain = model.retrimmed(points, "tx")
    assert 0 < phase < 2.0 and 0 < gain < 0.4


def test_budget_makes_each_block_real_in_its_own_line():
    points = ideal_points()
    real_hybrid = points["hybrid"].copy()
    real_hybrid[2, 0] = real_hybrid[0, 2] = 0.6 * np.exp(1j * np.deg2rad(80))
    real = dict(points, hybrid=real_hybrid)
    lines = model.budget(real, "tx")
    assert lines["piva"] == lines["quant"] and lines["vga"] == lines["quant"] and lines["wilkinson"] == lines["quant"]
    assert lines["hybrid"] != lines["quant"]

    real_piva = {0: points["piva"][0], 1: -0.8 * np.exp(1j * np.deg2rad(10)) * points["piva"][0]}
    lines = model.budget(dict(points, piva=real_piva), "tx")
    assert lines["hybrid"] == lines["quant"] and lines["piva"] != lines["quant"]


# Ripple sidebands

def one_point(s):
    return skrf.Network(frequency=skrf.Frequency.from_f([model.CARRIER], unit="hz"), s=[s], z0=50)


BASE = np.array([[0.1, 0], [1.0, 0.2]], dtype=complex)
UNIT = np.array([[0, 0], [1, 0]], dtype=complex)
GATE = np.array([0.1 + 0.1j, 0.05 - 0.2j, 0.01j])
CASCODE_GATE = np.array([0.05j, 0.02, -0.01])
SWITCH = np.array([0.04 - 0.03j, 0.01, 0.002j])


def ripple_inputs(per_gate, per_cascode, per_drain):
    """Block states of TX code 5 on both VGA stages and of both PIVA signs, with the bias and ripple vectors."""
    step = model.SUPPLY_STEP
    vgs = {"nominal": 0.7, "high": 0.699, "low": 0.701, "reference": 0.71, "feed": 0.7}
    changes = {"nominal": 0, "reference": per_gate * 0.01, "feed": per_drain * step,
               "high": per_gate * -0.001 + (per_cascode + per_drain) * step,
               "low": per_gate * 0.001 - (per_cascode + per_drain) * step}
    networks, vectors = {}, {"tx5_high_s11_re": np.zeros(1)}
    for level in model.LEVELS:
        for stage in ("i", "q"):
            networks[f"vga_{stage}_tx_c05_{level}"] = one_point(BASE + changes[level] * UNIT)
            vectors[f"tx5_{level}_{stage}_vgs_tx"] = np.array([vgs[level]])
    for stage in ("i", "q"):
        vectors.update({f"tx5_{stage}_ripple_gtx_re": GATE.real, f"tx5_{stage}_ripple_gtx_im": GATE.imag,
                        f"tx5_{stage}_ripple_ctx_re": CASCODE_GATE.real,
                        f"tx5_{stage}_ripple_ctx_im": CASCODE_GATE.imag})

    # PIVA: 0.3 per volt of switch gate when passing, a gate that stays put when inverting
    piva_vectors = {"pass_high_gate": np.array([1.215]), "pass_low_gate": np.array([1.185]),
                    "invert_high_gate": np.array([1.0e-7]), "invert_low_gate": np.array([0.9e-7]),
                    "pass_ripple_gate_re": SWITCH.real, "pass_ripple_gate_im": SWITCH.imag,
                    "invert_ripple_gate_re": SWITCH.real, "invert_ripple_gate_im": SWITCH.imag}
    networks["piva_pass_high"] = one_point(BASE + 0.3 * 0.015 * UNIT)
    networks["piva_pass_low"] = one_point(BASE - 0.3 * 0.015 * UNIT)
    networks["piva_invert_high"] = one_point(BASE + 0.006 * UNIT)
    networks["piva_invert_low"] = one_point(BASE)
    return networks, piva_vectors, vectors


def test_ripple_deltas_split_the_vga_three_ways_and_scale_the_piva_gate():
    # VGA I stage, TX code 5: 2 per volt of VGS, 0.5j per volt of cascode gate, 0.1 per volt of drain
    per_gate, per_cascode, per_drain = 2.0, 0.5j, 0.1
    deltas = model.ripple_deltas(*ripple_inputs(per_gate, per_cascode, per_drain), "tx")
    for index, order in enumerate(model.ORDERS):
        upper = per_gate * GATE[index] + per_cascode * CASCODE_GATE[index] + per_drain
        lower = per_gate * np.conj(GATE[index]) + per_cascode * np.conj(CASCODE_GATE[index]) + per_drain
        assert deltas[("vga_i", 5, order)][1, 0] == pytest.approx(upper, abs=1e-9)
        assert deltas[("vga_q", 5, -order)][1, 0] == pytest.approx(lower, abs=1e-9)
        assert deltas[("piva", 0, order)][1, 0] == pytest.approx(0.3 * SWITCH[index], abs=1e-9)
        assert deltas[("piva", 0, -order)][1, 0] == pytest.approx(0.3 * np.conj(SWITCH[index]), abs=1e-9)
        assert deltas[("piva", 1, order)][1, 0] == pytest.approx(0.006 / (2 * model.SUPPLY_STEP), abs=1e-9)
    assert ("vga_i", 4, 1) not in deltas


def test_ripple_deltas_refuse_a_feed_step_that_leaves_the_stage_unchanged():
    with pytest.raises(MeasureError, match="drain feed step left stage i unchanged"):
        model.ripple_deltas(*ripple_inputs(2.0, 0.5j, 0.0), "tx")

def test_feed_stage_moves_only_the_drain_feed_rails_to_their_own_pin(tmp_path):
    with open(model.STAGE) as handle:
        source = handle.read().splitlines()
    with open(model.feed_stage(str(tmp_path))) as handle:
        copy = handle.read().splitlines()
    assert len(copy) == len(source)
    changed = [(before, after) for before, after in zip(source, copy) if before != after]
    assert changed[0][1].split() == changed[0][0].replace("vga_stage", "vga_stage_feed").split() + ["feed"]
    assert changed[-1][1] == ".ends vga_stage_feed"
    rails = {line.split()[2] for line in source if line.lower().startswith("xfeed_")}
    moved = changed[1:-1]
    assert len(moved) == 2 and len(rails) == 2 and "vdd" not in rails
    for before, after in moved:
        nodes = before.split()[1:3]
        assert "vdd" in nodes and (set(nodes) - {"vdd"}) <= rails
        position = nodes.index("vdd") + 1
        assert after.split()[position] == "feed"
        assert after.split()[:position] + after.split()[position + 1:] == \
            before.split()[:position] + before.split()[position + 1:]


def test_feed_stage_moves_feed_coils_on_vdd(tmp_path):
    source = tmp_path / "stage.spice"
    source.write_text("* VGA stage\n.subckt vga_stage a b vdd vss\nXfeed_a a vdd coil l=120p\n"
                      "Xfeed_b b vdd coil l=120p\nR1 a vdd 2k\n.ends vga_stage\n")
    with open(model.feed_stage(str(tmp_path), str(source))) as handle:
        copy = handle.read().splitlines()
    assert copy[2].split() == ["Xfeed_a", "a", "feed", "coil", "l=120p"]
    assert copy[3].split() == ["Xfeed_b", "b", "feed", "coil", "l=120p"]
    assert copy[4] == "R1 a vdd 2k"


@pytest.mark.parametrize("joins", ["", "Xrail_b2 rail_b vdd vss rppd w=1e-6 l=1e-6\n"])
def test_feed_stage_refuses_a_rail_not_joined_to_vdd_exactly_once(tmp_path, joins):
    source = tmp_path / "stage.spice"
    source.write_text("* VGA stage\n.subckt vga_stage a b vdd vss\nXfeed_a a rail_a coil\nXfeed_b b rail_b coil\n"
                      "Xrail_a vdd rail_a vss rppd w=1e-6 l=1e-6\n" + (joins or "Xrail_b rail_b vss 1p\n")
                      + (joins and "Xrail_b vdd rail_b vss rppd w=1e-6 l=1e-6\n") + ".ends vga_stage\n")
    with pytest.raises(MeasureError, match="two drain feeds"):
        model.feed_stage(str(tmp_path), str(source))


@pytest.mark.parametrize("text", ["* VGA stage\n.subckt vga_stage a b vdd vss\nR1 a vdd 1k\n.ends vga_stage\n",
                                  "* VGA stage\n.subckt vga_stage a b vdd vss\nXfeed_a a vdd coil\n.ends vga_stage\n",
                                  "* VGA stage\nXfeed_a a vdd coil\nXfeed_b b vdd coil\n"])
def test_feed_stage_refuses_a_stage_without_two_feeds(tmp_path, text):
    source = tmp_path / "stage.spice"
    source.write_text(text)
    with pytest.raises(MeasureError, match="two drain feeds"):
        model.feed_stage(str(tmp_path), str(source))


def test_feed_stage_refuses_a_missing_stage(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model.feed_stage(str(tmp_path), str(tmp_path / "absent.spice"))


def test_square_wave_harmonics_of_the_ripple_supply():
    harmonics = cascade.square_wave_harmonics((1, 2, 3))
    edge = np.sinc(100e-12 / 10e-9)
    assert abs(harmonics[1]) == pytest.approx(2 * 0.015 / np.pi * edge, rel=1e-4)
    assert abs(harmonics[3]) == pytest.approx(2 * 0.015 / (3 * np.pi) * np.sinc(3 * 100e-12 / 10e-9), rel=1e-4)
    assert abs(harmonics[2]) < 1e-6 * abs(harmonics[1])


def test_sideband_ratio_of_one_branch_change():
    # I branch alone carries 1, Q branch 0.5j: a 1% change of the I stage moves the sum by 0.01 / (1 + 0.5j)
    points = ideal_points(vga_i={2: matched(2.0)}, vga_q={1: matched(1.0)})
    ratio = cascade.sideband_ratio(points, (0, 0, 2, 1), {"vga_i": matched(0.02)}, "tx")
    assert ratio == pytest.approx(0.01 / (1 + 0.5j), abs=1e-9)


def sideband_deltas(upper, lower, orders=model.ORDERS):
    deltas = {}
    for order in orders:
        for side, size in ((1, upper), (-1, lower)):
            change = matched(size if order == 1 else 0.0)
            deltas[("vga_i", 2, side * order)] = change
            deltas[("vga_q", 1, side * order)] = matched(0.0)
            for sign in (0, 1):
                deltas[("piva", sign, side * order)] = np.zeros((2, 2), dtype=complex)
    return deltas


@pytest.mark.parametrize("upper, lower", [(2.0, 1.0), (1.0, 2.0)])
def test_sidebands_take_the_worse_side(upper, lower):
    points = ideal_points(vga_i={2: matched(2.0)}, vga_q={1: matched(1.0)})
    level = model.sidebands(points, [(0, 0, 2, 1)], sideband_deltas(upper, lower), "tx")[0]
    # 2 V^-1 on the I stage, whose share of the sum is 1 / |1 + 0.5j| per unit of its gain of 2
    expected = 2.0 / 2.0 * abs(cascade.square_wave_harmonics((1,))[1]) / abs(1 + 0.5j)
    assert level == pytest.approx(20 * np.log10(expected), abs=1e-6)


@pytest.mark.parametrize("order_three", [9.0, 1.0])
def test_sidebands_take_the_worse_order(order_three):
    points = ideal_points(vga_i={2: matched(2.0)}, vga_q={1: matched(1.0)})
    deltas = sideband_deltas(2.0, 2.0)
    for side in (1, -1):
        deltas[("vga_i", 2, side * 3)] = matched(order_three)
    harmonics = cascade.square_wave_harmonics((1, 3))
    worst = max(2.0 * abs(harmonics[1]), order_three * abs(harmonics[3]))
    level = model.sidebands(points, [(0, 0, 2, 1)], deltas, "tx")[0]
    assert level == pytest.approx(20 * np.log10(worst / 2.0 / abs(1 + 0.5j)), abs=1e-6)


@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_worst_state_is_the_largest(values, index):
    assert model.worst_state(values) == index


def test_worst_state_refuses_no_values():
    with pytest.raises(MeasureError):
        model.worst_state([])
    with pytest.raises(MeasureError):
        model.worst_state([1.0, np.nan])


def test_sensitivity_through_a_bias_node_and_without_one():
    per_node, per_supply = model.sensitivity(np.array(1.2), np.array(1.0), 0.8, 0.7, 0.015)
    assert per_node == pytest.approx(2.0) and per_supply is None
    per_node, per_supply = model.sensitivity(np.array(1.2), np.array(1.0), 1e-8, 0.0, 0.015)
    assert per_node is None and per_supply == pytest.approx(0.2 / 0.03)


# Agreement with transistors

def steered(errors_deg):
    return np.exp(1j * np.deg2rad(22.5 * np.arange(16) + np.asarray(errors_deg)))


@pytest.mark.parametrize("tx_error, rx_error, expected", [(2.0, 1.0, 2.0), (1.0, 3.0, 3.0)])
def test_phase_agreement_is_the_larger_direction(tx_error, rx_error, expected):
    # every state but state 0 off by the error gives an RMS of exactly the error
    transistor = {"tx": steered(np.zeros(16)), "rx": steered(np.zeros(16))}
    model_gains = {"tx": steered(np.r_[0, np.full(15, tx_error)]), "rx": steered(np.r_[0, np.full(15, -rx_error)])}
    assert model.phase_agreement(model_gains, transistor) == pytest.approx(expected)
    assert model.phase_agreement(transistor, model_gains) == pytest.approx(expected)


def test_phase_agreement_needs_both_directions():
    with pytest.raises(MeasureError):
        model.phase_agreement({"tx": steered(np.zeros(16))}, {"tx": steered(np.zeros(16))})


# Inputs

def test_touchstone_reads_back():
    network = cascade.read_network(os.path.join(CASES, "stage.s2p"), 2)
    assert cascade.at_frequency(network, 28e9)[1, 0] == pytest.approx(0.5j)


def test_touchstone_written_reads_back(tmp_path):
    s = np.array([[[0.1, 0.2j], [0.3, -0.4j]]] * 2)
    path = cascade.write_network(str(tmp_path), "block", [27e9, 28e9], s)
    network = cascade.read_network(path, 2)
    assert np.allclose(network.s, s)


@pytest.mark.parametrize("name, message", [("garbled.s2p", "garbled"), ("truncated.s2p", "garbled"),
                                           ("absent.s2p", "missing")])
def test_broken_touchstone_fails_clearly(name, message):
    with pytest.raises(MeasureError, match=message):
        cascade.read_network(os.path.join(CASES, name), 2)


def test_touchstone_of_wrong_port_count_fails():
    with pytest.raises(MeasureError, match="3 ports where 2"):
        cascade.read_network(os.path.join(CASES, "splitter.s3p"), 2)


def test_missing_frequency_point_fails():
    network = cascade.read_network(os.path.join(CASES, "stage.s2p"), 2)
    with pytest.raises(MeasureError, match="no point at 27"):
        cascade.at_frequency(network, 27e9)


def test_missing_simulated_vector_fails():
    with pytest.raises(MeasureError, match="s11: not simulated"):
        model.s_matrices({"s11_re": np.zeros(5)}, "", 2, 5)


def test_short_simulated_vector_fails():
    vectors = {f"s{r}{c}_{part}": np.zeros(5) for r in (1, 2) for c in (1, 2) for part in ("re", "im")}
    vectors["s21_im"] = np.zeros(4)
    with pytest.raises(MeasureError, match="4 points where 5"):
        model.s_matrices(vectors, "", 2, 5)


def test_unfilled_deck_field_fails(tmp_path):
    with pytest.raises(MeasureError, match="unfilled"):
        model.fill_deck("hybrid", str(tmp_path), {"HEADER": "h.spice"})
