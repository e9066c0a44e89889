#!/usr/bin/env python3
"""Sneld lock bench: one locked transient at the recorded setting"""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sneld import bench, lock, locked, measure, raw, setting, spice, wires  # noqa: E402


def report(result):
    for name in ("drift_deg", "swing_mv", "gate_mv", "power_mw", "stress_v", "bulk_v", "tank_mv",
                 "supply_ripple_mv", "vtune_ripple_mv", "cpu_s"):
        if name in result:
            print(f"{name} = {result[name]:.4g}")
    print(f"largest device voltage on {result['stress_where']}, largest to bulk on {result['bulk_where']}")


def plot_waves(plot, fin, path):
    """Plot the last 1 ns of the LO and the divided output, and the output's phase per cycle."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = bench.vector(plot, "time")
    source = bench.vector(plot, "v(inp)")
    output = bench.vector(plot, "v(outp)") - bench.vector(plot, "v(outn)")
    mixer = bench.vector(plot, "v(mgp)") - bench.vector(plot, "v(mgn)")
    late = time >= time[-1] - 1e-9
    figure, (waves, phase) = pyplot.subplots(2, 1, figsize=(7, 5.5))
    waves.plot(time[late] * 1e9, source[late], label="LO at INP")
    waves.plot(time[late] * 1e9, output[late], label="OUTP - OUTN")
    waves.plot(time[late] * 1e9, mixer[late], label="mixer gates")
    waves.set_xlabel("time (ns)")
    waves.set_ylabel("V")
    waves.legend(loc="upper right", fontsize=8)
    inputs = lock.rising(time, source - np.mean(source))
    outputs = lock.rising(time, output)
    pairs = [(t, (t - inputs[inputs <= t][-1]) * fin / 2 * 360) for t in outputs if np.any(inputs <= t)]
    phase.plot([t * 1e9 for t, _ in pairs], [value for _, value in pairs], ".")
    phase.set_xlabel("time (ns)")
    phase.set_ylabel("output crossing after LO crossing (deg)")
    figure.suptitle(f"Sneld locked at {fin / 1e9:.2f} GHz (extracted core, lock bench)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"plot written to {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write a PNG of the waves here")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--fin", type=float, default=os.environ.get("SIGNOFF_FIN"))
    parser.add_argument("--settings", default=os.environ.get("SIGNOFF_SETTINGS"),
                        help="corner whose recorded band and VTUNE are used (default: the running corner)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--wiring", choices=wires.COLUMNS,
                        help="put the layout's path table, at these values, in series on the core's tank paths")
    options = parser.parse_args()
    if not options.corner or options.fin is None:
        raise bench.BenchError("give --corner and --fin, or run under signoff")
    fin = float(options.fin)
    source = options.settings or options.corner
    spice.corner(source)
    name = f"{options.corner}_{fin / 1e9:.2f}" + ("" if source == options.corner else f"_from_{source}")
    name += f"_{options.wiring}" if options.wiring else ""
    folder = pathlib.Path(options.folder or ROOT / "build" / "lock" / name)
    vdd = bench.vdd_at(options.corner)

    # Take band and VTUNE from the settings corner, and the EMF from the running one
    chosen = setting.lookup(options.corner, fin)
    if source != options.corner:
        recorded = setting.lookup(source, fin)
        chosen.update(band=recorded["band"], vtune=recorded["vtune"])
    print(f"lock at {options.corner}, {fin / 1e9:.3f} GHz: band {chosen['band']}, "
          f"VTUNE {chosen['vtune']:.3f} V (recorded at {source}, {1e3 * setting.offset(source, fin):+.0f} MHz "
          f"off target), EMF {chosen['emf']:.3f} V, "
          f"{options.wiring or 'no'} wiring", flush=True)
    plot, cpu = bench.simulate(folder, options.corner, fin, **chosen, wiring=options.wiring)
    result = locked.figures(plot, fin, vdd)
    result["cpu_s"] = cpu
    report(result)
    if options.plot:
        plot_waves(plot, fin, options.plot)
    locked.gate_check(result)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, setting.SettingError, spice.SimulationError, lock.LockError,
            measure.MeasureError, raw.RawError) as problem:
        print(f"lock: {problem}", file=sys.stderr)
        sys.exit(1)
