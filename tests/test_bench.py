"""Testbench driver helpers"""
import numpy as np
import pytest

from sneld import bench


def test_vector_is_real():
    plot = {"time": np.array([0.0, 1e-12]), "v(outp)": np.array([0.5 + 0.25j, -0.5 + 0j])}
    assert np.array_equal(bench.vector(plot, "v(outp)"), [0.5, -0.5])


def test_missing_vector_fails():
    plot = {"time": np.array([0.0, 1e-12])}
    with pytest.raises(bench.BenchError, match="the raw file has no vector v\\(outn\\)"):
        bench.vector(plot, "v(outn)")


def test_setting_lines(tmp_path):
    bench.write_setting(tmp_path, {"band": 1, "vtune": 0.718, "emf": 0.581, "flo": 40.32e9, "stop": 1.5e-08})
    text = (tmp_path / "setting.spice").read_text()
    print(text, end="")
    assert text == ".param band=1\n.param vtune=0.718\n.param emf=0.581\n.param flo=40320000000.0\n.param stop=1.5e-08\n"
