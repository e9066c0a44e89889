#!/usr/bin/env python3
"""Tuning block benches at the corners"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import spice  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
BUILD = ROOT / "build" / "tuning"
LIMIT = 1.6
MARGIN = 0.05

# (name, corner, temperature override)
AC_RUNS = [("tt", "tt", None), ("ss_hot", "ss_hot", None), ("ff_hot", "ff_hot", None)]
STRESS_RUNS = [("ff_hot", "ff_hot", None), ("ff_cold_1v32", "ff_hot", -40)]
LARGE_SIGNAL_RUNS = [("tt", "tt", None)]


def swing(vdd):
    """Single-ended tank swing assumed for the oxide floor."""
    return 0.55 if vdd >= 1.32 else 0.5


def floor(vdd):
    return max(0.0, round(vdd + swing(vdd) - LIMIT + MARGIN, 3))


def prepare(name, corner, temperature, kind, extra=""):
    folder = BUILD / f"{kind}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header(corner, temp=temperature))
    vdd = spice.corner(corner)["vdd"]
    (folder / "setting.inc").write_text(
        f".param vfloor={floor(vdd)}\n.param swing={swing(vdd)}\n{extra}")
    return folder, vdd


def rows(text):
    return [line.split()[1:] for line in text.splitlines() if line.startswith("row ")]


def run_ac(name, corner, temperature):
    folder, vdd = prepare(name, corner, temperature, "ac")
    print(f"running tuning.sp at {name}, VTUNE floor {floor(vdd)} V", flush=True)
    table = rows(spice.run(BENCH / "tuning.sp", folder))
    if len(table) != 24:
        raise spice.SimulationError(f"{name}: expected 24 rows, got {len(table)}")
    print(f"{'code':>4} {'vtune_v':>8} {'c_ff':>7} {'q':>6}")
    for code, vtune, cap, q, _ in table:
        print(f"{code:>4} {float(vtune):8.3f} {float(cap):7.1f} {float(q):6.1f}")
    # step the bank against band 3
    values = {(int(r[0]), round(float(r[1]), 3)): (float(r[2]), float(r[4])) for r in table}
    tunes = sorted({key[1] for key in values})
    for vtune in (tunes[0], tunes[-1]):
        for code in (2, 1, 0):
            cap = values[(code, vtune)][0] - values[(3, vtune)][0]
            conductance = values[(code, vtune)][1] - values[(3, vtune)][1]
            susceptance = 2 * 3.141592653589793 * 20e9 * cap * 1e-15
            print(f"bank code {code} less code 3 at VTUNE {vtune:.3f} V: {cap:6.1f} fF, "
                  f"Q {susceptance / (conductance * 1e-6):5.1f}")
    for code in (0, 3):
        span = values[(code, tunes[0])][0] - values[(code, tunes[-1])][0]
        print(f"varactor span at code {code}: {span:6.1f} fF")
    return table


def run_stress(name, corner, temperature):
    results = {}
    for code in (0, 3):
        extra = f".param code={code}\n"
        folder, vdd = prepare(f"{name}_code{code}", corner, temperature, "stress", extra)
        print(f"running tuning_stress.sp at {name}, band {code}, VTUNE floor {floor(vdd)} V",
              flush=True)
        text = spice.run(BENCH / "tuning_stress.sp", folder)
        figures = re.findall(r"^stress (\S+) (\S+) (\S+) (\S+) (\S+)$", text, flags=re.M)
        if not figures:
            raise spice.SimulationError(f"{name} band {code}: no stress figures")
        for device, vgs, vgd, vds, vgb in figures:
            print(f"  {device:10s} vgs {float(vgs):5.2f}  vgd {float(vgd):5.2f}  "
                  f"vds {float(vds):5.2f}  vgb {float(vgb):5.2f}")
        worst = max(max(float(v) for v in row[1:4]) for row in figures)
        print(f"  largest vgs/vgd/vds {worst:.3f} V against {LIMIT} V")
        results[code] = worst
    return results


def run_leakage(name, corner):
    for code in (0, 3):
        extra = f".param code={code}\n"
        folder, vdd = prepare(f"{name}_code{code}", corner, None, "leak", extra)
        print(f"running tuning_leak.sp at {name}, band {code}", flush=True)
        text = spice.run(BENCH / "tuning_leak.sp", folder)
        found = re.findall(r"^leak (\S+) (\S+) (\S+)$", text, flags=re.M)
        if not found:
            raise spice.SimulationError(f"{name} band {code}: no leakage figure")
        supply, tank, dac = (float(v) * 1e9 for v in found[0])
        print(f"  supply {supply:.2f} nA, tank nodes {tank:.2f} nA, VTUNE {dac:.3f} nA")


def run_large_signal(name, corner, temperature):
    folder, vdd = prepare(name, corner, temperature, "large")
    print(f"running tuning_large.sp at {name}", flush=True)
    text = spice.run(BENCH / "tuning_large.sp", folder)
    for vtune, cap, q in re.findall(r"^large (\S+) (\S+) (\S+)$", text, flags=re.M):
        print(f"  band 3, VTUNE {float(vtune):.3f} V: large-signal {float(cap):.1f} fF per node, "
              f"Q {float(q):.1f}")


def main():
    which = sys.argv[1:] or ["ac", "stress", "leak", "large"]
    failed = False
    if "ac" in which:
        for run in AC_RUNS:
            run_ac(*run)
    if "stress" in which:
        for run in STRESS_RUNS:
            worst = run_stress(*run)
            failed |= max(worst.values()) > LIMIT
    if "leak" in which:
        run_leakage("ff_hot", "ff_hot")
    if "large" in which:
        for run in LARGE_SIGNAL_RUNS:
            run_large_signal(*run)
    if failed:
        print("oxide stress over the limit")
        sys.exit(1)


if __name__ == "__main__":
    main()
