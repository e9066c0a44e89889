#!/usr/bin/env python3
"""Sneld lock bench: one locked transient at the recorded setting"""
import argparse
import os
import pathlib
import resource
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sneld import lock, measure, raw, setting, spice  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "lock.sp"
STOP = 15e-9
GATE_MV = 400.0
GATE_TOLERANCE = 0.05


class BenchError(RuntimeError):
    pass


def simulate(folder, corner, fin, band, vtune, emf, stop=STOP, deck=DECK):
    """Run the lock deck once in folder and return its last plot and CPU seconds."""
    folder = pathlib.Path(folder)
    spice.bench_files(folder, corner, fin)
    (folder / "setting.spice").write_text(
        f".param band={band}\n.param vtune={vtune}\n.param emf={emf}\n.param flo={fin}\n.param stop={stop}\n")
    shutil.copy(deck, folder / deck.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck.name, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return raw.read(folder / f"{deck.stem}.raw"), cpu


def vector(plot, name):
    try:
        return np.real(plot[name])
    except KeyError:
        raise BenchError(f"the raw file has no vector {name}") from None


def stress_pairs(plot):
    """Terminal pairs of every thin-oxide device of the core and buffer."""
    v = {name: vector(plot, f"v({name})") for name in (
        "xdut.tankp", "xdut.tankn", "xdut.tail", "xdut.gate", "vtune",
        "xdut.xbuffer.gatep", "xdut.xbuffer.gaten", "outp", "outn")}
    ground = np.zeros_like(v["vtune"])
    tp, tn = v["xdut.tankp"], v["xdut.tankn"]
    pairs = [
        ("pair drain-source", tp, v["xdut.tail"]), ("pair drain-source", tn, v["xdut.tail"]),
        ("pair gate-drain", tp, tn),
        ("switch gate-source", v["xdut.gate"], tn), ("switch gate-drain", v["xdut.gate"], tp),
        ("varactor gate-channel", tp, v["vtune"]), ("varactor gate-channel", tn, v["vtune"]),
        ("buffer gate-drain", v["xdut.xbuffer.gatep"], v["outp"]),
        ("buffer gate-drain", v["xdut.xbuffer.gaten"], v["outn"]),
        ("buffer drain-source", v["outp"], ground), ("buffer drain-source", v["outn"], ground),
        ("buffer gate-source", v["xdut.xbuffer.gatep"], ground),
        ("buffer gate-source", v["xdut.xbuffer.gaten"], ground),
    ]
    bank = {name: vector(plot, f"v(xdut.xcore.xtuning_{name})")
            for name in ("p0", "n0", "g0", "p1a", "n1a", "p1b", "n1b", "g1")}
    for drain, source, gate in (("p0", "n0", "g0"), ("p1a", "n1a", "g1"), ("p1b", "n1b", "g1")):
        pairs += [("bank gate-drain", bank[drain], bank[gate]),
                  ("bank gate-source", bank[source], bank[gate]),
                  ("bank drain-source", bank[drain], bank[source])]
    bulk = [("tank to bulk", tp, ground), ("tank to bulk", tn, ground),
            ("gate to bulk", v["xdut.gate"], ground)]
    bulk += [("bank node to bulk", bank[name], ground) for name in ("p0", "n0", "p1a", "n1a", "p1b", "n1b")]
    return pairs, bulk


def figures(plot, fin, vdd, stop=STOP):
    """Judge lock and measure the bench's figures over the last 100 output cycles."""
    time = vector(plot, "time")
    output = vector(plot, "v(outp)") - vector(plot, "v(outn)")
    result = {"drift_deg": lock.drift(time, vector(plot, "v(inp)"), output, fin, stop)}
    start = time[-1] - lock.CYCLES * 2 / fin
    mixer = vector(plot, "v(mgp)") - vector(plot, "v(mgn)")
    result["swing_mv"] = 1e3 * measure.component(time, mixer, fin / 2, start, time[-1])
    result["gate_mv"] = 1e3 * measure.component(time, vector(plot, "v(xdut.gate)"), fin, start, time[-1])
    result["power_mw"] = -1e3 * vdd * measure.mean(time, vector(plot, "i(vsupply)"), start, time[-1])
    result["supply_ripple_mv"] = 1e3 * measure.component(time, vector(plot, "v(vdd)"), fin, start, time[-1])
    result["vtune_ripple_mv"] = 1e3 * measure.spread(time, vector(plot, "v(vtune)"), start, time[-1])
    tank = vector(plot, "v(xdut.tankp)") - vector(plot, "v(xdut.tankn)")
    result["tank_mv"] = 1e3 * measure.component(time, tank, fin / 2, start, time[-1])
    pairs, bulk = stress_pairs(plot)
    result["stress_where"], result["stress_v"] = measure.largest(time, start, time[-1], pairs)
    result["bulk_where"], result["bulk_v"] = measure.largest(time, start, time[-1], bulk)
    return result


def report(result):
    for name in ("drift_deg", "swing_mv", "gate_mv", "power_mw", "stress_v", "bulk_v", "tank_mv",
                 "supply_ripple_mv", "vtune_ripple_mv", "cpu_s"):
        if name in result:
            print(f"{name} = {result[name]:.4g}")
    print(f"largest device voltage on {result['stress_where']}, largest to bulk on {result['bulk_where']}")


def vdd_at(corner):
    """Supply of a corner, as signoff sets it or from the limits and crossings files."""
    return float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])


def gate_check(result):
    error = abs(result["gate_mv"] - GATE_MV) / GATE_MV
    if error > GATE_TOLERANCE:
        raise BenchError(f"gate amplitude {result['gate_mv']:.1f} mV is {100 * error:.1f}% off {GATE_MV:.0f} mV; "
                         "the recorded EMF no longer fits this circuit")


def plot_waves(plot, fin, path):
    """Plot the last 1 ns of the LO and the divided output, and the output's phase per cycle."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = vector(plot, "time")
    source = vector(plot, "v(inp)")
    output = vector(plot, "v(outp)") - vector(plot, "v(outn)")
    mixer = vector(plot, "v(mgp)") - vector(plot, "v(mgn)")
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
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if not options.corner or options.fin is None:
        raise BenchError("give --corner and --fin, or run under signoff")
    fin = float(options.fin)
    folder = pathlib.Path(options.folder or ROOT / "build" / "lock" / f"{options.corner}_{fin / 1e9:.2f}")
    vdd = vdd_at(options.corner)

    chosen = setting.lookup(options.corner, fin)
    print(f"lock at {options.corner}, {fin / 1e9:.3f} GHz: band {chosen['band']}, "
          f"VTUNE {chosen['vtune']:.3f} V, EMF {chosen['emf']:.3f} V", flush=True)
    plot, cpu = simulate(folder, options.corner, fin, **chosen)
    result = figures(plot, fin, vdd)
    result["cpu_s"] = cpu
    report(result)
    if options.plot:
        plot_waves(plot, fin, options.plot)
    gate_check(result)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, setting.SettingError, spice.SimulationError, lock.LockError,
            measure.MeasureError, raw.RawError) as problem:
        print(f"lock: {problem}", file=sys.stderr)
        sys.exit(1)
