"""Known answers for the channel measurements."""

import numpy as np
import pytest

from phasor import measure
from phasor.measure import MeasureError

STEPS = np.arange(16)


def ideal_states(radius=0.5, offset_deg=30.0, step_deg=22.5):
    return radius * np.exp(1j * np.deg2rad(offset_deg + step_deg * STEPS))


def test_ideal_states_have_no_error():
    gains = ideal_states()
    assert measure.rms_phase_error_deg(gains) == pytest.approx(0, abs=1e-9)
    assert measure.rms_gain_error_db(gains) == pytest.approx(0, abs=1e-9)
    assert measure.average_gain_db(gains) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.states_steered(gains) == 16


def test_phase_error_known_value():
    gains = ideal_states() * np.exp(1j * np.deg2rad(np.where(STEPS % 2 == 1, 3.0, 0.0)))
    assert measure.rms_phase_error_deg(gains) == pytest.approx(np.sqrt(8 * 9 / 15), rel=1e-9)


def test_reversed_rotation_is_not_steered():
    gains = ideal_states(step_deg=-22.5)
    assert measure.states_steered(gains) == 2
    assert measure.rms_phase_error_deg(gains) > 60


def test_error_wraps_across_180():
    gains = ideal_states(offset_deg=170.0)
    assert measure.rms_phase_error_deg(gains) == pytest.approx(0, abs=1e-9)
    assert measure.wrap_deg(190.0) == pytest.approx(-170.0)


def test_steering_window_edges():
    shift = np.zeros(16)
    shift[5], shift[9] = 11.0, -11.5
    gains = ideal_states() * np.exp(1j * np.deg2rad(shift))
    assert measure.states_steered(gains) == 15


def test_gain_error_factor_of_two():
    gains = ideal_states(radius=1.0) * np.where(STEPS % 2 == 1, 2.0, 1.0)
    assert measure.rms_gain_error_db(gains) == pytest.approx(3.0103, abs=1e-4)
    assert measure.average_gain_db(gains) == pytest.approx(3.0103, abs=1e-4)


def test_state_gains_garbled():
    with pytest.raises(MeasureError):
        measure.rms_phase_error_deg(ideal_states()[:15])
    broken = ideal_states()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        measure.rms_gain_error_db(broken)


def test_relative_phases_and_gain_errors():
    gains = ideal_states(offset_deg=170.0) * np.where(STEPS == 3, 2.0, 1.0)
    assert measure.relative_phases_deg(gains) == pytest.approx(22.5 * STEPS, abs=1e-9)
    errors = measure.gain_errors_db(gains)
    assert errors[3] == pytest.approx(6.0206 * 15 / 16, abs=1e-4)
    assert errors[0] == pytest.approx(-6.0206 / 16, abs=1e-4)


def test_reflections_of_each_state_and_garbled():
    assert measure.reflections_db([0.1, 0.316j]) == pytest.approx([-20.0, -10.0], abs=0.01)
    with pytest.raises(MeasureError):
        measure.reflections_db([0.1, np.nan])


