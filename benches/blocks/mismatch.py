#!/usr/bin/env python3
"""Sneld bias mismatch at one corner"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import spice  # noqa: E402
from sneld.locked import TAIL_V  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "mismatch.sp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot")
    options = parser.parse_args()
    if options.corner not in TAIL_V:
        raise SystemExit(f"mismatch: no locked TAIL voltage for corner {options.corner!r}")
    folder = ROOT / "build" / "blocks" / "mismatch" / options.corner
    folder.mkdir(parents=True, exist_ok=True)

    # Write the kit lines with the mismatch library
    entry = spice.corner(options.corner)
    header = spice.header(options.corner).replace(f"mos_{entry['process']}\n", f"mos_{entry['process']}_mismatch\n", 1)
    # Drop the fixed seed, which each reset would apply again over setseed
    header = header.replace(".option seed=1\n", "")
    (folder / "corner.inc").write_text(header + f".param tail={TAIL_V[options.corner][0]}\n")
    (folder / "cells.inc").write_text("".join(f".include {spice.IP / cell}.sp\n" for cell in ("sneld_bias", "sneld_buffer")))
    print(f"mismatch at {options.corner}: 40 seeds, bias and buffer schematics", flush=True)

    # Run and report
    text = spice.run(DECK, folder)
    for line in text.splitlines():
        if "=" in line and line.split("=")[0].strip() in ("tail_ma", "tail_sigma_pct", "buffer_sigma_pct"):
            print(line.strip())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        sys.exit(1)
