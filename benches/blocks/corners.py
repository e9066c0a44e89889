#!/usr/bin/env python3
"""Run the bias and buffer block benches over the corners."""
import argparse
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import spice  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def run(bench, corner, name, params):
    """Run one bench at one corner in its own folder and return its measures."""
    folder = ROOT / "build" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header(corner))
    (folder / "case.inc").write_text("".join(f".param {k}={v}\n" for k, v in params.items()))
    deck = folder / f"{bench}.sp"
    shutil.copy(BENCHES / f"{bench}.sp", deck)
    text = spice.run(deck.name, folder)
    values = {key: float(value) for key, value in MEASURE.findall(text)}
    if "failed" in text.lower():
        failed = [line for line in text.splitlines() if "failed" in line.lower()]
        raise spice.SimulationError(f"{bench} {name}: {failed[0]}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bias", "buffer"])
    parser.add_argument("--corner", action="append")
    args = parser.parse_args()

    corners = args.corner or ["tt", "ss_cold", "ss_hot", "ff_hot"]
    if args.bench == "bias":
        for corner in corners:
            print(f"running bias at {corner}", flush=True)
            v = run("bias", corner, corner, {"pd": 0})
            print(f"  tail {v['tail_final'] * 1e3:.3f} mA, with ripple {v['tail_ripple'] * 1e3:.3f} mA, "
                  f"at 0.3/0.4/0.5/0.6 V {v['tail_0v3'] * 1e3:.3f}/{v['tail_0v4'] * 1e3:.3f}/"
                  f"{v['tail_0v5'] * 1e3:.3f}/{v['tail_0v6'] * 1e3:.3f} mA")
            print(f"  BBIAS {v['bbias_final']:.3f} V, buffer source {v['gate_final']:.3f} V, "
                  f"reference branch {(v['reference_vdd'] + spice.corner(corner)['params']['iref']) * 1e6:.0f} uA")
            print(f"  settled to 2% after EN: tail {(v['tail_settled'] - 2e-9) * 1e9:.2f} ns, "
                  f"BBIAS {(v['bbias_settled'] - 2e-9) * 1e9:.2f} ns, "
                  f"buffer source {(v['gate_settled'] - 2e-9) * 1e9:.2f} ns")
            print(f"  ripple pp: tail gate {v['tgate_pp'] * 1e3:.2f} mV, diode {v['ibias_pp'] * 1e3:.2f} mV, "
                  f"BBIAS {v['bbias_pp'] * 1e3:.3f} mV", flush=True)
        print("running power-down at ff_hot", flush=True)
        v = run("bias", "ff_hot", "ff_hot_sleep", {"pd": 1})
        print(f"  bias VDD {v['sleep_bias_vdd'] * 1e6:.4f} uA, tail {v['sleep_tail'] * 1e6:.4f} uA, "
              f"buffer VDD {v['sleep_buffer_vdd'] * 1e6:.4f} uA")
        return

    for corner in corners:
        for amplitude in (0.28, 0.5):
            for frequency in (19.25e9, 21.75e9):
                name = f"{corner}_{int(amplitude * 1000)}mv_{frequency / 1e9:.2f}g"
                print(f"running buffer at {name}", flush=True)
                v = run("buffer", corner, name, {"amp": amplitude, "fout": frequency})
                print(f"  mixer gates {v['mixer_peak'] * 1e3:.1f} mV peak differential, "
                      f"supply {v['supply'] * 1e3:.3f} mA, tank load {v['tank_cap'] * 1e15:.1f} fF "
                      f"and {v['tank_res']:.0f} ohm", flush=True)
                print(f"  drain {v['drain_min']:.3f} to {v['drain_max']:.3f} V, gate max {v['gate_max']:.3f} V, "
                      f"gate-drain {v['gate_drain_max']:.3f} V, drain-gate {v['drain_gate_max']:.3f} V",
                      flush=True)


if __name__ == "__main__":
    main()