def test_worst_reflection_either_order():
    assert measure.worst_db([0.1, 0.316]) == pytest.approx(-10.0, abs=0.01)
    assert measure.worst_db([0.316, 0.1]) == pytest.approx(-10.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.worst_db([])


def test_mu_of_matched_attenuator():
    assert measure.mu_min([0], [0.5], [0.5], [0]) == pytest.approx(4.0)


def test_mu_takes_the_worse_side_in_both_orders():
    assert measure.mu_min([0.5], [0], [2.0], [0.2]) == pytest.approx(2.0)
    assert measure.mu_min([0.2], [0], [2.0], [0.5]) == pytest.approx(2.0)
    assert measure.mu_min([0.5, 0.0], [0, 0.5], [2.0, 0.5], [0.2, 0.0]) == pytest.approx(2.0)


def test_mu_flags_negative_resistance_port():
    assert measure.mu_min([1.2], [0.01], [2.0], [0.1]) < 1


def test_mu_rejects_mismatched_vectors():
    with pytest.raises(MeasureError):
        measure.mu_min([0.1, 0.2], [0.1], [0.1], [0.1])


def test_least_above_leaves_out_the_floor():
    frequencies = [1e9, 5e9, 6e9, 20e9]
    assert measure.least_above(frequencies, [0.5, 0.8, 3.0, 2.0], 5e9) == pytest.approx(2.0)
    assert measure.least_above(frequencies, [0.5, 0.8, 2.0, 3.0], 5e9) == pytest.approx(2.0)
    assert measure.least_above(frequencies, [0.5, 0.8, 2.0, 3.0], 0.0) == pytest.approx(0.5)


def test_least_above_garbled():
    with pytest.raises(MeasureError):
        measure.least_above([1e9, 2e9], [1.0], 0.0)
    with pytest.raises(MeasureError):
        measure.least_above([2e9, 1e9], [1.0, 2.0], 0.0)
    with pytest.raises(MeasureError):
        measure.least_above([1e9, 2e9], [1.0, np.nan], 0.0)
    with pytest.raises(MeasureError):
        measure.least_above([1e9, 5e9], [1.0, 2.0], 5e9)


def test_tone_phasor_amplitude_and_sign():
    time = np.arange(0, 2e-9, 1e-12)
    signal = 0.2 * np.cos(2 * np.pi * 28e9 * time + np.deg2rad(30)) + 0.05
    phasor = measure.tone_phasor(time, signal, 28e9)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-6)
    assert np.angle(phasor, deg=True) == pytest.approx(30.0, abs=1e-4)


def test_power_conversions():
    assert measure.available_power_dbm(0.02) == pytest.approx(-30.0, abs=0.01)
    assert measure.load_power_dbm(0.01) == pytest.approx(-30.0, abs=0.01)


def cubic_sweep(true_p1db, inputs):
    """Gain of a memoryless cubic amplifier, compressing 1 dB at true_p1db."""
    ratio = 1 - 10 ** (-1 / 20)
    compression = ratio * 10 ** ((inputs - true_p1db) / 10)
    return 20 * np.log10(1 - compression)


def test_p1db_with_small_signal_step():
    inputs = np.concatenate([[-30.0], np.arange(-12.0, 0.5, 1.0)])
    value, compressed = measure.input_p1db_dbm(inputs, 10 + cubic_sweep(-7.0, inputs))
    assert compressed
    assert value == pytest.approx(-7.0, abs=0.1)


def test_p1db_without_small_signal_step_reads_high():
    inputs = np.arange(-12.0, 0.5, 1.0)
    value, _ = measure.input_p1db_dbm(inputs, 10 + cubic_sweep(-7.0, inputs))
    assert value > -6.5


def test_p1db_uncompressed_is_a_lower_bound():
    inputs = np.arange(-12.0, 0.5, 1.0)
    value, compressed = measure.input_p1db_dbm(inputs, np.full(inputs.size, 5.0))
    assert not compressed and value == 0.0


def test_p1db_garbled():
    with pytest.raises(MeasureError):
        measure.input_p1db_dbm([-10, -12, -8], [1, 1, 1])
    with pytest.raises(MeasureError):
        measure.input_p1db_dbm([-12, -11, -10], [1, np.nan, 1])


def modulated(index_am=0.0, index_pm=0.0, window=(0.0, 12e-9)):
    time = np.arange(window[0], window[1], 0.5e-12)
    envelope = 1 + index_am * np.cos(2 * np.pi * 100e6 * time)
    return time, envelope * np.cos(2 * np.pi * 28e9 * time + index_pm * np.sin(2 * np.pi * 100e6 * time))


@pytest.mark.parametrize("kind", ["am", "pm"])
def test_sideband_of_known_modulation(kind):
    time, signal = modulated(index_am=0.02) if kind == "am" else modulated(index_pm=0.02)
    frequencies, spectrum = measure.uniform_spectrum(time, signal, 2e-9, 10e-9, 1e-12)
    assert measure.worst_sideband_dbc(frequencies, spectrum, 28e9, 100e6) == pytest.approx(-40.0, abs=0.1)


