"""Lock-edge search"""
import numpy as np
import pytest

from sneld import edges

LOW = 40.437e9
HIGH = 41.613e9
CENTRE = 41.0e9


def window(low=LOW, high=HIGH, calls=None):
    def locked(frequency):
        if calls is not None:
            calls.append(frequency)
        return low <= frequency <= high
    return locked


def test_both_edges_within_resolution():
    lower = edges.edge(window(), CENTRE - 0.46e9, CENTRE - 0.86e9)
    upper = edges.edge(window(), CENTRE + 0.46e9, CENTRE + 0.86e9)
    print(f"lower {lower}, upper {upper}")
    assert lower.unlocked < LOW <= lower.locked <= LOW + 50e6
    assert HIGH - 50e6 <= upper.locked <= HIGH < upper.unlocked
    assert abs(lower.locked - lower.unlocked) <= 50e6
    assert abs(upper.locked - upper.unlocked) <= 50e6
    assert lower.runs == upper.runs == 5


def test_narrow_window_moves_inside_end():
    calls = []
    found = edges.edge(window(41.2e9, HIGH, calls), CENTRE - 0.46e9, CENTRE - 0.86e9)
    print(f"{found}, tried {[f / 1e9 for f in calls]}")
    assert 41.2e9 <= found.locked <= 41.25e9 and found.unlocked < 41.2e9
    assert calls[:3] == pytest.approx([40.54e9, 40.74e9, 40.94e9])


def test_wide_window_moves_outside_end():
    found = edges.edge(window(high=42.1e9), CENTRE + 0.46e9, CENTRE + 0.86e9)
    print(found)
    assert 42.05e9 <= found.locked <= 42.1e9 < found.unlocked


def test_bracket_that_never_holds_fails():
    with pytest.raises(edges.EdgeError, match="still locked"):
        edges.edge(lambda frequency: True, CENTRE + 0.46e9, CENTRE + 0.86e9)
    with pytest.raises(edges.EdgeError, match="no lock found"):
        edges.edge(lambda frequency: False, CENTRE - 0.46e9, CENTRE - 0.86e9)


def test_failed_run_propagates():
    class Broken(RuntimeError):
        pass

    def locked(frequency):
        if frequency < 40.5e9:
            raise Broken("transient aborted")
        return True

    with pytest.raises(Broken, match="aborted"):
        edges.edge(locked, CENTRE - 0.46e9, CENTRE - 0.86e9)


def test_outrun_only_when_output_is_fast():
    time = np.linspace(0, 15e-9, 30001)
    fin = 40.575e9
    fast = edges.outrun(time, np.sin(2 * np.pi * 20.5e9 * time + 0.3), fin, 15e-9, 10)
    print(f"fast output at {fast / 1e9:.4f} GHz")
    assert fast == pytest.approx(20.5e9, rel=1e-4)
    assert edges.outrun(time, np.sin(np.pi * fin * time + 0.3), fin, 15e-9, 10) is None
    assert edges.outrun(time, np.sin(2 * np.pi * 20.0e9 * time + 0.3), fin, 15e-9, 10) is None


def test_outrun_refuses_short_or_dead_runs():
    time = np.linspace(0, 11e-9, 22001)
    assert edges.outrun(time, np.sin(2 * np.pi * 20.5e9 * time + 0.3), 40.575e9, 15e-9, 10) is None
    time = np.linspace(0, 15e-9, 30001)
    assert edges.outrun(time, np.sin(2 * np.pi * 2e9 * time + 0.3), 40.575e9, 15e-9, 10) is None
