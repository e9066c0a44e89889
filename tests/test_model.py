"""Lock-range and phase-noise model"""
import numpy as np
import pytest

from sneld import model

OUTPUT = 20e9
AMPLITUDE = 1.0
CYCLES = 20


def switch_current(phase_deg, g2_s, self_s, capacitance_f):
    """Current of a switch whose conductance the input modulates, with self-conduction and a fixed capacitance."""
    time = np.linspace(0, CYCLES / OUTPUT, CYCLES * 400 + 1)
    omega = 2 * np.pi * OUTPUT
    voltage = AMPLITUDE * np.sin(omega * time)
    conductance = g2_s * np.cos(2 * omega * time + np.radians(phase_deg))
    self_conduction = self_s * np.abs(voltage)
    current = (conductance + self_conduction) * voltage + capacitance_f * AMPLITUDE * omega * np.cos(omega * time)
    return time, current


def measured_g2(g2_s, self_s=0.0, capacitance_f=0.0, phases=16):
    angles = np.arange(phases) * 360 / phases
    quadrature = []
    for angle in angles:
        time, current = switch_current(angle, g2_s, self_s, capacitance_f)
        quadrature.append(model.fundamental(time, current, OUTPUT, 0, time[-1])[1])
    return model.g2(angles, quadrature, AMPLITUDE)


def test_g2_returns_the_phase_controlled_part_alone():
    print("switch current with 0.8 mS self-conduction and 20 fF of its own capacitance")
    assert measured_g2(1.25e-3) == pytest.approx(1.25e-3, rel=0.01)
    assert measured_g2(1.25e-3, self_s=0.8e-3, capacitance_f=20e-15) == pytest.approx(1.25e-3, rel=0.01)


def test_g2_is_zero_with_no_input():
    assert measured_g2(0.0, self_s=0.8e-3, capacitance_f=20e-15) == pytest.approx(0.0, abs=1e-9)


def test_fundamental_splits_a_conductance_and_a_capacitance():
    time = np.linspace(0, CYCLES / OUTPUT, CYCLES * 400 + 1)
    omega = 2 * np.pi * OUTPUT
    current = 2e-3 * np.sin(omega * time) + 100e-15 * omega * np.cos(omega * time)
    inphase, quadrature = model.fundamental(time, current, OUTPUT, 0, time[-1])
    assert inphase == pytest.approx(2e-3, rel=1e-3)
    assert quadrature == pytest.approx(100e-15 * omega, rel=1e-3)


def test_adler_textbook_tank():
    # f0 = 20 GHz, C = 150 fF, Q = 10, g2 = 1 mS:
    # G = 2 pi 20e9 150e-15 / 10 = 1.8850 mS, K = g2 / 2G = 0.26526,
    # one side f0 / 2Q K / sqrt(1 - K^2) = 1 GHz * 0.27513 = 275.13 MHz of output,
    # so the input locks over 4 * 275.13 MHz = 1.1005 GHz.
    assert model.adler_range(20e9, 150e-15, 10, 1e-3) == pytest.approx(1.1005e9, rel=1e-3)


def test_adler_small_injection_is_g2_over_2_pi_c():
    # With K small the input range is g2 / (2 pi C), whatever Q, so 0.94 mS at 150 fF gives
    # 0.997 GHz. An injection ratio of g2 / G in place of g2 / 2G would double it.
    for q in (5, 10, 20):
        assert model.adler_range(20e9, 150e-15, q, 0.0094e-3) == pytest.approx(0.0094e-3 / (2 * np.pi * 150e-15), rel=1e-3)
    assert model.adler_range(20e9, 150e-15, 10, 0.94e-3) == pytest.approx(0.997e9 * 1.0349, rel=2e-3)


def test_balanced_range_matches_adler_for_a_circle():
    """A switch whose pull traces a circle with the phase, on a limiting oscillator, locks as Adler says."""
    c, conductance, limit, strength = 150e-15, 2e-3, 2e-3, 0.2e-3
    amplitudes = np.linspace(0.4, 1.6, 13)
    phases = np.radians(np.arange(32) * 360 / 32)
    inphase = conductance * amplitudes[:, None] - limit + strength / 2 * amplitudes[:, None] * np.cos(phases)
    quadrature = strength / 2 * amplitudes[:, None] * np.sin(phases)
    low, high, swings = model.balanced_range(amplitudes, inphase, quadrature, c)
    expected = strength / (2 * np.pi * c)
    assert high - low == pytest.approx(expected, rel=0.01)
    assert high == pytest.approx(-low, rel=1e-6)
    assert max(swings) < 1.06 and min(swings) > 0.94


def test_balanced_range_needs_a_balance():
    amplitudes = np.array([0.4, 0.8, 1.2])
    lossy = np.full((3, 16), 1e-3)
    with pytest.raises(model.ModelError, match="balances"):
        model.balanced_range(amplitudes, lossy, lossy, 150e-15)


