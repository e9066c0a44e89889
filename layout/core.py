# Sneld core layout

import json
import math
import os
import sys

import gdstk

tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [tech, tech + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Device sizes (um), from ip/pair.sp, ip/switch.sp and ip/tuning.sp
SIZES = {
    "pair": {"w": 24, "l": 0.13, "ng": 12, "units": 6},
    "switch": {"w": 44, "l": 0.13, "ng": 22},
    "bank_switch": {"w": 36, "l": 0.13, "ng": 18},
    "bank_cap": {"w": 4.75, "l": 4.75},
    "bias_res": {"w": 0.5, "l": 40},
    "varactor": {"w": 1.4, "l": 0.15, "count": 13},
    "decap": {"w": 36.5, "l": 36.5},
    "inverter_p": {"w": 0.6, "l": 0.13},
    "inverter_n": {"w": 0.3, "l": 0.13},
    "follower": {"w": 0.15, "l": 1},
    "sink": {"w": 2, "l": 0.13},
}

AXIS = 60.0
TANK_X = {"TANKP": 50.0, "TANKN": 70.0}
VSS_STRAP_X = 4.0
BIAS_STRAP_OFFSET = {"bias0": 0.9, "bias1": 1.7}
OUT = "build/layout/sneld_core.gds"
BANK_PLATE = 4.0
VAR_LANDING = 4.0
SWITCH_PLATE = 2.0
SWITCH_REACH = 1.2
PAIR_BUS = 1.0
PAIR_PITCH = 2.2
PAIR_BUS_GAP = 3.0
PAIR_GATE_LIFT = 0.25
RISER = 0.4

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0), "nwell": (31, 0),
}


# Cut rules (um): size, space, space inside arrays over 3 by 3, enclosure below, enclosure above
CUTS = {
    "cont": (0.16, 0.18, 0.20, 0.07, 0.05),
    "via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.42, 0.10, 0.42),
    "topvia2": (0.90, 1.06, 1.06, 0.50, 0.50),
}
LEVELS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUT_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1", "tm1": "topvia2"}

# Series resistance (ohm a cut, ohm a square) at the typical and high-resistance extraction values
# The high-resistance style lists no poly sheet, so the typical 7 ohm stands in both columns.
OHMS = {
    "cont": (17.0, 22.0), "pcont": (15.0, 20.0), "poly": (7.0, 7.0),
    "via1": (9.0, 20.0), "via2": (9.0, 20.0), "via3": (9.0, 20.0), "via4": (9.0, 20.0),
    "topvia1": (2.2, 4.0), "topvia2": (1.1, 2.2),
    "m1": (0.110, 0.135), "m2": (0.088, 0.103), "m3": (0.088, 0.103), "m4": (0.088, 0.103),
    "m5": (0.088, 0.103), "tm1": (0.018, 0.021), "tm2": (0.011, 0.015),
}

# Area capacitance to substrate (aF/um2), from the kit's Magic extraction rules
AREA_CAP = {"m1": 35.0, "m2": 18.2, "m3": 12.0, "m4": 8.9, "m5": 7.1, "tm1": 5.6, "tm2": 3.2}
PATHS = ["switch", "pair_drain", "pair_gate", "pair_source", "bank", "varactor"]
TABLE = "build/layout/sneld_core_paths.json"


def um(value):
    return f"{value:g}u"


