"""Lock detector"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import waves  # noqa: E402

from sneld import lock, raw  # noqa: E402


def measure(tmp_path, kind, stop=waves.STOP):
    path = waves.case(tmp_path / f"{kind}.raw", kind, stop)
    return lock.judge(path, waves.FIN, waves.STOP)


@pytest.mark.parametrize("kind", ["clean", "inverted"])
def test_locked_waves_pass(tmp_path, kind):
    assert measure(tmp_path, kind) < 1.0


@pytest.mark.parametrize("kind,least", [("skip", 300), ("drift", 90), ("jump", 170)])
def test_unlocked_waves_fail(tmp_path, kind, least):
    assert measure(tmp_path, kind) > least


def test_truncated_raw_fails(tmp_path):
    with pytest.raises(raw.RawError, match="truncated"):
        measure(tmp_path, "truncated")


def test_short_transient_fails(tmp_path):
    with pytest.raises(lock.LockError, match="11.000 ns of 15.000 ns"):
        measure(tmp_path, "clean", stop=11e-9)
