# Sneld bias layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, OHMS, db, measure, strip_weight, um  # noqa: E402

# Devices (um): kind, w, l, ng, from ip/sneld_bias.sp
DEVICES = {
    "unit_n": ("nmos", 3, 0.5, 1),
    "unit_p": ("pmos", 4, 0.5, 1),
    "tsw": ("nmos", 108, 0.13, 36),
    "tsw3": ("nmos", 36, 0.13, 12),
    "invp": ("pmos", 2, 0.13, 1),
    "invn": ("nmos", 1, 0.13, 1),
    "drvp": ("pmos", 16, 0.13, 8),
    "drvn": ("nmos", 8, 0.13, 4),
    "gate_p": ("pmos", 1, 0.13, 1),
    "gate_n": ("nmos", 1, 0.13, 1),
    "entn": ("nmos", 2, 0.13, 1),
    "tdrvp": ("pmos", 6, 0.13, 3),
    "tdrvn": ("nmos", 3, 0.13, 2),
    "copyen": ("nmos", 4, 0.13, 2),
    "poff": ("pmos", 0.5, 0.13, 1),
    "bdiode": ("nmos", 9, 0.13, 12),
    "bpull": ("nmos", 6, 0.13, 4),
}

OUT = "build/layout/sneld_bias.gds"
VSS_X = 2.0
PITCH = 1.5
TAIL_UNITS, TRIM_UNITS, DIODE_UNITS, COPY_UNITS = 72, 24, 2, 2
REF_UNITS, OUT_UNITS = 4, 22
SWITCH_BAR = 0.8
SWITCH_CUTS = 3
PATHS = ["tail", "trim"]
ANTENNA = 0.78


# Make the kit's devices
def make_devices():
    layout = db.Layout()
    layout.dbu = 0.001
    params = {name: (kind, {"w": um(w), "l": um(l), "ng": str(ng)}) for name, (kind, w, l, ng) in DEVICES.items()}
    params["ptap"] = ("ptap1", {"w": "1u", "l": "1u"})
    params["ntap"] = ("ntap1", {"w": "1u", "l": "1u"})
    params["antenna"] = ("dantenna", {"w": um(ANTENNA), "l": um(ANTENNA)})
    geometry = {}
    for name, (kind, values) in params.items():
        print(f"bias: PCell {kind} {values}")
        pcell = layout.create_cell(kind, "SG13_dev", values)
        index = layout.convert_cell_to_static(pcell.cell_index())
        layout.rename_cell(index, "sneld_bias_" + name)
        geometry[name] = measure(layout, layout.cell(index))
    library = layout.create_cell("bias_devices")
    for name in params:
        library.insert(db.CellInstArray(layout.cell("sneld_bias_" + name).cell_index(), db.Trans()))
    path = "build/layout/bias_devices.gds"
    layout.write(path)
    return path, geometry


