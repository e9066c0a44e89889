#!/usr/bin/env python3
"""Sneld lock-range bench"""
import argparse
import json
import os
import pathlib
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lock  # noqa: E402
from sneld import edges, measure, raw, setting, spice  # noqa: E402
from sneld.lock import LockError  # noqa: E402

TARGET_GHZ = 20.5
HALF_RANGE = 0.66e9
SPREAD = 0.2e9
DRIFT_DEG = 10.0


class BenchError(RuntimeError):
    pass


def search(options):
    """Find one edge in this process, one ngspice run at a time."""
    folder = pathlib.Path(options.folder)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(options.corner)["vdd"])
    centre = 2 * options.free * 1e9
    sign = -1.0 if options.edge == "low" else 1.0
    cpu = 0.0

    def locked(fin):
        nonlocal cpu
        run = folder / f"{options.edge}_{fin / 1e9:.4f}"
        plot, seconds = lock.simulate(run, options.corner, fin, options.band, options.vtune,
                                      options.emf)
        cpu += seconds

        # judge lock
        try:
            result = lock.figures(plot, fin, vdd)
        except LockError:
            rate = edges.outrun(lock.vector(plot, "time"),
                                lock.vector(plot, "v(outp)") - lock.vector(plot, "v(outn)"),
                                fin, lock.STOP, DRIFT_DEG)
            if rate is None:
                raise
            print(f"{options.edge} edge, {fin / 1e9:.4f} GHz: unlocked, output at {rate / 1e9:.4f} GHz "
                  f"outruns the input, {seconds:.0f} s", file=sys.stderr, flush=True)
            return False
        answer = result["drift_deg"] <= DRIFT_DEG
        tank = f", tank {result['tank_mv']:.0f} mV" if answer else ""
        print(f"{options.edge} edge, {fin / 1e9:.4f} GHz: {'locked' if answer else 'unlocked'}, "
              f"drift {result['drift_deg']:.1f} deg, gate {result['gate_mv']:.0f} mV{tank}, "
              f"{seconds:.0f} s", file=sys.stderr, flush=True)
        if answer:
            lock.gate_check(result)
        return answer

    found = edges.edge(locked, centre + sign * (HALF_RANGE - SPREAD), centre + sign * (HALF_RANGE + SPREAD))
    print(json.dumps({"locked": found.locked, "unlocked": found.unlocked, "runs": found.runs, "cpu": cpu}))
    return 0


def start(options, edge, folder, band, vtune, free, emf):
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--edge", edge, "--corner", options.corner,
               "--folder", str(folder / edge), "--band", str(band), "--vtune", str(vtune),
               "--free", str(free), "--emf", str(emf)]
    return subprocess.Popen(command, stdout=subprocess.PIPE, text=True, start_new_session=True)


def stop(process):
    """End a worker and its ngspice run, which share the worker's own process group."""
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--edge", choices=["low", "high"], help=argparse.SUPPRESS)
    for name in ("band", "vtune", "free", "emf"):
        parser.add_argument(f"--{name}", type=float, help=argparse.SUPPRESS)
    options = parser.parse_args()
    if not options.corner:
        raise BenchError("give --corner, or run under signoff")
    if options.edge:
        options.band = int(options.band)
        return search(options)
    folder = pathlib.Path(options.folder or ROOT / "build" / "lockrange" / options.corner)

    # pick the setting
    chosen = setting.nearest(options.corner, TARGET_GHZ)
    band, vtune, free, emf = chosen["band"], chosen["vtune"], chosen["free_ghz"], chosen["emf"]
    print(f"lockrange at {options.corner}: band {band}, VTUNE {vtune:.3f} V, free-running {free:.4f} GHz, "
          f"EMF {emf:.4f} V (recorded for {chosen['emf_fin_ghz']:.3f} GHz)", flush=True)

    # search both edges in parallel
    workers = {edge: start(options, edge, folder, band, vtune, free, emf) for edge in ("low", "high")}
    results = {}
    try:
        while len(results) < len(workers):
            for edge, process in workers.items():
                if edge in results or process.poll() is None:
                    continue
                output = process.stdout.read()
                if process.returncode != 0:
                    raise BenchError(f"the {edge} edge search failed (exit {process.returncode})")
                results[edge] = json.loads(output.strip().splitlines()[-1])
            time.sleep(1)
    finally:
        for process in workers.values():
            stop(process)

    # report from the locked ends
    low, high = results["low"], results["high"]
    print(f"low edge between {low['unlocked'] / 1e9:.4f} (unlocked) and {low['locked'] / 1e9:.4f} GHz (locked); "
          f"high edge between {high['locked'] / 1e9:.4f} (locked) and {high['unlocked'] / 1e9:.4f} GHz (unlocked)")
    print(f"range_ghz = {(high['locked'] - low['locked']) / 1e9:.4f}")
    print(f"low_ghz = {low['locked'] / 1e9:.4f}")
    print(f"high_ghz = {high['locked'] / 1e9:.4f}")
    print(f"free_ghz = {free:.4f}")
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.3f}")
    print(f"emf_v = {emf:.4f}")
    print(f"runs = {low['runs'] + high['runs']}")
    print(f"cpu_s = {low['cpu'] + high['cpu']:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, edges.EdgeError, setting.SettingError, spice.SimulationError, LockError,
            lock.BenchError, measure.MeasureError, raw.RawError) as problem:
        print(f"lockrange: {problem}", file=sys.stderr)
        sys.exit(1)
