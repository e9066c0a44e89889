"""Sneld lock-range and phase-noise model"""
import dataclasses

import numpy as np

BOLTZMANN = 1.380649e-23
PHASES = 16


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Tank:
    resonance_hz: float
    conductance_s: float
    capacitance_f: float
    inductance_h: float
    q: float
    noise_a2_hz: float


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is empty or not finite")
    return values


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be positive and finite, not {value}")
    return value


def fundamental(time, current, frequency, start, stop):
    """In-phase and quadrature parts of a current at a frequency, against a tank voltage of sin(2 pi f t).

    The window should hold whole cycles. The in-phase part loads the tank, and the
    quadrature part (along cos) moves its frequency.
    """
    time, current = _finite("time", time), _finite("current", current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise ModelError("fewer than 16 points in the window")
    t, i = time[inside], current[inside]
    span = t[-1] - t[0]
    omega = 2 * np.pi * _positive("frequency", frequency)
    inphase = 2 * np.trapezoid(i * np.sin(omega * t), t) / span
    quadrature = 2 * np.trapezoid(i * np.cos(omega * t), t) / span
    return float(inphase), float(quadrature)


def g2(phases_deg, quadrature, amplitude):
    """Injected 2f conductance: largest less smallest quadrature current over the input's phase, over the amplitude.

    The switch's self-conduction is in phase and its drain and overlap capacitance
    carries the same quadrature current at every phase, so both drop out.
    """
    phases = np.sort(np.mod(_finite("phases", phases_deg), 360))
    quadrature = _finite("quadrature current", quadrature)
    if len(phases) < PHASES or len(phases) != len(quadrature):
        raise ModelError(f"g2 needs at least {PHASES} phases with one current each, "
                         f"not {len(phases)} phases and {len(quadrature)} currents")
    steps = np.diff(np.append(phases, phases[0] + 360))
    if np.ptp(steps) > 1e-6 * 360:
        raise ModelError("the input phases are not evenly spaced over a cycle")
    return float((quadrature.max() - quadrature.min()) / _positive("amplitude", amplitude))


def tank(frequency, impedance, noise_v_hz):
    """Resonance, loss, capacitance, Q and noise current of the tank from its .ac impedance and .noise density."""
    frequency = _finite("frequency", frequency)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ModelError("the impedance does not match the frequencies or is not finite")
    admittance = 1 / impedance
    susceptance = admittance.imag
    crossings = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossings) != 1:
        raise ModelError(f"the tank has {len(crossings)} resonances in the sweep, not one")
    k = crossings[0]
    resonance = frequency[k] - susceptance[k] * (frequency[k + 1] - frequency[k]) / (susceptance[k + 1] - susceptance[k])
    conductance = float(np.interp(resonance, frequency, admittance.real))
    slope = np.gradient(susceptance, 2 * np.pi * frequency)
    capacitance = float(np.interp(resonance, frequency, slope)) / 2
    omega = 2 * np.pi * resonance
    noise = _finite("noise density", noise_v_hz)
    if noise.shape != frequency.shape:
        raise ModelError("the noise density does not match the frequencies")
    current = float(np.interp(resonance, frequency, noise / np.abs(impedance)))
    return Tank(float(resonance), _positive("tank conductance", conductance), _positive("tank capacitance", capacitance),
                1 / (omega ** 2 * capacitance), omega * capacitance / conductance, current ** 2)


def slope_capacitance(frequencies, quadrature, amplitude):
    """Tank capacitance from the held tank's quadrature current at two frequencies about the free-running one.

    Near resonance the tank's susceptance rises as 2 C dw, whatever the share of the
    coil, the varactor's swing and the pair's large-signal capacitance in it.
    """
    frequencies = _finite("frequencies", frequencies)
    quadrature = _finite("quadrature current", quadrature)
    if len(frequencies) != 2 or len(quadrature) != 2 or frequencies[1] <= frequencies[0]:
        raise ModelError("the slope needs two rising frequencies with one current each")
    slope = (quadrature[1] - quadrature[0]) / (2 * np.pi * (frequencies[1] - frequencies[0]))
    return _positive("tank capacitance from the slope", slope / (2 * _positive("amplitude", amplitude)))


