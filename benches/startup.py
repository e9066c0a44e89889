#!/usr/bin/env python3
"""Sneld start-up bench: small-signal ratio of the wired core"""
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sneld import bench, raw, spice, startup, wires  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "startup.sp"


def impedance(plot):
    return plot["frequency"].real, plot["v(xdut.tankp)"] - plot["v(xdut.tankn)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--band", type=float, default=os.environ.get("SIGNOFF_BAND"))
    parser.add_argument("--wiring", choices=wires.COLUMNS, default="high",
                        help="values of the layout's path table put in series on the tank paths")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if not options.corner or options.band is None:
        raise bench.BenchError("give --corner and --band, or run under signoff")
    band = int(float(options.band))
    if band not in range(4):
        raise bench.BenchError(f"band {band} is not 0 to 3")
    folder = pathlib.Path(options.folder or ROOT / "build" / "startup" / f"{options.corner}_b{band}_{options.wiring}")

    # Sweep the tank with the pair on and with its tail off
    print(f"start-up at {options.corner}, band {band}, VTUNE at VDD/2, {options.wiring} wiring", flush=True)
    core.bench_files(folder, options.corner, band, 0, options.wiring)
    plot, cpu = bench.run_deck(folder, DECK)
    frequency, running = impedance(plot)
    quiet_frequency, quiet = impedance(raw.read(folder / "startup_off.raw"))
    if len(quiet_frequency) != len(frequency) or (quiet_frequency != frequency).any():
        raise bench.BenchError("the two sweeps have different frequencies")

    # Judge the ratio at the running tank's resonance
    result = startup.ratio(frequency, running, quiet)
    print(f"resonance {result['tank_ghz']:.3f} GHz: loss {result['loss_ms']:.3f} mS with the tail off, "
          f"pair {result['pair_ms']:.3f} mS", flush=True)
    for name in ("startup_ratio", "tank_ghz", "loss_ms", "pair_ms"):
        print(f"{name} = {result[name]:.4g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, spice.SimulationError, startup.StartupError, raw.RawError) as problem:
        print(f"startup: {problem}", file=sys.stderr)
        sys.exit(1)
