"""Small-signal start-up ratio"""
import numpy as np


class StartupError(ValueError):
    pass


def admittance(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 4 or impedance.shape != frequency.shape:
        raise StartupError("need one impedance for each of at least four frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(impedance == 0):
        raise StartupError("the impedance sweep has a missing or zero point")
    if np.any(np.diff(frequency) <= 0):
        raise StartupError("the frequencies do not rise")
    return frequency, 1 / impedance


def resonance(frequency, admittance):
    """Frequency where the susceptance crosses zero upwards, by linear interpolation."""
    susceptance = np.imag(admittance)
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise StartupError(f"the tank has {rising.size} resonances in {frequency[0] / 1e9:.3g} to "
                           f"{frequency[-1] / 1e9:.3g} GHz, not one")
    i = rising[0]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    return frequency[i] + share * (frequency[i + 1] - frequency[i])


def ratio(frequency, running, quiet):
    """Pair's negative conductance over the tank's loss at the running tank's resonance.

    running is the differential impedance with the pair on, quiet with its tail off,
    both over the same frequencies.
    """
    frequency, on = admittance(frequency, running)
    _, off = admittance(frequency, quiet)
    centre = resonance(frequency, on)
    loss = float(np.interp(centre, frequency, np.real(off)))
    pair = float(np.interp(centre, frequency, np.real(on))) - loss
    if loss <= 0:
        raise StartupError(f"the tank with its tail off has {loss * 1e3:.3g} mS of loss, not a positive one")
    return {"startup_ratio": -pair / loss, "tank_ghz": centre / 1e9, "loss_ms": loss * 1e3, "pair_ms": pair * 1e3}
