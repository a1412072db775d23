"""Channel figures from simulated data."""

import sys

import numpy as np

STEP_DEG = 22.5
STATES = 16
STEER_WINDOW_DEG = 11.25
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


class MeasureError(ValueError):
    """Input data that cannot give a figure."""


def exit_status(action):
    """Run a command-line action; a measurement error prints and gives status 1."""
    try:
        action()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def _paired(first, second, least, what):
    """Two equal-length finite float arrays of at least least samples."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size < least or first.shape != second.shape:
        raise MeasureError(f"too few or mismatched {what}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{what} hold a non-finite value")
    return first, second


def _complex_states(gains):
    values = np.asarray(gains, dtype=complex)
    if values.shape != (STATES,):
        raise MeasureError(f"expected {STATES} state gains, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("state gains hold a non-finite value")
    if np.any(values == 0):
        raise MeasureError("a state gain is exactly zero")
    return values


def wrap_deg(angle):
    """Wrap an angle in degrees to [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def target_phases_deg():
    return STEP_DEG * np.arange(STATES)


def relative_phases_deg(gains):
    """Phase of each state from state 0, in [0, 360)."""
    values = _complex_states(gains)
    return np.angle(values / values[0], deg=True) % 360.0


def phase_errors_deg(gains):
    """Relative phase of each state less k x 22.5 deg, state 0 as reference."""
    return wrap_deg(relative_phases_deg(gains) - target_phases_deg())


def rms_phase_error_deg(gains):
    """RMS over states 1 to 15 of the wrapped phase error."""
    errors = phase_errors_deg(gains)[1:]
    return float(np.sqrt(np.mean(errors ** 2)))


def gains_db(gains):
    return 20.0 * np.log10(np.abs(_complex_states(gains)))


def gain_errors_db(gains):
    """Each state's gain in dB less the mean over all 16."""
    levels = gains_db(gains)
    return levels - levels.mean()


def rms_gain_error_db(gains):
    return float(np.sqrt(np.mean(gain_errors_db(gains) ** 2)))


def average_gain_db(gains):
    return float(gains_db(gains).mean())


def states_steered(gains, window_deg=STEER_WINDOW_DEG):
    """States whose relative phase lies within the window of its target."""
    return int(np.sum(np.abs(phase_errors_deg(gains)) <= window_deg))


def reflections_db(reflections):
    """Magnitude in dB of each reflection coefficient."""
    values = np.asarray(reflections, dtype=complex)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite reflection coefficients")
    return 20.0 * np.log10(np.abs(values))


def worst_db(reflections):
    """Largest magnitude in dB of a set of reflection coefficients."""
    return float(reflections_db(reflections).max())


def mu_factors(s11, s12, s21, s22):
    """Edwards-Sinsky mu (load side) and mu' (source side) at each frequency."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    if not (s11.shape == s12.shape == s21.shape == s22.shape) or s11.size == 0:
        raise MeasureError("S-parameter vectors differ in length or are empty")
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(mu_prime))):
        raise MeasureError("mu is not finite")
    return mu, mu_prime


def mu_min(s11, s12, s21, s22):
    """Least of mu and mu' over all frequencies given."""
    mu, mu_prime = mu_factors(s11, s12, s21, s22)
    return float(min(mu.min(), mu_prime.min()))


def least_above(frequencies, values, floor):
    """Least of values at the frequencies strictly above floor."""
    frequencies, values = _paired(frequencies, values, 1, "frequencies and values")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise")
    above = frequencies > floor
    if not np.any(above):
        raise MeasureError(f"no frequency above {floor:g} Hz")
    return float(values[above].min())


def tone_phasor(time, signal, frequency):
    """Complex amplitude of one tone by least squares over whole samples."""
    time, signal = _paired(time, signal, 8, "samples for a tone fit")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (a, b, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(a, -b)


def available_power_dbm(peak_volts, resistance=50.0):
    """Available power of a source of open-circuit peak voltage into a matched load."""
    return 10 * np.log10(np.asarray(peak_volts, dtype=float) ** 2 / (8 * resistance) / 1e-3)


def load_power_dbm(peak_volts, resistance=50.0):
    return 10 * np.log10(np.asarray(peak_volts, dtype=float) ** 2 / (2 * resistance) / 1e-3)


def input_p1db_dbm(input_dbm, gain_db):
    """Input power at which gain falls 1 dB below the gain of the lowest step.

    The lowest step must be far below compression, so that its gain is the
    small-signal gain. Returns (p1db, compressed); where the sweep never
    compresses by 1 dB the top of the sweep is returned as a lower bound with
    compressed False.
    """
    input_dbm, gain_db = _paired(input_dbm, gain_db, 3, "P1dB steps of input power and gain")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input power steps must rise")
    drop = gain_db[0] - gain_db
    for index in range(1, drop.size):
        if drop[index] >= 1.0:
            low, high = drop[index - 1], drop[index]
            share = (1.0 - low) / (high - low)
            return float(input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1])), True
    return float(input_dbm[-1]), False


