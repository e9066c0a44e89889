# Sneld input network layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, db, um  # noqa: E402

# Devices (um), from ip/sneld_input.sp
COUPLE = {"w": 24, "l": 24}
BIAS = {"w": 0.5, "l": 3.75}

OUT = "build/layout/sneld_input.gds"
PATHS = {"input": "INP", "gate": "GATE", "bias": "VDD"}

# Feed and strap widths (um)
INP_FEED = 6.0  # a quarter of the plate, under 0.02 ohm
GATE_STRAP = 4.0
GATE_CUTS = 6


# Make the kit's devices
def make_devices():
    layout = db.Layout()
    layout.dbu = 0.001
    params = {
        "couple": ("cmim", {"w": um(COUPLE["w"]), "l": um(COUPLE["l"])}),
        "bias": ("rppd", {"w": um(BIAS["w"]), "l": um(BIAS["l"]), "b": "0"}),
        "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    }
    vmim = 0
    for name, (kind, values) in params.items():
        print(f"input: PCell {kind} {values}")
        pcell = layout.create_cell(kind, "SG13_dev", values)
        index = layout.convert_cell_to_static(pcell.cell_index())
        layout.rename_cell(index, "sneld_input_" + name)
        if kind == "cmim":
            vmim = layout.cell(index).shapes(layout.layer(129, 0)).size()
    library = layout.create_cell("input_devices")
    for name in params:
        library.insert(db.CellInstArray(layout.cell("sneld_input_" + name).cell_index(), db.Trans()))
    path = "build/layout/input_devices.gds"
    layout.write(path)
    return path, vmim


class Input(Drawing):
    def __init__(self, devices):
        self.library = gdstk.read_gds(devices)
        self.cells = {cell.name.replace("sneld_input_", "sneld_"): cell for cell in self.library.cells}
        self.top = gdstk.Cell("sneld_input")
        self.tracks = {}
        self.paths = {name: {"ohms": {net: [0.0, 0.0]}, "aF": {net: 0.0}, "parts": {net: []}}
                      for name, net in PATHS.items()}


def build(devices, vmim):
    block = Input(devices)

    # Coupling MIM, INP on the top plate
    print("input: coupling MIM")
    block.place("couple", 0.0, 0.0)
    plate = COUPLE["w"]
    middle = plate / 2

    # Feed INP on TopMetal1 from the left edge
    feed_x = -6.0
    block.rect("tm1", feed_x, middle - INP_FEED / 2, 0.5, middle + INP_FEED / 2)
    block.label("tm1", "INP", feed_x + 1.0, middle)
    block.squares("input", "INP", "tm1", (0.03 - feed_x - 1.0) / INP_FEED)
    block.area("input", "INP", "tm1", feed_x, middle - INP_FEED / 2, 0.03, middle + INP_FEED / 2)

    # Plate spread, fed from one edge
    block.cuts("input", "INP", "vmim", vmim)
    block.squares("input", "INP", "tm1", 1 / 3)

    # Bottom plate to the GATE stack on Metal5
    print("input: GATE stack and bias resistor")
    block.squares("gate", "GATE", "m5", 1 / 3)
    block.area("gate", "GATE", "m5", -0.6, -0.6, plate + 0.6, plate + 0.6)
    stack_x = plate + 4.9
    block.rect("m5", plate + 0.6, middle - GATE_STRAP / 2, stack_x, middle + GATE_STRAP / 2)
    block.squares("gate", "GATE", "m5", (stack_x - plate - 0.6) / GATE_STRAP)
    block.area("gate", "GATE", "m5", plate + 0.6, middle - GATE_STRAP / 2, stack_x, middle + GATE_STRAP / 2)

    # Stack down to the Metal1 pin. The dense-array rule leaves 30 cuts a level, so the four levels
    # stay under 3 ohm at high values, small beside the 50 ohm source
    counts = block.stack_array(stack_x, middle, "m1", "m5", n=GATE_CUTS)
    pad = GATE_CUTS * 0.19 + (GATE_CUTS - 1) * 0.22 + 0.1
    for level, cut in zip(("m1", "m2", "m3", "m4"), ("via1", "via2", "via3", "via4")):
        block.cuts("gate", "GATE", cut, counts[cut])
        block.area("gate", "GATE", level, stack_x - pad / 2, middle - pad / 2, stack_x + pad / 2, middle + pad / 2)
    block.label("m1", "GATE", stack_x, middle)

    # Bias resistor below the pad, its upper head on GATE
    # Its single-contact heads carry only the bias, which the 2 kohm body swamps.
    res_x = stack_x - BIAS["w"] / 2
    res_y = middle - pad / 2 - 0.3 - (BIAS["l"] + 0.43)
    block.place("bias", res_x, res_y)
    head = res_y + BIAS["l"] + 0.13
    block.rect("m1", res_x + 0.02, head, res_x + 0.48, middle - pad / 2 + 0.1)
    block.squares("bias", "VDD", "m1", (middle - pad / 2 - head) / 0.46)
    block.cuts("bias", "VDD", "pcont", 1)
    block.area("gate", "GATE", "m1", res_x + 0.02, head, res_x + 0.48, middle - pad / 2)

    # Lower head to the VDD pin
    foot = res_y - 0.43
    vdd_y = foot - 1.5
    block.rect("m1", res_x + 0.02, vdd_y, res_x + 0.48, res_y - 0.13)
    block.rect("m1", res_x - 0.5, vdd_y - 0.5, res_x + 1.0, vdd_y + 0.5)
    block.label("m1", "VDD", res_x + 0.25, vdd_y)
    block.cuts("bias", "VDD", "pcont", 1)
    block.squares("bias", "VDD", "m1", (foot - vdd_y) / 0.46)

    # Substrate tap beside the resistor, which sits on VSS
    tap_x = res_x + 2.0
    block.place("ptap", tap_x, res_y + 1.0)
    block.label("m1", "VSS", tap_x + 0.5, res_y + 1.5)
    return block


def report(block):
    print("input: path wiring (ohm, typical / high); the bias path excludes the 2 kohm body")
    for name, net in PATHS.items():
        ohms = block.paths[name]["ohms"][net]
        print(f"input: {name:<6} {net:<5} {ohms[0]:7.3f} / {ohms[1]:7.3f}")
        for what, value in block.paths[name]["parts"][net]:
            print(f"input:              {what:<18} {value:7.3f}")
    print("input: wiring area capacitance to substrate, without fringe (fF)")
    for name, net in (("gate", "GATE"), ("input", "INP")):
        print(f"input: {net:<5} {block.paths[name]['aF'][net] / 1e3:7.2f}")


def main():
    os.makedirs("build/layout", exist_ok=True)
    devices, vmim = make_devices()
    block = build(devices, vmim)
    report(block)
    library = gdstk.Library("sneld", unit=1e-6, precision=1e-9)
    library.add(block.top, *block.top.dependencies(True))
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = block.top.bounding_box()
    print(f"input: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um from ({x0:.1f}, {y0:.1f})")


if __name__ == "__main__":
    main()