def adler_range(free_hz, capacitance_f, q, g2_s):
    """Input lock range of a direct injection-locked divide-by-two, by Adler's equation.

    The switch injects g2 V / 2 at the output frequency, and the oscillator drives
    G V into the tank's loss G = 2 pi f0 C / Q, so the injection ratio is K = g2 / (2 G).
    The output locks within (w0 / 2Q) K / sqrt(1 - K^2) of f0 on each side, and the
    input range is four times that in hertz.
    """
    free = _positive("free-running frequency", free_hz)
    c = _positive("capacitance", capacitance_f)
    q = _positive("Q", q)
    conductance = 2 * np.pi * free * c / q
    ratio = _positive("g2", g2_s) / (2 * conductance)
    if ratio >= 1:
        raise ModelError(f"injection ratio {ratio:.2f} is not below 1, so Adler's equation does not hold")
    half = free / (2 * q) * ratio / np.sqrt(1 - ratio ** 2)
    return float(4 * half)


def balanced_range(amplitudes, inphase, quadrature, capacitance_f, reference_quadrature=0.0):
    """Input lock range from the held-tank currents, with the swing free to settle at each input phase.

    inphase and quadrature hold the total current that every block on the tank draws,
    one row per amplitude and one column per phase, with the tank held at the free-running
    frequency. At each phase the locked swing is the largest amplitude at which the
    in-phase current balances, and the output then sits where the tank's detuning carries
    the quadrature current: 2 C V dw = -(I_q - I_q0). Returns the lowest and highest
    input offsets from twice the free-running frequency, in hertz, and the swing at each phase.
    """
    amplitudes = _finite("amplitudes", amplitudes)
    inphase, quadrature = _finite("in-phase current", inphase), _finite("quadrature current", quadrature)
    if inphase.ndim != 2 or inphase.shape != quadrature.shape or inphase.shape[0] != len(amplitudes):
        raise ModelError("the held-tank currents need one row per amplitude and one column per phase")
    if len(amplitudes) < 3 or np.any(np.diff(amplitudes) <= 0):
        raise ModelError("the held-tank amplitudes must be at least three, rising")
    if inphase.shape[1] < PHASES:
        raise ModelError(f"the held-tank currents need at least {PHASES} phases")
    c = _positive("capacitance", capacitance_f)
    offsets, swings = [], []
    for column in range(inphase.shape[1]):
        swing = balance(amplitudes, inphase[:, column])
        swings.append(swing)
        if swing is None:
            continue
        current = np.interp(swing, amplitudes, quadrature[:, column]) - reference_quadrature
        offsets.append(-current / (2 * c * swing))
    if len(offsets) < 2:
        raise ModelError("the in-phase current balances at fewer than two input phases")
    # input offsets are twice the output's, in hertz
    return 2 * min(offsets) / (2 * np.pi), 2 * max(offsets) / (2 * np.pi), swings


def balance(amplitudes, current):
    """Largest amplitude at which a rising in-phase current crosses zero, or None."""
    roots = [amplitudes[k] - current[k] * (amplitudes[k + 1] - amplitudes[k]) / (current[k + 1] - current[k])
             for k in range(len(amplitudes) - 1) if current[k] < 0 <= current[k + 1]]
    return float(roots[-1]) if roots else None


def free_noise(offset_hz, noise_a2_hz, capacitance_f, amplitude):
    """Free-running phase noise in dBc/Hz from the tank's noise current, Leeson's form without flicker.

    The pair cancels the tank's loss, so near the carrier the tank looks like 1/(2 C dw),
    and half the noise is in phase: L = i^2 / (4 C^2 V^2 dw^2).
    """
    omega = 2 * np.pi * _positive("offset", offset_hz)
    power = _positive("noise current", noise_a2_hz) / (
        4 * _positive("capacitance", capacitance_f) ** 2 * _positive("amplitude", amplitude) ** 2 * omega ** 2)
    return float(10 * np.log10(power))


def locked_noise(offset_hz, input_dbc, free_dbc, half_range_hz):
    """Output phase noise of the locked divider: the input's less 6 dB inside the lock bandwidth, the oscillator's outside.

    The output phase follows the input's half through a first-order low pass whose corner
    is the one-sided output lock range at the centre of the range.
    """
    corner = _positive("half lock range", half_range_hz)
    ratio = (_positive("offset", offset_hz) / corner) ** 2
    follows = 1 / (1 + ratio)
    power = 10 ** (input_dbc / 10) / 4 * follows + 10 ** (free_dbc / 10) * (1 - follows)
    return float(10 * np.log10(power))
