#!/usr/bin/env python3
"""Sneld lock-range bench"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sneld import bench, edges, locked, measure, model, raw, setting, spice  # noqa: E402
from sneld.bench import BENCHES, STOP, BenchError  # noqa: E402
from sneld.lock import LockError, reaches  # noqa: E402

TARGET_GHZ = 20.5
SPREAD = 0.2e9
DRIFT_DEG = 10.0
SWINGS = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2]
DETUNE = 0.02
HELD_STOP = 1.5e-9
HELD_SETTLE = 0.4e-9
INPUT_DBC = -100.0
OFFSET = 1e6
WORKERS = 4


def search(options):
    """Find one edge in this process, one ngspice run at a time."""
    folder = pathlib.Path(options.folder)
    vdd = bench.vdd_at(options.corner)
    cpu = 0.0

    def holds(fin):
        nonlocal cpu
        run = folder / f"{options.edge}_{fin / 1e9:.4f}"
        plot, seconds = bench.simulate(run, options.corner, fin, options.band, options.vtune,
                                       options.emf)
        cpu += seconds

        # judge lock
        try:
            result = locked.figures(plot, fin, vdd)
        except LockError:
            rate = edges.outrun(bench.vector(plot, "time"),
                                bench.vector(plot, "v(outp)") - bench.vector(plot, "v(outn)"),
                                fin, STOP, DRIFT_DEG)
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
            gate_check(result, options.scale)
        return answer

    found = edges.edge(holds, options.inside, options.outside)
    print(json.dumps({"locked": found.locked, "unlocked": found.unlocked, "runs": found.runs, "cpu": cpu}))
    return 0


def start(options, edge, folder, band, vtune, emf, inside, outside):
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--edge", edge, "--corner", options.corner,
               "--folder", str(folder / edge), "--band", str(band), "--vtune", str(vtune),
               "--emf", str(emf), "--inside", str(inside), "--outside", str(outside), "--scale", str(options.scale)]
    return subprocess.Popen(command, stdout=subprocess.PIPE, text=True, start_new_session=True)


def deck(folder, corner, fin, name, parameters):
    folder = pathlib.Path(folder)
    spice.bench_files(folder, corner, fin)
    bench.write_setting(folder, parameters)
    shutil.copy(BENCHES / name, folder / name)
    spice.run(name, folder)


def gate_check(result, scale):
    """Hold the gate at the recorded 400 mV.

    A scaled EMF is a datasheet sweep of injection, which no row judges. Its gate
    amplitude moves by several percent across the range and is reported at the centre.
    """
    if scale == 1:
        locked.gate_check(result)


def free_run(folder, corner, band, vtune, guess_ghz):
    """Free-running frequency and swing from a transient with the input at rest."""
    point = bench.free_running(folder, corner, 2 * guess_ghz * 1e9, band, vtune)
    if not point["settled"]:
        raise BenchError(f"the free-running swing has not settled by {STOP * 1e9:.0f} ns in {folder}")
    return point


def tank_run(folder, corner, band, vtune, free_ghz):
    """Tank impedance and noise with the pair and buffer off."""
    deck(folder, corner, 2 * free_ghz * 1e9, "tank.sp", {"band": band, "vtune": vtune, "flo": 2 * free_ghz * 1e9})
    impedance = np.loadtxt(pathlib.Path(folder) / "tank_ac.txt", ndmin=2)
    noise = np.loadtxt(pathlib.Path(folder) / "tank_noise.txt", ndmin=2)
    if impedance.shape[1] != 3 or noise.shape[1] != 2 or len(impedance) != len(noise):
        raise BenchError(f"the tank run in {folder} wrote garbled tables")
    return model.tank(impedance[:, 0], impedance[:, 1] + 1j * impedance[:, 2], noise[:, 1])


def held_run(folder, corner, fin, band, vtune, emf, amplitude, phase):
    """Differential current that the blocks on a held tank draw at the output frequency."""
    stop = HELD_STOP
    deck(folder, corner, fin, "held.sp", {"band": band, "vtune": vtune, "emf": emf, "flo": fin,
                                          "amplitude": amplitude, "phase": phase, "stop": stop})
    plot = raw.read(pathlib.Path(folder) / "held.raw")
    stamps = np.real(plot["time"])
    if not reaches(stamps, stop):
        raise BenchError(f"the held-tank run in {folder} ended at {stamps[-1] * 1e9:.3f} ns")
    current = -np.real(plot["i(vtankp)"])
    cycles = np.floor((stop - HELD_SETTLE) * fin / 2)
    return model.fundamental(stamps, current, fin / 2, stop - cycles * 2 / fin, stop)


def held_table(folder, corner, fin, band, vtune, emf, swing):
    """Held-tank currents over swing and input phase, and with the input at rest."""
    amplitudes = [round(share * swing, 4) for share in SWINGS]
    phases = [360.0 * k / model.PHASES for k in range(model.PHASES)]
    jobs = [(amplitude, phase, emf, 1.0) for amplitude in amplitudes for phase in phases]
    jobs += [(amplitude, 0.0, 0.0, 1.0) for amplitude in amplitudes]

    # detune the resting tank to read its susceptance slope
    jobs += [(swing, 0.0, 0.0, 1.0 + sign * DETUNE) for sign in (-1, 1)]
    print(f"held tank: {len(jobs)} runs at {', '.join(f'{a * 1e3:.0f}' for a in amplitudes)} mV, "
          f"{model.PHASES} phases, at rest and detuned", flush=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(held_run, folder / f"held_{amplitude * 1e3:.0f}mV_{phase:.1f}deg_"
                                                  f"{'on' if e else 'rest'}_{scale:.2f}",
                               corner, fin * scale, band, vtune, e, amplitude, phase)
                   for amplitude, phase, e, scale in jobs]
        results = [future.result() for future in futures]
    count = len(amplitudes) * len(phases)
    currents = np.array(results[:count]).reshape(len(amplitudes), len(phases), 2)
    rest = np.array(results[count:count + len(amplitudes)])
    below, above = results[-2], results[-1]
    return {"amplitudes": np.array(amplitudes), "phases": np.array(phases), "inphase": currents[:, :, 0],
            "quadrature": currents[:, :, 1], "rest_inphase": rest[:, 0], "rest_quadrature": rest[:, 1],
            "detuned": ([fin / 2 * (1 - DETUNE), fin / 2 * (1 + DETUNE)], [below[1], above[1]])}


def predict(table, swing, found, free_ghz):
    """Model figures from the block runs."""
    amplitudes = table["amplitudes"]
    capacitance = model.slope_capacitance(*table["detuned"], swing)
    row = int(np.argmin(np.abs(amplitudes - swing)))
    g2 = model.g2(table["phases"], table["quadrature"][row], amplitudes[row])
    rest_swing = model.balance(amplitudes, table["rest_inphase"])
    if rest_swing is None:
        raise BenchError("the held tank with the input at rest never balances, so the oscillator has no swing")
    reference = float(np.interp(rest_swing, amplitudes, table["rest_quadrature"]))
    low, high, _ = model.balanced_range(amplitudes, table["inphase"], table["quadrature"], capacitance, reference)
    q = 2 * np.pi * free_ghz * 1e9 * capacitance / found.conductance_s
    ratio = g2 / (2 * found.conductance_s)
    half = (high - low) / 4
    free_dbc = model.free_noise(OFFSET, found.noise_a2_hz, capacitance, swing)
    locked_dbc = model.locked_noise(OFFSET, INPUT_DBC, free_dbc, half)
    return {"capacitance": capacitance, "g2": g2, "q": q, "ratio": ratio, "low": low, "high": high,
            "free_dbc": free_dbc, "locked_dbc": locked_dbc,
            "adler": model.adler_range(free_ghz * 1e9, capacitance, q, g2) if ratio < 1 else None}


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
    for name in ("band", "vtune", "emf", "inside", "outside"):
        parser.add_argument(f"--{name}", type=float, help=argparse.SUPPRESS)
    parser.add_argument("--scale", type=float, default=1.0, help="source EMF as a share of the recorded one")
    parser.add_argument("--at", type=float, dest="at_fin",
                        help="use the setting recorded for this input frequency in Hz, not the one nearest 20.5 GHz")
    options = parser.parse_args()
    if not options.corner:
        raise BenchError("give --corner, or run under signoff")
    if options.edge:
        options.band = int(options.band)
        return search(options)
    name = options.corner if options.at_fin is None else f"{options.corner}_{options.at_fin / 1e9:.2f}"
    folder = pathlib.Path(options.folder or ROOT / "build" / "lockrange" / name)

    # pick the setting
    started = os.times().children_user
    if options.at_fin is None:
        chosen = setting.nearest(options.corner, TARGET_GHZ)
    else:
        chosen = setting.lookup(options.corner, options.at_fin)
        chosen.update(free_ghz=options.at_fin / 2e9, emf_fin_ghz=options.at_fin / 1e9)
    band, vtune, emf = chosen["band"], chosen["vtune"], chosen["emf"] * options.scale
    print(f"lockrange at {options.corner}: band {band}, VTUNE {vtune:.3f} V, recorded free-running "
          f"{chosen['free_ghz']:.4f} GHz, EMF {emf:.4f} V (recorded for {chosen['emf_fin_ghz']:.3f} GHz)", flush=True)

    # run the free-running and tank blocks
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        resting = pool.submit(free_run, folder / "free", options.corner, band, vtune, chosen["free_ghz"])
        tanked = pool.submit(tank_run, folder / "tank", options.corner, band, vtune, chosen["free_ghz"])
        point, found = resting.result(), tanked.result()
    free_ghz = point["free_ghz"]
    centre = 2 * free_ghz * 1e9
    print(f"free-running {free_ghz:.4f} GHz at {point['swing_v'] * 1e3:.0f} mV; tank with the pair off resonates "
          f"at {found.resonance_hz / 1e9:.3f} GHz with Q {found.q:.2f} and {found.inductance_h * 1e12:.0f} pH", flush=True)
    print(f"free_ghz = {free_ghz:.4f}")
    print(f"free_swing_mv = {point['swing_v'] * 1e3:.1f}", flush=True)

    # measure the locked swing at the centre
    plot, _ = bench.simulate(folder / "centre", options.corner, centre, band, vtune, emf)
    centred = locked.figures(plot, centre, bench.vdd_at(options.corner))
    if centred["drift_deg"] > DRIFT_DEG:
        raise BenchError(f"no lock at twice the free-running frequency, {centre / 1e9:.4f} GHz "
                         f"(drift {centred['drift_deg']:.1f} deg)")
    gate_check(centred, options.scale)
    swing = centred["tank_mv"] / 1e3
    print(f"locked at {centre / 1e9:.4f} GHz with {swing * 1e3:.0f} mV on the tank, gate {centred['gate_mv']:.0f} mV",
          flush=True)

    # hold the tank and predict
    table = held_table(folder, options.corner, centre, band, vtune, emf, swing)
    predicted = predict(table, swing, found, free_ghz)
    model_ghz = (predicted["high"] - predicted["low"]) / 1e9
    print(f"model: g2 {predicted['g2'] * 1e3:.3f} mS at {swing * 1e3:.0f} mV, C {predicted['capacitance'] * 1e15:.1f} fF, "
          f"injection ratio {predicted['ratio']:.2f}, edges {predicted['low'] / 1e9:+.3f} and "
          f"{predicted['high'] / 1e9:+.3f} GHz", flush=True)

    # search both edges in parallel, bracketed about the model's edges
    brackets = {"low": (centre + predicted["low"] + SPREAD, centre + predicted["low"] - SPREAD),
                "high": (centre + predicted["high"] - SPREAD, centre + predicted["high"] + SPREAD)}
    workers = {edge: start(options, edge, folder, band, vtune, emf, *brackets[edge]) for edge in ("low", "high")}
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
    range_ghz = (high["locked"] - low["locked"]) / 1e9
    print(f"range_ghz = {range_ghz:.4f}")
    print(f"low_ghz = {low['locked'] / 1e9:.4f}")
    print(f"high_ghz = {high['locked'] / 1e9:.4f}")
    print(f"model_ghz = {model_ghz:.4f}")
    print(f"model_error_pct = {100 * abs(model_ghz - range_ghz) / range_ghz:.2f}")
    if predicted["adler"] is not None:
        print(f"adler_ghz = {predicted['adler'] / 1e9:.4f}")
    else:
        print(f"Adler's equation does not hold at injection ratio {predicted['ratio']:.2f}")
    print(f"q = {predicted['q']:.3f}")
    print(f"g2_ms = {predicted['g2'] * 1e3:.4f}")
    print(f"locked_swing_mv = {swing * 1e3:.1f}")
    print(f"pn_free_dbc = {predicted['free_dbc']:.2f}")
    print(f"pn_excess_db = {predicted['locked_dbc'] - (INPUT_DBC - 20 * np.log10(2)):.3f}")
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.3f}")
    print(f"emf_v = {emf:.4f}")
    print(f"gate_mv = {centred['gate_mv']:.1f}")
    print(f"runs = {low['runs'] + high['runs']}")
    print(f"held_runs = {table['inphase'].size + len(table['rest_inphase'])}")
    print(f"cpu_s = {os.times().children_user - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, edges.EdgeError, setting.SettingError, spice.SimulationError, LockError,
            measure.MeasureError, raw.RawError, model.ModelError) as problem:
        print(f"lockrange: {problem}", file=sys.stderr)
        sys.exit(1)
