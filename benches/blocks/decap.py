#!/usr/bin/env python3
"""Sneld decap capacitance at 2f"""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import spice  # noqa: E402

F2 = 41e9
FIGURE = re.compile(r"^cap_pf\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

DECK = """* Sneld decap capacitance
.include corner.spice
.include netlist.spice

* supply with the small-signal drive
vsupply vdd 0 dc {{vdd}} ac 1
xdecap vdd 0 sneld_decap

.control
ac lin 1 {f2} {f2}
let cap_pf = -imag(i(vsupply)) / (2 * pi * {f2}) * 1e12
print cap_pf
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    folder = pathlib.Path(options.folder or ROOT / "build" / "decap" / options.corner)
    folder.mkdir(parents=True, exist_ok=True)

    # Take the cell and models from signoff, or the schematic outside it
    spice.block_files(folder, options.corner, "sneld_decap")
    (folder / "decap.sp").write_text(DECK.format(f2=F2))
    print(f"decap at {options.corner}, VDD to VSS admittance at {F2 / 1e9:g} GHz", flush=True)

    # Run and report
    try:
        text = spice.run("decap.sp", folder)
    except spice.SimulationError as problem:
        raise SystemExit(f"decap: {problem}")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise SystemExit(f"decap: no capacitance in {folder / 'ngspice.log'}")
    print(f"cap_pf = {float(found[0]):.4g}")


if __name__ == "__main__":
    main()
