"""Merged extraction fingers"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import fingers  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("XM")}


def field(line, key):
    return next(word.split("=", 1)[1] for word in line.split() if word.startswith(key + "="))


def test_three_fingers_become_one_with_three_copies():
    merged, count = fingers.merge(CASE.read_text())
    assert count == 3
    pair = next(line for line in devices(merged).values() if "rfmode=1" in line and "w=2u" in line)
    assert field(pair, "m") == "3" and field(pair, "w") == "2u"
    # drain A collects 0.38 + 0.38 (finger X1 is swapped) + 0.38 pF, shared over three copies
    assert fingers.number(field(pair, "ad")) == pytest.approx(0.38e-12)
    assert fingers.number(field(pair, "as")) == pytest.approx((0.68 + 0.38 + 0.38) / 3 * 1e-12)


def test_other_width_stays_apart_and_other_lines_stay():
    merged, _ = fingers.merge(CASE.read_text())
    assert any(field(line, "w") == "1u" and field(line, "m") == "1" for line in devices(merged).values())
    assert "X5 A T VSS rppd" in merged and "C0 A T 1.5f" in merged


def test_dummy_areas_are_not_counted_twice():
    merged, _ = fingers.merge(CASE.read_text())
    dummy = next(line for line in devices(merged).values() if line.split()[1:4] == ["T", "T", "T"])
    assert fingers.number(field(dummy, "ad")) == pytest.approx(1e-12)


def test_a_finger_count_already_set_fails():
    with pytest.raises(fingers.MergeError):
        fingers.merge("X0 A B T VSS sg13_lv_nmos w=2u l=0.13u ng=2\n")


def test_a_garbled_value_fails():
    with pytest.raises(fingers.MergeError):
        fingers.merge("X0 A B T VSS sg13_lv_nmos w=2q l=0.13u ad=x\n")
