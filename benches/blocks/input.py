#!/usr/bin/env python3
"""Sneld input network gain at the top of the lock range"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import bench, block, setting, spice  # noqa: E402
from sneld.locked import TAIL_V  # noqa: E402

FIN = 43.5e9

# The recorded EMFs were tuned with the schematic's former 5 fF feed estimate on INP, so the
# reference network carries it again.
DECK = """* Sneld input network gain
.include corner.spice
.include netlist.spice
.include schematic.spice
.include {core}

* supplies and the core held at its locked DC
vsupply vdd 0 {{vdd}}
vtail tail 0 {tail}
vtune vtune 0 {vtune}
vb1 b1 0 {band1}
vb0 b0 0 {band0}

* drawn network on one extracted core
vdrawn emf_d 0 dc 0 ac 1
rdrawn emf_d inp_d 50
xdrawn inp_d gate_d vdd 0 sneld_input
xcore_d vdd vdd tail gate_d vtune b1 b0 vdd 0 sneld_core

* schematic network on another
vschem emf_s 0 dc 0 ac 1
rschem emf_s inp_s 50
xschem inp_s gate_s vdd 0 sneld_input_schematic
cinput inp_s 0 5f
xcore_s vdd vdd tail gate_s vtune b1 b0 vdd 0 sneld_core

.control
ac lin 1 {fin} {fin}
let drawn = mag(v(gate_d))
let schematic = mag(v(gate_s))
print drawn schematic
.endc
.end
"""


def main():
    options = block.options(__doc__)
    if options.corner not in TAIL_V:
        raise SystemExit(f"input: no locked TAIL voltage for corner {options.corner!r}")
    if not spice.CORE.is_file():
        raise SystemExit(f"input: {spice.CORE.relative_to(ROOT)} is missing; run make extract")
    folder = block.folder(options, "input")

    # Take the cells and models from signoff, or the schematic outside it
    spice.block_files(folder, options.corner, "sneld_input")
    schematic = (spice.IP / "sneld_input.sp").read_text()
    (folder / "schematic.spice").write_text(re.sub(r"\bsneld_input\b", "sneld_input_schematic", schematic))

    # Hold the core at the recorded 43.5 GHz setting
    recorded = setting.lookup(options.corner, FIN)
    vdd = bench.vdd_at(options.corner)
    band = recorded["band"]
    tail = TAIL_V[options.corner][1 if band == 3 else 0]
    deck = DECK.format(core=spice.CORE, tail=tail, vtune=recorded["vtune"], band1=vdd * (band >> 1),
                       band0=vdd * (band & 1), fin=FIN)
    print(f"input at {options.corner}, {FIN / 1e9} GHz from 50 ohm, band {band}, VTUNE {recorded['vtune']} V, "
          f"TAIL {tail} V, tank nodes at VDD", flush=True)

    # Run and report both networks
    figures = block.run("input", folder, deck, ["drawn", "schematic"])
    print(f"gate_gain = {figures['drawn']:.5f}")
    print(f"schematic_gain = {figures['schematic']:.5f}")
    print(f"gain_ratio = {figures['drawn'] / figures['schematic']:.5f}")


if __name__ == "__main__":
    main()