def uniform_spectrum(time, signal, window_start, window_length, step):
    """Amplitude spectrum (peak volts) of a signal resampled on a uniform grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 16 or time.shape != signal.shape or np.any(np.diff(time) < 0):
        raise MeasureError("waveform too short, mismatched or not in time order")
    if time[0] > window_start + step or time[-1] < window_start + window_length - step:
        raise MeasureError("waveform does not cover the FFT window")
    count = int(round(window_length / step))
    grid = window_start + step * np.arange(count)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) / count
    spectrum[1:] *= 2
    return np.fft.rfftfreq(count, step), spectrum


def worst_sideband_dbc(frequencies, spectrum, carrier, offset, orders=5):
    """Largest sideband at carrier +- n x offset, relative to the carrier."""
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=complex)
    resolution = frequencies[1] - frequencies[0]

    def bin_of(frequency):
        index = int(round(frequency / resolution))
        if abs(index * resolution - frequency) > 1e-6 * frequency or index >= frequencies.size:
            raise MeasureError(f"{frequency:g} Hz is not on a bin of the FFT")
        return index

    carrier_amplitude = abs(spectrum[bin_of(carrier)])
    if carrier_amplitude == 0:
        raise MeasureError("no carrier in the spectrum")
    sidebands = [abs(spectrum[bin_of(carrier + sign * n * offset)])
                 for n in range(1, orders + 1) for sign in (-1, 1)]
    return float(20 * np.log10(max(sidebands) / carrier_amplitude))


def noise_figure_db(input_noise, source_resistance):
    """Noise figure from the input-referred noise of a noiseless source resistance.

    input_noise is ngspice's input-referred noise voltage density (V/rtHz)
    with the source resistor set noisy=0, so it holds the two-port's own noise
    alone. The result is referred to the standard 290 K source.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if input_noise.size == 0 or not np.all(np.isfinite(input_noise)) or np.any(input_noise < 0):
        raise MeasureError("input noise must be finite and not negative")
    if source_resistance <= 0:
        raise MeasureError("source resistance must be positive")
    factor = 1 + input_noise ** 2 / (4 * BOLTZMANN * T0_KELVIN * source_resistance)
    return 10 * np.log10(factor)


def _runs(mask):
    """Start and end indices of each run of True in a boolean array."""
    edges = np.diff(np.concatenate([[0], mask.astype(int), [0]]))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)))


def supply_sensitivity(time, supply, output, carrier, settle_share=0.4):
    """Gain (dB/V) and phase (deg/V) change of the carrier between supply levels.

    The supply is a square wave. The longest high and the longest low stretch
    are found from the supply itself; the first settle_share of each is left
    out, and the carrier is fitted on the rest.
    """
    time, supply, output = (np.asarray(x, dtype=float) for x in (time, supply, output))
    if not (time.shape == supply.shape == output.shape) or time.size < 64:
        raise MeasureError("supply and output waveforms are short or mismatched")
    swing = supply.max() - supply.min()
    if swing <= 0:
        raise MeasureError("the supply does not step")
    middle = (supply.max() + supply.min()) / 2
    levels = {}
    for name, mask in (("high", supply > middle + swing / 4), ("low", supply < middle - swing / 4)):
        runs = _runs(mask)
        if not runs:
            raise MeasureError(f"no {name} supply stretch")
        start, end = max(runs, key=lambda run: run[1] - run[0])
        start += int((end - start) * settle_share)
        if end - start < 16:
            raise MeasureError(f"the {name} supply stretch is too short")
        window = slice(start, end)
        levels[name] = (supply[window].mean(), tone_phasor(time[window], output[window], carrier))
    step = levels["high"][0] - levels["low"][0]
    ratio = levels["high"][1] / levels["low"][1]
    return float(20 * np.log10(abs(ratio)) / step), float(np.angle(ratio, deg=True) / step)


