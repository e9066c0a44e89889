#!/usr/bin/env python3
"""Sneld tail current at the locked TAIL voltage"""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import spice  # noqa: E402
from sneld.locked import TAIL_V  # noqa: E402

FIGURE = re.compile(r"^(tail_ma|band3_ma)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

DECK = """* Sneld tail current
.include corner.spice
.include netlist.spice

* supplies and the two band settings
vsupply vdd 0 {{vdd}}
iref0 vdd ibias0 {{iref}}
iref3 vdd ibias3 {{iref}}
vtail0 tail0 0 {full}
vtail3 tail3 0 {band3}
xbias0 ibias0 vdd 0 0 tail0 bbias0 vdd 0 sneld_bias
xbias3 ibias3 vdd vdd vdd tail3 bbias3 vdd 0 sneld_bias

.control
op
let tail_ma = -i(vtail0) * 1e3
let band3_ma = -i(vtail3) * 1e3
print tail_ma band3_ma
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    if options.corner not in TAIL_V:
        raise SystemExit(f"tail: no locked TAIL voltage for corner {options.corner!r}")
    folder = pathlib.Path(options.folder or ROOT / "build" / "tail" / options.corner)
    folder.mkdir(parents=True, exist_ok=True)

    # Take the cells and models from signoff, or the schematic outside it
    spice.block_files(folder, options.corner, "sneld_bias")
    full, band3 = TAIL_V[options.corner]
    (folder / "tail.sp").write_text(DECK.format(full=full, band3=band3))
    print(f"tail at {options.corner}, TAIL at {full} V (bands 0 to 2) and {band3} V (band 3), "
          f"IBIAS at the corner's iref", flush=True)

    # Run and report both settings
    try:
        text = spice.run("tail.sp", folder)
    except spice.SimulationError as problem:
        raise SystemExit(f"tail: {problem}")
    figures = dict(FIGURE.findall(text))
    if set(figures) != {"tail_ma", "band3_ma"}:
        raise SystemExit(f"tail: no current in {folder / 'ngspice.log'}")
    for name, value in figures.items():
        print(f"{name} = {float(value):.4g}")


if __name__ == "__main__":
    main()
