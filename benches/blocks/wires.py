#!/usr/bin/env python3
"""Wired copy of the extracted core"""
import argparse
import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

from sneld import bench, model, spice  # noqa: E402

PATHS = ["switch", "pair_drain", "pair_gate", "pair_source", "bank", "varactor"]
TANKS = {"TANKP": "tankp", "TANKN": "tankn"}
OTHER = {"TANKP": "TANKN", "TANKN": "TANKP"}
BENCHES = {"core": ROOT / "benches" / "core.py", "lock": ROOT / "benches" / "lock.py",
           "lockrange": ROOT / "benches" / "lockrange.py"}
BANK_UNITS = 3
TANK_DECK = ROOT / "benches" / "tank.sp"


class WiringError(RuntimeError):
    pass


class Device:
    """One X line of the netlist, with its terminals before the model name."""

    def __init__(self, index, words):
        self.index = index
        self.name = words[0]
        position = max(i for i, word in enumerate(words) if "=" not in word)
        self.written = words[position]
        self.model = self.written.lower()
        self.terminals = words[1:position]
        self.params = words[position + 1:]

    def line(self):
        return " ".join([self.name, *self.terminals, self.written, *self.params])


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(lines):
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and len(words) >= 3:
            devices.append(Device(index, words))
    return devices


def nmos(device):
    return device.model == "sg13_lv_nmos" and len(device.terminals) == 4


def expect(path, found, count):
    if len(found) != count:
        names = ", ".join(device.name for device in found) or "none"
        raise WiringError(f"{path}: expected {count} device(s), found {len(found)} ({names})")


def switch_taps(devices):
    found = [d for d in devices if nmos(d) and d.terminals[1] == "GATE"
             and sorted(d.terminals[0::2]) == ["TANKN", "TANKP"]]
    expect("switch", found, 1)
    device = found[0]
    return [(device, position, TANKS[device.terminals[position]], "") for position in (0, 2)]


def pair_devices(devices):
    """The two cross-coupled devices, keyed by the tank net on their drain.

    Magic writes a symmetric device with either diffusion first, so the drain is
    taken as the diffusion on a tank net and the source as the one on TAIL.
    """
    found = {}
    for device in devices:
        drain, gate, source = device.terminals[:3] if nmos(device) else (None, None, None)
        if gate not in TANKS or sorted([drain, source]) != sorted([OTHER[gate], "TAIL"]):
            continue
        found.setdefault(OTHER[gate], []).append(device)
    for tank in TANKS:
        expect(f"pair on {tank}", found.get(tank, []), 1)
    return {tank: found[tank][0] for tank in TANKS}


def pair_taps(devices, role):
    taps = []
    for tank, device in pair_devices(devices).items():
        if role == "gate":
            position = 1
        else:
            wanted = tank if role == "drain" else "TAIL"
            position = 0 if device.terminals[0] == wanted else 2
        taps.append((device, position, TANKS[tank], ""))
    return taps


def varactor_taps(devices):
    taps = []
    for tank in TANKS:
        found = [d for d in devices if nmos(d) and d.terminals[1] == tank
                 and d.terminals[0] == d.terminals[2] == "VTUNE"]
        expect(f"varactor on {tank}", found, 1)
        taps.append((found[0], 1, TANKS[tank], ""))
    return taps


def bank_taps(devices):
    """Both diffusions of every bank switch, each found through its unit MIM to a tank net."""
    tank_of = {}
    for device in devices:
        if device.model != "cap_cmim" or len(device.terminals) != 2:
            continue
        top, bottom = device.terminals
        if top in TANKS and bottom not in TANKS:
            if bottom in tank_of:
                raise WiringError(f"bank: net {bottom} meets more than one unit MIM")
            tank_of[bottom] = top
    found = [d for d in devices if nmos(d)
             and sorted(tank_of.get(net, "") for net in d.terminals[0::2]) == ["TANKN", "TANKP"]]
    expect("bank", found, BANK_UNITS)
    found.sort(key=lambda d: min(d.terminals[0::2]))
    return [(device, position, TANKS[tank_of[device.terminals[position]]], str(unit))
            for unit, device in enumerate(found) for position in (0, 2)]


def taps(devices, path):
    if path == "switch":
        return switch_taps(devices)
    if path.startswith("pair_"):
        return pair_taps(devices, path.removeprefix("pair_"))
    if path == "varactor":
        return varactor_taps(devices)
    return bank_taps(devices)


def wire(text, ohms, source="the extraction"):
    """Return the netlist with each chosen path's series resistors, and the resistors put in."""
    lines = logical_lines(text)
    devices = parse(lines)
    nets = {word for line in lines if not line.startswith("*") for word in line.split()}
    for path, value in ohms.items():
        if value <= 0:
            raise WiringError(f"{path}: {value} ohm cannot be written as an R element")

    # find every tap before any terminal moves
    found = {path: taps(devices, path) for path in ohms}
    after, added = {}, []
    for path, value in ohms.items():
        for device, position, side, unit in found[path]:
            stem = f"{path.replace('_', '')}{unit}_{side}"
            node = f"wire_{stem}"
            if node in nets:
                raise WiringError(f"net {node} is already in {source}")
            outer = device.terminals[position]
            device.terminals[position] = node
            nets.add(node)
            resistor = f"R{stem} {outer} {node} {value:.6g}"
            after.setdefault(device.index, []).append(resistor)
            added.append((path, resistor))

    # rewrite touched devices and put their resistors below them
    touched = {device.index: device for device in devices if device.index in after}
    out = [f"* generated by benches/blocks/wires.py from {source}; do not edit"]
    for index, line in enumerate(lines):
        out.append(touched[index].line() if index in touched else line)
        out.extend(after.get(index, []))
    return "\n".join(out) + "\n", added


def table_ohms(path, column):
    try:
        table = json.loads(pathlib.Path(path).read_text())["paths"]
    except FileNotFoundError:
        raise WiringError(f"{path} is missing; give --ohms until the layout writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError) as problem:
        raise WiringError(f"cannot read {path}: {problem}") from None
    values = {}
    for name in PATHS:
        entry = table.get(name)
        if not isinstance(entry, dict) or not isinstance(entry.get(f"{column}_ohm"), (int, float)):
            raise WiringError(f"{path} has no {column}_ohm for {name}")
        values[name] = float(entry[f"{column}_ohm"])
    return values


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
