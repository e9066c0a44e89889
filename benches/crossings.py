#!/usr/bin/env python3
"""Sneld crossing runs"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sneld import bench, locked, setting, spice, wake  # noqa: E402

LOCK_GHZ = (38.5, 43.5)
WAKE_GHZ = 38.88
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def crossings():
    return [entry["name"] for entry in tomllib.loads(spice.CROSSINGS.read_text())["corner"]]


def run_lock(corner, ghz):
    folder = ROOT / "build" / "crossings" / corner / f"lock_{ghz:.2f}"
    chosen = setting.lookup(corner, ghz * 1e9)
    plot, cpu = bench.simulate(folder, corner, ghz * 1e9, **chosen)
    result = locked.figures(plot, ghz * 1e9, spice.corner(corner)["vdd"])
    return dict(result, cpu_s=cpu, **chosen)


def run_wake(corner, ghz):
    folder = ROOT / "build" / "crossings" / corner / f"wake_{ghz:.2f}"
    chosen = setting.lookup(corner, ghz * 1e9)
    plot, cpu = wake.simulate(folder, corner, ghz * 1e9, **chosen)
    return dict(wake.figures(plot, ghz * 1e9), cpu_s=cpu)


def run_sleep(corner):
    """Run the sleep deck with the crossing's header in place of the cells' relative includes."""
    folder = ROOT / "build" / "crossings" / corner / "sleep"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "sleep.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace(".include ../", f".include {ROOT}/")
    (folder / "sleep.sp").write_text(f"{title}\n{spice.header(corner)}{body}")
    text = spice.run("sleep.sp", folder)
    values = {}
    for name, value in FIGURE.findall(text):
        values.setdefault(name, []).append(float(value))
    if "idd_ua" not in values or "idd_bias_on_ua" not in values:
        raise spice.SimulationError(f"sleep at {corner} printed no idd_ua or idd_bias_on_ua")
    return {"idd_ua": max(values["idd_ua"]), "idd_bias_on_ua": max(values["idd_bias_on_ua"])}


def line(corner, job, result):
    return f"{corner} {job}: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                           for key, value in result.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="one crossing (default: every one)")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    options = parser.parse_args()
    names = options.corner or crossings()

    # run every job of every crossing
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for corner in names:
            for ghz in LOCK_GHZ:
                jobs[(corner, f"lock {ghz:.2f} GHz")] = pool.submit(run_lock, corner, ghz)
            jobs[(corner, f"wake {WAKE_GHZ:.2f} GHz")] = pool.submit(run_wake, corner, WAKE_GHZ)
            jobs[(corner, "sleep")] = pool.submit(run_sleep, corner)
        print(f"crossings: {len(jobs)} runs at {', '.join(names)}", flush=True)
        failed = 0
        for (corner, job), future in jobs.items():
            try:
                print(line(corner, job, future.result()), flush=True)
            except Exception as problem:  # report every failed run and go on
                failed += 1
                print(f"{corner} {job}: FAILED, {problem}", flush=True)
    print(f"crossings: {len(jobs) - failed} of {len(jobs)} runs gave figures", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