def detrended_rms(time, signal, start, stop, least=16):
    """RMS of a signal over [start, stop] about its own least-squares line."""
    time, signal = _paired(time, signal, least, "waveform samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform is not in time order")
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("waveform does not cover the ringing window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"fewer than {least} samples in the ringing window")
    local, values = time[inside] - start, signal[inside]
    slope, offset = np.polyfit(local, values, 1)
    return float(np.sqrt(np.mean((values - slope * local - offset) ** 2)))


def ringing_windows(time, signal, start, window=6e-9, offset=10e-9):
    """Detrended RMS of the early window from start and of the late window offset after it.

    Each window has its own linear trend removed, which takes out a slow
    drift while a resonance of a few periods a window stays. An exponential
    tail keeps its ratio, exp(-offset / tau), under any such trend, so only
    the floor leaves it out.
    """
    early = detrended_rms(time, signal, start, start + window)
    late = detrended_rms(time, signal, start + offset, start + offset + window)
    return early, late


def worst_ringing(windows, floor):
    """Key and late over early RMS of the worst entry whose early RMS clears the floor.

    windows maps a key to its (early, late) RMS. An entry below the floor is
    left out, since its ratio is one of two residues, and a set in which none
    clears it is an error.
    """
    if floor <= 0:
        raise MeasureError("the ringing floor must be positive")
    counted = {key: late / early for key, (early, late) in windows.items() if early >= floor}
    if not counted:
        raise MeasureError(f"no probed node rings above the {floor:g} V floor")
    key = max(counted, key=counted.get)
    return key, float(counted[key])


def port_impedance(voltage, current):
    """Impedance V / I of a port, with I flowing into it."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.size == 0 or voltage.shape != current.shape:
        raise MeasureError("port voltage and current are empty or differ in length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasureError("port voltage or current holds a non-finite value")
    if np.any(current == 0):
        raise MeasureError("no current into the port, so its impedance is open")
    return voltage / current


def least_entry(values):
    """Index (row, column) and value of the least entry of a 2-D array."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("expected a finite table of rows and columns")
    row, column = np.unravel_index(np.argmin(values), values.shape)
    return int(row), int(column), float(values[row, column])


def saturation_margin(drain, gate, source, vdsat, polarity=1):
    """VDS less VDSAT of a device from its node voltages (polarity -1 for PMOS).

    Node voltages are read from the circuit by net name, and vdsat from a kit
    device of the same size biased at those voltages. A negative margin means
    the device has left saturation.
    """
    values = np.array([drain, gate, source, vdsat], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("saturation probe voltages hold a non-finite value")
    if polarity not in (1, -1):
        raise MeasureError("polarity must be 1 (NMOS) or -1 (PMOS)")
    if vdsat <= 0:
        raise MeasureError("VDSAT must be positive")
    if polarity * (gate - source) <= 0:
        raise MeasureError("the device has no gate drive")
    return float(polarity * (drain - source) - vdsat)


def settling_time(time, signal, start, stop, tolerance=0.02, final_share=0.1):
    """Time after start at which a signal last lies outside its 2% band.

    The final value is the mean over the last final_share of [start, stop).
    Returns 0 where the signal stays inside the band from start on, and the
    whole window where it is still outside the band in the final stretch, a
    lower bound that no settling limit shorter than the window can pass.
    """
    time, signal = _settling_input(time, signal, start, stop, final_share)
    final = final_value(time, signal, start, stop, final_share)
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so the band is empty")
    return _last_exit(time, signal, start, stop, final, band, final_share)


def step_settling_time(time, signal, start, stop, tolerance=0.02, final_share=0.1, lead=1e-9):
    """Time after start at which a signal last lies outside 2% of its step from its final value.

    The step runs from the initial value, the mean over the lead before start,
    to the final value, the mean over the last final_share of [start, stop).
    Returns 0 and the whole window as settling_time does.
    """
    time, signal = _settling_input(time, signal, start, stop, final_share)
    if lead <= 0 or time[0] > start - lead:
        raise MeasureError("waveform does not cover the lead before the step")
    try:
        initial = window_mean(time, signal, start - lead, start)
    except MeasureError as error:
        raise MeasureError(f"lead before the step: {error}") from error
    final = final_value(time, signal, start, stop, final_share)
    # Rounding in the two means must not pass for a step.
    if not abs(final - initial) > 1e-6 * max(abs(initial), abs(final)):
        raise MeasureError("the signal does not step, so the band is empty")
    band = tolerance * abs(final - initial)
    return _last_exit(time, signal, start, stop, final, band, final_share)


def _settling_input(time, signal, start, stop, final_share):
    time, signal = _paired(time, signal, 16, "waveform samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform is not in time order")
    if not 0 < final_share < 1 or stop <= start:
        raise MeasureError("settling window is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError("waveform does not cover the settling window")
    return time, signal


def _last_exit(time, signal, start, stop, final, band, final_share):
    inside = (time >= start) & (time < stop)
    outside = inside & (np.abs(signal - final) > band)
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if time[last] >= stop - final_share * (stop - start):
        return float(stop - start)
    return float(time[last + 1] - start)


def tone_settling(time, signal, carrier, start, stop, window=1e-9, gain_db=0.2, phase_deg=2.0):
    """Time after start until a tone's gain and phase stay within tolerance of final.

    The tone is fitted in windows of the given length stepped by half a
    window; the final value is the last window before stop. Returns the gain
    and the phase settling time, each measured to the end of the last window
    that lies outside its tolerance (0 where none does).
    """
    time, signal = _paired(time, signal, 16, "waveform samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform is not in time order")
    if time[0] > start or time[-1] < stop or stop - start < 4 * window:
        raise MeasureError("waveform does not cover the settling window")
    ends = np.arange(start + window, stop + window / 4, window / 2)
    phasors = []
    for end in ends:
        inside = (time >= end - window) & (time < end)
        phasors.append(tone_phasor(time[inside], signal[inside], carrier))
    phasors = np.array(phasors)
    final = phasors[-1]
    if final == 0:
        raise MeasureError("no tone at the end of the window")
    ratio = phasors / final
    gain_off = np.abs(20 * np.log10(np.abs(ratio))) > gain_db
    phase_off = np.abs(np.angle(ratio, deg=True)) > phase_deg

    def last_exit(off):
        return 0.0 if not np.any(off) else float(ends[np.flatnonzero(off)[-1]] - start)

    return last_exit(gain_off), last_exit(phase_off)


def window_mean(time, signal, start, stop):
    """Mean of the samples of a signal in [start, stop)."""
    time, signal = _paired(time, signal, 2, "waveform samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform is not in time order")
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("waveform does not cover the window")
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples in the window")
    return float(np.mean(signal[inside]))


def final_value(time, signal, start, stop, final_share=0.1):
    """Mean of a signal over the last final_share of [start, stop)."""
    if not 0 < final_share < 1 or stop <= start:
        raise MeasureError("settling window is empty")
    try:
        return window_mean(time, signal, stop - final_share * (stop - start), stop)
    except MeasureError as error:
        raise MeasureError(f"end of the window: {error}") from error


PIN_ORDER = ("tx", "inv_i", "inv_q", "ci3", "ci2", "ci1", "ci0", "cq3", "cq2", "cq1", "cq0")


def entry_bits(tx, inv_i, inv_q, code_i, code_q):
    """Levels (0 or 1) of the 11 control pins for a table entry, in PIN_ORDER."""
    values = np.array([tx, inv_i, inv_q, code_i, code_q], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise MeasureError("an entry must hold whole numbers")
    tx, inv_i, inv_q, code_i, code_q = (int(v) for v in values)
    if any(flag not in (0, 1) for flag in (tx, inv_i, inv_q)):
        raise MeasureError("tx and the signs of an entry must be 0 or 1")
    if not (0 <= code_i <= 15 and 0 <= code_q <= 15):
        raise MeasureError("codes of an entry must lie in 0 to 15")
    codes = [(code >> bit) & 1 for code in (code_i, code_q) for bit in (3, 2, 1, 0)]
    return np.array([tx, inv_i, inv_q] + codes)


def level_misses(levels, bits, rail, share=0.1):
    """Pins whose level lies more than share x rail from its bit's rail."""
    levels, bits = _paired(levels, bits, 1, "pin levels and bits")
    if rail <= 0:
        raise MeasureError("the rail must be positive")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("expected pin bits must be 0 or 1")
    return int(np.count_nonzero(np.abs(levels - bits * rail) > share * rail))


def relative_error(value, reference):
    """value / reference - 1, for a reference that is finite and not zero."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference == 0:
        raise MeasureError("a relative error needs a finite value and reference, not zero")
    return float(value / reference - 1)
