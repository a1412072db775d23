"""Channel model bench."""

import os
import re
import subprocess
import sys
import time

import numpy as np

from . import cascade, measure, search
from . import tables as phase_tables
from .dataio import read_vectors
from .measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
TABLE = os.path.join(ROOT, "tables", "phase_table.ngs")
DIRECTIONS = ("tx", "rx")
FREQUENCIES = np.array([26e9, 27e9, 28e9, 29e9, 30e9])
CARRIER = 28e9
# half the ripple's swing, so that the steps span the square wave
SUPPLY_STEP = 0.015
# 2% of the 20 uA reference
REFERENCE_STEP = 0.4e-6
RIPPLE = 100e6
ORDERS = (1, 3, 5)
LEVELS = ("nominal", "high", "low", "reference", "feed")
STAGE = os.path.join(ROOT, "spice", "vga_stage.spice")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fill_deck(name, folder, values):
    """Write a committed deck of benches/model into the run folder with its fields filled."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise MeasureError(f"{name}.sp: fields left unfilled: {', '.join(left)}")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)


def run_deck(name, folder):
    started = time.time()
    print(f"model: simulating {name}.sp", flush=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        finished = f"{name} written" in log.read()
    if result.returncode != 0 or not finished:
        raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
    print(f"model: {name}.sp took {time.time() - started:.0f} s", flush=True)


def s_matrices(vectors, prefix, ports, points):
    """S-matrices (points, ports, ports) from vectors PREFIXsRC_re and _im."""
    s = np.zeros((points, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            stem = f"{prefix}s{row + 1}{column + 1}"
            if f"{stem}_re" not in vectors or f"{stem}_im" not in vectors:
                raise MeasureError(f"{stem}: not simulated")
            real, imag = vectors[f"{stem}_re"], vectors[f"{stem}_im"]
            if real.size != points or imag.size != points:
                raise MeasureError(f"{stem}: {min(real.size, imag.size)} points where {points} are expected")
            s[:, row, column] = real + 1j * imag
    return s


def read_dat(folder, name):
    path = os.path.join(folder, f"{name}.dat")
    with open(path) as handle:
        names = [line.strip().strip('"').split()[0] for line in handle if line.strip()]
    return read_vectors(path, names)


def feed_stage(folder, source=STAGE):
    """Write vga_stage_feed, a copy of vga_stage whose drain feeds take their supply from a separate pin.

    A feed coil on vdd is moved to the pin itself. A feed coil on a local
    decoupled rail keeps it, and the one element that joins that rail to vdd
    is moved to the pin in its place.
    """
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {source}: {error.strerror}") from error
    header = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "vga_stage"]]
    end = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", "vga_stage"]]
    feeds = [k for k, line in enumerate(lines) if line.lower().startswith("xfeed_") and len(line.split()) > 3]
    if len(header) != 1 or len(end) != 1 or len(feeds) != 2:
        raise MeasureError(f"{source}: no vga_stage subcircuit with two drain feeds on vdd")

    # find the element that brings vdd to each feed
    moved = []
    for k in feeds:
        rail = lines[k].split()[2]
        if rail == "vdd":
            moved.append((k, 2))
            continue
        joins = [(j, lines[j].split()[1:3].index("vdd") + 1) for j in range(header[0] + 1, end[0])
                 if sorted(lines[j].split()[1:3]) == sorted([rail, "vdd"])]
        if len(joins) != 1:
            raise MeasureError(f"{source}: no vga_stage subcircuit with two drain feeds on vdd "
                               f"(rail {rail} of {lines[k].split()[0]} is joined to vdd {len(joins)} times)")
        moved += joins

    lines[header[0]] = lines[header[0]].replace("vga_stage", "vga_stage_feed", 1) + " feed"
    lines[end[0]] = ".ends vga_stage_feed"
    for k, position in moved:
        tokens = lines[k].split()
        tokens[position] = "feed"
        lines[k] = " ".join(tokens)
    path = os.path.join(folder, "vga_stage_feed.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def ripple_codes(entries):
    """Flags of the codes that a direction's table uses in either branch."""
    used = {code for entry in entries for code in entry[2:]}
    return " ".join("1" if code in used else "0" for code in cascade.CODES)


