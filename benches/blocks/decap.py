#!/usr/bin/env python3
"""Sneld decap capacitance at 2f"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import block, spice  # noqa: E402

F2 = 41e9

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
    options = block.options(__doc__)
    folder = block.folder(options, "decap")

    # Take the cell and models from signoff, or the schematic outside it
    spice.block_files(folder, options.corner, "sneld_decap")
    print(f"decap at {options.corner}, VDD to VSS admittance at {F2 / 1e9:g} GHz", flush=True)

    # Run and report
    figures = block.run("decap", folder, DECK.format(f2=F2), ["cap_pf"])
    print(f"cap_pf = {figures['cap_pf']:.4g}")


if __name__ == "__main__":
    main()
