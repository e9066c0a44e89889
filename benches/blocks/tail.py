#!/usr/bin/env python3
"""Sneld tail current at the locked TAIL voltage"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import block, spice  # noqa: E402
from sneld.locked import TAIL_V  # noqa: E402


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
    options = block.options(__doc__)
    if options.corner not in TAIL_V:
        raise SystemExit(f"tail: no locked TAIL voltage for corner {options.corner!r}")
    folder = block.folder(options, "tail")

    # Take the cells and models from signoff, or the schematic outside it
    spice.block_files(folder, options.corner, "sneld_bias")
    full, band3 = TAIL_V[options.corner]
    print(f"tail at {options.corner}, TAIL at {full} V (bands 0 to 2) and {band3} V (band 3), "
          f"IBIAS at the corner's iref", flush=True)

    # Run and report both settings
    figures = block.run("tail", folder, DECK.format(full=full, band3=band3), ["tail_ma", "band3_ma"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
