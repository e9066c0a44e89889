#!/usr/bin/env python3
"""Sneld wake-up bench"""
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sneld import bench, measure, raw, setting, spice, wake  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--fin", type=float, default=os.environ.get("SIGNOFF_FIN"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if not options.corner or options.fin is None:
        raise wake.WakeError("give --corner and --fin, or run under signoff")
    fin = float(options.fin)
    folder = pathlib.Path(options.folder or ROOT / "build" / "wake" / f"{options.corner}_{fin / 1e9:.2f}")

    # Look up the recorded setting
    chosen = setting.lookup(options.corner, fin)
    print(f"wake at {options.corner}, {fin / 1e9:.3f} GHz: band {chosen['band']}, "
          f"VTUNE {chosen['vtune']:.3f} V, EMF {chosen['emf']:.3f} V", flush=True)

    # Simulate and measure
    plot, cpu = wake.simulate(folder, options.corner, fin, **chosen)
    result = wake.figures(plot, fin)
    print(f"settle_ns = {result['settle_ns']:.4g}")
    print(f"output_mv = {result['output_mv']:.4g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (setting.SettingError, spice.SimulationError, wake.WakeError, bench.BenchError,
            measure.MeasureError, raw.RawError) as problem:
        print(f"wake: {problem}", file=sys.stderr)
        sys.exit(1)
