#!/usr/bin/env python3
"""Wired copy of the extracted core, by hand"""
import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

from sneld import bench, model, spice  # noqa: E402
from sneld.wires import PATHS, WiringError, table_ohms, wire  # noqa: E402

BENCHES = {"core": ROOT / "benches" / "core.py", "lock": ROOT / "benches" / "lock.py",
           "lockrange": ROOT / "benches" / "lockrange.py"}
TANK_DECK = ROOT / "benches" / "tank.sp"


def chosen_ohms(options):
    if options.bare:
        return {}
    names = options.only or PATHS
    if options.ohms is not None:
        return {name: options.ohms for name in names}
    if not options.paths:
        raise WiringError("give --paths or --ohms")
    values = table_ohms(options.paths, options.values)
    return {name: values[name] for name in names}


def run_bench(options, core, extra):
    """Run one existing bench on the wired copy through the sign-off variables."""
    folder = pathlib.Path(options.folder)
    header = folder / "header.spice"
    header.write_text(spice.header(options.corner))
    cells = folder / "cells.spice"
    cells.write_text(f".include {core.resolve()}\n"
                     + "".join(f".include {spice.IP / cell}.sp\n" for cell in spice.CELLS))
    env = dict(os.environ, SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(cells.resolve()))
    command = [sys.executable, str(BENCHES[options.run]), "--corner", options.corner,
               "--folder", str((folder / options.run).resolve()), *extra]
    print(f"wires: running {' '.join(command[1:])}", flush=True)
    return subprocess.run(command, env=env).returncode


def run_tank(options, core):
    """Tank conductance with the pair and buffer off, on the wired copy, at one band and VTUNE."""
    folder = pathlib.Path(options.folder) / "tank"
    header = pathlib.Path(options.folder) / "header.spice"
    header.write_text(spice.header(options.corner))
    cells = pathlib.Path(options.folder) / "cells.spice"
    cells.write_text(f".include {core.resolve()}\n"
                     + "".join(f".include {spice.IP / cell}.sp\n" for cell in spice.CELLS))
    os.environ.update(SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(cells.resolve()))
    flo = 2 * options.free_ghz * 1e9
    spice.bench_files(folder, options.corner, flo)
    bench.write_setting(folder, {"band": options.tank_band, "vtune": options.tank_vtune, "flo": flo})
    (folder / TANK_DECK.name).write_text(TANK_DECK.read_text())
    spice.run(TANK_DECK.name, folder)
    impedance = np.loadtxt(folder / "tank_ac.txt", ndmin=2)
    noise = np.loadtxt(folder / "tank_noise.txt", ndmin=2)
    tank = model.tank(impedance[:, 0], impedance[:, 1] + 1j * impedance[:, 2], noise[:, 1])
    print(f"tank_ghz = {tank.resonance_hz / 1e9:.5g}")
    print(f"tank_g_ms = {tank.conductance_s * 1e3:.5g}")
    print(f"tank_c_ff = {tank.capacitance_f * 1e15:.5g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default=str(spice.CORE), help="merged extraction to copy")
    parser.add_argument("--paths", help="layout's path table (JSON)")
    parser.add_argument("--values", choices=["typ", "high"], default="typ", help="column of the table")
    parser.add_argument("--only", action="append", choices=PATHS, help="wire this path only (repeatable)")
    parser.add_argument("--ohms", type=float, help="ohm per side on every chosen path, in place of the table")
    parser.add_argument("--bare", action="store_true", help="copy without resistors, the reference for a cost")
    parser.add_argument("--out", help="wired copy (default FOLDER/wired_core.spice with --run)")
    parser.add_argument("--run", choices=sorted(BENCHES) + ["tank"], help="run this bench on the wired copy")
    parser.add_argument("--tank-band", type=int, default=0, help="band for --run tank")
    parser.add_argument("--tank-vtune", type=float, default=0.54, help="VTUNE for --run tank (V)")
    parser.add_argument("--free-ghz", type=float, default=19.11, help="output frequency that centres --run tank")
    parser.add_argument("--corner", help="corner for --run")
    parser.add_argument("--folder", help="run folder for --run, one a run")
    options, extra = parser.parse_known_args()
    if extra and not options.run:
        parser.error(f"unrecognised arguments: {' '.join(extra)}")
    if options.run and not (options.corner and options.folder):
        parser.error("--run needs --corner and --folder")
    if not options.run and not options.out:
        parser.error("give --out, or --run with --folder")

    # wire the copy
    core = pathlib.Path(options.core)
    if not core.is_file():
        raise WiringError(f"{core} is missing; run make extract")
    ohms = chosen_ohms(options)
    source = core.name + ("" if options.bare else
                          f", {options.ohms:g} ohm per side" if options.ohms is not None else
                          f", {options.values} column of {pathlib.Path(options.paths).name}")
    text, added = wire(core.read_text(), ohms, source)
    for path in ohms:
        resistors = [line.split()[0] for name, line in added if name == path]
        print(f"wires: {path}, {ohms[path]:g} ohm each, {' '.join(resistors)}", flush=True)
    if options.run:
        pathlib.Path(options.folder).mkdir(parents=True, exist_ok=True)
    out = pathlib.Path(options.out or pathlib.Path(options.folder) / "wired_core.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wires: wrote {out}, {len(added)} resistors", flush=True)

    if options.run == "tank":
        return run_tank(options, out)
    if options.run:
        return run_bench(options, out, extra)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WiringError, spice.SimulationError) as problem:
        print(f"wires: {problem}", file=sys.stderr)
        sys.exit(1)
