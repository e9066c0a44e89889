# Sneld decap layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, OHMS, boxes, db, um  # noqa: E402

OUT = "build/layout/sneld_decap.gds"

# Plates (um), from ip/sneld_decap.sp
PLATE = 25.0
PLATES = 3

# MIM.b asks 0.6 um, and 2 um keeps the plates' own TopMetal1 squares 3 um apart (TM1 space 1.64)
GAP = 2.0
PITCH = PLATE + GAP

# Metal5 of each PCell reaches 0.6 um past its MIM
REACH = 0.6

# VSS strips: TopMetal1 keeps 1.2 um from the MIM (MIM.e 0.6, and TM1 space to the plate's own TM1),
# and 6 um gives three rows of TopVia2
STRIP_SPACE = 1.2
STRIP = 6.0

# VDD rail on TopMetal2 over the plates, 5 um from the VSS rails, since both are wider than 5 um
# and run side by side over more than 50 um (TM2.bR)
RAIL_INSET = 3.8

# Rails run past the row's ends, so that the level above can land on them
OVERHANG = 3.0

VMIM = (129, 0)


# Make the kit's MIM
def make_plate():
    layout = db.Layout()
    layout.dbu = 0.001
    values = {"w": um(PLATE), "l": um(PLATE)}
    print(f"decap: PCell cmim {values}")
    pcell = layout.create_cell("cmim", "SG13_dev", values)
    index = layout.convert_cell_to_static(pcell.cell_index())
    layout.rename_cell(index, "sneld_decap_mim")
    vmim = len(boxes(layout, layout.cell(index), VMIM))
    library = layout.create_cell("decap_devices")
    library.insert(db.CellInstArray(index, db.Trans()))
    path = "build/layout/decap_devices.gds"
    layout.write(path)
    return path, vmim


class Decap(Drawing):
    def __init__(self, devices):
        self.library = gdstk.read_gds(devices)
        self.cells = {cell.name.replace("sneld_decap_", "sneld_"): cell for cell in self.library.cells}
        self.top = gdstk.Cell("sneld_decap")
        self.paths = {f"plate{i + 1}": {"ohms": {"VDD": [0.0, 0.0], "VSS": [0.0, 0.0]},
                                        "parts": {"VDD": [], "VSS": []}} for i in range(PLATES)}
        self.rails = {}


def build(devices, vmim):
    decap = Decap(devices)
    row = PLATES * PLATE + (PLATES - 1) * GAP
    left, right = -OVERHANG, row + OVERHANG

    # Place the MIMs in a row
    print(f"decap: {PLATES} MIMs of {PLATE:g} x {PLATE:g} um, {GAP:g} um apart")
    for i in range(PLATES):
        decap.place("mim", i * PITCH, 0.0)

    # Bottom plate out to a VSS strip at each edge
    below = (-STRIP_SPACE - STRIP, -STRIP_SPACE)
    above = (PLATE + STRIP_SPACE, PLATE + STRIP_SPACE + STRIP)
    decap.rect("m5", -REACH, below[0] - 0.2, row + REACH, above[1] + 0.2)
    edge_cuts = []
    for y0, y1 in (below, above):
        decap.rect("tm1", -REACH, y0, row + REACH, y1)
        decap.rect("tm2", left, y0, right, y1)
        counts = []
        for i in range(PLATES):
            x0, x1 = i * PITCH - REACH, i * PITCH + PLATE + REACH
            counts.append((decap.array("topvia1", x0, y0, x1, y1), decap.array("topvia2", x0, y0, x1, y1)))
        edge_cuts.append(counts)
        decap.label("tm2", "VSS", left + 1.0, (y0 + y1) / 2)

    # Top plates up to the VDD rail
    rail = (left, RAIL_INSET, right, PLATE - RAIL_INSET)
    decap.rect("tm2", *rail)
    plate_tm1 = 0.53
    top_cuts = [decap.array("topvia2", i * PITCH + plate_tm1, rail[1], i * PITCH + PLATE - plate_tm1, rail[3])
                for i in range(PLATES)]
    decap.label("tm2", "VDD", left + 1.0, PLATE / 2)

    # Book each plate's path to its rails
    # Both plates carry the current spread over their area, so a plate fed from two opposite edges
    # adds Rs/12, and from cuts spread over its face nearly nothing.
    strip_middle = STRIP_SPACE + STRIP / 2
    for i in range(PLATES):
        path = f"plate{i + 1}"
        decap.cuts(path, "VDD", "topvia2", top_cuts[i])
        decap.cuts(path, "VDD", "vmim", vmim)
        decap.series(path, "VSS", "m5 plate, Rs/12", [value / 12 for value in OHMS["m5"]])
        for counts in edge_cuts:
            via1, via2 = counts[i]
            decap.squares(path, "VSS", "m5", strip_middle / (PLATE + 2 * REACH) / 2)
            decap.cuts(path, "VSS", "topvia1", via1, 0.5)
            decap.cuts(path, "VSS", "topvia2", via2, 0.5)

    # Book the rails, fed at the left end and loaded evenly along the row
    run = right - left
    decap.rails["VDD"] = [run / (rail[3] - rail[1]) / 3 * value for value in OHMS["tm2"]]
    decap.rails["VSS"] = [run / STRIP / 3 / 2 * value for value in OHMS["tm2"]]
    return decap


def parallel(values):
    return 1 / sum(1 / value for value in values)


def report(decap):
    print("decap: plate to rail (ohm, typical / high)")
    totals = [[], []]
    for name, entry in decap.paths.items():
        ohms = entry["ohms"]
        print(f"decap: {name}  VDD {ohms['VDD'][0]:.4f} / {ohms['VDD'][1]:.4f}"
              f"  VSS {ohms['VSS'][0]:.4f} / {ohms['VSS'][1]:.4f}")
        for side in ("VDD", "VSS"):
            for what, value in entry["parts"][side]:
                print(f"decap:     {side} {what:<16} {value:.4f} high")
        for column in (0, 1):
            totals[column].append(ohms["VDD"][column] + ohms["VSS"][column])
    for net, ohms in decap.rails.items():
        print(f"decap: {net} rail from its left end {ohms[0]:.4f} / {ohms[1]:.4f}")
    plates = [parallel(column) for column in totals]
    esr = [plates[column] + decap.rails["VDD"][column] + decap.rails["VSS"][column] for column in (0, 1)]
    print(f"decap: plates in parallel {plates[0]:.4f} / {plates[1]:.4f} ohm")
    print(f"decap: ESR from the left end of the rails {esr[0]:.4f} / {esr[1]:.4f} ohm")


def main():
    os.makedirs("build/layout", exist_ok=True)
    devices, vmim = make_plate()
    decap = build(devices, vmim)
    report(decap)
    library = gdstk.Library("sneld", unit=1e-6, precision=1e-9)
    library.add(decap.top, *decap.top.dependencies(True))
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = decap.top.bounding_box()
    print(f"decap: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um from ({x0:.1f}, {y0:.1f})")


if __name__ == "__main__":
    main()