def test_sideband_window_must_be_covered():
    time, signal = modulated(index_am=0.02, window=(0.0, 8e-9))
    with pytest.raises(MeasureError):
        measure.uniform_spectrum(time, signal, 2e-9, 10e-9, 1e-12)


def test_sideband_off_bin_fails():
    time, signal = modulated(index_am=0.02)
    frequencies, spectrum = measure.uniform_spectrum(time, signal, 2e-9, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.worst_sideband_dbc(frequencies, spectrum, 28.05e9, 100e6)


def test_supply_sensitivity_known_slopes():
    time = np.arange(0, 12e-9, 1e-12)
    supply = 1.2 + 0.015 * np.sign(np.sin(2 * np.pi * 100e6 * time + 1e-3))
    gain_slope, phase_slope = 2.0, 0.5
    deviation = supply - 1.2
    output = (1 + gain_slope * deviation) * np.cos(2 * np.pi * 28e9 * time + phase_slope * deviation)
    db_per_volt, deg_per_volt = measure.supply_sensitivity(time, supply, output, 28e9)
    expected = 20 * np.log10((1 + 2.0 * 0.015) / (1 - 2.0 * 0.015)) / 0.03
    assert db_per_volt == pytest.approx(expected, rel=1e-3)
    assert deg_per_volt == pytest.approx(np.rad2deg(0.5), rel=1e-3)


def test_supply_sensitivity_sign():
    time = np.arange(0, 12e-9, 1e-12)
    supply = 1.2 + 0.015 * np.sign(np.sin(2 * np.pi * 100e6 * time + 1e-3))
    output = (1 - 2.0 * (supply - 1.2)) * np.cos(2 * np.pi * 28e9 * time)
    assert measure.supply_sensitivity(time, supply, output, 28e9)[0] < 0


def test_supply_sensitivity_flat_supply_fails():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.supply_sensitivity(time, np.full(time.size, 1.2), np.cos(time), 28e9)


def test_noise_figure_known_values():
    source = 4 * measure.BOLTZMANN * 290.0 * 50.0
    assert measure.noise_figure_db(np.sqrt(source), 50.0) == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db(0.0, 50.0) == pytest.approx(0.0)
    assert measure.noise_figure_db(np.sqrt(9 * source), 50.0) == pytest.approx(10.0, abs=1e-4)


def test_noise_figure_garbled():
    with pytest.raises(MeasureError):
        measure.noise_figure_db([np.nan], 50.0)
    with pytest.raises(MeasureError):
        measure.noise_figure_db([1e-9], 0.0)


def damped(tau, frequency=0.5e9, amplitude=1e-3, start=1e-9, stop=19e-9, step=5e-12):
    time = np.arange(0, stop, step)
    after = np.clip(time - start, 0, None)
    return time, np.where(time >= start, amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after), 0.0)


def test_ringing_windows_of_known_decay():
    for tau in (4e-9, 8e-9):
        time, signal = damped(tau)
        early, late = measure.ringing_windows(time, signal, 2e-9)
        assert late / early == pytest.approx(np.exp(-10e-9 / tau), rel=0.03)


def test_ringing_windows_catch_twice_the_offset_or_decay():
    time, signal = damped(5e-9)
    early, late = measure.ringing_windows(time, signal, 2e-9)
    ratio = late / early
    assert abs(ratio - np.exp(-5e-9 / 5e-9)) > 0.5 * ratio
    assert abs(ratio - np.exp(-20e-9 / 5e-9)) > 0.5 * ratio
    time, slower = damped(10e-9)
    early, late = measure.ringing_windows(time, slower, 2e-9)
    assert abs(late / early - ratio) > 0.5 * ratio
    # a late window 5 ns after the early one reads a ratio of exp(-1)
    early, late = measure.ringing_windows(time, signal, 2e-9, offset=5e-9)
    assert late / early == pytest.approx(np.exp(-1), rel=0.03)


