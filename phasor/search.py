"""Typical phase-table search on the channel model and the whole channel.

Run as a signoff command bench: it predicts every entry from the model's
block networks, simulates the chosen entries and their neighbours on the
whole channel through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes
phase_table.ngs in $SIGNOFF_DIR and prints its predicted and measured figures.
"""

import itertools
import os
import subprocess
import sys

import numpy as np

from . import cascade, measure, model
from .dataio import complex_vector, read_vectors
from .measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["spice/piva.spice", "spice/vga_stage.spice", "spice/phasor.spice", "benches/lib/controls.spice"]
CARRIER = 28e9
TABLE_NAME = "phase_table.ngs"

DECK = """jerboa-phasor table search runs
.include {header}
.include {netlist}
{levels}
Vdd vdd 0 dc {{vdd}}
Vcom com 0 dc 0 ac 1 portnum 1 z0 50
Vant ant 0 dc 0 ac 0 portnum 2 z0 50
xdut com ant vdd 0 iref tx inv_i inv_q ci0 ci1 ci2 ci3 cq0 cq1 cq2 cq3 phasor

.control
compose run_tx values {tx}
compose run_inv_i values {inv_i}
compose run_inv_q values {inv_q}
compose run_code_i values {code_i}
compose run_code_q values {code_q}
let gain_re = vector({count}) * 0
let gain_im = vector({count}) * 0
let run = 0
while run lt {count}
  let ctl_tx = run_tx[run]
  let ctl_inv_i = run_inv_i[run]
  let ctl_inv_q = run_inv_q[run]
  let ctl_code_i = run_code_i[run]
  let ctl_code_q = run_code_q[run]
  source {root}/benches/lib/apply_controls.ngs
  sp lin 1 28e9 28e9
  if ctl_tx gt 0
    let gain = S_2_1
  else
    let gain = S_1_2
  end
  let gain_re[run] = real(gain)
  let gain_im[run] = imag(gain)
  destroy
  let run = run + 1
end
echo gain_re $&gain_re > {data}
echo gain_im $&gain_im >> {data}
.endc
.end
"""


def simulate(entries, folder, tag):
    """Whole-channel gain at 28 GHz of each entry (tx, inv_i, inv_q, code_i, code_q)."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    columns = list(zip(*entries))
    deck = DECK.format(
        header=header, netlist=netlist, root=ROOT, count=len(entries), data=f"{tag}.dat",
        levels="\n".join(f".include {os.path.join(ROOT, level)}" for level in LEVELS),
        **{name: " ".join(str(int(v)) for v in column)
           for name, column in zip(("tx", "inv_i", "inv_q", "code_i", "code_q"), columns)})
    with open(os.path.join(folder, f"{tag}.sp"), "w") as handle:
        handle.write(deck)

    print(f"search: simulating {len(entries)} entries ({tag})", flush=True)
    with open(os.path.join(folder, f"{tag}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {tag}.sp (exit {result.returncode}); see {tag}.log")
    vectors = read_vectors(os.path.join(folder, f"{tag}.dat"), ["gain_re", "gain_im"])
    gains = complex_vector(vectors, "gain")
    if gains.size != len(entries):
        raise MeasureError(f"{tag}: {gains.size} gains for {len(entries)} entries")
    return gains


def relative_error(gains, target):
    return np.abs(gains / target - 1)


def choose(entries, gains, anchor, radius):
    """Best candidate for each state on targets anchored on the anchor's phase."""
    phase = np.angle(gains[anchor])
    chosen = [anchor]
    for k in range(1, 16):
        target = radius * np.exp(1j * (phase + np.deg2rad(22.5 * k)))
        chosen.append(int(np.argmin(relative_error(gains, target))))
    return chosen


def reachable_radius(gains, anchor, spread_deg=3.0):
    """Largest radius that every state can reach within spread_deg of its target."""
    phase = np.angle(gains[anchor], deg=True)
    radii = []
    for k in range(16):
        error = np.abs(measure.wrap_deg(np.angle(gains, deg=True) - phase - 22.5 * k))
        near = np.abs(gains[error <= spread_deg])
        radii.append(near.max() if near.size else 0.0)
    return min(radii)


def search_direction(entries, gains, phase_bound=2.0, gain_bound=0.4):
    """Pick state 0 and the radius, then the 16 entries, on predicted gains.

    The radius is the largest that every state reaches with predicted RMS
    errors within the quantisation budget (phase_bound deg, gain_bound dB);
    where no radius does, the most accurate set is taken.
    """
    on_axis = max(np.abs(g) for (_, _, a, b), g in zip(entries, gains) if a == 0 or b == 0)
    allowed = np.abs(gains) <= on_axis * (1 + 1e-9)
    capped = np.where(allowed, gains, np.inf)

    trials = []
    for anchor, (_, _, a, b) in enumerate(entries):
        if b != 0 or a == 0:
            continue
        radius = min(reachable_radius(np.where(allowed, gains, 0), anchor), abs(gains[anchor]))
        if radius <= 0:
            continue
        chosen = choose(entries, capped, anchor, radius)
        predicted = gains[chosen]
        phase, gain = measure.rms_phase_error_deg(predicted), measure.rms_gain_error_db(predicted)
        trials.append((phase <= phase_bound and gain <= gain_bound, radius, -(phase + 6 * gain),
                       anchor, chosen))
    if not trials:
        raise MeasureError("no radius is reachable by all 16 states")
    within = [trial for trial in trials if trial[0]]
    if within:
        best = max(within, key=lambda trial: (round(trial[1], 12), trial[2]))
    else:
        best = max(trials, key=lambda trial: trial[2])
    return best[3], best[1], best[4]


