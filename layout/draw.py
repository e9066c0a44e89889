# Sneld layout drawing helpers

import atexit
import os
import shutil
import sys
import tempfile

import gdstk

tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [tech, tech + "/pycell4klayout-api/source/python"]
# Give the kit's PCell library a private temp folder: it writes and removes one fixed
# file name there on import, so two layout runs at once (the sign-off's fault copies)
# delete each other's file
tempfile.tempdir = tempfile.mkdtemp(prefix="sneld-pcell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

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
    # The kit lists no Vmim resistance; it is the same 0.42 um cut as TopVia1, so book it at TopVia1's values
    "vmim": (2.2, 4.0),
    "m1": (0.110, 0.135), "m2": (0.088, 0.103), "m3": (0.088, 0.103), "m4": (0.088, 0.103),
    "m5": (0.088, 0.103), "tm1": (0.018, 0.021), "tm2": (0.011, 0.015),
}

# Area capacitance to substrate (aF/um2), from the kit's Magic extraction rules
AREA_CAP = {"poly": 87.4, "m1": 35.0, "m2": 18.2, "m3": 12.0, "m4": 8.9, "m5": 7.1, "tm1": 5.6, "tm2": 3.2}


def um(value):
    return f"{value:g}u"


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


class Drawing:
    """Drawing and resistance ledger shared by the block layouts."""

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
    def array(self, cut, x0, y0, x1, y1):
        """Fill a rectangle that both metals cover with as many cuts as the rules allow."""
        size, space, dense, below, above = CUTS[cut]
        margin = max(below, above)
        width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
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

    def stack_array(self, x, y, lower, upper, n=3, path=None, tank=None, landing=None, top=None, shift=0.0):
        """Stack from lower to upper with an n by n cut array at each thin level, fewer TopVias.

        A landing sizes the arrays from Via3 up, and top, when given, those from Via4 up; n stays for Via1 and Via2.
        A shift moves the levels from Via4 up by that much down.

        With a path, book the area capacitance of each pad beyond the single-cut stack it replaces.
        """
        counts = {}
        thin, base = n, y
        single = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 1.0, "tm1": 2.0, "tm2": 2.0}
        drawn = {}
        for level in LEVELS[LEVELS.index(lower):LEVELS.index(upper)]:
            cut = CUT_ABOVE[level]
            above = LEVELS[LEVELS.index(level) + 1]
            n = thin if cut in ("via1", "via2") or not landing else landing
            if cut in ("via4", "topvia1", "topvia2") and top:
                n = top
            y = base - shift if cut in ("via4", "topvia1", "topvia2") else base
            if cut == "topvia1":
                m = max(1, n - 1)
                span = m * 0.42 + (m - 1) * 0.42
                self.square("m5", x, y, span + 0.2)
                self.square("tm1", x, y, max(2.0, span + 0.84))
                drawn["m5"], drawn["tm1"] = span + 0.2, max(2.0, span + 0.84)
                counts[cut] = self.array(cut, x - span / 2 - 0.42, y - span / 2 - 0.42, x + span / 2 + 0.42,
                                         y + span / 2 + 0.42)
            elif cut == "topvia2":
                k = 2 if n >= 3 else 1
                side = max(2.0, k * 0.9 + (k - 1) * 1.06 + 1.0)
                self.square("tm1", x, y, side)
                self.square("tm2", x, y, side)
                drawn["tm1"], drawn["tm2"] = side, side
                counts[cut] = self.array(cut, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
            else:
                side = n * 0.19 + (n - 1) * 0.22 + 0.1
                self.square(level, x, y, max(0.4, side))
                self.square(above, x, y, max(0.4, side))
                drawn[level] = max(drawn.get(level, 0), max(0.4, side))
                drawn[above] = max(drawn.get(above, 0), max(0.4, side))
                counts[cut] = self.array(cut, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
        if path:
            for level, size in drawn.items():
                self.paths[path]["aF"][tank] += (size ** 2 - single[level] ** 2) * AREA_CAP[level]
        return counts

    # Horizontal tracks on Metal3
    def track(self, row, net, y, width=0.4):
        self.tracks[(row, net)] = {"y": y, "width": width, "xs": []}

    def reach(self, row, net, x):
        self.tracks[(row, net)]["xs"].append(x)
        return self.tracks[(row, net)]["y"]

    def stub(self, row, net, x, y, cuts=1):
        """Metal2 stub from a Metal1 bar up to its track, with a row of cuts at each end."""
        track_y = self.reach(row, net, x)
        if cuts == 1:
            self.via("m1", x, y)
            self.rect("m2", x - 0.2, y, x + 0.2, track_y)
            self.via("m2", x, track_y)
            return 1
        columns, rows = cuts if isinstance(cuts, tuple) else (cuts, 1)
        half = (columns * 0.19 + (columns - 1) * 0.22 + 0.1) / 2
        tall = max(0.2, (rows * 0.19 + (rows - 1) * 0.22 + 0.1) / 2)
        self.rect("m1", x - half, y - tall, x + half, y + tall)
        if rows == 1:
            self.rect("m2", x - half, min(y, track_y) - tall, x + half, max(y, track_y) + tall)
        else:
            for end in (y, track_y):
                self.rect("m2", x - half, end - tall, x + half, end + tall)
            self.rect("m2", x - 0.2, min(y, track_y), x + 0.2, max(y, track_y))
        self.rect("m3", x - half, track_y - tall, x + half, track_y + tall)
        low = self.array("via1", x - half, y - tall, x + half, y + tall)
        high = self.array("via2", x - half, track_y - tall, x + half, track_y + tall)
        return min(low, high)

    def riser(self, row, net, x0, y0, x1, y1):
        """Pad with stacked Via1 and Via2 arrays at a bar's end, and Metal3 from it to its track."""
        track_y = self.reach(row, net, (x0 + x1) / 2)
        for level in ("m1", "m2", "m3"):
            self.rect(level, x0, y0, x1, y1)
        self.rect("m3", x0, min(y0, track_y), x1, max(y1, track_y))
        return self.array("via1", x0, y0, x1, y1), self.array("via2", x0, y0, x1, y1)

    def draw_tracks(self):
        for (row, net), track in self.tracks.items():
            xs, half = track["xs"], track["width"] / 2
            self.rect("m3", min(xs) - 0.2, track["y"] - half, max(xs) + 0.2, track["y"] + half)

    # MOS device with its source, drain and gate bars
    def mos(self, name, x, y, nets, row, extend=(0.7, 0.7), stubs=None, dummy=False, lift=0.0,
            bar=0.4, cuts=None, neck=None, heads=1, flare=0.0, tiers=1, flares=1):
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
        self.rect("m1", lower[0][0] - extend[0], bottom - 0.4 - bar, lower[-1][2], bottom - 0.4)
        if upper:
            for s in upper:
                self.rect("m1", s[0], s[3] - 0.1, s[2], top + 0.6)
            self.rect("m1", upper[0][0], top + 0.4, upper[-1][2] + extend[1], top + 0.4 + bar)

        # Strap the gates with poly and contacts
        for f in fingers:
            self.rect("poly", f[0], f[3] - 0.01, f[2], gate_y - 0.15)
            if neck:
                middle = (f[0] + f[2]) / 2
                self.rect("poly", middle - neck / 2, f[3] - 0.08, middle + neck / 2, gate_y - 0.15)
        # Widen the first finger's neck outward only, since the drain bar covers the others
        if flare:
            self.rect("poly", fingers[0][0] - flare, fingers[0][3] - 0.08, fingers[0][2], gate_y - 0.15)
        # Widen the last finger's neck outward too where asked, under the drain bar's end
        if flare and flares > 1:
            self.rect("poly", fingers[-1][0], fingers[-1][3] - 0.08, fingers[-1][2] + flare, gate_y - 0.15)
        offsets = [0.0] if heads == 1 else [-0.17, 0.17]
        reach = 0.15 if heads == 1 else 0.32 - (fingers[0][2] - fingers[0][0]) / 2
        rise = 0.34 * (tiers - 1)
        self.rect("poly", fingers[0][0] - reach, gate_y - 0.2, fingers[-1][2] + reach, gate_y + 0.2 + rise)
        for f in fingers:
            for offset in offsets:
                for tier in range(tiers):
                    self.square("cont", (f[0] + f[2]) / 2 + offset, gate_y + 0.34 * tier, 0.16)
        self.rect("m1", fingers[0][0] - reach, gate_y - 0.15, fingers[-1][2] + reach, gate_y + 0.15 + rise)

        ends = {
            "bottom": (lower[0][0] - extend[0] + 0.2, bottom - 0.4 - bar / 2),
            "top": ((upper[-1][2] + extend[1] - 0.2) if upper else None, top + 0.4 + bar / 2),
            "gate": ((fingers[0][0] + fingers[-1][2]) / 2, gate_y),
        }
        counted = {}
        for side, net in zip(("bottom", "top", "gate"), nets):
            if stubs is not None and side not in stubs:
                continue
            offsets = stubs[side] if stubs is not None else [None]
            for offset in offsets:
                sx = ends[side][0] if offset is None else x + offset
                counted[side] = self.stub(row, net, sx, ends[side][1], (cuts or {}).get(side, 1))
        return {"bottom": bottom, "top": top, "ends": ends, "cuts": counted, "gate_y": gate_y}