class Bias(Drawing):
    def __init__(self, devices, geometry):
        self.library = gdstk.read_gds(devices)
        self.cells = {cell.name.replace("sneld_bias_", "sneld_"): cell for cell in self.library.cells}
        self.geometry = geometry
        self.top = gdstk.Cell("sneld_bias")
        self.tracks = {}
        self.vss_points = []
        self.paths = {name: {"ohms": {"TAIL": [0.0, 0.0]}, "aF": {"TAIL": 0.0}, "parts": {"TAIL": []}}
                      for name in PATHS}

    def both(self, kind, *args, **keys):
        for path in PATHS:
            getattr(self, kind)(path, "TAIL", *args, **keys)

    # Substrate bar with taps, strapped at the left edge
    def vss_bar(self, y, x0, x1, taps):
        self.rect("m1", x0, y - 0.2, x1, y + 0.2)
        for tx in taps:
            self.place("ptap", tx - 0.5, y - 0.5)
        self.via("m1", VSS_X, y)
        self.vss_points.append(y)

    # Antenna diode just above a gate bar, joined to it on Metal1
    def antenna(self, ends):
        middle, gate_y = ends["ends"]["gate"]
        x, y = middle - ANTENNA / 2, gate_y + 0.3
        self.place("antenna", x, y)
        # Widen the PCell's Metal1 by 0.05 um on each side, which M1.c1 needs around its contacts
        self.rect("m1", x + 0.09, y + 0.09, x + ANTENNA - 0.09, y + ANTENNA - 0.09)
        self.rect("m1", middle - 0.2, gate_y, middle + 0.2, y + 0.4)

    # Double a finished track on Metal4
    def double(self, row, net):
        track = self.tracks[(row, net)]
        x0, x1 = min(track["xs"]) - 0.2, max(track["xs"]) + 0.2
        y0, y1 = track["y"] - track["width"] / 2, track["y"] + track["width"] / 2
        self.rect("m4", x0, y0, x1, y1)
        return self.array("via3", x0, y0, x1, y1), x1 - x0

    # Tie a dummy's gate down to its source bar
    def tie(self, ends, edge, side):
        post = edge + side * 1.2
        gate_y, bar_y = ends["ends"]["gate"][1], ends["bottom"] - 0.6
        middle = ends["ends"]["gate"][0]
        self.rect("m1", middle, gate_y - 0.15, post + side * 0.3, gate_y + 0.15)
        self.rect("m1", post, bar_y - 0.2, post + side * 0.3, gate_y + 0.15)
        self.rect("m1", middle, bar_y - 0.2, post, bar_y + 0.2)
        return post + side * 0.15

    # Row of unit fingers with end dummies and one gate line
    def units(self, name, order, x0, y, row, nets, rail, diode):
        unit = self.geometry[name]
        xs = {}
        for i, kind in enumerate(order):
            ux = x0 + PITCH * i
            dummy = kind == "X"
            stubs = {} if dummy else {"top": [None]}
            ends = self.mos(name, ux, y, (rail, None if dummy else nets[kind], nets["gate"]), row,
                            extend=(PITCH, 0.6), stubs=stubs, dummy=dummy)
            xs.setdefault(kind, []).append(ux)
            if dummy:
                side = -1 if i == 0 else 1
                post = self.tie(ends, ux + (unit["left"] if side < 0 else unit["right"]), side)
                if (row, rail) in self.tracks:
                    self.stub(row, rail, post, ends["bottom"] - 0.6)
            elif kind in diode:
                riser = ends["ends"]["top"][0]
                self.rect("m1", riser - 0.2, ends["top"] + 0.6, riser + 0.2, ends["gate_y"])
        active = [x for kind, group in xs.items() if kind != "X" for x in group]
        fingers = unit["fingers"]
        self.rect("m1", min(active) + fingers[0][0] - 0.15, ends["gate_y"] - 0.15,
                  max(active) + fingers[-1][2] + 0.15, ends["gate_y"] + 0.15)
        return xs, ends


def mirror_order(half, centre):
    return ["X"] + half + centre + half[::-1] + ["X"]


