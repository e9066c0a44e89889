"""Start-up ratio"""
import numpy as np
import pytest

from sneld import startup

FREQUENCY = np.linspace(15e9, 26e9, 441)
L, C, LOSS = 432e-12, 153e-15, 2.5e-3


def tank(conductance):
    """Impedance of a parallel tank with the given total conductance."""
    omega = 2 * np.pi * FREQUENCY
    return 1 / (conductance + 1j * (omega * C - 1 / (omega * L)))


def test_a_known_negative_conductance():
    result = startup.ratio(FREQUENCY, tank(LOSS - 4e-3), tank(LOSS))
    assert result["startup_ratio"] == pytest.approx(1.6, rel=0.01)
    assert result["pair_ms"] == pytest.approx(-4.0, rel=0.01)
    assert result["tank_ghz"] == pytest.approx(1 / (2 * np.pi * np.sqrt(L * C)) / 1e9, rel=0.002)


def test_a_tank_that_cannot_start():
    assert startup.ratio(FREQUENCY, tank(LOSS - 1e-3), tank(LOSS))["startup_ratio"] == pytest.approx(0.4, rel=0.01)


def test_swapped_runs_give_a_negative_ratio():
    assert startup.ratio(FREQUENCY, tank(LOSS), tank(LOSS - 1e-3))["startup_ratio"] < 0


def test_a_missing_input_fails():
    with pytest.raises(startup.StartupError):
        startup.ratio(FREQUENCY, tank(LOSS), np.array([]))
    broken = tank(LOSS)
    broken[100] = np.nan
    with pytest.raises(startup.StartupError, match="missing"):
        startup.ratio(FREQUENCY, tank(LOSS), broken)


def test_no_resonance_in_the_sweep_fails():
    low = FREQUENCY[:50]
    omega = 2 * np.pi * low
    with pytest.raises(startup.StartupError, match="0 resonances"):
        startup.ratio(low, 1 / (LOSS + 1j * (omega * C - 1 / (omega * L))), 1 / (LOSS + 1j * (omega * C - 1 / (omega * L))))