def simulate_blocks(folder, tables=None):
    """Run the block decks and write every block state as a Touchstone file.

    The supply and bias steps of the VGA run at the codes that tables use;
    without tables only the nominal states are simulated.
    """
    idle = " ".join("0" for _ in cascade.CODES)
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "POINTS": FREQUENCIES.size, "START": FREQUENCIES[0], "STOP": FREQUENCIES[-1],
              "STEP": SUPPLY_STEP, "REFERENCE_STEP": REFERENCE_STEP, "STAGE": feed_stage(folder),
              "RIPPLE_POINTS": len(ORDERS), "RIPPLE_START": ORDERS[0] * RIPPLE, "RIPPLE_STOP": ORDERS[-1] * RIPPLE,
              "TX_RIPPLE_CODES": ripple_codes(tables["tx"]) if tables else idle,
              "RX_RIPPLE_CODES": ripple_codes(tables["rx"]) if tables else idle}
    for name in ("hybrid", "wilkinson", "piva", "vga"):
        fill_deck(name, folder, values)
        run_deck(name, folder)

    points = FREQUENCIES.size
    written = {}
    for name in ("hybrid", "wilkinson"):
        vectors = read_dat(folder, name)
        written[name] = cascade.write_network(folder, name, FREQUENCIES, s_matrices(vectors, "", 3, points))

    vectors = read_dat(folder, "piva")
    for level in LEVELS[:3]:
        s = s_matrices(vectors, f"{level}_", 4, points)
        written[f"piva_pass_{level}"] = cascade.write_network(folder, f"piva_pass_{level}", FREQUENCIES, s[:, :2, :2])
        written[f"piva_invert_{level}"] = cascade.write_network(folder, f"piva_invert_{level}", FREQUENCIES,
                                                                s[:, 2:, 2:])

    vectors = read_dat(folder, "vga")
    for direction in DIRECTIONS:
        for code in cascade.CODES:
            for level in LEVELS:
                prefix = f"{direction}{code}_{level}_"
                if f"{prefix}s11_re" not in vectors:
                    continue
                s = s_matrices(vectors, prefix, 4, points)
                for stage, ports in (("i", slice(0, 2)), ("q", slice(2, 4))):
                    name = f"vga_{stage}_{direction}_c{code:02d}_{level}"
                    written[name] = cascade.write_network(folder, name, FREQUENCIES, s[:, ports, ports])
    return written, read_dat(folder, "piva"), vectors


def read_blocks(written):
    """Block networks read back from their Touchstone files, by name."""
    return {name: cascade.read_network(path, 3 if name in ("hybrid", "wilkinson") else 2)
            for name, path in written.items()}


def direction_blocks(networks, direction, level="nominal"):
    return {"hybrid": networks["hybrid"], "wilkinson": networks["wilkinson"],
            "piva": {0: networks[f"piva_pass_{level}"], 1: networks[f"piva_invert_{level}"]},
            "vga_i": {code: networks[f"vga_i_{direction}_c{code:02d}_{level}"] for code in cascade.CODES},
            "vga_q": {code: networks[f"vga_q_{direction}_c{code:02d}_{level}"] for code in cascade.CODES}}