def neighbours(entry):
    inv_i, inv_q, a, b = entry
    found = [entry]
    for da, db in ((-1, 0), (1, 0), (0, -1), (0, 1)):
        if 0 <= a + da <= 15 and 0 <= b + db <= 15:
            found.append((inv_i, inv_q, a + da, b + db))
    return found


def refine(chosen_entries, measured, radius, anchor_predicted):
    """Keep, for each state, the measured best of its entry and one-code neighbours.

    A two-branch entry that measures above the largest measured on-axis gain
    is passed over, so that the max-gain state keeps one branch at full code.
    """
    anchor_entry = chosen_entries[0][0]
    anchor_gain = measured[anchor_entry]
    scale = abs(anchor_gain) / abs(anchor_predicted)
    on_axis = max(abs(gain) for (_, _, a, b), gain in measured.items() if a == 0 or b == 0)
    final = [anchor_entry]
    for k in range(1, 16):
        target = radius * scale * np.exp(1j * (np.angle(anchor_gain) + np.deg2rad(22.5 * k)))
        options = [option for option in chosen_entries[k]
                   if option[2] == 0 or option[3] == 0 or abs(measured[option]) <= on_axis]
        if not options:
            options = [min(chosen_entries[k], key=lambda option: abs(measured[option]))]
        errors = [abs(measured[option] / target - 1) for option in options]
        final.append(options[int(np.argmin(errors))])
    return final


def write_table(path, tables, max_states, figures):
    lines = ["*ng_script",
             "* Phase tables of jerboa-phasor, searched on the whole channel at the typical corner.",
             "* Generated by phasor/search.py through 'make tables'; do not edit.",
             f"* Measured at tt on the whole channel: TX RMS phase {figures['tx'][0]:.2f} deg, "
             f"gain {figures['tx'][1]:.2f} dB; RX RMS phase {figures['rx'][0]:.2f} deg, "
             f"gain {figures['rx'][1]:.2f} dB."]
    for direction in ("tx", "rx"):
        rows = tables[direction]
        for index, name in enumerate(("inv_i", "inv_q", "code_i", "code_q")):
            lines.append(f"compose {direction}_{name} values " + " ".join(str(row[index]) for row in rows))
    for direction in ("tx", "rx"):
        lines.append(f"let {direction}_max_state = {max_states[direction]}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def predicted_gains(folder):
    """Gain at 28 GHz of every sign pair and code pair in each direction, from the model.

    The blocks' networks are connected whole, so each branch keeps the loading
    of the other through the hybrid and the Wilkinson.
    """
    written, _, _ = model.simulate_blocks(folder)
    networks = model.read_blocks(written)
    entries = cascade.candidate_entries()
    gains = {}
    for direction in ("tx", "rx"):
        points = cascade.points_at(model.direction_blocks(networks, direction), CARRIER)
        gains[direction] = cascade.point_gains(points, entries, direction)
    return entries, gains


def run(folder):
    tables, max_states, figures = {}, {}, {}
    entries, predictions = predicted_gains(folder)
    for direction, tx in (("tx", 1), ("rx", 0)):
        gains = predictions[direction]
        anchor, radius, chosen = search_direction(entries, gains)

        # simulate the chosen entries and their one-code neighbours
        options = [neighbours(entries[index]) for index in chosen]
        unique = sorted(set(itertools.chain.from_iterable(options)))
        measured = dict(zip(unique, simulate([(tx, *entry) for entry in unique], folder, f"{direction}_verify")))
        final = refine(options, measured, radius, gains[anchor])

        predicted = np.array([gains[entries.index(entry)] for entry in final])
        actual = np.array([measured[entry] for entry in final])
        for k in range(16):
            print(f"{direction} state {k:2d}: signs {final[k][:2]} codes {final[k][2:]}", flush=True)
        predicted_phase = measure.phase_errors_deg(predicted)
        actual_phase = measure.phase_errors_deg(actual)
        for k in range(16):
            figure(f"{direction}_predicted_phase_s{k:02d}_deg", np.angle(predicted[k] / predicted[0], deg=True))
            figure(f"{direction}_measured_phase_s{k:02d}_deg", np.angle(actual[k] / actual[0], deg=True))
            figure(f"{direction}_predicted_gain_s{k:02d}_db", 20 * np.log10(abs(predicted[k])))
            figure(f"{direction}_measured_gain_s{k:02d}_db", 20 * np.log10(abs(actual[k])))
        figure(f"{direction}_prediction_phase_deg",
               np.abs(measure.wrap_deg(predicted_phase - actual_phase)).max())
        figure(f"{direction}_prediction_gain_db",
               np.abs(measure.gains_db(predicted) - measure.gains_db(actual)).max())
        figure(f"{direction}_rms_phase_deg", measure.rms_phase_error_deg(actual))
        figure(f"{direction}_rms_gain_db", measure.rms_gain_error_db(actual))
        figure(f"{direction}_states_steered", measure.states_steered(actual))
        max_states[direction] = int(np.argmax(np.abs(actual)))
        figure(f"{direction}_max_gain_state", max_states[direction])
        tables[direction] = final
        figures[direction] = (measure.rms_phase_error_deg(actual), measure.rms_gain_error_db(actual))

    path = os.path.join(folder, TABLE_NAME)
    write_table(path, tables, max_states, figures)
    print(f"search: table written to {path}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; run the search through signoff", file=sys.stderr)
        return 2
    return measure.exit_status(lambda: run(folder))


if __name__ == "__main__":
    sys.exit(main())
