"""gm/ID table reader"""
import numpy as np
import pytest

from sneld import gmid, raw

PROBE = "@n.xm.nsg13_lv_nmos"


def write_raw(path, vectors, cut=0):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: known answer", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype(np.float64).tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + data[:len(data) - cut])


def square_law(tmp_path, cut=0):
    # Build a square-law device: ID = k (VGS - VT)^2 over 10 um, so gm/ID = 2 / (VGS - VT)
    vgs = np.tile(np.linspace(0.45, 1.2, 76), 4)
    overdrive = vgs - 0.4
    ids = 2e-3 * overdrive ** 2
    vectors = {"v(v-sweep)": vgs, f"i({PROBE}[ids])": ids, f"{PROBE}[gm]": 4e-3 * overdrive,
               f"{PROBE}[gds]": ids / 10, f"{PROBE}[cgg]": np.full_like(vgs, 20e-15),
               f"{PROBE}[cdd]": np.full_like(vgs, 8e-15)}
    path = tmp_path / "nmos_130n.raw"
    write_raw(path, vectors, cut)
    return path


def test_known_answer(tmp_path):
    table = gmid.Table(square_law(tmp_path))
    # Check gm/ID 10 at an overdrive of 0.2 V: 80 uA in 10 um
    assert table.at(10, "id_w") == pytest.approx(8.0, rel=0.01)
    assert table.at(10, "gm_gds") == pytest.approx(100.0, rel=0.01)
    assert table.at(10, "ft") == pytest.approx(0.8e-3 / (2 * np.pi * 20e-15), rel=0.01)
    assert table.at(10, "cgg_w") == pytest.approx(2e-9, rel=1e-6)


def test_worst_in_both_orders():
    assert gmid.worst({"tt": 2.0, "ss_hot": 1.0}) == ("ss_hot", 1.0)
    assert gmid.worst({"ss_hot": 1.0, "tt": 2.0}) == ("ss_hot", 1.0)
    assert gmid.worst({"tt": 2.0, "ff_hot": 3.0}, figure_is_low_bad=False) == ("ff_hot", 3.0)
    assert gmid.worst({"ff_hot": 3.0, "tt": 2.0}, figure_is_low_bad=False) == ("ff_hot", 3.0)


def test_truncated_raw_fails(tmp_path):
    with pytest.raises(raw.RawError, match="truncated"):
        gmid.Table(square_law(tmp_path, cut=100))


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "nmos_130n.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n\x00\x01")
    with pytest.raises(raw.RawError):
        gmid.Table(path)


def test_outside_range_fails(tmp_path):
    table = gmid.Table(square_law(tmp_path))
    with pytest.raises(gmid.TableError, match="outside"):
        table.at(50, "id_w")
