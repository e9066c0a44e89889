"""Waveform measures"""
import numpy as np
import pytest

from sneld import measure

FREQUENCY = 20e9


def wave(amplitude=0.35, frequency=FREQUENCY, offset=1.2, stop=2e-9, points=20001):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def test_component_returns_the_peak():
    time, values = wave()
    assert measure.component(time, values, FREQUENCY, 0.5e-9, 2e-9) == pytest.approx(0.35, rel=1e-3)


def test_component_ignores_another_frequency():
    time, values = wave(frequency=2 * FREQUENCY)
    assert measure.component(time, values, FREQUENCY, 0.5e-9, 2e-9) < 0.01


def test_frequency_of_a_sine():
    time, values = wave(offset=0)
    assert measure.frequency(time, values, 0.5e-9, 2e-9) == pytest.approx(FREQUENCY, rel=1e-4)


def test_mean_of_a_sine_is_its_offset():
    time, values = wave()
    assert measure.mean(time, values, 0.5e-9, 2e-9) == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_largest_picks_the_worst_in_either_order(order):
    time, _ = wave()
    ground = np.zeros_like(time)
    pairs = [("first", ground + order[0], ground), ("second", ground + order[1], ground)]
    name, value = measure.largest(time, 0.5e-9, 2e-9, pairs)
    assert value == pytest.approx(0.9)
    assert name == ("second" if order[1] > order[0] else "first")


def test_window_past_the_run_fails():
    time, values = wave()
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.component(time, values, FREQUENCY, 1e-9, 3e-9)


def test_flat_wave_has_no_frequency():
    time, values = wave(amplitude=0)
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.frequency(time, values - 1.2 + 1e-3, 0.5e-9, 2e-9)


def test_spread_is_peak_to_peak():
    time, values = wave(amplitude=0.015)
    assert measure.spread(time, values, 0.5e-9, 2e-9) == pytest.approx(0.030, rel=1e-3)


def test_spread_outside_the_run_fails():
    time, values = wave()
    with pytest.raises(measure.MeasureError):
        measure.spread(time, values, 0.5e-9, 3e-9)


def test_settled_sine_counts():
    time, values = wave(stop=4e-9, points=40001)
    amplitude, steady = measure.settled(time, values, FREQUENCY, 4e-9)
    assert steady and amplitude == pytest.approx(0.35, rel=1e-3)


def test_growing_sine_is_refused():
    time = np.linspace(0, 4e-9, 40001)
    growing = 0.01 * np.exp(time / 2e-9) * np.sin(2 * np.pi * FREQUENCY * time)
    amplitude, steady = measure.settled(time, growing, FREQUENCY, 4e-9)
    assert not steady and amplitude == pytest.approx(0.01 * np.exp(1.75), rel=0.05)


def test_settled_without_swing_fails():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(measure.MeasureError):
        measure.settled(time, np.zeros_like(time), FREQUENCY, 4e-9)
