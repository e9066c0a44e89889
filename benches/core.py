#!/usr/bin/env python3
"""Sneld core bench: free-running tank swing and frequency"""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sneld import bench, lock, locked, measure, raw, spice, wires  # noqa: E402
from sneld.bench import BenchError, vector  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "core.sp"
STOP = 12e-9
SPAN = 1e-9
SETTLE = 0.02
STARTED_MV = 20.0


def bench_files(folder, corner, band, stop, wiring=None):
    """Write the deck's includes, taking the core from signoff and the fixture from ip/."""
    folder = pathlib.Path(folder)
    cells = spice.bench_files(folder, corner, wiring=wiring)
    given = os.environ.get("SIGNOFF_NETLIST")
    if given and os.environ.get("SIGNOFF_HEADER"):
        # Add the fixture cells that the given netlist lacks; it holds the drawn sneld_core.
        have = spice.defined(given)
        extra = [cell for cell in spice.CELLS if cell not in have]
        text = f".include {cells}\n" + "".join(f".include {spice.IP / cell}.sp\n" for cell in extra)
        (folder / "netlist.spice").write_text(text)
        levels = [level for level in spice.LEVELS if level not in have]
        (folder / "top.spice").write_text("".join(f".include {spice.IP / level}.sp\n" for level in levels))
    bench.write_setting(folder, {"band": band, "stop": stop})


def simulate(folder, corner, band, stop=STOP, wiring=None):
    """Run the core deck once in folder and return its plot and CPU seconds."""
    bench_files(folder, corner, band, stop, wiring)
    return bench.run_deck(folder, DECK)


def whole_cycles(crossings, start, stop):
    """First and last rising crossing inside a window, a whole number of cycles apart."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < 4:
        raise BenchError(f"fewer than four rising crossings from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return inside[0], inside[-1], len(inside) - 1


def settled(time, tank, stop):
    """Swing of the last ns and of the ns before it, each over whole cycles."""
    crossings = lock.rising(time, tank)
    first, last, cycles = whole_cycles(crossings, stop - SPAN, stop)
    frequency = cycles / (last - first)
    late = measure.component(time, tank, frequency, first, last)
    first, last, _ = whole_cycles(crossings, stop - 2 * SPAN, stop - SPAN)
    early = measure.component(time, tank, frequency, first, last)
    return late, early, frequency


def stress(plot, start, stop):
    """Largest device voltage and 2f ripple on the macro's VDD over the last ns."""
    pairs, _ = locked.stress_pairs(plot)
    time = vector(plot, "time")
    where, volts = measure.largest(time, start, stop, pairs)
    inside = measure.window(time, start, stop)
    supply = vector(plot, "v(vdd)")[inside]
    return where, volts, float(np.max(np.abs(supply - np.mean(supply))))


def figures(plot, stop=STOP):
    time = vector(plot, "time")
    if not lock.reaches(time, stop):
        raise BenchError(f"transient ends at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    tank = vector(plot, "v(xdut.tankp)") - vector(plot, "v(xdut.tankn)")
    noise = 1e3 * float(np.max(np.abs(tank[time >= stop - SPAN])))
    if noise < STARTED_MV:
        raise BenchError(f"the tank did not start: {noise:.2f} mV peak in the last ns")
    late, early, frequency = settled(time, tank, stop)
    result = {"swing_mv": 1e3 * late, "before_mv": 1e3 * early, "free_ghz": frequency / 1e9}
    result["change_pct"] = 100 * (late - early) / late
    result["stress_where"], result["stress_v"], ripple = stress(plot, stop - SPAN, stop)
    result["ripple_mv"] = 1e3 * ripple
    vtune = vector(plot, "v(vtune)")[time >= stop - SPAN]
    peak = max(np.max(vector(plot, "v(xdut.tankp)")[time >= stop - SPAN]),
               np.max(vector(plot, "v(xdut.tankn)")[time >= stop - SPAN]))
    result["varactor_v"] = float(peak - np.min(vtune))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--band", type=float, default=os.environ.get("SIGNOFF_BAND"))
    parser.add_argument("--stop", type=float, default=STOP, help="transient length in s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--wiring", choices=wires.COLUMNS,
                        help="put the layout's path table, at these values, in series on the core's tank paths")
    options = parser.parse_args()
    if not options.corner or options.band is None:
        raise BenchError("give --corner and --band, or run under signoff")
    band = int(float(options.band))
    if band not in range(4):
        raise BenchError(f"band {band} is not 0 to 3")
    wired = f"_{options.wiring}" if options.wiring else ""
    folder = pathlib.Path(options.folder or ROOT / "build" / "core" / f"{options.corner}_b{band}{wired}")

    # Simulate
    print(f"core at {options.corner}, band {band}, VTUNE at VDD/2, {options.stop * 1e9:.1f} ns, "
          f"{options.wiring or 'no'} wiring", flush=True)
    plot, cpu = simulate(folder, options.corner, band, options.stop, options.wiring)

    # Measure and judge settling
    result = figures(plot, options.stop)
    print(f"swing {result['before_mv']:.1f} mV then {result['swing_mv']:.1f} mV over the last two ns "
          f"({result['change_pct']:+.2f}%)", flush=True)
    print(f"largest device voltage {result['stress_v']:.3f} V on {result['stress_where']}, "
          f"varactor peak {result['varactor_v']:.3f} V")
    if abs(result["change_pct"]) > 100 * SETTLE:
        raise BenchError(f"the swing has not settled by {options.stop * 1e9:.1f} ns "
                         f"({result['change_pct']:+.2f}% in the last ns), so no figure is given")
    for name in ("swing_mv", "free_ghz", "stress_v", "ripple_mv", "cpu_s"):
        value = cpu if name == "cpu_s" else result[name]
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, measure.MeasureError, raw.RawError) as problem:
        print(f"core: {problem}", file=sys.stderr)
        sys.exit(1)