# Make the kit's devices, one PCell at a time
def make_devices():
    layout = db.Layout()
    layout.dbu = 0.001
    specs = {}
    pair = SIZES["pair"]
    specs["pair_unit"] = ("nmos", pair["w"] / pair["units"], pair["l"], pair["ng"] // pair["units"])
    specs["switch"] = ("nmos", SIZES["switch"]["w"], SIZES["switch"]["l"], SIZES["switch"]["ng"])
    bank = SIZES["bank_switch"]
    specs["bank_switch"] = ("nmos", bank["w"], bank["l"], bank["ng"])
    specs["varactor"] = ("nmos", SIZES["varactor"]["w"], SIZES["varactor"]["l"], 1)
    specs["inverter_p"] = ("pmos", SIZES["inverter_p"]["w"], SIZES["inverter_p"]["l"], 1)
    for name in ("inverter_n", "follower", "sink"):
        specs[name] = ("nmos", SIZES[name]["w"], SIZES[name]["l"], 1)
    params = {name: {"w": um(w), "l": um(l), "ng": str(ng)} for name, (_, w, l, ng) in specs.items()}
    kinds = {name: spec[0] for name, spec in specs.items()}
    for name in ("bank_cap", "decap"):
        kinds[name] = "cmim"
        params[name] = {"w": um(SIZES[name]["w"]), "l": um(SIZES[name]["l"])}
    kinds["bias_res"] = "rppd"
    params["bias_res"] = {"w": um(SIZES["bias_res"]["w"]), "l": um(SIZES["bias_res"]["l"]), "b": "0"}
    kinds["ptap"] = "ptap1"
    params["ptap"] = {"w": "1u", "l": "1u"}
    kinds["ntap"] = "ntap1"
    params["ntap"] = {"w": "1u", "l": "1u"}

    geometry = {}
    for name, kind in kinds.items():
        print(f"core: PCell {kind} {params[name]}")
        pcell = layout.create_cell(kind, "SG13_dev", params[name])
        index = layout.convert_cell_to_static(pcell.cell_index())
        layout.rename_cell(index, "sneld_" + name)
        geometry[name] = measure(layout, layout.cell(index))
    library = layout.create_cell("devices")
    for name in kinds:
        library.insert(db.CellInstArray(layout.cell("sneld_" + name).cell_index(), db.Trans()))
    path = "build/layout/devices.gds"
    layout.write(path)
    return path, geometry


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def strip_weight(loads):
    """Share of one strip's resistance that a side sees, for strips that carry loads[i] fingers each."""
    return sum(load * load for load in loads) / sum(loads) ** 2


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = set()
    for shape in cell.shapes(index).each():
        if not shape.is_text():
            box = shape.bbox()
            found.add((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001))
    return sorted(found)


def measure(layout, cell):
    active = boxes(layout, cell, LAYER["activ"])
    strips = boxes(layout, cell, LAYER["m1"])
    contacts = boxes(layout, cell, LAYER["cont"])
    return {
        "strips": strips,
        "contacts": [sum(1 for c in contacts if s[0] <= (c[0] + c[2]) / 2 <= s[2]) for s in strips],
        "fingers": boxes(layout, cell, LAYER["poly"]),
        "bottom": min(b[1] for b in active) if active else 0.0,
        "top": max(b[3] for b in active) if active else 0.0,
        "left": min(b[0] for b in active) if active else 0.0,
        "right": max(b[2] for b in active) if active else 0.0,
    }


class Core:
    def __init__(self, devices, geometry):
        self.library = gdstk.read_gds(devices)
        self.cells = {cell.name: cell for cell in self.library.cells}
        self.geometry = geometry
        self.top = gdstk.Cell("sneld_core")
        self.tracks = {}
        self.paths = {name: {"ohms": {"TANKP": [0.0, 0.0], "TANKN": [0.0, 0.0]}, "aF": {"TANKP": 0.0, "TANKN": 0.0},
                             "parts": {"TANKP": [], "TANKN": []}} for name in PATHS}

    # Resistance ledger, per path and side
    def series(self, path, side, what, ohms):
        entry = self.paths[path]
        for column in (0, 1):
            entry["ohms"][side][column] += ohms[column]
        entry["parts"][side].append((what, ohms[1]))

    def cuts(self, path, side, kind, count, weight=1.0):
        if count < 1:
            raise ValueError(f"{path} {side}: no {kind} cut")
        self.series(path, side, f"{count} {kind}", [weight * value / count for value in OHMS[kind]])

    def squares(self, path, side, layer, count):
        self.series(path, side, f"{count:.2f} sq {layer}", [count * value for value in OHMS[layer]])

    def area(self, path, side, layer, x0, y0, x1, y1):
        self.paths[path]["aF"][side] += abs(x1 - x0) * abs(y1 - y0) * AREA_CAP[layer]

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Cut arrays
    def array(self, cut, x0, y0, x1, y1, inset=None):
        """Fill a rectangle that both metals cover with as many cuts as the rules allow.

        inset is the side enclosure for a single column along a narrow strip.
        """
        size, space, dense, below, above = CUTS[cut]
        margin = max(below, above)
        width, height = x1 - x0 - 2 * (margin if inset is None else inset), y1 - y0 - 2 * margin
        if width < size - 1e-6 or height < size - 1e-6:
            return 0
        count_x = int((width - size) / (size + space) + 1e-6) + 1
        count_y = int((height - size) / (size + space) + 1e-6) + 1
        pitch_x = pitch_y = size + space
        if count_x > 3 and count_y > 3:
            count_y = int((height - size) / (size + dense) + 1e-6) + 1
            pitch_y = size + dense
        start_x = snap((x0 + x1) / 2 - (size + (count_x - 1) * pitch_x) / 2)
        start_y = snap((y0 + y1) / 2 - (size + (count_y - 1) * pitch_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch_x, start_y + j * pitch_y
                self.rect(cut, x, y, x + size, y + size)
        return count_x * count_y

    def plate(self, x0, y0, x1, y1, lower, upper):
        """Draw every level from lower to upper over a rectangle, joined by full cut arrays."""
        levels = LEVELS[LEVELS.index(lower):LEVELS.index(upper) + 1]
        for level in levels:
            self.rect(level, x0, y0, x1, y1)
        return {CUT_ABOVE[level]: self.array(CUT_ABOVE[level], x0, y0, x1, y1) for level in levels[:-1]}

    def land(self, x0, y0, x1, y1):
        """Join a TopMetal1 pad to its tank line under a TopMetal2 pad of the same size."""
        self.rect("tm1", x0, y0, x1, y1)
        self.rect("tm2", x0, y0, x1, y1)
        return self.array("topvia2", x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=25))

    def place(self, name, x, y, rotation=0.0):
        self.top.add(gdstk.Reference(self.cells["sneld_" + name], (x, y), rotation=rotation))

    # Via stacks
    def via(self, lower, x, y):
        cut = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}[lower]
        upper = {"m1": "m2", "m2": "m3", "m3": "m4", "m4": "m5"}[lower]
        self.square(cut, x, y, 0.19)
        self.square(lower, x, y, 0.4)
        self.square(upper, x, y, 0.4)

    def stack(self, x, y, lower, upper):
        order = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
        for level in order[order.index(lower):order.index(upper)]:
            if level == "m5":
                self.square("m5", x, y, 1.0)
                self.square("topvia1", x, y, 0.42)
                self.square("tm1", x, y, 2.0)
            elif level == "tm1":
                self.square("tm1", x, y, 2.0)
                self.square("topvia2", x, y, 0.9)
                self.square("tm2", x, y, 2.0)
            else:
                self.via(level, x, y)

    # Horizontal tracks on Metal3
    def track(self, row, net, y, width=0.4):
        self.tracks[(row, net)] = {"y": y, "width": width, "xs": []}

    def reach(self, row, net, x):
        self.tracks[(row, net)]["xs"].append(x)
        return self.tracks[(row, net)]["y"]

    def stub(self, row, net, x, y):
        track_y = self.reach(row, net, x)
        self.via("m1", x, y)
        self.rect("m2", x - 0.2, y, x + 0.2, track_y)
        self.via("m2", x, track_y)

    def draw_tracks(self):
        for (row, net), track in self.tracks.items():
            xs, half = track["xs"], track["width"] / 2
            self.rect("m3", min(xs) - 0.2, track["y"] - half, max(xs) + 0.2, track["y"] + half)

    # MOS device with its source, drain and gate bars
    def mos(self, name, x, y, nets, row, extend=(0.7, 0.7), stubs=None, dummy=False, lift=0.0, gate=True):
        g = self.geometry[name]
        self.place(name, x, y)
        bottom, top = y + g["bottom"], y + g["top"]
        strips = [(s[0] + x, s[1] + y, s[2] + x, s[3] + y) for s in g["strips"]]
        fingers = [(f[0] + x, f[1] + y, f[2] + x, f[3] + y) for f in g["fingers"]]
        gate_y = top + 1.4 + lift
        lower = [s for i, s in enumerate(strips) if i % 2 == 0 or dummy]
        upper = [s for i, s in enumerate(strips) if i % 2 == 1 and not dummy]

        # Strap even strips below and odd strips above
        for s in lower:
            self.rect("m1", s[0], bottom - 0.6, s[2], s[1] + 0.1)
        self.rect("m1", lower[0][0] - extend[0], bottom - 0.8, lower[-1][2], bottom - 0.4)
        if upper:
            for s in upper:
                self.rect("m1", s[0], s[3] - 0.1, s[2], top + 0.6)
            self.rect("m1", upper[0][0], top + 0.4, upper[-1][2] + extend[1], top + 0.8)

        # Strap the gates with poly and contacts
        if gate:
            for f in fingers:
                self.rect("poly", f[0], f[3] - 0.01, f[2], gate_y - 0.15)
            self.rect("poly", fingers[0][0] - 0.15, gate_y - 0.2, fingers[-1][2] + 0.15, gate_y + 0.2)
            for f in fingers:
                self.square("cont", (f[0] + f[2]) / 2, gate_y, 0.16)
            self.rect("m1", fingers[0][0] - 0.15, gate_y - 0.15, fingers[-1][2] + 0.15, gate_y + 0.15)

        ends = {
            "bottom": (lower[0][0] - extend[0] + 0.2, bottom - 0.6),
            "top": ((upper[-1][2] + extend[1] - 0.2) if upper else None, top + 0.6),
            "gate": ((fingers[0][0] + fingers[-1][2]) / 2, gate_y),
        }
        for bar, net in zip(("bottom", "top", "gate"), nets):
            if stubs is not None and bar not in stubs:
                continue
            offsets = stubs[bar] if stubs is not None else [None]
            for offset in offsets:
                sx = ends[bar][0] if offset is None else x + offset
                self.stub(row, net, sx, ends[bar][1])
        return {"bottom": bottom, "top": top, "ends": ends}

    # MOS device whose odd strips climb on Metal2 and even strips drop on Metal1 to a plate below
    def ladder(self, name, x, y, path, sides, rise, book=True, reach=None):
        g = self.geometry[name]
        self.place(name, x, y)
        bottom, top = y + g["bottom"], y + g["top"]
        centres = [x + (s[0] + s[2]) / 2 for s in g["strips"]]
        ups, downs = centres[1::2], centres[0::2]

        # Keep the lower strips narrow and on Metal1 alone, so that they couple little to the upper ones
        per_strip = 0
        low = bottom if reach is None else top - reach
        for cx in ups:
            self.rect("m1", cx - 0.105, low, cx + 0.105, top)
            self.rect("m2", cx - 0.10, low, cx + 0.10, top + rise[0])
            per_strip = self.array("via1", cx - 0.10, low, cx + 0.10, top, inset=0.005)
        for cx in downs:
            self.rect("m1", cx - 0.08, bottom - rise[1], cx + 0.08, top)

        # Book each side's contacts, cuts and squares
        fingers = len(centres) - 1
        ends = {"bottom": bottom, "top": top, "centres": centres, "fingers": fingers,
                "left": centres[0] - 0.13, "right": centres[-1] + 0.13}
        if not book:
            return ends
        up_weight = strip_weight([2] * len(ups))
        down_weight = strip_weight([1] + [2] * (len(downs) - 2) + [1])
        self.cuts(path, sides[0], "cont", g["contacts"][1], up_weight)
        self.cuts(path, sides[0], "via1", per_strip, up_weight)
        self.squares(path, sides[0], "m1", up_weight * (low - bottom) / 0.16 / 2)
        self.squares(path, sides[0], "m2", up_weight * ((top - low) / 0.20 / 3 + rise[0] / 0.20))
        self.paths[path]["aF"][sides[0]] += len(ups) * 0.20 * rise[0] * AREA_CAP["m2"]
        self.cuts(path, sides[1], "cont", g["contacts"][0], down_weight)
        self.squares(path, sides[1], "m1", down_weight * ((top - bottom) / 0.16 / 3 + rise[1] / 0.16))
        self.paths[path]["aF"][sides[1]] += len(downs) * 0.16 * rise[1] * AREA_CAP["m1"]
        return ends

    # Widen each finger's poly between the channel's end and the gate bar
    def flares(self, name, x, y, flare, below=False, lift=0.0):
        g = self.geometry[name]
        edge = y + (g["bottom"] if below else g["top"])
        sign = -1 if below else 1
        for f in g["fingers"]:
            middle = x + (f[0] + f[2]) / 2
            self.rect("poly", middle - flare / 2, edge + sign * 0.07, middle + flare / 2, edge + sign * (0.17 + lift))

    # Poly gate bar with contact rows beyond the channel's top, or its bottom
    def gate_bar(self, name, x, y, rows=1, flare=0.0, span=None, below=False, lift=0.0):
        g = self.geometry[name]
        edge = y + (g["bottom"] if below else g["top"])
        sign = -1 if below else 1
        fingers = [(f[0] + x, f[2] + x) for f in g["fingers"]]
        x0, x1 = span if span else (fingers[0][0], fingers[-1][1])
        near, far = edge + sign * (0.16 + lift), edge + sign * (0.46 + lift + 0.34 * (rows - 1))
        self.rect("poly", x0, near, x1, far)
        if flare:
            self.flares(name, x, y, flare, below, lift)
        count = self.array("cont", x0, min(near, far), x1, max(near, far))
        metal = (x0 + 0.02, min(near, far) + 0.02, x1 - 0.02, max(near, far) - 0.02)
        self.rect("m1", *metal)
        width = fingers[0][1] - fingers[0][0]
        squares = (0.07 / width + (0.09 + lift) / flare if flare else (0.16 + lift) / width) + 0.5
        return {"contacts": count, "fingers": len(fingers), "squares": squares, "m1": metal}

    # Substrate bar with taps
    def vss_bar(self, y, x0=VSS_STRAP_X - 0.5, x1=117.0, taps=(6.5, 20, 32, 42, 52, 68, 78, 88, 100, 110)):
        self.rect("m1", x0, y - 0.2, x1, y + 0.2)
        for tx in taps:
            self.place("ptap", tx - 0.5, y - 0.5)
        self.via("m1", VSS_STRAP_X, y)
        self.vss_points.append(y)


def build(devices, geometry):
    core = Core(devices, geometry)
    core.vss_points = []
    g = geometry

    # Place the VTUNE decoupling MIM at the bottom
    decap_w, decap_l = SIZES["decap"]["w"], SIZES["decap"]["l"]
    decap_x, decap_y = AXIS - decap_w / 2, 1.6
    core.place("decap", decap_x, decap_y)
    decap_top = decap_y + decap_l

    # Band logic beside the decap
    print("core: band logic")
    band_y = 8.0
    core.vss_bar(band_y - 1.8, x1=decap_x - 2.0, taps=(6.5, 20, 30))
    tracks_y = band_y + max(g[n]["top"] for n in ("inverter_p", "inverter_n", "follower", "sink")) + 2.4
    for i, net in enumerate(["VDD", "VSS", "B0", "B1", "g0", "g1", "bias0", "bias1"]):
        core.track("band", net, tracks_y + 0.8 * i)
    band = [
        ("inverter_p", ("VDD", "g0", "B0")),
        ("inverter_p", ("VDD", "g1", "B1")),
        ("ntap", None),
        ("inverter_n", ("VSS", "g0", "B0")),
        ("inverter_n", ("VSS", "g1", "B1")),
        ("follower", ("VDD", "bias0", "B0")),
        ("follower", ("VDD", "bias1", "B1")),
        ("sink", ("VSS", "bias0", "g0")),
        ("sink", ("VSS", "bias1", "g1")),
    ]
    x = 6.5
    for name, nets in band:
        if nets is None:
            core.place("ntap", x, band_y - 0.2)
            core.stub("band", "VDD", x + 0.5, band_y + 0.3)
            core.rect("nwell", 5.0, band_y - 0.75, x + 1.5, band_y + 1.35)
        else:
            core.mos(name, x, band_y, nets, "band")
        x += 3.5

    # Tie the decap's bottom plate to VSS
    vss_y = core.reach("band", "VSS", decap_x - 2.2)
    core.rect("m5", decap_x - 2.7, vss_y - 0.5, decap_x, vss_y + 0.5)
    core.stack(decap_x - 2.2, vss_y, "m3", "m5")
    core.reach("band", "VSS", VSS_STRAP_X)
    core.via("m2", VSS_STRAP_X, vss_y)

    # Take VTUNE from the decap's top plate
    vtune_y = decap_top + 2.4
    core.rect("tm1", AXIS - 1.0, decap_top - 1.0, AXIS + 1.0, vtune_y)
    core.stack(AXIS, vtune_y, "m3", "tm1")
    vtune_points = [vtune_y]

    # Bank lanes: resistor, MIM, switch between its plates, MIM, resistor
    print("core: bank")
    cap_w, cap_l = SIZES["bank_cap"]["w"], SIZES["bank_cap"]["l"]
    cap_x1 = TANK_X["TANKP"] - 1.7
    plate_x0 = cap_x1 - cap_w - 0.6
    res_x = plate_x0 - 1.8
    sw = g["bank_switch"]
    sw_x = AXIS - (sw["right"] - sw["left"]) / 2
    strap_x = {"g0": sw_x - 1.0, "g1": sw_x - 1.7}
    rise = (0.9, 0.5)
    height = BANK_PLATE
    lane_y = vtune_y + 2.5
    gate_points = {"g0": [], "g1": []}
    bias_points = {"bias0": [], "bias1": []}
    lanes = [("g0", "bias0", "0"), ("g1", "bias1", "1a"), ("g1", "bias1", "1b")]
    bottom_y = None
    for lane, (band_net, bias_net, unit) in enumerate(lanes):
        switch_y = lane_y + height + rise[1]
        book = lane == 0
        ends = core.ladder("bank_switch", sw_x, switch_y, "bank", ("TANKN", "TANKP"), rise, book)
        bar = core.gate_bar("bank_switch", sw_x, switch_y)
        x0, y0, x1, y1 = bar["m1"]
        core.rect("m1", strap_x[band_net] - 0.2, y0, x0 + 0.1, y1)
        core.stack(strap_x[band_net], (y0 + y1) / 2, "m1", "m4")
        gate_points[band_net].append((y0 + y1) / 2)

        # Plates below (p, TANKP side) and above (n, TANKN side), each out to its MIM on Metal5
        plates = {"p": (ends["bottom"] - rise[1] - height, ends["bottom"] - rise[1]),
                  "n": (ends["top"] + rise[0], ends["top"] + rise[0] + height)}
        for side, sign, tank in (("p", -1, "TANKP"), ("n", 1, "TANKN")):
            py0, py1 = plates[side]
            counts = core.plate(ends["left"], py0, ends["right"], py1, "m1" if side == "p" else "m2", "m5")
            core.label("m3", f"xtuning/{side}{unit}", AXIS, (py0 + py1) / 2)
            middle = (py0 + py1) / 2
            cap_left = cap_x1 - cap_w if sign < 0 else 2 * AXIS - cap_x1
            core.place("bank_cap", cap_left, middle - cap_l / 2)
            edge = cap_left - 0.6 if sign < 0 else cap_left + cap_w + 0.6
            core.rect("m5", edge, py0, ends["right"] if sign < 0 else ends["left"], py1)
            if book:
                for cut, number in counts.items():
                    core.cuts("bank", tank, cut, number)
                run = abs((cap_left + cap_w / 2) - AXIS)
                core.squares("bank", tank, "m5", run / height)
                core.area("bank", tank, "m2", ends["left"], py0, ends["right"], py1)

            # Top plate straight onto the tank line's TopMetal1
            inner = 0.485
            line_edge = TANK_X[tank] - sign * 1.0
            tab_from = cap_left + cap_w - inner if sign < 0 else cap_left + inner
            core.rect("tm1", min(tab_from, line_edge), middle - cap_l / 2 + inner, max(tab_from, line_edge),
                      middle + cap_l / 2 - inner)
            if bottom_y is None or middle - cap_l / 2 < bottom_y:
                bottom_y = middle - cap_l / 2

            # Bias resistor laid along x, its inner end on the bottom plate
            rx = res_x if sign < 0 else 2 * AXIS - res_x
            core.place("bias_res", rx, middle + sign * 0.25, -sign * math.pi / 2)
            near = rx - sign * 0.28
            far = rx + sign * (SIZES["bias_res"]["l"] + 0.28)
            core.stack(near, middle, "m1", "m5")
            core.rect("m5", near, middle - 0.5, edge - sign * 0.5, middle + 0.5)
            core.stack(far, middle, "m1", "m3")
            strap = far - sign * BIAS_STRAP_OFFSET[bias_net]
            core.rect("m3", far, middle - 0.2, strap, middle + 0.2)
            core.via("m3", strap, middle)
            bias_points[bias_net].append((strap, middle))
        lane_top = plates["n"][1]
        if lane < len(lanes) - 1:
            core.vss_bar(lane_top + 1.2)
        lane_y = lane_top + 2.4

    # TopMetal1 under each tank line along the lanes, so that every tab shares one TopVia2 column
    for net, x in TANK_X.items():
        shared = core.land(x - 1.0, bottom_y, x + 1.0, lane_top)
    core.cuts("bank", "TANKP", "topvia2", shared, len(lanes))
    core.cuts("bank", "TANKN", "topvia2", shared, len(lanes))

    # Bias straps down to the band tracks
    for net, points in bias_points.items():
        for x, y in points:
            track_y = core.reach("band", net, x)
            core.rect("m4", x - 0.2, track_y, x + 0.2, y)
            core.via("m3", x, track_y)

    # Band gate straps up to the lanes
    for net, ys in gate_points.items():
        track_y = core.reach("band", net, strap_x[net])
        core.via("m3", strap_x[net], track_y)
        core.rect("m4", strap_x[net] - 0.2, track_y, strap_x[net] + 0.2, max(ys))

    # Varactors, mirrored about the axis, gates on one bar a side
    print("core: varactors")
    var_y = lane_y + 1.0
    var = g["varactor"]
    count = SIZES["varactor"]["count"]
    var_top = var_y + var["top"]
    width = var["right"] - var["left"]
    pitch = 1.3
    for sign, net in ((-1, "TANKP"), (1, "TANKN")):
        xs = sorted(AXIS + sign * (2.0 + pitch * i) - (width if sign < 0 else 0) for i in range(count))
        for vx in xs:
            ends = core.mos("varactor", vx, var_y, ("VTUNE", None, net), "var", extend=(pitch + 0.1, 0),
                            stubs={}, dummy=True, gate=False)
        bar = core.gate_bar("varactor", xs[0], var_y, rows=2, flare=0.5,
                            span=(xs[0] + var["left"], xs[-1] + var["right"]))
        for vx in xs[1:]:
            core.flares("varactor", vx, var_y, 0.5)
        x0, x1 = bar["m1"][0], bar["m1"][2]

        # Gate bar doubled on Metal2, landed on the tank line by one stack beside it
        y0, y1 = bar["m1"][1], bar["m1"][1] + 0.8
        core.rect("m1", x0, y0, x1, y1)
        core.rect("m2", x0, y0, x1, y1)
        counts = {"via1": core.array("via1", x0, y0, x1, y1)}
        line = TANK_X[net]
        stack = (line - VAR_LANDING / 2, y0, line + VAR_LANDING / 2, y0 + VAR_LANDING)
        counts.update(core.plate(*stack, "m2", "tm1"))
        counts["topvia2"] = core.land(*stack)
        core.squares("varactor", net, "poly", bar["squares"] / count)
        core.cuts("varactor", net, "pcont", bar["contacts"])
        for cut, number in counts.items():
            core.cuts("varactor", net, cut, number)
        sheet = [a * b / (a + b) for a, b in zip(OHMS["m1"], OHMS["m2"])]
        arms = [(line - x0) / (y1 - y0) / 3, (x1 - line) / (y1 - y0) / 3]
        core.series("varactor", net, "gate bar on Metal1 and Metal2",
                    [value * arms[0] * arms[1] / (arms[0] + arms[1]) for value in sheet])
        core.area("varactor", net, "m1", x0, y0, x1, y1)

    # Join the two sides' VTUNE bars across the axis and drop to the decap beside the bank
    bar_y = ends["bottom"] - 0.6
    core.rect("m1", AXIS - 3.0, bar_y - 0.2, AXIS + 3.0, bar_y + 0.2)
    vtune_x = AXIS + (sw["right"] - sw["left"]) / 2 + 1.0
    core.stack(vtune_x, bar_y, "m1", "m4")
    core.rect("m4", AXIS - 0.2, vtune_y - 0.2, vtune_x + 0.2, vtune_y + 0.2)
    core.rect("m4", vtune_x - 0.2, vtune_y - 0.2, vtune_x + 0.2, bar_y)
    core.label("m1", "VTUNE", AXIS - 1.0, bar_y)
    var_plate_top = var_top + 0.18 + VAR_LANDING
    core.vss_bar(var_y - 2.0)

    # Injection switch on the axis, TANKP plate above and TANKN plate below
    print("core: injection switch")
    s = g["switch"]
    s_x = AXIS - (s["right"] - s["left"]) / 2
    height = SWITCH_PLATE
    rise = (0.9, 0.5)
    switch_y = var_plate_top + 2.2 + height + rise[1]
    core.vss_bar(var_plate_top + 1.1)
    ends = core.ladder("switch", s_x, switch_y, "switch", ("TANKP", "TANKN"), rise, reach=SWITCH_REACH)
    bar = core.gate_bar("switch", s_x, switch_y)
    core.label("m1", "GATE", AXIS, (bar["m1"][1] + bar["m1"][3]) / 2)
    plates = {"TANKP": (ends["top"] + rise[0], ends["top"] + rise[0] + height),
              "TANKN": (ends["bottom"] - rise[1] - height, ends["bottom"] - rise[1])}
    for net, (py0, py1) in plates.items():
        counts = core.plate(ends["left"], py0, ends["right"], py1, "m2" if net == "TANKP" else "m1", "m5")
        reach = (TANK_X[net] - 1.0, ends["right"]) if net == "TANKP" else (ends["left"], TANK_X[net] + 1.0)
        counts["topvia2"] = core.land(reach[0], py0, reach[1], py1)
        counts["topvia1"] = core.array("topvia1", ends["left"], py0, ends["right"], py1)
        for cut, number in counts.items():
            core.cuts("switch", net, cut, number)
        core.squares("switch", net, "tm1", abs(AXIS - TANK_X[net]) / height / 2)
        core.area("switch", net, "m2", ends["left"], py0, ends["right"], py1)
    switch_top = plates["TANKP"][1]

    # Cross-coupled pair, common centroid with end dummies
    # Each neighbouring A and B unit cross their gates onto each other's drains locally, so that only the
    # drains climb to the buses. Risers of opposite tank nodes stay a unit pitch apart and the buses stay
    # narrow, because every femtofarad between TANKP and TANKN costs about 90 MHz of band.
    print("core: pair")
    pair_y = switch_top + 3.0
    core.vss_bar(pair_y - 2.4)
    unit = g["pair_unit"]
    p_top = pair_y + unit["top"]
    p_bottom = pair_y + unit["bottom"]
    groups = SIZES["pair"]["units"] // 2
    order = ["D"] + ["A", "B", "B", "A"] * groups + ["D"]
    unit_pitch = PAIR_PITCH
    unit_w = unit["right"] - unit["left"]
    x0 = AXIS - (unit_pitch * (len(order) - 1) + unit_w) / 2
    gap = PAIR_BUS_GAP
    buses = {"TANKP": (p_top + 3.6, p_top + 3.6 + PAIR_BUS),
             "TANKN": (p_top + 3.6 + gap + PAIR_BUS, p_top + 3.6 + gap + 2 * PAIR_BUS)}
    drains = {"A": "TANKP", "B": "TANKN"}
    tail = (p_bottom - 1.6, p_bottom - 0.6)
    risers = {}
    landing = {}
    for i, kind in enumerate(order):
        ux = x0 + unit_pitch * i
        if kind == "D":
            ends = core.mos("pair_unit", ux, pair_y, ("TAIL", None, "TAIL"), "pair", extend=(0, 0), stubs={},
                            dummy=True, lift=0.8)
            side = -1 if i == 0 else 1
            edge = ux + (unit["left"] if side < 0 else unit["right"])
            post = edge + side * 1.2
            gate_y = ends["ends"]["gate"][1]
            middle = ends["ends"]["gate"][0]
            core.rect("m1", middle, gate_y - 0.15, post + side * 0.3, gate_y + 0.15)
            core.rect("m1", post, tail[0], post + side * 0.3, gate_y + 0.15)
            continue
        core.place("pair_unit", ux, pair_y)
        centres = [ux + (s[0] + s[2]) / 2 for s in unit["strips"]]

        # Sources down to the tail bar on Metal1
        for cx in centres[0::2]:
            core.rect("m1", cx - 0.08, tail[1] - 0.1, cx + 0.08, p_top)

        # Drain on Metal2 up to its bus
        drain = centres[1]
        net = drains[kind]
        core.rect("m1", drain - 0.105, p_bottom, drain + 0.105, p_top)
        core.rect("m2", drain - 0.10, p_bottom, drain + 0.10, p_top)
        drain_cuts = core.array("via1", drain - 0.10, p_bottom, drain + 0.10, p_top, inset=0.005)
        bus = buses[net]
        risers[i] = (drain - RISER / 2, p_top, drain + RISER / 2, bus[1])
        core.rect("m2", *risers[i])
        core.rect("m2", drain - 0.45, bus[0], drain + 0.45, bus[1])
        landing[net] = core.array("via2", drain - 0.45, bus[0], drain + 0.45, bus[1])
        gate = core.gate_bar("pair_unit", ux, pair_y, flare=0.3, span=(ux + unit["left"], ux + unit["right"]), lift=PAIR_GATE_LIFT)

    # Cross the gates of each A and B couple onto the other's drain, through the gaps beside them
    couples = [(i, i + 1) for i in range(1, len(order) - 1, 2)]
    bar_low, bar_high = p_top + 0.18 + PAIR_GATE_LIFT, p_top + 0.44 + PAIR_GATE_LIFT

    def gap_pad(ux):
        """Via1 pad in the gap right of a unit, joined to the unit's gate bar."""
        left, right = ux + 1.47, ux + unit_pitch - 0.2
        middle, half = (left + right) / 2, min(0.35, (right - left) / 2)
        pad = (middle - half, bar_low, middle + half, p_top + 1.6)
        core.rect("m1", ux + unit_w - 0.02, bar_low, pad[2], bar_high)
        core.rect("m1", *pad)
        return pad, core.array("via1", *pad)

    for left, right in couples:
        lx, rx = x0 + unit_pitch * left, x0 + unit_pitch * right
        left_drain, right_drain = (risers[left][0] + risers[left][2]) / 2, (risers[right][0] + risers[right][2]) / 2

        # Left gate onto the right drain on Metal2
        pad, near_cuts = gap_pad(lx)
        core.rect("m2", *pad)
        core.rect("m2", pad[0], p_top + 0.9, risers[right][2], pad[3])
        near_squares = (risers[right][0] - pad[2]) / (pad[3] - p_top - 0.9)

        # Right gate up to Metal3 and back over the couple onto the left drain
        pad, far_cuts = gap_pad(rx)
        strap = (left_drain - 0.45, p_top + 2.0, pad[2], p_top + 2.8)
        core.rect("m2", pad[0], pad[1], pad[2], strap[3])
        core.rect("m3", *strap)
        core.rect("m2", left_drain - 0.45, strap[1], left_drain + 0.45, strap[3])
        far_up = core.array("via2", pad[0], strap[1], pad[2], strap[3])
        far_down = core.array("via2", left_drain - 0.45, strap[1], left_drain + 0.45, strap[3])
        far_squares = (pad[0] - left_drain - 0.45) / (strap[3] - strap[1])

    # Tail bar on Metal1
    row_x0, row_x1 = x0 - 1.6, x0 + unit_pitch * (len(order) - 1) + unit_w + 1.6
    core.rect("m1", row_x0, tail[0], row_x1, tail[1])
    core.label("m1", "TAIL", AXIS, (tail[0] + tail[1]) / 2)

    # Buses on Metal3 to Metal5 across the row, landed on the lines through TopMetal pads
    fingers = SIZES["pair"]["ng"]
    units = SIZES["pair"]["units"]
    near = [value / near_cuts + near_squares * OHMS["m2"][c] for c, value in enumerate(OHMS["via1"])]
    far = [value / far_cuts + value / far_up + value / far_down + far_squares * OHMS["m3"][c]
           for c, value in enumerate(OHMS["via1"])]
    crossing = [1 / (units / 2 / near[c] + units / 2 / far[c]) for c in (0, 1)]
    for net, (by0, by1) in buses.items():
        core.rect("m3", row_x0, by0, row_x1, by1)
        x = TANK_X[net]
        low = by0 - 0.5 if net == "TANKP" else by0
        pad = (x - 2.0, low, x + 2.0, low + 4.0)
        counts = core.plate(*pad, "m3", "tm1")
        counts["topvia2"] = core.land(*pad)
        rise = (by0 + by1) / 2 - p_top
        for path in ("pair_drain", "pair_gate"):
            for cut, number in counts.items():
                core.cuts(path, net, cut, number)
            core.cuts(path, net, "via2", landing[net], 1 / units)
            arms = [(x - row_x0) / (by1 - by0) / 3, (row_x1 - x) / (by1 - by0) / 3]
            core.squares(path, net, "m3", arms[0] * arms[1] / (arms[0] + arms[1]))
            core.squares(path, net, "m2", rise / RISER / units)
        core.area("pair_drain", net, "m3", row_x0, by0, row_x1, by1)
        core.cuts("pair_drain", net, "cont", unit["contacts"][1], 1 / units)
        core.cuts("pair_drain", net, "via1", drain_cuts, 1 / units)
        core.squares("pair_drain", net, "m2", (p_top - p_bottom) / 0.20 / 3 / units)
        core.squares("pair_gate", net, "poly", gate["squares"] / fingers)
        core.cuts("pair_gate", net, "pcont", gate["contacts"], 1 / units)
        core.series("pair_gate", net, "gate crossings", crossing)
        core.cuts("pair_source", net, "cont", unit["contacts"][0], 1 / fingers)
        core.squares("pair_source", net, "m1", ((p_top - p_bottom) / 0.16 / 3 + 0.6 / 0.16) / fingers)
        core.squares("pair_source", net, "m1", (row_x1 - row_x0) / 2 / (tail[1] - tail[0]) / 3)

    # Tank lines and coil pads on TopMetal2
    print("core: tank lines")
    pad_y = buses["TANKN"][0] + 4.0
    for net, x in TANK_X.items():
        core.rect("tm2", x - 1.0, bottom_y, x + 1.0, pad_y)
        core.rect("tm2", x - 4.0, pad_y, x + 4.0, pad_y + 8.0)
        core.label("tm2", net, x, pad_y + 4.0)

    # VSS strap on Metal2 at the left edge
    core.rect("m2", VSS_STRAP_X - 0.2, min(core.vss_points) - 0.2, VSS_STRAP_X + 0.2, max(core.vss_points) + 0.2)
    core.label("m1", "VSS", VSS_STRAP_X + 1.0, core.vss_points[0])
    for net in ("VDD", "B0", "B1"):
        track = core.tracks[("band", net)]
        core.label("m3", net, min(track["xs"]), track["y"])

    core.draw_tracks()
    return core


def report(core):
    """Print each tank path's series resistance per side and write the table for the tests."""
    print("core: tank path resistance per side (ohm, typical / high) and added area capacitance (fF)")
    print(f"core: {'path':<12} {'TANKP':>15} {'TANKN':>15} {'TANKP fF':>9} {'TANKN fF':>9}")
    table = {}
    for name, entry in core.paths.items():
        ohms, farads = entry["ohms"], entry["aF"]
        if not entry["parts"]["TANKP"] or not entry["parts"]["TANKN"]:
            raise SystemExit(f"core: path {name} has no booked resistance")
        print(f"core: {name:<12} {ohms['TANKP'][0]:7.3f} / {ohms['TANKP'][1]:5.3f} "
              f"{ohms['TANKN'][0]:7.3f} / {ohms['TANKN'][1]:5.3f} {farads['TANKP'] / 1e3:9.2f} {farads['TANKN'] / 1e3:9.2f}")
        table[name] = {
            "typ_ohm": max(ohms["TANKP"][0], ohms["TANKN"][0]),
            "high_ohm": max(ohms["TANKP"][1], ohms["TANKN"][1]),
            "sides": {side: {"typ_ohm": ohms[side][0], "high_ohm": ohms[side][1],
                             "parts": [f"{what} {value:.3f}" for what, value in entry["parts"][side]]}
                      for side in ("TANKP", "TANKN")},
            "tankp_ff": farads["TANKP"] / 1e3, "tankn_ff": farads["TANKN"] / 1e3,
        }
    with open(TABLE, "w") as handle:
        json.dump({"paths": table}, handle, indent=1)
    print(f"core: wrote {TABLE}")


def main():
    os.makedirs("build/layout", exist_ok=True)
    devices, geometry = make_devices()
    core = build(devices, geometry)
    report(core)
    library = gdstk.Library("sneld", unit=1e-6, precision=1e-9)
    library.add(core.top, *core.top.dependencies(True))
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = core.top.bounding_box()
    print(f"core: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um from ({x0:.1f}, {y0:.1f})")


if __name__ == "__main__":
    main()