def test_ringing_windows_remove_each_window_trend():
    time, ringing = damped(5e-9, amplitude=20e-6)
    ramp = 1.2 + 2e-3 * time / 1e-9
    early, late = measure.ringing_windows(time, ramp + ringing, 2e-9)
    assert late / early == pytest.approx(np.exp(-2), rel=0.03)
    assert early == pytest.approx(measure.ringing_windows(time, ringing, 2e-9)[0], rel=1e-3)


def test_detrended_rms_of_a_sine():
    time = np.arange(0, 10e-9, 1e-12)
    signal = 0.3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.detrended_rms(time, signal, 1e-9, 7e-9) == pytest.approx(1e-3 / np.sqrt(2), rel=0.01)


def test_ringing_windows_garbled():
    time, signal = damped(5e-9)
    with pytest.raises(MeasureError):
        measure.ringing_windows(time[:3000], signal[:3000], 2e-9)
    with pytest.raises(MeasureError):
        measure.ringing_windows(time[::-1], signal, 2e-9)
    coarse = np.arange(0, 19e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.ringing_windows(coarse, np.zeros_like(coarse), 2e-9)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.ringing_windows(time, broken, 2e-9)


def test_worst_ringing_in_both_orders():
    low, high = (20e-6, 1e-6), (20e-6, 4e-6)
    assert measure.worst_ringing({"a": low, "b": high}, 10e-6) == ("b", pytest.approx(0.2))
    assert measure.worst_ringing({"a": high, "b": low}, 10e-6) == ("a", pytest.approx(0.2))


def test_worst_ringing_skips_the_floor():
    # a growing residue below the floor is left out, and nothing above it is an error
    windows = {"quiet": (5e-6, 50e-6), "ringing": (100e-6, 3e-6)}
    assert measure.worst_ringing(windows, 10e-6) == ("ringing", pytest.approx(0.03))
    with pytest.raises(MeasureError):
        measure.worst_ringing({"quiet": (5e-6, 50e-6)}, 10e-6)
    with pytest.raises(MeasureError):
        measure.worst_ringing({}, 10e-6)


def test_port_impedance_of_known_admittance():
    frequency = np.array([1e6, 1e9, 1e10])
    admittance = 1 / 50 + 2j * np.pi * frequency * 2e-12
    voltage = np.full(3, 0.5 + 0j)
    impedance = measure.port_impedance(voltage, voltage * admittance)
    assert np.allclose(impedance, 1 / admittance)
    assert impedance[0].real == pytest.approx(50, rel=1e-3)
    # a current taken with the wrong sign turns the resistance negative
    assert measure.port_impedance(voltage, -voltage * admittance)[0].real == pytest.approx(-50, rel=1e-3)


def test_port_impedance_garbled():
    with pytest.raises(MeasureError):
        measure.port_impedance([1, 1], [0.1])
    with pytest.raises(MeasureError):
        measure.port_impedance([1], [0])
    with pytest.raises(MeasureError):
        measure.port_impedance([1], [np.nan])
    with pytest.raises(MeasureError):
        measure.port_impedance([], [])


def test_least_entry_in_both_orders():
    table = np.array([[5.0, -2.0, 3.0], [1.0, 4.0, -1.0]])
    assert measure.least_entry(table) == (0, 1, -2.0)
    assert measure.least_entry(table[::-1, ::-1]) == (1, 1, -2.0)
    with pytest.raises(MeasureError):
        measure.least_entry([1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.least_entry([[1.0, np.nan]])


def test_saturation_margin_nmos_and_pmos():
    assert measure.saturation_margin(0.40, 0.80, 0.05, 0.30) == pytest.approx(0.05)
    assert measure.saturation_margin(0.30, 0.80, 0.05, 0.30) == pytest.approx(-0.05)
    # PMOS: source at the supply, drain below it
    assert measure.saturation_margin(0.90, 0.60, 1.20, 0.20, polarity=-1) == pytest.approx(0.10)
    assert measure.saturation_margin(1.05, 0.60, 1.20, 0.20, polarity=-1) == pytest.approx(-0.05)


def test_saturation_margin_garbled():
    with pytest.raises(MeasureError):
        measure.saturation_margin(0.4, 0.8, 0.0, float("nan"))
    with pytest.raises(MeasureError):
        measure.saturation_margin(0.4, 0.8, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.saturation_margin(0.9, 0.6, 1.2, 0.2)


def exponential_step(tau, final=1.0, edge=10e-9, stop=310e-9, step=0.1e-9):
    time = np.arange(0, stop + step / 2, step)
    signal = np.where(time < edge, 0.0, final * (1 - np.exp(-(time - edge) / tau)))
    return time, signal


def test_settling_time_of_known_exponential():
    time, signal = exponential_step(10e-9)
    expected = 10e-9 * np.log(50)
    assert measure.settling_time(time, signal, 10e-9, 310e-9) == pytest.approx(expected, abs=0.2e-9)
    time, signal = exponential_step(20e-9, final=-0.5)
    assert measure.settling_time(time, signal, 10e-9, 310e-9) == pytest.approx(2 * expected, abs=0.2e-9)


def test_settling_time_of_overshoot_counts_the_last_exit():
    time = np.arange(0, 300.05e-9, 0.1e-9)
    signal = 1 + 0.25 * np.exp(-time / 30e-9) * np.cos(2 * np.pi * time / 40e-9)
    settle = measure.settling_time(time, signal, 0, 300e-9)
    assert 60e-9 < settle < 100e-9


def test_settling_time_unsettled_and_garbled():
    time, signal = exponential_step(200e-9)
    assert measure.settling_time(time, signal, 10e-9, 310e-9) == pytest.approx(300e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(time, signal, 0, 400e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.zeros_like(time), 10e-9, 310e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(time[:5], signal[:5], 0, 0.4e-9)


def step_between(initial, final, tau, edge=10e-9, stop=310e-9, step=0.1e-9):
    time = np.arange(0, stop + step / 2, step)
    signal = np.where(time < edge, initial, final + (initial - final) * np.exp(-(time - edge) / tau))
    return time, signal


def test_step_settling_time_bands_the_step_not_the_level():
    # 2% of the step is reached after tau ln 50, whatever the levels
    for initial, final in ((0.35, 12.5), (8.7, 0.35), (0.0, -0.5)):
        time, signal = step_between(initial, final, 10e-9)
        settle = measure.step_settling_time(time, signal, 10e-9, 310e-9)
        assert settle == pytest.approx(10e-9 * np.log(50), abs=0.2e-9)
    time, signal = step_between(8.7, 0.35, 20e-9)
    assert measure.step_settling_time(time, signal, 10e-9, 310e-9) == pytest.approx(20e-9 * np.log(50), abs=0.2e-9)
    # a band of 2% of the low final level would read this falling step 35 ns late
    assert measure.settling_time(time, signal, 10e-9, 310e-9) > 50e-9 + 20e-9 * np.log(50)


def test_step_settling_time_from_the_wrong_edge():
    # a window opened on the far side of the edge sees no step at all
    time, signal = step_between(0.35, 12.5, 5e-9, edge=100e-9)
    with pytest.raises(MeasureError):
        measure.step_settling_time(time, signal, 10e-9, 90e-9)
    # opened 20 ns before the edge, the settling reads 20 ns longer
    assert measure.step_settling_time(time, signal, 80e-9, 310e-9) == pytest.approx(
        20e-9 + 5e-9 * np.log(50), abs=0.2e-9)


def test_step_settling_time_garbled_and_missing():
    time, signal = step_between(0.35, 12.5, 10e-9)
    with pytest.raises(MeasureError):
        measure.step_settling_time(time, signal, 0, 300e-9)
    with pytest.raises(MeasureError):
        measure.step_settling_time(time, signal, 10e-9, 400e-9)
    with pytest.raises(MeasureError):
        measure.step_settling_time(time, np.full_like(time, 0.35), 10e-9, 310e-9)
    garbled = signal.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        measure.step_settling_time(time, garbled, 10e-9, 310e-9)
    with pytest.raises(MeasureError):
        measure.step_settling_time(time[::-1], signal, 10e-9, 310e-9)
    with pytest.raises(MeasureError):
        measure.step_settling_time(time[:5], signal[:5], 0.2e-9, 0.4e-9)


def test_tone_settling_of_known_envelope_and_phase():
    time = np.arange(0, 60.001e-9, 0.5e-12)
    amplitude = 1 - 0.5 * np.exp(-time / 5e-9)
    phase = np.deg2rad(30) * np.exp(-time / 10e-9)
    signal = amplitude * np.sin(2 * np.pi * 28e9 * time + phase)
    gain_settle, phase_settle = measure.tone_settling(time, signal, 28e9, 0, 60e-9)
    # gain within 0.2 dB once 0.5 exp(-t/5ns) < 0.0228, phase within 2 deg once 30 exp(-t/10ns) < 2
    assert gain_settle == pytest.approx(5e-9 * np.log(0.5 / 0.0228), abs=1.0e-9)
    assert phase_settle == pytest.approx(10e-9 * np.log(15), abs=1.0e-9)


def test_tone_settling_steady_tone_and_garbled():
    time = np.arange(0, 20.001e-9, 0.5e-12)
    signal = np.sin(2 * np.pi * 28e9 * time)
    assert measure.tone_settling(time, signal, 28e9, 0, 20e-9) == (0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.tone_settling(time, signal, 28e9, 0, 40e-9)
    with pytest.raises(MeasureError):
        measure.tone_settling(time, np.zeros_like(time), 28e9, 0, 20e-9)


def test_window_and_final_means():
    time = np.arange(0, 100.05e-9, 0.1e-9)
    signal = np.where(time < 90e-9, 0.0, 2.0)
    assert measure.window_mean(time, signal, 90e-9, 100e-9) == pytest.approx(2.0)
    assert measure.final_value(time, signal, 0, 100e-9) == pytest.approx(2.0)
    assert measure.final_value(time, signal, 0, 100e-9, final_share=0.2) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.window_mean(time, signal, 90e-9, 120e-9)
    with pytest.raises(MeasureError):
        measure.final_value(time, signal, 50e-9, 50e-9)


def test_entry_bits_known_and_garbled():
    assert list(measure.entry_bits(1, 1, 0, 0, 14)) == [1, 1, 0, 0, 0, 0, 0, 1, 1, 1, 0]
    assert list(measure.entry_bits(0, 1, 1, 5, 15)) == [0, 1, 1, 0, 1, 0, 1, 1, 1, 1, 1]
    for entry in ((0, 0, 0, 16, 0), (2, 0, 0, 1, 1), (0, 0, 0, 1.5, 0), (0, 0, 0, np.nan, 0)):
        with pytest.raises(MeasureError):
            measure.entry_bits(*entry)


def test_level_misses_at_the_band_edge_either_side():
    bits = np.array([0, 1, 0, 1])
    assert measure.level_misses([0.11, 1.09, 0.0, 1.2], bits, 1.2) == 0
    assert measure.level_misses([0.13, 1.2, 0.0, 1.07], bits, 1.2) == 2
    assert measure.level_misses([1.07, 0.0, 1.2, 0.13], bits[::-1], 1.2) == 2
    with pytest.raises(MeasureError):
        measure.level_misses([0.0, 1.2], [0, 2], 1.2)
    with pytest.raises(MeasureError):
        measure.level_misses([0.0], [0, 1], 1.2)


def test_relative_error():
    assert measure.relative_error(10.3, 10.0) == pytest.approx(0.03)
    assert measure.relative_error(9.7, 10.0) == pytest.approx(-0.03)
    with pytest.raises(MeasureError):
        measure.relative_error(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.relative_error(np.nan, 1.0)