def build(devices, geometry):
    bias = Bias(devices, geometry)
    g = geometry

    # NMOS mirror: diode and copy at the centre, trim every fourth unit
    print("bias: NMOS mirror array")
    half = (["T", "T", "R", "T"] * (TRIM_UNITS // 2))[:(TAIL_UNITS + TRIM_UNITS) // 2]
    order = mirror_order(half, ["C", "D", "D", "C"])
    counts = {kind: order.count(kind) for kind in "TRDC"}
    if counts != {"T": TAIL_UNITS, "R": TRIM_UNITS, "D": DIODE_UNITS, "C": COPY_UNITS}:
        raise SystemExit(f"bias: array holds {counts}")
    unit = g["unit_n"]
    array_x, array_y = 6.0, 4.0
    array_right = array_x + PITCH * (len(order) - 1) + unit["right"]
    axis = (array_x + array_right) / 2
    gate_y = array_y + unit["top"] + 1.4
    for i, (net, width) in enumerate([("IBIAS", 0.4), ("COPY", 0.4), ("TD3", 1.0), ("TD", 3.0)]):
        bias.track("array", net, gate_y + [1.0, 1.8, 2.9, 5.5][i], width)
    nets = {"T": "TD", "R": "TD3", "D": "IBIAS", "C": "COPY", "gate": "IBIAS"}
    unit_xs, ends = bias.units("unit_n", order, array_x, array_y, "array", nets, "VSS", "D")

    # Source rail under the array on Metal2 to Metal4
    rail = (array_x - PITCH, array_y - 3.6, array_right + 1.5, array_y - 0.8)
    bias.rect("m1", *rail)
    for level in ("m2", "m3", "m4"):
        bias.rect(level, rail[0], rail[1], rail[2], rail[3])
    rail_cuts = {cut: bias.array(cut, rail[0], rail[1], rail[2], rail[3]) for cut in ("via1", "via2", "via3")}
    for tx in range(int(array_x), int(array_right), 8):
        bias.place("ptap", tx, rail[1] + 0.4)
    bias.rect("m2", VSS_X - 0.2, rail[1], rail[0], rail[3])
    bias.label("m3", "VSS", axis, (rail[1] + rail[3]) / 2)
    bias.vss_points.append(rail[3])

    # Drain switches above the array, VSS taps below them
    print("bias: drain switches")
    td_y = bias.tracks[("array", "TD")]["y"]
    switch_y = td_y + 5.0
    bias.vss_bar(switch_y - 3.0, x0=VSS_X - 0.5, x1=array_right, taps=range(int(array_x), int(array_right), 12))
    big, small = g["tsw"], g["tsw3"]
    big_x = axis - (big["right"] + 2.0 + small["right"]) / 2
    small_x = big_x + big["right"] + 2.0
    switch_gate = switch_y + big["top"] + 2.2
    bias.track("switch", "ENI", switch_gate + 1.0)
    bias.track("switch", "ENT", switch_gate + 1.8)
    bias.track("switch", "TAIL", switch_gate + 3.7, 2.0)
    # Land the switch stubs on the fingers' own stubs, so that the cuts coincide
    trim_xs = [x + unit["strips"][1][2] + 0.4 for x in unit_xs["R"]]
    tail_xs = [x + unit["strips"][1][2] + 0.4 for x in unit_xs["T"]]
    landings = {}
    for name, x, drain, gate in (("tsw", big_x, "TD", "ENI"), ("tsw3", small_x, "TD3", "ENT")):
        device = g[name]
        left, right = x + device["strips"][0][0] - 0.6, x + device["strips"][-1][2]
        if name == "tsw":
            below = [tx for tx in tail_xs if left + 0.7 < tx < right - 0.7][::2]
        else:
            below = [tx for tx in trim_xs if left + 0.7 < tx < right - 0.7]
        gate_x = x + (device["fingers"][0][0] + device["fingers"][-1][2]) / 2
        above = [x + device["strips"][1][0] + 0.6 + 3.0 * k for k in range(int(device["right"] / 3.0))]
        above = [tx for tx in above if abs(tx - gate_x) > 1.5]
        switch = bias.mos(name, x, switch_y, (drain, "TAIL", gate), "switch", extend=(0.6, 0.6),
                          stubs={"gate": [None], "top": [tx - x for tx in above]}, bar=SWITCH_BAR, lift=0.8,
                          cuts={"top": SWITCH_CUTS})
        for tx in below:
            bias.stub("array", drain, tx, switch["bottom"] - 0.4 - SWITCH_BAR / 2, SWITCH_CUTS)
        landings[name] = (len(below), len(above), switch)
        bias.reach("switch", gate, big_x - 4.0 if gate == "ENI" else small_x + small["right"] + 4.0)
    bias.label("m3", "TAIL", axis, bias.tracks[("switch", "TAIL")]["y"])

    # Logic and PMOS mirror in one row, NMOS then PMOS
    print("bias: enable logic, band-3 gate and PMOS mirror")
    logic_y = bias.tracks[("switch", "TAIL")]["y"] + 5.0
    logic_gate = logic_y + g["unit_p"]["top"] + 1.4
    band = ["VSS", "VDD", "EN", "ENB", "ENI", "ENT", "ENTB", "ENTS", "NB3", "NB3S", "B1", "B0", "PGATE", "COPY",
            "BBIAS"]
    for i, net in enumerate(band):
        bias.track("logic", net, logic_gate + 1.0 + 0.8 * i)
    nmos = [
        ("invn", ("VSS", "ENB", "EN")),
        ("drvn", ("VSS", "ENI", "ENB")),
        ("gate_n", ("NB3S", "NB3", "B1")),
        ("gate_n", ("VSS", "NB3S", "B0")),
        ("entn", ("ENTS", "ENTB", "EN")),
        ("entn", ("VSS", "ENTS", "NB3")),
        ("tdrvn", ("VSS", "ENT", "ENTB")),
        ("copyen", ("COPY", "PGATE", "EN")),
        ("bdiode", ("VSS", "BBIAS", "BBIAS")),
        ("bpull", ("VSS", "BBIAS", "ENB")),
    ]
    pmos = [
        ("invp", ("VDD", "ENB", "EN")),
        ("drvp", ("VDD", "ENI", "ENB")),
        ("gate_p", ("VDD", "NB3", "B1")),
        ("gate_p", ("VDD", "NB3", "B0")),
        ("gate_p", ("VDD", "ENTB", "EN")),
        ("gate_p", ("VDD", "ENTB", "NB3")),
        ("tdrvp", ("VDD", "ENT", "ENTB")),
        ("poff", ("VDD", "PGATE", "EN")),
    ]
    # Protect the band pins' gates at their first gate, since the macro feeds them on long Metal4 lines.
    # EN passes the antenna rules without a diode, and the kit's diode model on a net that switches
    # stalls the wake transient (design failures), so EN has none.
    protect = ["B1", "B0"]
    x = array_x
    for name, nets in nmos:
        ends = bias.mos(name, x, logic_y, nets, "logic", extend=(0.7, 1.0))
        if nets[2] in protect:
            protect.remove(nets[2])
            bias.antenna(ends)
        x += g[name]["right"] + 2.6
    bias.vss_bar(logic_y - 2.0, x0=VSS_X - 0.5, x1=x - 2.0, taps=(array_x, (array_x + x) / 2, x - 3.0))
    well_x = x + 1.0
    x += 4.5
    for name, nets in pmos:
        bias.mos(name, x, logic_y, nets, "logic", extend=(0.7, 1.0))
        x += g[name]["right"] + 2.6
    # PMOS mirror: reference units spread through the output units
    half = ["O", "O", "O", "P", "O", "O", "O", "O", "O", "P", "O", "O", "O"]
    order = mirror_order(half, [])
    if order.count("P") != REF_UNITS or order.count("O") != OUT_UNITS:
        raise SystemExit("bias: PMOS mirror count")
    mirror_right = x + 3.5 + PITCH * (len(order) - 1) + g["unit_p"]["right"]
    for tap_x in (well_x + 1.0, x, mirror_right + 3.0):
        bias.place("ntap", tap_x, logic_y + 0.5)
        bias.stub("logic", "VDD", tap_x + 0.5, logic_y + 1.0)
    x += 3.5

    nets = {"P": "PGATE", "O": "BBIAS", "gate": "PGATE"}
    bias.units("unit_p", order, x, logic_y, "logic", nets, "VDD", "P")
    well_right = mirror_right + 4.5

    # Tap the well under the mirror's source bar, which is VDD
    for tap_x in range(int(x) + 4, int(mirror_right) - 2, 9):
        bias.place("ntap", tap_x, logic_y - 1.75)
    bias.rect("nwell", well_x, logic_y - 2.1, well_right, logic_y + g["unit_p"]["top"] + 0.31)

    # Join the array and switch tracks to the logic band on Metal4
    for net, row, strap_x in (("COPY", "array", array_right + 2.0), ("ENI", "switch", big_x - 4.0),
                              ("ENT", "switch", small_x + small["right"] + 4.0)):
        low = bias.reach(row, net, strap_x)
        high = bias.reach("logic", net, strap_x)
        bias.via("m3", strap_x, low)
        bias.via("m3", strap_x, high)
        bias.rect("m4", strap_x - 0.2, low, strap_x + 0.2, high)
    bias.reach("logic", "VSS", VSS_X)
    vss_y = bias.tracks[("logic", "VSS")]["y"]
    bias.via("m2", VSS_X, vss_y)
    bias.vss_points.append(vss_y)
    bias.rect("m2", VSS_X - 0.2, min(bias.vss_points), VSS_X + 0.2, max(bias.vss_points))
    for row, net in (("logic", "EN"), ("logic", "B1"), ("logic", "B0"), ("logic", "VDD"), ("logic", "BBIAS"),
                     ("array", "IBIAS")):
        track = bias.tracks[(row, net)]
        bias.label("m3", net, min(track["xs"]), track["y"])
    bias.draw_tracks()

    # Double the tail tracks on Metal4
    doubled = {net: bias.double(row, net) for row, net in (("array", "TD"), ("array", "TD3"), ("switch", "TAIL"))}
    book(bias, unit, unit_xs, landings, doubled, rail, rail_cuts, axis, array_y + unit["top"] + 0.6)
    return bias


def book(bias, unit, unit_xs, landings, doubled, rail, rail_cuts, axis, drain_y):
    """Book each tail path's wiring from TAIL to VSS, one finger section at a time."""
    g = bias.geometry
    cut_size = SWITCH_CUTS * 0.19 + (SWITCH_CUTS - 1) * 0.22 + 0.1
    for path, name, net, kind in (("tail", "tsw", "TD", "T"), ("trim", "tsw3", "TD3", "R")):
        below, above, switch = landings[name]
        device = g[name]
        span = device["right"] - device["left"]
        tail = bias.tracks[("switch", "TAIL")]
        track = bias.tracks[("array", net)]

        # TAIL track, fed at the axis
        reach = abs(axis - (switch["ends"]["top"][0] - span / 2))
        bias.squares(path, "TAIL", "m3", (reach + span / 4) / tail["width"] / 2)

        # Stubs and bars of the switch, both sides
        for count, y0, y1 in ((above, switch["top"] + 0.8, tail["y"]), (below, track["y"], switch["bottom"] - 0.8)):
            bias.cuts(path, "TAIL", "via2", count * SWITCH_CUTS)
            bias.squares(path, "TAIL", "m2", (y1 - y0) / cut_size / count)
            bias.cuts(path, "TAIL", "via1", count * SWITCH_CUTS)
            bias.squares(path, "TAIL", "m1", span / count / 12 / SWITCH_BAR)
        strips = device["strips"]
        loads = [[1] + [2] * (len(strips[0::2]) - 2) + [1], [2] * len(strips[1::2])]
        for key in (0, 1):
            bias.cuts(path, "TAIL", "cont", device["contacts"][key], strip_weight(loads[key]))
            bias.squares(path, "TAIL", "m1", strip_weight(loads[key]) * (device["top"] / 0.16 / 3 + 0.6 / 0.16))

        # Drain track to the fingers, both layers, spread over the array
        xs = unit_xs[kind]
        vias, length = doubled[net]
        spread = (max(xs) - min(xs)) / 2
        sheet = 1 / (1 / OHMS["m3"][0] + 1 / OHMS["m4"][0])
        bias.squares(path, "TAIL", "m3", spread / 3 / 2 / track["width"] * sheet / OHMS["m3"][0])
        bias.cuts(path, "TAIL", "via3", vias)

        # One finger's stub, strips and contacts, shared by all
        fingers = len(xs)
        bias.cuts(path, "TAIL", "via2", fingers)
        bias.squares(path, "TAIL", "m2", (track["y"] - drain_y) / 0.4 / fingers)
        bias.cuts(path, "TAIL", "via1", fingers)
        bias.squares(path, "TAIL", "m1", (unit["top"] / 0.16 / 2 + 0.6 / 0.16 + 0.6 / 0.4) * 2 / fingers)
        bias.cuts(path, "TAIL", "cont", unit["contacts"][1] * fingers)
        bias.cuts(path, "TAIL", "cont", unit["contacts"][0] * fingers)

        # Source rail to the VSS label, three layers
        rail_sheet = 1 / (1 / OHMS["m2"][0] + 1 / OHMS["m3"][0] + 1 / OHMS["m4"][0])
        bias.squares(path, "TAIL", "m2", (rail[2] - rail[0]) / 2 / 3 / 2 / (rail[3] - rail[1])
                     * rail_sheet / OHMS["m2"][0])
        bias.cuts(path, "TAIL", "via1", rail_cuts["via1"])


def report(bias):
    print("bias: tail path wiring, TAIL to VSS (ohm, typical / high)")
    for name, entry in bias.paths.items():
        ohms = entry["ohms"]["TAIL"]
        print(f"bias: {name:<6} {ohms[0]:7.3f} / {ohms[1]:7.3f}")
        for what, value in entry["parts"]["TAIL"]:
            print(f"bias:        {what:<18} {value:7.3f}")


def main():
    os.makedirs("build/layout", exist_ok=True)
    devices, geometry = make_devices()
    bias = build(devices, geometry)
    report(bias)
    library = gdstk.Library("sneld", unit=1e-6, precision=1e-9)
    library.add(bias.top, *bias.top.dependencies(True))
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = bias.top.bounding_box()
    print(f"bias: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um from ({x0:.1f}, {y0:.1f})")


if __name__ == "__main__":
    main()
