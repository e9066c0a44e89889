#!/usr/bin/env python3
"""Tank noise current with the pair running"""
import argparse
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import model, setting, spice  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "noise.sp"
SAMPLE = 5e-12
SHUNT = 2e-3
SPAN = 0.2
TOLERANCE = 0.01
MINIMUM_TAIL = 2e-3
CASES = [("enabled", 1, 0.0), ("shunt", 1, SHUNT), ("disabled", 0, 0.0)]
OPERATING = re.compile(r"^(v\(xdut\.[\w.]+\)|i\(vsupply\)|@n\.xdut\.xdrawn\.xbias\.xtail\S+) = ([-+0-9.eE]+)$", re.MULTILINE)
TAIL = "@n.xdut.xdrawn.xbias.xtail.nsg13_lv_nmos[ids]"


class BenchError(RuntimeError):
    pass


def sigma(density):
    """Standard deviation of a source held for each sample that gives this white density."""
    return density / np.sqrt(2 * SAMPLE)


def choose(corner, band, vtune):
    """Recorded free-running row of the band, at VTUNE or nearest VDD/2."""
    rows = [row for row in setting.free_running(corner) if row[0] == band]
    if not rows:
        raise BenchError(f"no free-running rows recorded for band {band} at {corner}")
    target = spice.corner(corner)["vdd"] / 2 if vtune is None else vtune
    chosen = min(rows, key=lambda row: abs(row[1] - target))
    if vtune is not None and abs(chosen[1] - vtune) > 1e-6:
        raise BenchError(f"no free-running row at VTUNE {vtune} V in band {band} at {corner}")
    return chosen


def simulate(folder, corner, band, vtune, free_hz, enable, shunt):
    """Run the deck once and return its operating point, impedance and noise tables."""
    folder = pathlib.Path(folder)
    spice.bench_files(folder, corner)
    (folder / "setting.spice").write_text(
        f".param band={band}\n.param vtune={vtune}\n.param enable={enable}\n.param gshunt={shunt}\n"
        f".param fstart={(1 - SPAN) * free_hz}\n.param fstop={(1 + SPAN) * free_hz}\n")
    shutil.copy(DECK, folder / DECK.name)
    log = spice.run(DECK.name, folder)
    point = {name: float(value) for name, value in OPERATING.findall(log)}
    if len(point) != 6:
        raise BenchError(f"the operating point in {folder} printed {sorted(point)}")
    impedance = np.loadtxt(folder / "noise_ac.txt", ndmin=2)
    noise = np.loadtxt(folder / "noise_spectrum.txt", ndmin=2)
    if impedance.shape[1] != 3 or noise.shape[1] != 4 or len(impedance) != len(noise) \
            or not np.allclose(impedance[:, 0], noise[:, 0], rtol=1e-9):
        raise BenchError(f"the noise run in {folder} wrote garbled tables")
    return point, impedance[:, 0], impedance[:, 1] + 1j * impedance[:, 2], noise[:, 1], noise[:, 3]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--vtune", type=float, help="a recorded free-running VTUNE, default the one nearest VDD/2")
    parser.add_argument("--folder")
    options = parser.parse_args()
    band, vtune, free_ghz = choose(options.corner, options.band, options.vtune)
    free_hz = free_ghz * 1e9
    folder = pathlib.Path(options.folder or ROOT / "build" / "noise" / f"{options.corner}_b{band}")
    print(f"noise at {options.corner}: band {band}, VTUNE {vtune:.3f} V, recorded free-running {free_ghz:.4f} GHz",
          flush=True)

    # run each case on its own
    densities = {}
    for name, enable, shunt in CASES:
        point, frequency, impedance, norton, output = simulate(
            folder / name, options.corner, band, vtune, free_hz, enable, shunt)
        density = float(np.interp(np.log(free_hz), np.log(frequency), norton))
        densities[name] = density
        if enable and point[TAIL] < MINIMUM_TAIL:
            raise BenchError(f"the tail carries {point[TAIL] * 1e3:.3f} mA with EN high in {folder / name}")
        magnitude = np.interp(np.log(free_hz), np.log(frequency), np.abs(impedance))
        print(f"{name:9s} EN {'high' if enable else 'low '}, shunt {shunt * 1e3:.0f} mS: supply "
              f"{-point['i(vsupply)'] * 1e3:.3f} mA, tail {point[TAIL] * 1e3:.3f} mA at {point['v(xdut.xdrawn.tail)']:.3f} V, gate "
              f"{point['v(xdut.xdrawn.gate)']:.3f} V; |Z| {magnitude:.0f} ohm, Norton {density * 1e12:.3f} pA/rtHz, "
              f"sigma {sigma(density) * 1e6:.3f} uA", flush=True)

        # convert the pair-off case as the tank bench does
        if not enable:
            tank = model.tank(frequency, impedance, output)
            print(f"{'':9s} as the tank bench converts it, at the tank's own {tank.resonance_hz / 1e9:.3f} GHz: "
                  f"{np.sqrt(tank.noise_a2_hz) * 1e12:.3f} pA/rtHz, sigma {sigma(np.sqrt(tank.noise_a2_hz)) * 1e6:.3f} uA",
                  flush=True)

    # hold the Norton current against the noiseless shunt
    change = abs(densities["shunt"] / densities["enabled"] - 1)
    print(f"Norton current moves {change * 100:.3f}% with {SHUNT * 1e3:.0f} mS of noiseless shunt")
    if change > TOLERANCE:
        raise BenchError(f"the Norton current depends on the shunt admittance ({change * 100:.2f}%)")
    share = 1 - (densities["disabled"] / densities["enabled"]) ** 2
    print(f"share of the noise power from the running pair, buffer and bias {100 * share:.1f}%")
    print(f"norton_pa_rthz = {densities['enabled'] * 1e12:.4f}")
    print(f"sigma_ua = {sigma(densities['enabled']) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, setting.SettingError, spice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
