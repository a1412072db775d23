"""Post scripts of the signoff benches: read what a deck wrote, print figures."""

import os
import sys

import numpy as np

from . import measure
from .dataio import complex_vector, read_table, read_vectors
from .measure import MeasureError, exit_status

CARRIER = 28e9
RIPPLE = 100e6
# full-code VGA current over the DAC current: a six-fold PMOS copy into a
# replica of a quarter of M1
MIRROR_RATIO = 24
# the least mu at 1 GHz, where the DC-blocked channel is nearly lossless, hides the
# margin in band, so the least mu above this frequency is printed too
MU_INBAND_FLOOR_HZ = 5e9


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_folder(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
    return folder


def states(folder):
    names = ["gain_re", "gain_im", "com_re", "com_im", "ant_re", "ant_im",
             "residual_re", "residual_im"]
    vectors = read_vectors(os.path.join(folder, "states.dat"), names)
    gain = complex_vector(vectors, "gain")
    residual = complex_vector(vectors, "residual")
    if gain.size != 32 or residual.size != 6:
        raise MeasureError("states.dat must hold 32 states and 6 residual runs")
    reflections = {"com": complex_vector(vectors, "com"), "ant": complex_vector(vectors, "ant")}

    for offset, direction in ((0, "tx"), (16, "rx")):
        gains = gain[offset:offset + 16]
        figure(f"{direction}_rms_phase_deg", measure.rms_phase_error_deg(gains))
        figure(f"{direction}_rms_gain_db", measure.rms_gain_error_db(gains))
        figure(f"{direction}_avg_gain_db", measure.average_gain_db(gains))
        figure(f"{direction}_states_steered", measure.states_steered(gains))
        errors = measure.phase_errors_deg(gains)
        levels = measure.gains_db(gains)
        for k in range(16):
            figure(f"{direction}_phase_error_s{k:02d}_deg", errors[k])
            figure(f"{direction}_gain_error_s{k:02d}_db", levels[k] - levels.mean())

        # residual of a branch at code 0 below the weaker branch at full code
        runs = residual[(offset // 16) * 3:(offset // 16) * 3 + 3]
        figure(f"{direction}_residual_db", 20 * np.log10(abs(runs[2]) / min(abs(runs[0]), abs(runs[1]))))

    figure("com_s11_db", measure.worst_db(reflections["com"]))
    figure("ant_s11_db", measure.worst_db(reflections["ant"]))
    for k in range(16):
        figure(f"rx_ant_s11_s{k:02d}_db", measure.worst_db(reflections["ant"][16 + k:17 + k]))


def mu_by_frequency(path, group, count):
    """Least of mu and mu' over the runs group00 to group{count-1} of a stability file, at each frequency."""
    if count < 1:
        raise MeasureError(f"no {group} runs in {path}")
    stems = [f"{group}{run:02d}_{s}" for run in range(count) for s in ("s11", "s12", "s21", "s22")]
    names = [f"{stem}_{part}" for stem in stems for part in ("re", "im")]
    data = read_vectors(path, names)
    curves = []
    for run in range(count):
        mu, mu_prime = measure.mu_factors(*(complex_vector(data, f"{group}{run:02d}_{s}")
                                            for s in ("s11", "s12", "s21", "s22")))
        curves.append(np.minimum(mu, mu_prime))
    if any(curve.shape != curves[0].shape for curve in curves):
        raise MeasureError(f"{path}: the {group} runs differ in their number of frequencies")
    return np.min(curves, axis=0)


def least_mu(path, group, count):
    """Least mu or mu' over the runs group00 to group{count-1} of a stability file."""
    return float(mu_by_frequency(path, group, count).min())


def mu_figures(path, group, count, prefix=""):
    """Print the least mu over the whole sweep and above MU_INBAND_FLOOR_HZ."""
    frequencies = read_vectors(path, ["frequency_hz"])["frequency_hz"]
    curve = mu_by_frequency(path, group, count)
    figure(f"{prefix}mu_min", curve.min())
    figure(f"{prefix}mu_min_above_5ghz", measure.least_above(frequencies, curve, MU_INBAND_FLOOR_HZ))


def stability(folder):
    path = os.path.join(folder, "stability.dat")
    vectors = read_vectors(path, ["runs", "vga_runs"])
    mu_figures(path, "channel", int(vectors["runs"][0]))
    mu_figures(path, "vga", int(vectors["vga_runs"][0]), prefix="vga_")


def supply_stability(folder):
    path = os.path.join(folder, "supply_stability.dat")
    count = int(read_vectors(path, ["runs"])["runs"][0])
    if count != 32:
        raise MeasureError(f"{path} must hold the 32 table entries, not {count} runs")
    mu_figures(path, "channel", count)


def core_stability(folder):
    path = os.path.join(folder, "core_stability.dat")
    count = int(read_vectors(path, ["vga_runs"])["vga_runs"][0])
    if count != 32:
        raise MeasureError(f"{path} must hold 16 codes in each direction, not {count} runs")
    figure("vga_mu_min", least_mu(path, "vga", count))


def p1db(folder):
    schedule = read_vectors(os.path.join(folder, "p1db.dat"), ["step_s", "steps", "settle_s"])
    wave = read_table(os.path.join(folder, "p1db.txt"))
    time, source, output = wave["time"], wave["source"], wave["out"]
    step, settle = schedule["step_s"][0], schedule["settle_s"][0]
    inputs, gains = [], []
    for index in range(int(schedule["steps"][0])):
        window = (time >= index * step + settle) & (time <= (index + 1) * step)
        source_peak = abs(measure.tone_phasor(time[window], source[window], CARRIER))
        output_peak = abs(measure.tone_phasor(time[window], output[window], CARRIER))
        inputs.append(float(measure.available_power_dbm(source_peak)))
        gains.append(float(measure.load_power_dbm(output_peak) - inputs[-1]))
        print(f"step {index}: input {inputs[-1]:.2f} dBm, gain {gains[-1]:.3f} dB")
    value, compressed = measure.input_p1db_dbm(inputs, gains)
    if not compressed:
        print("note: no 1 dB compression within the sweep; the top step is a lower bound")
    figure("tx_ip1db_dbm", value)
    figure("tx_p1db_compressed", int(compressed))
    figure("tx_small_signal_gain_db", gains[0])


def ripple(folder):
    for direction in ("tx", "rx"):
        wave = read_table(os.path.join(folder, f"ripple_{direction}.txt"))
        time, supply, output = wave["time"], wave["supply"], wave["out"]
        frequencies, spectrum = measure.uniform_spectrum(time, output, 2e-9, 10e-9, 1e-12)
        figure(f"{direction}_sideband_dbc", measure.worst_sideband_dbc(frequencies, spectrum, CARRIER, RIPPLE))
        gain_slope, phase_slope = measure.supply_sensitivity(time, supply, output, CARRIER)
        figure(f"{direction}_gain_supply_db_per_v", abs(gain_slope))
        figure(f"{direction}_phase_supply_deg_per_v", abs(phase_slope))


def noise(folder):
    vectors = read_vectors(os.path.join(folder, "noise.dat"), ["input_noise", "source_ohms"])
    figures = measure.noise_figure_db(vectors["input_noise"], vectors["source_ohms"][0])
    if figures.size != 16:
        raise MeasureError("noise.dat must hold the 16 receive states")
    for k, value in enumerate(figures):
        figure(f"rx_nf_s{k:02d}_db", value)
    figure("rx_nf_db", figures.max())
    figure("rx_nf_worst_state", int(np.argmax(figures)))


def current(folder):
    vectors = read_vectors(os.path.join(folder, "current.dat"), ["idd", "vga_full_code", "dac_full_code"])
    if vectors["idd"].size != 32:
        raise MeasureError("current.dat must hold the 32 table entries")
    worst = int(np.argmax(vectors["idd"]))
    figure("idd_ma", vectors["idd"][worst] * 1e3)
    figure("idd_worst_entry", worst)
    figure("vga_full_code_ma", vectors["vga_full_code"][0] * 1e3)
    figure("mirror_ratio", vectors["vga_full_code"][0] / (MIRROR_RATIO * vectors["dac_full_code"][0]))


def saturation(folder):
    names = [f"{direction}_{device}" for direction in ("tx", "rx") for device in ("cs", "replica", "copy")]
    vectors = read_vectors(os.path.join(folder, "saturation.dat"), ["supply"] + names)
    supply = vectors["supply"][0]
    for direction in ("tx", "rx"):
        margins = {}
        drain, gate, source, vdsat = _probe(vectors, f"{direction}_cs", 4)
        margins["cs"] = measure.saturation_margin(drain, gate, source, vdsat)
        drain, gate, source, vdsat = _probe(vectors, f"{direction}_replica", 4)
        margins["replica"] = measure.saturation_margin(drain, gate, source, vdsat)
        drain, gate, vdsat = _probe(vectors, f"{direction}_copy", 3)
        margins["copy"] = measure.saturation_margin(drain, gate, supply, vdsat, polarity=-1)
        for device, margin in margins.items():
            figure(f"{direction}_{device}_margin_v", margin)


def switch(folder):
    header = read_vectors(os.path.join(folder, "switch.dat"), ["entries", "edges_s"])
    count = int(header["entries"][0])
    edges = header["edges_s"]
    if count < 1 or edges.size != 3 or np.any(np.diff(edges) <= 0):
        raise MeasureError("switch.dat must give the entries and three rising times")
    entries = read_vectors(os.path.join(folder, "switch.dat"), [f"entry{n}" for n in range(count)])
    worst = {"tx": 0.0, "rx": 0.0}
    for number in range(count):
        start_tx, code_i, code_q = _probe(entries, f"entry{number}", 3)
        wave = read_table(os.path.join(folder, f"switch{number}.txt"))
        start = "tx" if start_tx > 0.5 else "rx"
        other = "rx" if start == "tx" else "tx"
        # the first edge turns to the other direction, the second turns back
        for new, begin, end in ((other, edges[0], edges[1]), (start, edges[1], edges[2])):
            for branch, code in (("i", code_i), ("q", code_q)):
                if code == 0:
                    continue
                for signal in ("current", "bias", "cascode"):
                    name = f"{new}_{signal}_{branch}"
                    if name not in wave:
                        raise MeasureError(f"switch{number}.txt has no column {name}")
                    settle = measure.settling_time(wave["time"], wave[name], begin, end)
                    figure(f"entry{number}_{name}_settle_ns", settle * 1e9)
                    worst[new] = max(worst[new], settle)
    for direction in ("tx", "rx"):
        figure(f"{direction}_settle_ns", worst[direction] * 1e9)


STEPPING_STEPS = ("start", "rx_step", "tx_step", "hold", "reset")
STEPPING_SETTLED = ("rx_step", "tx_step", "reset")
STEPPING_HELD = ("rx_held", "tx_held")
# Below one code step of either branch in the bench's states (about 5% of the RX
# max-gain state's current, 7% of TX state 4's). Each reference is read as long after
# its held step as its step after the strobe, but for the no-strobe step's, read 95 ns
# later, over which the TX current drifts by less than 0.5%.
STEPPING_CURRENT_TOLERANCE = 0.03


def stepping(folder):
    names = ["supply_v"] + [f"{step}_{part}" for step in STEPPING_STEPS
                            for part in ("window_s", "entry", "reference_s")]
    names += [f"{held}_{part}" for held in STEPPING_HELD for part in ("window_s", "entry")]
    plan = read_vectors(os.path.join(folder, "stepping.dat"), names)
    rail = plan["supply_v"][0]
    wave = read_table(os.path.join(folder, "stepping.txt"))
    columns = ["time", "supply"] + [f"pin_{pin}" for pin in measure.PIN_ORDER]
    columns += [f"{direction}_{signal}_{branch}" for direction in ("tx", "rx")
                for signal in ("bias", "cascode") for branch in ("i", "q")]
    missing = [name for name in columns if name not in wave]
    if missing:
        raise MeasureError(f"stepping.txt has no column {', '.join(missing)}")
    time = wave["time"]

    def pin_misses(step):
        start, stop = _probe(plan, f"{step}_window_s", 2)
        bits = measure.entry_bits(*_probe(plan, f"{step}_entry", 5))
        levels = [measure.final_value(time, wave[f"pin_{pin}"], start, stop) for pin in measure.PIN_ORDER]
        misses = measure.level_misses(levels, bits, rail)
        figure(f"{step}_level_misses", misses)
        return misses

    # the held references stand only where the logic's pins stay at 0 V under them
    failures = sum(pin_misses(held) for held in STEPPING_HELD)

    for step in STEPPING_STEPS:
        start, stop = _probe(plan, f"{step}_window_s", 2)
        entry = _probe(plan, f"{step}_entry", 5)
        reference_start, reference_stop = _probe(plan, f"{step}_reference_s", 2)

        # check the pins and the supply at the end of the step
        misses = pin_misses(step)
        supply = measure.final_value(time, wave["supply"], start, stop)
        reference = measure.window_mean(time, wave["supply"], reference_start, reference_stop)
        error = measure.relative_error(supply, reference)
        figure(f"{step}_supply_ma", supply * 1e3)
        figure(f"{step}_static_ma", reference * 1e3)
        figure(f"{step}_current_error_pct", error * 100)
        failures += misses + int(abs(error) > STEPPING_CURRENT_TOLERANCE)

        # settle the supply and the bias of each branch that the entry turns on
        if step not in STEPPING_SETTLED:
            continue
        direction = "tx" if entry[0] > 0.5 else "rx"
        signals = ["supply"]
        for branch, code in (("i", entry[3]), ("q", entry[4])):
            if code > 0:
                signals += [f"{direction}_bias_{branch}", f"{direction}_cascode_{branch}"]
        worst = 0.0
        for name in signals:
            settle = measure.step_settling_time(time, wave[name], start, stop)
            figure(f"{step}_{name}_settle_ns", settle * 1e9)
            worst = max(worst, settle)
        figure(f"{step}_settle_ns", worst * 1e9)
    figure("failures", failures)


def switch_carrier(folder):
    times = read_vectors(os.path.join(folder, "switch_carrier.dat"), ["edge_s", "stop_s", "turn_tx", "turn_rx"])
    turned = [direction for direction in ("tx", "rx") if times[f"turn_{direction}"][0] == 1]
    if not turned:
        raise MeasureError("switch_carrier.dat turns to neither direction")
    for direction in turned:
        wave = read_table(os.path.join(folder, f"switch_carrier_{direction}.txt"))
        gain, phase = measure.tone_settling(wave["time"], wave["out"], CARRIER,
                                            times["edge_s"][0], times["stop_s"][0])
        figure(f"{direction}_gain_settle_ns", gain * 1e9)
        figure(f"{direction}_phase_settle_ns", phase * 1e9)
        figure(f"{direction}_settle_ns", max(gain, phase) * 1e9)


def _probe(vectors, name, count):
    values = vectors[name]
    if values.size != count:
        raise MeasureError(f"{name} must hold {count} values, not {values.size}")
    return values


KICKS = ("supply_step", "sign_edge")
# The RC-filtered bias nodes (mirror and the cascode gates' supply vcg) are left
# out. They hold no inductance, so a supply resonance shows larger at the pin,
# and their own settling tails of 6 to 12 ns read as exp(-10 ns / tau) whatever
# trend is taken out.
KICK_NODES = ("pin", "ant", "com", "vga_in", "vga_out", "ibias", "bias_tx", "gate_tx", "bias_rx", "gate_rx",
              "rail_a", "rail_b")
# The early window opens 1 ns after the kick, ten times its edge, when the RF
# networks' own 28 GHz response (coil Q of 15, 0.17 ns) has died, so that the
# forced edge does not stand in the early RMS.
KICK_DELAY = 1e-9
RINGING_WINDOW = 6e-9
RINGING_OFFSET = 10e-9
RINGING_FLOOR = 10e-6


def kick(folder):
    moment = read_vectors(os.path.join(folder, "kick.dat"), ["kick_s"])["kick_s"][0]
    windows = {}
    for direction in ("tx", "rx"):
        for label in KICKS:
            name = f"kick_{direction}_{label}.txt"
            wave = read_table(os.path.join(folder, name))
            missing = [node for node in ("time",) + KICK_NODES if node not in wave]
            if missing:
                raise MeasureError(f"{name} has no column {', '.join(missing)}")
            for node in KICK_NODES:
                early, late = measure.ringing_windows(wave["time"], wave[node], moment + KICK_DELAY,
                                                      RINGING_WINDOW, RINGING_OFFSET)
                windows[direction, label, node] = early, late
                figure(f"{direction}_{label}_{node}_early_rms_uv", early * 1e6)
                if early > 0:
                    figure(f"{direction}_{label}_{node}_ratio", late / early)

    (direction, label, node), worst = measure.worst_ringing(windows, RINGING_FLOOR)
    counted = sum(early >= RINGING_FLOOR for early, _ in windows.values())
    print(f"worst of {counted} nodes above {RINGING_FLOOR * 1e6:g} uV: {direction} {label} {node}, "
          f"early RMS {windows[direction, label, node][0] * 1e6:.3g} uV")
    figure("ringing_nodes_counted", counted)
    figure("ringing_ratio", worst)


SUPPLY_ENTRIES = 32


def supply_impedance(folder):
    count = int(read_vectors(os.path.join(folder, "supply_impedance.dat"), ["entries"])["entries"][0])
    if count != SUPPLY_ENTRIES:
        raise MeasureError(f"supply_impedance.dat must give {SUPPLY_ENTRIES} entries, not {count}")
    frequency, impedance = None, []
    for entry in range(count):
        name = f"supply_impedance_{entry}.txt"
        wave = read_table(os.path.join(folder, name))
        missing = [column for column in ("frequency", "pin_re", "pin_im", "source_re", "source_im")
                   if column not in wave]
        if missing:
            raise MeasureError(f"{name} has no column {', '.join(missing)}")
        if frequency is None:
            frequency = wave["frequency"]
            if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
                raise MeasureError(f"{name}: frequencies must rise")
        elif not np.array_equal(wave["frequency"], frequency):
            raise MeasureError(f"{name} is swept on other frequencies than entry 0")

        # the source's branch current flows out of the IP, so the IP draws its negative
        voltage = wave["pin_re"] + 1j * wave["pin_im"]
        current = -(wave["source_re"] + 1j * wave["source_im"])
        impedance.append(measure.port_impedance(voltage, current))
    impedance = np.array(impedance)

    for offset, direction in ((0, "tx"), (16, "rx")):
        entry, point, value = measure.least_entry(impedance[offset:offset + 16].real)
        figure(f"{direction}_re_min_ohm", value)
        figure(f"{direction}_re_min_state", entry)
        figure(f"{direction}_re_min_ghz", frequency[point] / 1e9)
    entry, point, value = measure.least_entry(impedance.real)
    print(f"least real part in entry {entry} ({'tx' if entry < 16 else 'rx'} state {entry % 16}) "
          f"at {frequency[point] / 1e9:.4g} GHz")
    figure("re_min_ohm", value)
    figure("re_min_entry", entry)
    figure("re_min_ghz", frequency[point] / 1e9)
    entry, point, value = measure.least_entry(np.abs(impedance))
    figure("abs_min_ohm", value)
    figure("abs_min_entry", entry)
    figure("abs_min_ghz", frequency[point] / 1e9)


BENCHES = {"states": states, "stability": stability, "p1db": p1db,
           "ripple": ripple, "noise": noise, "current": current, "kick": kick,
           "saturation": saturation, "switch": switch,
           "switch_carrier": switch_carrier, "core_stability": core_stability,
           "stepping": stepping, "supply_stability": supply_stability,
           "supply_impedance": supply_impedance}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m phasor.post {{{','.join(BENCHES)}}} [run folder]", file=sys.stderr)
        return 2
    return exit_status(lambda: BENCHES[argv[0]](run_folder(argv[1:])))


if __name__ == "__main__":
    sys.exit(main())