@pytest.mark.parametrize("phases, currents, amplitude", [
    (np.arange(8) * 45.0, np.zeros(8), 1.0),
    (np.arange(16) * 22.5, np.zeros(15), 1.0),
    (np.arange(16) * 20.0, np.zeros(16), 1.0),
    (np.arange(16) * 22.5, np.append(np.zeros(15), np.nan), 1.0),
    (np.arange(16) * 22.5, np.zeros(16), 0.0),
    ([], [], 1.0),
])
def test_g2_refuses_missing_or_garbled_inputs(phases, currents, amplitude):
    with pytest.raises(model.ModelError):
        model.g2(phases, currents, amplitude)


@pytest.mark.parametrize("arguments", [
    (20e9, 150e-15, 10, 0.0),
    (20e9, 0.0, 10, 1e-3),
    (float("nan"), 150e-15, 10, 1e-3),
    (20e9, 150e-15, -3, 1e-3),
    (20e9, 150e-15, 10, 5e-3),
])
def test_adler_refuses_missing_or_garbled_inputs(arguments):
    with pytest.raises(model.ModelError):
        model.adler_range(*arguments)


def test_balanced_range_refuses_a_garbled_table():
    amplitudes = np.array([0.4, 0.8, 1.2])
    with pytest.raises(model.ModelError):
        model.balanced_range(amplitudes, np.zeros((2, 16)), np.zeros((2, 16)), 150e-15)
    with pytest.raises(model.ModelError):
        model.balanced_range(amplitudes[::-1], np.zeros((3, 16)), np.zeros((3, 16)), 150e-15)
    with pytest.raises(model.ModelError):
        model.balanced_range(amplitudes, np.zeros((3, 8)), np.zeros((3, 8)), 150e-15)


def test_tank_from_a_parallel_rlc():
    resistance, inductance, c = 500.0, 400e-12, 150e-15
    frequency = np.linspace(18e9, 23e9, 401)
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / resistance + 1j * omega * c + 1 / (1j * omega * inductance))
    noise = np.sqrt(4 * model.BOLTZMANN * 300 * resistance) * np.abs(impedance) / resistance
    found = model.tank(frequency, impedance, noise)
    assert found.resonance_hz == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * c)), rel=1e-4)
    assert found.capacitance_f == pytest.approx(c, rel=1e-3)
    assert found.q == pytest.approx(resistance * np.sqrt(c / inductance), rel=1e-3)
    assert found.noise_a2_hz == pytest.approx(4 * model.BOLTZMANN * 300 / resistance, rel=1e-3)


def test_tank_refuses_a_sweep_without_resonance():
    frequency = np.linspace(18e9, 19e9, 101)
    impedance = 1 / (1 / 500 + 1j * 2 * np.pi * frequency * 150e-15)
    with pytest.raises(model.ModelError, match="resonances"):
        model.tank(frequency, impedance, np.ones_like(frequency) * 1e-9)


def test_slope_capacitance_of_a_parallel_lc():
    c, inductance, amplitude = 140e-15, 440e-12, 1.2
    centre = 1 / (2 * np.pi * np.sqrt(inductance * c))
    frequencies = [0.98 * centre, 1.02 * centre]
    quadrature = [(2 * np.pi * f * c - 1 / (2 * np.pi * f * inductance)) * amplitude for f in frequencies]
    assert model.slope_capacitance(frequencies, quadrature, amplitude) == pytest.approx(c, rel=1e-3)


def test_slope_capacitance_refuses_a_falling_slope():
    with pytest.raises(model.ModelError):
        model.slope_capacitance([20e9, 21e9], [1e-3, 0.5e-3], 1.0)
    with pytest.raises(model.ModelError):
        model.slope_capacitance([21e9, 20e9], [0.5e-3, 1e-3], 1.0)


def test_leeson_free_noise():
    # i^2 = 4 kT / 500 ohm = 3.313e-23 A^2/Hz, C = 150 fF, V = 1 V, 1 MHz:
    # 3.313e-23 / (4 * 2.25e-26 * 3.948e13) = 9.32e-12, which is -110.3 dBc/Hz.
    noise = 4 * model.BOLTZMANN * 300 / 500
    assert model.free_noise(1e6, noise, 150e-15, 1.0) == pytest.approx(-110.3, abs=0.05)


def test_locked_noise_follows_the_input_inside_and_the_oscillator_outside():
    inside = model.locked_noise(1e6, -100, -90, 500e6)
    assert inside == pytest.approx(-100 - 10 * np.log10(4), abs=0.01)
    # 100 times the corner leaves the input 40 dB down, 20 dB under the oscillator
    outside = model.locked_noise(50e9, -100, -120, 500e6)
    assert outside == pytest.approx(-120, abs=0.05)