def worst_state(values):
    """Index of the largest value; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst of")
    return int(np.argmax(values))


def phase_agreement(model, transistor):
    """Larger over the directions of |model RMS phase error - transistor RMS phase error|."""
    if set(model) != set(DIRECTIONS) or set(transistor) != set(DIRECTIONS):
        raise MeasureError("both directions are needed for the phase agreement")
    return max(abs(measure.rms_phase_error_deg(model[direction]) - measure.rms_phase_error_deg(transistor[direction]))
               for direction in DIRECTIONS)


def errors(gains):
    return measure.rms_phase_error_deg(gains), measure.rms_gain_error_db(gains)


def retrimmed(points, direction):
    """RMS phase and gain error of the tables searched again on these blocks."""
    entries = cascade.candidate_entries()
    gains = cascade.point_gains(points, entries, direction)
    _, _, chosen = search.search_direction(entries, gains)
    return errors(gains[chosen])


def ideal_points(points, direction):
    full = (cascade.gain(points["vga_i"][15], direction) + cascade.gain(points["vga_q"][15], direction)) / 2
    vga = cascade.ideal_vga(full, direction)
    return {"hybrid": cascade.ideal_hybrid(points["hybrid"]),
            "wilkinson": cascade.ideal_wilkinson(points["wilkinson"]),
            "piva": cascade.ideal_piva(points["piva"][0], points["piva"][1]),
            "vga_i": vga, "vga_q": vga}


def budget(points, direction):
    """RMS errors with every block ideal, then with each block real in turn, each with its own tables."""
    ideal = ideal_points(points, direction)
    lines = {"quant": ideal}
    for block, keys in (("hybrid", ("hybrid",)), ("piva", ("piva",)), ("vga", ("vga_i", "vga_q")),
                        ("wilkinson", ("wilkinson",))):
        lines[block] = dict(ideal, **{key: points[key] for key in keys})
    return {line: retrimmed(line_points, direction) for line, line_points in lines.items()}


def sensitivity(high, low, bias_high, bias_low, step):
    """Block S change per volt of a bias node, or per volt of supply where the node stays put."""
    moved = bias_high - bias_low
    if abs(moved) < 1e-6:
        return None, (high - low) / (2 * step)
    return (high - low) / moved, None


def ripple_response(vectors, stem):
    response = vectors[f"{stem}_re"] + 1j * vectors[f"{stem}_im"]
    if response.size != len(ORDERS):
        raise MeasureError(f"{stem}: {response.size} ripple harmonics where {len(ORDERS)} are expected")
    return response


def ripple_deltas(networks, piva_vectors, vga_vectors, direction):
    """S change per volt of supply of each block state at each ripple order, signed by side."""
    at = cascade.at_frequency
    deltas = {}

    # PIVA: the supply reaches the RF path only through the switch gates
    for sign, name in ((0, "pass"), (1, "invert")):
        high, low = (at(networks[f"piva_{name}_{level}"], CARRIER) for level in ("high", "low"))
        gate = {level: piva_vectors[f"{name}_{level}_gate"][0] for level in ("high", "low")}
        per_gate, per_supply = sensitivity(high, low, gate["high"], gate["low"], SUPPLY_STEP)
        response = ripple_response(piva_vectors, f"{name}_ripple_gate")
        for index, order in enumerate(ORDERS):
            for side in (1, -1):
                node = response[index] if side > 0 else np.conj(response[index])
                deltas[("piva", sign, side * order)] = per_supply if per_gate is None else per_gate * node

    # VGA: the drain feeds, which follow the supply at every harmonic, the
    # common-source gate bias (VGS, moved by the reference) and the cascode
    # gate, which takes the rest of the static change. The cascode gate hangs
    # on vcg, which carries no DC current, so it follows the supply one to one
    # at DC.
    device, gate_node, cascode_node = ("tx", "gtx", "ctx") if direction == "tx" else ("rx", "grx", "crx")
    for stage in ("i", "q"):
        for code in cascade.CODES:
            prefix = f"{direction}{code}"
            if f"{prefix}_high_s11_re" not in vga_vectors:
                continue
            s = {level: at(networks[f"vga_{stage}_{direction}_c{code:02d}_{level}"], CARRIER) for level in LEVELS}
            bias = {level: vga_vectors[f"{prefix}_{level}_{stage}_vgs_{device}"][0] for level in LEVELS}
            per_gate, _ = sensitivity(s["reference"], s["nominal"], bias["reference"], bias["nominal"], 1.0)
            drain = (s["feed"] - s["nominal"]) / SUPPLY_STEP
            if code > 0 and not np.any(drain):
                raise MeasureError(f"{direction} code {code}: the drain feed step left stage {stage} unchanged")
            per_cascode = (s["high"] - s["low"]) / (2 * SUPPLY_STEP) - drain
            if per_gate is not None:
                per_cascode = per_cascode - per_gate * (bias["high"] - bias["low"]) / (2 * SUPPLY_STEP)
            gate = ripple_response(vga_vectors, f"{prefix}_{stage}_ripple_{gate_node}")
            cascode_gate = ripple_response(vga_vectors, f"{prefix}_{stage}_ripple_{cascode_node}")
            for index, order in enumerate(ORDERS):
                for side in (1, -1):
                    pick = (lambda x: x) if side > 0 else np.conj
                    change = drain + per_cascode * pick(cascode_gate[index])
                    if per_gate is not None:
                        change = change + per_gate * pick(gate[index])
                    deltas[(f"vga_{stage}", code, side * order)] = change
    return deltas


def sidebands(points, entries, deltas, direction):
    """Worst sideband (dBc) of each entry from the supply square wave, orders 1, 3 and 5 each side."""
    harmonics = cascade.square_wave_harmonics(ORDERS)
    worst = []
    for entry in entries:
        inv_i, inv_q, a, b = entry
        ratios = []
        for order in ORDERS:
            for side in (1, -1):
                amplitude = harmonics[order] if side > 0 else np.conj(harmonics[order])
                change = {"piva_i": deltas[("piva", inv_i, side * order)] * amplitude,
                          "piva_q": deltas[("piva", inv_q, side * order)] * amplitude,
                          "vga_i": deltas[("vga_i", a, side * order)] * amplitude,
                          "vga_q": deltas[("vga_q", b, side * order)] * amplitude}
                ratios.append(abs(cascade.sideband_ratio(points, entry, change, direction)))
        worst.append(20 * np.log10(np.max(ratios)))
    return np.array(worst)


def run(folder):
    started = time.time()
    tables = phase_tables.read(TABLE)
    written, piva_vectors, vga_vectors = simulate_blocks(folder, tables)
    networks = read_blocks(written)
    print(f"model: {len(networks)} block states read back from Touchstone files", flush=True)

    # simulate the channel's own table states on transistors
    runs = [(1 if direction == "tx" else 0, *entry) for direction in DIRECTIONS for entry in tables[direction]]
    transistor = search.simulate(runs, folder, "channel")
    transistor = {"tx": transistor[:16], "rx": transistor[16:]}

    model_gains = {}
    for direction in DIRECTIONS:
        blocks = direction_blocks(networks, direction)
        entries = tables[direction]

        # rate the typical tables over the band
        for frequency in FREQUENCIES:
            gains = cascade.point_gains(cascade.points_at(blocks, frequency), entries, direction)
            phase, gain = errors(gains)
            figure(f"{direction}_rms_phase_{frequency / 1e9:.0f}ghz_deg", phase)
            figure(f"{direction}_rms_gain_{frequency / 1e9:.0f}ghz_db", gain)

        # compare the model with the transistors at the carrier
        points = cascade.points_at(blocks, CARRIER)
        model = cascade.point_gains(points, entries, direction)
        model_phase, model_gain = errors(model)
        transistor_phase, transistor_gain = errors(transistor[direction])
        figure(f"{direction}_model_rms_phase_deg", model_phase)
        figure(f"{direction}_transistor_rms_phase_deg", transistor_phase)
        figure(f"{direction}_model_rms_gain_db", model_gain)
        figure(f"{direction}_transistor_rms_gain_db", transistor_gain)
        figure(f"{direction}_state_phase_gap_deg", np.abs(measure.wrap_deg(
            measure.phase_errors_deg(model) - measure.phase_errors_deg(transistor[direction]))).max())
        figure(f"{direction}_state_gain_gap_db", np.abs(
            measure.gains_db(model) - measure.gains_db(transistor[direction])).max())
        model_gains[direction] = model

        # search the tables again on the model
        phase, gain = retrimmed(points, direction)
        figure(f"{direction}_rms_phase_retrim_deg", phase)
        figure(f"{direction}_rms_gain_retrim_db", gain)

        # split the error by block
        for line, (phase, gain) in budget(points, direction).items():
            figure(f"{direction}_budget_{line}_phase_deg", phase)
            figure(f"{direction}_budget_{line}_gain_db", gain)

        # predict the ripple sidebands of every table state
        deltas = ripple_deltas(networks, piva_vectors, vga_vectors, direction)
        levels = sidebands(points, entries, deltas, direction)
        for k, level in enumerate(levels):
            figure(f"{direction}_sideband_s{k:02d}_dbc", level)
        worst = worst_state(levels)
        figure(f"{direction}_worst_sideband_state", worst)
        figure(f"{direction}_worst_sideband_dbc", levels[worst])
        strongest = worst_state(np.abs(transistor[direction]))
        figure(f"{direction}_max_state", strongest)
        figure(f"{direction}_sideband_dbc", levels[strongest])

    figure("rms_phase_agreement_deg", phase_agreement(model_gains, transistor))
    print(f"model: finished in {time.time() - started:.0f} s", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run the model through signoff",
              file=sys.stderr)
        return 2
    return measure.exit_status(lambda: run(folder))


if __name__ == "__main__":
    sys.exit(main())
