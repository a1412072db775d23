"""Channel networks from block S-parameters."""

import itertools
import os

import numpy as np
import skrf
from skrf.network import connect

from .measure import MeasureError

SIGN_PAIRS = list(itertools.product((0, 1), repeat=2))
CODES = range(16)
Z0 = 50.0


def write_network(folder, name, frequency, s):
    """Write one block state as a Touchstone file and return its path."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)
    network.write_touchstone(filename=name, dir=folder)
    return os.path.join(folder, f"{name}.s{network.nports}p")


def read_network(path, ports):
    """Read a Touchstone file of the given port count, refusing a missing or garbled one."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing Touchstone file {path}")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: garbled Touchstone file ({error})") from error
    if network.nports != ports:
        raise MeasureError(f"{path}: {network.nports} ports where {ports} are expected")
    if network.f.size == 0 or not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: no points or a non-finite S-parameter")
    return network


def at_frequency(network, frequency):
    """S-matrix of a network at one of its own frequency points."""
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=1e-9))
    if index.size != 1:
        raise MeasureError(f"{network.name}: no point at {frequency / 1e9:g} GHz")
    return network.s[index[0]]


def _stacked(s):
    # Each case rides on its own point of the frequency axis, so one connect covers them all
    s = np.asarray(s, dtype=complex)
    axis = skrf.Frequency.from_f(np.arange(1, s.shape[0] + 1, dtype=float), unit="hz")
    return skrf.Network(frequency=axis, s=s, z0=Z0)


def channel_s(hybrid, piva_i, vga_i, piva_q, vga_q, wilkinson):
    """Two-port S of the channel, port 1 common and port 2 antenna, for stacked block S-matrices.

    Each argument holds one S-matrix per case, shape (cases, n, n). Port order:
    hybrid (common, I, Q), PIVA and VGA (hybrid side, antenna side), Wilkinson
    (antenna, I, Q).
    """
    branch_i = _stacked(piva_i) ** _stacked(vga_i)
    branch_q = _stacked(piva_q) ** _stacked(vga_q)

    # connect keeps the port order when a two-port joins, so each branch takes its hybrid port's place
    front = connect(_stacked(hybrid), 1, branch_i, 0)
    front = connect(front, 2, branch_q, 0)
    # join both branch outputs to the Wilkinson, leaving common and antenna
    return connect(front, 1, _stacked(wilkinson), 1, num=2).s


def gain(s, direction):
    """Through gain of two-port S-matrices in a direction (TX from common to antenna)."""
    return s[..., 1, 0] if direction == "tx" else s[..., 0, 1]


def repeat(s, count):
    return np.repeat(np.asarray(s, dtype=complex)[np.newaxis], count, axis=0)


def points_at(blocks, frequency):
    """Block S-matrices at one frequency from block networks.

    blocks holds 'hybrid' and 'wilkinson' networks, 'piva' networks by sign and
    'vga_i' and 'vga_q' networks by code, all of one direction.
    """
    return {"hybrid": at_frequency(blocks["hybrid"], frequency),
            "wilkinson": at_frequency(blocks["wilkinson"], frequency),
            "piva": {sign: at_frequency(network, frequency) for sign, network in blocks["piva"].items()},
            "vga_i": {code: at_frequency(network, frequency) for code, network in blocks["vga_i"].items()},
            "vga_q": {code: at_frequency(network, frequency) for code, network in blocks["vga_q"].items()}}


def candidate_entries():
    """Every sign pair and code pair: signs outermost, then code_i, then code_q."""
    return [(inv_i, inv_q, a, b) for inv_i, inv_q in SIGN_PAIRS for a, b in itertools.product(CODES, CODES)]


def swapped(entries):
    """The same entries with the I and Q branch controls exchanged."""
    return [(inv_q, inv_i, b, a) for inv_i, inv_q, a, b in entries]


# Ideal blocks
# Each is matched and isolated where the real block is nearly so, and keeps
# the real block's mean loss and reference phase, so that it differs from the
# real block only by that block's errors.

