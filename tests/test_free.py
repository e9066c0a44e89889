"""Free-running sweep points"""
import numpy as np
import pytest

from sneld import free, measure

FREQUENCY = 20e9
STOP = 6e-9


def tank(envelope):
    time = np.linspace(0, STOP, 60001)
    wave = envelope(time) * np.sin(2 * np.pi * FREQUENCY * time)
    return time, 1.2 + wave / 2, 1.2 - wave / 2


def test_settled_point_gives_its_frequency_and_swing():
    time, p, n = tank(lambda t: 0.5 * np.ones_like(t))
    point = free.judge(time, p, n, STOP)
    assert point["settled"]
    assert point["free_ghz"] == pytest.approx(20.0, rel=1e-4)
    assert point["swing_v"] == pytest.approx(0.5, rel=1e-3)
    assert point["peak_v"] == pytest.approx(1.45, abs=1e-3)


def test_growing_point_is_refused():
    time, p, n = tank(lambda t: 0.01 * np.exp(t / 1.2e-9))
    assert not free.judge(time, p, n, STOP)["settled"]


def test_flat_tank_fails():
    time = np.linspace(0, STOP, 6001)
    flat = np.full_like(time, 1.2)
    with pytest.raises(measure.MeasureError):
        free.judge(time, flat, flat, STOP)


def point(band, vtune, ghz, usable=True):
    return {"band": band, "vtune": vtune, "free_ghz": ghz, "usable": usable}


def test_choose_interpolates_between_neighbours():
    sweep = [point(1, 0.3, 19.6), point(1, 0.6, 20.0), point(1, 0.9, 20.4)]
    assert free.choose(sweep, 20.2) == (1, 0.75)


def test_choose_never_bridges_a_refused_point():
    sweep = [point(1, 0.3, 19.6), point(1, 0.6, 20.0, usable=False), point(1, 0.9, 20.4)]
    assert free.choose(sweep, 20.2) is None


def test_choose_prefers_the_middle_of_a_span():
    sweep = [point(0, 0.3, 19.0), point(0, 0.6, 19.5), point(0, 0.9, 20.1),
             point(1, 0.3, 19.9), point(1, 0.6, 20.3), point(1, 0.9, 20.7)]
    assert free.choose(sweep, 20.0)[0] == 1
    assert free.choose(sweep, 19.2)[0] == 0


def test_choose_takes_a_band_end_just_short_of_the_target():
    sweep = [point(1, 0.9, 20.20), point(1, 1.08, 20.247), point(2, 0.135, 20.269), point(2, 0.3, 20.34)]
    assert free.choose(sweep, 20.25) == (1, 1.08)


def test_choose_refuses_a_gap_wider_than_the_edge():
    sweep = [point(1, 0.9, 20.10), point(1, 1.08, 20.15), point(2, 0.135, 20.35), point(2, 0.3, 20.40)]
    assert free.choose(sweep, 20.25) is None


def test_offset_of_a_band_end():
    sweep = [point(1, 0.6, 20.1), point(1, 0.9, 20.3), point(1, 1.08, 20.4)]
    assert free.offset(sweep, 1, 1.08, 20.55) == pytest.approx(0.15)
    assert free.offset(sweep, 1, 0.75, 20.2) == pytest.approx(0.0)
    assert free.choose(sweep, 20.55, edge_ghz=0.1) is None
    assert free.choose(sweep, 20.55, edge_ghz=0.2) == (1, 1.08)
