"""Wake-up measure"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import wakes  # noqa: E402

from sneld import wake  # noqa: E402


def settle_ns(tmp_path, amplitude_ns, phase_ns, stop=wakes.STOP, drop=None):
    path = wakes.case(tmp_path / "wake.raw", amplitude_ns, phase_ns, stop, drop)
    value = wake.judge(path, wakes.EDGE, wakes.STOP) * 1e9
    print(f"amplitude at {amplitude_ns} ns, phase at {phase_ns} ns: settle_ns = {value:.3f}")
    return value


def test_known_settle_time(tmp_path):
    # 90% of a 6 ns linear ramp is reached 5.4 ns after the edge
    assert settle_ns(tmp_path, 6.0, 0.5) == pytest.approx(5.4, abs=0.1)


def test_late_amplitude_early_phase(tmp_path):
    assert settle_ns(tmp_path, 7.0, 2.0) == pytest.approx(6.3, abs=0.1)


def test_late_phase_early_amplitude(tmp_path):
    # 10 of 90 degrees is left 8/9 of the way down a 4.5 ns fall
    assert settle_ns(tmp_path, 1.0, 4.5) == pytest.approx(4.0, abs=0.1)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(wake.WakeError, match="no vector"):
        settle_ns(tmp_path, 6.0, 0.5, drop="v(outn)")


def test_short_run_fails(tmp_path):
    with pytest.raises(wake.WakeError, match="ends at 20.000 ns of 25.000 ns"):
        settle_ns(tmp_path, 6.0, 0.5, stop=20e-9)