def ideal_hybrid(s):
    """Exact -3 dB split with 90 deg between thru and coupled, the sign of the real quadrature."""
    through, coupled = s[1, 0], s[2, 0]
    level = (abs(through) + abs(coupled)) / 2
    quadrature = np.sign(np.angle(coupled / through)) * np.pi / 2
    thru_ideal = level * np.exp(1j * np.angle(through))
    coupled_ideal = thru_ideal * np.exp(1j * quadrature)
    return np.array([[0, thru_ideal, coupled_ideal],
                     [thru_ideal, 0, 0],
                     [coupled_ideal, 0, 0]], dtype=complex)


def ideal_piva(pass_s, invert_s):
    """Exact 0 and 180 deg with the mean loss of both signs, matched and reciprocal."""
    level = (abs(pass_s[1, 0]) + abs(invert_s[1, 0])) / 2
    through = level * np.exp(1j * np.angle(pass_s[1, 0]))
    return {0: np.array([[0, through], [through, 0]], dtype=complex),
            1: np.array([[0, -through], [-through, 0]], dtype=complex)}


def ideal_vga(full, direction):
    """Matched unilateral stage of gain full x code / 15 in the direction, at the phase of full."""
    stages = {}
    for code in CODES:
        forward = full * code / 15
        stages[code] = (np.array([[0, 0], [forward, 0]], dtype=complex) if direction == "tx"
                        else np.array([[0, forward], [0, 0]], dtype=complex))
    return stages


def ideal_wilkinson(s):
    """Equal matched combination of I and Q with the mean loss, branches isolated."""
    level = (abs(s[0, 1]) + abs(s[0, 2])) / 2
    through = level * np.exp(1j * np.angle(s[0, 1]))
    return np.array([[0, through, through],
                     [through, 0, 0],
                     [through, 0, 0]], dtype=complex)


def point_gains(points, entries, direction):
    """Channel gain of each entry from block S-matrices at one frequency.

    points holds 'hybrid' and 'wilkinson' matrices, 'piva' matrices by sign and
    'vga_i' and 'vga_q' matrices by code.
    """
    count = len(entries)
    s = channel_s(repeat(points["hybrid"], count),
                  [points["piva"][entry[0]] for entry in entries],
                  [points["vga_i"][entry[2]] for entry in entries],
                  [points["piva"][entry[1]] for entry in entries],
                  [points["vga_q"][entry[3]] for entry in entries],
                  repeat(points["wilkinson"], count))
    return gain(s, direction)


def sideband_ratio(points, entry, deltas, direction):
    """Change of one entry's gain, relative to that gain, for a small change of its block S-matrices.

    deltas maps 'piva_i', 'vga_i', 'piva_q' and 'vga_q' to the change of that
    block's S-matrix. The change is taken as a central difference, so the
    result is linear in the deltas to second order.
    """
    inv_i, inv_q, a, b = entry
    base = {"piva_i": points["piva"][inv_i], "vga_i": points["vga_i"][a],
            "piva_q": points["piva"][inv_q], "vga_q": points["vga_q"][b]}
    cases = [{name: base[name] + sign * deltas.get(name, 0) for name in base} for sign in (0, 1, -1)]
    s = channel_s(repeat(points["hybrid"], 3),
                  [case["piva_i"] for case in cases], [case["vga_i"] for case in cases],
                  [case["piva_q"] for case in cases], [case["vga_q"] for case in cases],
                  repeat(points["wilkinson"], 3))
    nominal, high, low = gain(s, direction)
    return (high - low) / 2 / nominal


# Supply of benches/ripple.sp about its mean: time (s) and level (V) of each corner
RIPPLE_CORNERS = ([0, 50e-12, 4.95e-9, 5.05e-9, 9.95e-9, 10.05e-9, 12e-9],
                  [0, 0.015, 0.015, -0.015, -0.015, 0.015, 0.015])


def square_wave_harmonics(orders, start=2e-9, period=10e-9, step=1e-12):
    """Complex Fourier coefficients (V) of the ripple supply over one period from start."""
    time = start + step * np.arange(int(round(period / step)))
    wave = np.interp(time, *RIPPLE_CORNERS)
    spectrum = np.fft.fft(wave) / time.size
    return {order: spectrum[order] for order in orders}
