#!/usr/bin/env python3
"""Tank loss by block, small-signal and at a driven swing"""
import argparse
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import measure, raw, spice  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
BLOCKS = [("coil", "coil"), ("pair", "pair"), ("injection switch", "sw"), ("bank", "bank"),
          ("bank bias resistors", "res"), ("varactor", "var"), ("buffer", "buf")]
CELLS = ["pair", "switch", "sneld_input", "sneld_bias", "sneld_buffer", "sneld_coil"]
VARACTOR = re.compile(r"^x(vp|vn)\d+\s", re.IGNORECASE)
SWITCH = re.compile(r"^xs\d", re.IGNORECASE)


def tuning_copies():
    """Three copies of the tuning cell: bank only, bank without switches, varactor only."""
    lines = (spice.IP / "tuning.sp").read_text().splitlines()
    bank = [line for line in lines if not VARACTOR.match(line)]
    resistors = [line for line in bank if not SWITCH.match(line)]
    varactor = [line for line in lines if not (re.match(r"^x(c|s|r)\d", line, re.IGNORECASE))]
    text = ""
    for name, body in (("tuning_bank", bank), ("tuning_resistors", resistors), ("tuning_varactor", varactor)):
        text += "\n".join(body).replace(".subckt tuning ", f".subckt {name} ").replace(
            ".ends tuning", f".ends {name}") + "\n"
    return text


def admittance(plot, key):
    """Differential admittance of one block, from its two probe currents with 1 V of drive."""
    return (plot[f"i(v{key}p)"] - plot[f"i(v{key}n)"]) / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--vtune", type=float, help="default VDD/2")
    parser.add_argument("--amp", type=float, default=0.34, help="differential peak drive in V")
    parser.add_argument("--freq", type=float, default=18.94e9)
    parser.add_argument("--tag", default="")
    parser.add_argument("--ip", help="folder of trial cells in place of ip/")
    options = parser.parse_args()
    if options.ip:
        spice.IP = pathlib.Path(options.ip).resolve()
    vdd = spice.corner(options.corner)["vdd"]
    vtune = vdd / 2 if options.vtune is None else options.vtune

    # Write the run folder
    folder = ROOT / "build" / "tankloss" / f"{options.corner}_b{options.band}{options.tag}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header(options.corner))
    cells = "".join(f".include {spice.IP / cell}.sp\n" for cell in CELLS)
    (folder / "cells.inc").write_text(cells + tuning_copies())
    (folder / "case.inc").write_text(f".param band={options.band}\n.param vtune={vtune}\n"
                                     f".param amp={options.amp}\n.param freq={options.freq}\n")
    shutil.copy(BENCHES / "tankloss.sp", folder / "tankloss.sp")
    print(f"tank loss at {options.corner}, band {options.band}, VTUNE {vtune:.3f} V, "
          f"{options.freq / 1e9:.2f} GHz, {1e3 * options.amp:.0f} mV drive", flush=True)
    log = spice.run("tankloss.sp", folder)

    # Report the pair's operating point
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)$", log, re.MULTILINE))
    gm, ids = (float(values[f"@n.xpair.xleft.nsg13_lv_nmos[{name}]"]) for name in ("gm", "ids"))
    print(f"pair device: gm {1e3 * gm:.2f} mS at {1e3 * ids:.3f} mA, gm/ID {gm / ids:.2f} /V; "
          f"tail {float(values['v(tail)']):.3f} V, gate {float(values['v(gate)']):.3f} V")

    # Small-signal and driven conductance of each block
    ac = raw.read(folder / "tankloss_ac.raw")
    frequency = np.real(ac["frequency"])
    index = int(np.argmin(np.abs(frequency - options.freq)))
    tran = raw.read(folder / "tankloss_tran.raw")
    time = np.real(tran["time"])
    start, stop = time[-1] - 20 / options.freq, time[-1]
    drive = np.real(tran["v(tp)"] - tran["v(tn)"])
    inside = measure.window(time, start, stop)
    reference = np.sin(2 * np.pi * options.freq * time[inside])
    print(f"{'block':22s} {'G small (mS)':>13s} {'C small (fF)':>13s} {'G driven (mS)':>14s} {'R driven (ohm)':>15s}")
    totals = [0.0, 0.0, 0.0]
    coil = 0.0
    for name, key in BLOCKS:
        y = admittance(ac, key)[index]
        g_small, c_small = float(np.real(y)), float(np.imag(y) / (2 * np.pi * frequency[index]))
        current = np.real(tran[f"i(v{key}p)"] - tran[f"i(v{key}n)"])[inside] / 2
        inphase = 2 * np.trapezoid(current * reference, time[inside]) / (stop - start)
        amplitude = 2 * np.trapezoid(np.real(drive[inside]) * reference, time[inside]) / (stop - start)
        g_driven = inphase / amplitude
        if key == "coil":
            coil = -c_small
        elif key != "res":
            totals[2] += c_small
        if key != "res":
            totals[0] += g_small if key != "pair" else 0
            totals[1] += g_driven if key != "pair" else 0
        print(f"{name:22s} {1e3 * g_small:13.3f} {1e15 * c_small:13.1f} {1e3 * g_driven:14.3f} "
              f"{(1 / g_driven if g_driven else float('inf')):15.0f}")
    print(f"{'loss without the pair':22s} {1e3 * totals[0]:13.3f} {'':13s} {1e3 * totals[1]:14.3f} "
          f"{1 / totals[1]:15.0f}")
    print(f"tank capacitance {1e15 * totals[2]:.1f} fF differential, small-signal resonance "
          f"{frequency[index] * np.sqrt(coil / totals[2]) / 1e9:.2f} GHz, "
          f"start-up ratio {-1e3 * float(np.real(admittance(ac, 'pair')[index])) / (1e3 * totals[0]):.2f}")
    print("bank includes its bias resistors; the resistor row is the bank with its switches removed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
