#!/usr/bin/env python3
# Sneld drawn part layout

import math
import os
import pathlib
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, LAYER, LEVELS, OHMS, snap  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
PIN = 2
TEXT = 25
CUT_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1", "tm1": "topvia2"}
LEF_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
             "tm1": "TopMetal1", "tm2": "TopMetal2"}

# Leaf origins (um)
# The buffer is mirrored about the axis, so that its TANKP pad lands on the left under the
# core's TANKP line. A buffer of another size needs only BUFFER_BOX and its height.
# Every feed takes its leaf's pin from that leaf's own GDS labels, so a moved pin or a
# swapped MIM plate in the input network moves its feed.
LEAVES = ["sneld_core", "sneld_buffer", "sneld_bias", "sneld_input", "sneld_decap"]
CORE = (0.0, 0.0)
AXIS = 60.0
BUFFER_BOX = (13.8, 0.67, 42.2, 29.7)
BUFFER = (AXIS + (BUFFER_BOX[0] + BUFFER_BOX[2]) / 2, 112.0)
BIAS = (-20.0, -64.0)
INPUT = (-50.0, 67.95)
DECAP = (128.0, 40.0)

# Macro edges and widths (um)
TOP = 150.0
LEFT = -56.0
BOTTOM = -64.0
RIGHT = 210.0
GATE_NARROW = 46.0
TANK_WIDTH = 2.0  # the core's own line width, so the coil sees one line from pad to pad


def box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Macro:
    def __init__(self):
        self.library = gdstk.Library("sneld", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("sneld_drawn")
        self.pins = []
        self.feeds = []
        self.leaf_pins = {}

    # Leaves
    def place(self, name, origin, mirror=False):
        """Place a leaf, renaming any subcell whose name another leaf uses (the core holds its own sneld_decap)."""
        source = gdstk.read_gds(str(BUILD / f"{name}.gds"))
        leaf = source.top_level()[0]
        taken = {cell.name for cell in self.library.cells} | set(LEAVES)
        for cell in source.cells:
            if cell is not leaf and cell.name in taken:
                cell.name = f"{name}_{cell.name}"
            self.library.add(cell)
        self.top.add(gdstk.Reference(leaf, origin, rotation=math.pi if mirror else 0, x_reflection=mirror))

        # Read the leaf's own pin labels, so that a moved pin moves its feed
        flat = leaf.copy(f"{name}_flat").flatten()
        pins = {}
        for label in flat.labels:
            if label.texttype != TEXT:
                continue
            layer = next((key for key, value in LAYER.items() if value == (label.layer, 0)), None)
            shapes = [p for p in flat.get_polygons(layer=label.layer, datatype=0) if p.contain(label.origin)]
            if layer is None or not shapes:
                continue
            (a, b), (c, d) = max((s.bounding_box() for s in shapes),
                                 key=lambda q: (q[1][0] - q[0][0]) * (q[1][1] - q[0][1]))
            if mirror:
                a, c = -c, -a
            pins.setdefault(label.text, []).append((layer, a + origin[0], b + origin[1], c + origin[0], d + origin[1]))
        self.leaf_pins[name] = pins
        return pins

    def leaf_pin(self, leaf, net, layer=None):
        choices = [p for p in self.leaf_pins[leaf][net] if layer is None or p[0] == layer]
        return choices[0]

    # Shapes
    def rect(self, layer, x0, y0, x1, y1):
        a, b, c, d = box(x0, y0, x1, y1)
        self.top.add(gdstk.rectangle((snap(a), snap(b)), (snap(c), snap(d)), layer=LAYER[layer][0],
                                     datatype=LAYER[layer][1]))

    def array(self, cut, x0, y0, x1, y1):
        """Fill a window with cuts; above three by three, every pitch takes the array spacing."""
        size, space, dense, below, above = CUTS[cut]
        x0, y0, x1, y1 = box(x0, y0, x1, y1)
        margin = max(below, above)
        width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
        if width < size - 1e-6 or height < size - 1e-6:
            raise ValueError(f"no room for {cut} in {x0, y0, x1, y1}")
        count_x = int((width - size) / (size + space) + 1e-6) + 1
        count_y = int((height - size) / (size + space) + 1e-6) + 1
        pitch = size + space
        if count_x > 3 and count_y > 3:
            pitch = size + dense
            count_x = int((width - size) / pitch + 1e-6) + 1
            count_y = int((height - size) / pitch + 1e-6) + 1
        start_x = snap((x0 + x1) / 2 - (size + (count_x - 1) * pitch) / 2)
        start_y = snap((y0 + y1) / 2 - (size + (count_y - 1) * pitch) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.rect(cut, x, y, x + size, y + size)
        return count_x * count_y

    def stack(self, lower, upper, x0, y0, x1, y1, pads=None):
        """Join lower to upper through one window and return its resistance (typical, high)."""
        ohms = [0.0, 0.0]
        levels = LEVELS[LEVELS.index(lower):LEVELS.index(upper) + 1]
        windows = {}
        for level in levels:
            pad = (pads or {}).get(level)
            windows[level] = box(*pad) if pad else box(x0, y0, x1, y1)
            if pad is not False:
                self.rect(level, *windows[level])

        # Each cut array fills the overlap of the pads below and above it
        for level, above in zip(levels, levels[1:]):
            cut = CUT_ABOVE[level]
            low, high = windows[level], windows[above]
            count = self.array(cut, max(low[0], high[0]), max(low[1], high[1]), min(low[2], high[2]), min(low[3], high[3]))
            for corner in range(2):
                ohms[corner] += OHMS[cut][corner] / count
        return ohms

    def wire(self, layer, x0, y0, x1, y1):
        """Draw a straight track and return its resistance along its long side."""
        a, b, c, d = box(x0, y0, x1, y1)
        self.rect(layer, a, b, c, d)
        squares = max(c - a, d - b) / min(c - a, d - b)
        return [OHMS[layer][corner] * squares for corner in range(2)]

    def pin(self, net, layer, x0, y0, x1, y1):
        a, b, c, d = box(x0, y0, x1, y1)
        self.rect(layer, a, b, c, d)
        self.top.add(gdstk.rectangle((a, b), (c, d), layer=LAYER[layer][0], datatype=PIN))
        self.top.add(gdstk.Label(net, ((a + c) / 2, (b + d) / 2), layer=LAYER[layer][0], texttype=TEXT))
        self.pins.append((net, layer, a, b, c, d))

    def label(self, net, layer, x, y):
        self.top.add(gdstk.Label(net, (x, y), layer=LAYER[layer][0], texttype=TEXT))

    def feed(self, name, *parts):
        ohms = [sum(part[corner] for part in parts) for corner in range(2)]
        self.feeds.append((name, ohms))
        print(f"sneld: {name:26s} {ohms[0]:7.3f} / {ohms[1]:7.3f} ohm", flush=True)


def place(macro):
    print("sneld: placing the leaves", flush=True)
    macro.place("sneld_core", CORE)
    macro.place("sneld_buffer", BUFFER, mirror=True)
    macro.place("sneld_bias", BIAS)
    macro.place("sneld_input", INPUT)
    macro.place("sneld_decap", DECAP)


def tank(macro):
    # Run TANKP and TANKN from the core's pads to the top edge, mirrored about the axis
    print("sneld: tank lines", flush=True)
    top = BUFFER[1] + BUFFER_BOX[3]
    lengths = {}
    for net in ("TANKP", "TANKN"):
        _, a, b, c, d = macro.leaf_pin("sneld_core", net, "tm2")
        centre = (a + c) / 2
        _, e, f, g, h = macro.leaf_pin("sneld_buffer", net, "tm2")
        tap = (e + g) / 2
        line = macro.wire("tm2", centre - TANK_WIDTH / 2, d, centre + TANK_WIDTH / 2, TOP - 8.0)
        stub = macro.wire("tm2", tap, f, centre, h)
        macro.pin(net, "tm2", centre - 4.0, TOP - 8.0, centre + 4.0, TOP)
        lengths[net] = (TOP - 8.0 - d, abs(centre - tap))
        macro.feed(f"{net} core pad to coil pad", line)
        macro.feed(f"{net} line to buffer", stub)
    assert abs(lengths["TANKP"][0] - lengths["TANKN"][0]) < 1e-6 and abs(lengths["TANKP"][1] - lengths["TANKN"][1]) < 1e-6
    print(f"sneld: tank lines {lengths['TANKP'][0]:.2f} um to the coil pads, {lengths['TANKP'][1]:.2f} um stubs "
          f"to the buffer, {top:.2f} um buffer top", flush=True)


def gate(macro):
    # Lift the switch's GATE bar to Metal5 and run it to the input network's stack
    print("sneld: GATE", flush=True)
    _, a, b, c, d = macro.leaf_pin("sneld_core", "GATE", "m1")
    y = (b + d) / 2
    up = macro.stack("m1", "m5", a + 0.1, b, c - 0.1, d,
                     pads={"m1": False, **{level: (a + 0.1, y - 0.4, c - 0.1, y + 0.4) for level in ("m2", "m3", "m4", "m5")}})
    # Keep the run 2 um wide up to 3 um short of the TANKP stack, then narrow to pass it
    _, e, f, g, h = macro.leaf_pin("sneld_input", "GATE")
    narrow = GATE_NARROW
    wide = macro.wire("m5", (e + g) / 2, y - 1.0, narrow, y + 1.0)
    run = macro.wire("m5", narrow, y - 0.4, a + 0.1, y + 0.4)
    macro.feed("GATE input to switch", up, wide, run)


def tail(macro):
    # Take TAIL from the bias's Metal4 bar up to TopMetal2 and over the core to the pair's bar
    print("sneld: TAIL", flush=True)
    bar = [p for p in macro.leaf_pins["sneld_bias"]["TAIL"] if p[0] == "m3"][0]
    y0, y1 = bar[2], bar[4]
    low = macro.stack("m4", "tm2", AXIS - 8.0, y0, AXIS + 8.0, y1, pads={"m4": False})
    _, a, b, c, d = macro.leaf_pin("sneld_core", "TAIL", "m1")
    y = (b + d) / 2
    line = macro.wire("tm2", AXIS - 4.0, y0, AXIS + 4.0, y + 1.0)

    # Land on the core's own Metal2 strap under the pair's source bar, whose Via1 row is already drawn
    landing = macro.wire("m2", AXIS - 4.0, y - 1.0, AXIS + 4.0, y + 1.0)
    upper = macro.stack("m2", "tm2", AXIS - 4.0, y - 1.0, AXIS + 4.0, y + 1.0)
    macro.feed("TAIL bias to pair", low, line, landing, upper)


def vtune(macro):
    # Lift VTUNE from the core's decap plate to TopMetal2 and run it to the bottom edge
    print("sneld: VTUNE", flush=True)
    x0, x1 = 43.0, 48.0
    up = macro.stack("tm1", "tm2", x0, 2.0, x1, 7.0, pads={"tm1": False})
    line = macro.wire("tm2", x0, BOTTOM + 2.0, x1, 7.0)
    macro.pin("VTUNE", "tm2", x0, BOTTOM, x1, BOTTOM + 2.0)
    macro.feed("VTUNE pin to core", up, line)


def bias_lines(macro):
    print("sneld: band select, enable and reference", flush=True)
    pins = macro.leaf_pins["sneld_bias"]
    core = macro.leaf_pins["sneld_core"]

    # Join each band line of the core to the bias on its own Metal4 column
    for net, x in (("B1", 20.0), ("B0", 24.0)):
        low = [p for p in pins[net] if p[0] == "m3"][0]
        high = [p for p in core[net] if p[0] == "m3"][0]
        ends = [macro.stack("m3", "m4", x - 0.35, track[2], x + 0.35, track[4]) for track in (low, high)]
        column = macro.wire("m4", x - 0.35, low[2], x + 0.35, high[4])

        # Take the port off the bias end to the left edge
        y0, y1 = low[2], low[4]
        start = low[1] + 1.0
        macro.stack("m3", "m4", start - 0.35, y0, start + 0.35, y1)
        edge = macro.wire("m4", LEFT + 2.0, y0, start + 0.35, y1)
        macro.pin(net, "m4", LEFT, y0, LEFT + 2.0, y1)
        macro.feed(f"{net} pin to core", ends[1], column, ends[0], edge)

    # Run EN from its bias track to the left edge
    track = [p for p in pins["EN"] if p[0] == "m3"][0]
    start = track[1] + 1.0
    via = macro.stack("m3", "m4", start - 0.35, track[2], start + 0.35, track[4])
    edge = macro.wire("m4", LEFT + 2.0, track[2], start + 0.35, track[4])
    macro.pin("EN", "m4", LEFT, track[2], LEFT + 2.0, track[4])
    macro.feed("EN pin to bias", via, edge)

    # Drop IBIAS to the bottom edge
    track = [p for p in pins["IBIAS"] if p[0] == "m3"][0]
    x = (track[1] + track[3]) / 2
    # The bias's VSS track below is on Metal3 and Metal4, so the drop is on Metal5
    via = macro.stack("m3", "m5", track[1], track[2], track[3], track[4],
                      pads={"m5": (x - 1.0, track[2] - 0.3, x + 1.0, track[4] + 0.3)})
    drop = macro.wire("m5", x - 1.0, BOTTOM + 2.0, x + 1.0, track[4])
    macro.pin("IBIAS", "m5", x - 1.0, BOTTOM, x + 1.0, BOTTOM + 2.0)
    macro.feed("IBIAS pin to bias", via, drop)


def bbias(macro):
    # Run BBIAS from the bias's top track up the right side on Metal5 and over the buffer's top
    print("sneld: BBIAS", flush=True)
    low = [p for p in macro.leaf_pins["sneld_bias"]["BBIAS"] if p[0] == "m3"][0]
    high = [p for p in macro.leaf_pins["sneld_buffer"]["BBIAS"] if p[0] == "m3"][0]
    x = 99.5
    over = BUFFER[1] + BUFFER_BOX[3] + 2.0
    parts = [macro.stack("m3", "m5", x - 1.0, low[2], x + 1.0, low[4], pads={"m4": (x - 1.0, low[2] - 0.3, x + 1.0, low[4] + 0.3),
                                                                              "m5": (x - 1.0, low[2] - 0.3, x + 1.0, low[4] + 0.3)})]
    parts.append(macro.wire("m5", x - 1.0, low[4], x + 1.0, over + 2.0))
    # Drop left of the buffer's VDD track, clear of the VDD run on Metal4 to its right
    tap = high[1] + 1.0
    parts.append(macro.wire("m5", tap - 1.0, over, x + 1.0, over + 2.0))
    parts.append(macro.stack("m4", "m5", tap - 1.0, over, tap + 1.0, over + 2.0))
    parts.append(macro.wire("m4", tap - 1.0, high[2], tap + 1.0, over))
    parts.append(macro.stack("m3", "m4", tap - 1.0, high[2], tap + 1.0, high[4], pads={"m3": False}))
    macro.feed("BBIAS bias to buffer", *parts)


def outputs(macro):
    # Lead each output off the buffer's side on Metal3, then up to the top edge on TopMetal1
    print("sneld: outputs", flush=True)
    pins = macro.leaf_pins["sneld_buffer"]
    left = BUFFER[0] - BUFFER_BOX[2]
    right = BUFFER[0] - BUFFER_BOX[0]
    for net, side in (("OUTP", 1), ("OUTN", -1)):
        track = max((p for p in pins[net] if p[0] == "m3"), key=lambda p: p[3] - p[1])
        y0, y1 = track[2], track[4]
        y = (y0 + y1) / 2
        x = AXIS + side * 34.0
        inner = track[3] if side > 0 else track[1]
        lead = macro.wire("m3", inner, y0, x, y1)
        up = macro.stack("m3", "tm1", x - 2.0, y - 1.5, x + 2.0, y + 1.5)
        line = macro.wire("tm1", x - 2.0, y - 1.5, x + 2.0, TOP - 2.0)
        macro.pin(net, "tm1", x - 2.0, TOP - 2.0, x + 2.0, TOP)
        assert (x - 2.0 > right) if side > 0 else (x + 2.0 < left)
        macro.feed(f"{net} buffer to pin", lead, up, line)


def supplies(macro):
    print("sneld: supplies", flush=True)
    core = macro.leaf_pins["sneld_core"]
    bias = macro.leaf_pins["sneld_bias"]
    buffer = macro.leaf_pins["sneld_buffer"]
    inputs = macro.leaf_pins["sneld_input"]
    decap = macro.leaf_pins["sneld_decap"]

    # VDD line on TopMetal2 at the right, from the bias's VDD track to the buffer
    vdd_x = 105.0
    track = [p for p in bias["VDD"] if p[0] == "m3"][0]
    bias_up = macro.stack("m3", "tm2", vdd_x - 2.0, track[2], vdd_x + 2.0, track[4],
                          pads={level: (vdd_x - 2.0, track[2] - 0.8, vdd_x + 2.0, track[4] + 0.8) for level in ("m4", "m5", "tm1", "tm2")})
    buffer_vdd = [p for p in buffer["VDD"] if p[0] == "m3"][0]
    line = macro.wire("tm2", vdd_x - 2.0, track[2] - 0.8, vdd_x + 2.0, TOP)
    macro.pin("VDD", "tm2", vdd_x - 2.0, TOP - 2.0, vdd_x + 2.0, TOP)
    y0, y1 = buffer_vdd[2], buffer_vdd[4]
    # Take the whole VDD track, since BBIAS drops at its left end
    start = buffer_vdd[1] + 0.4
    buffer_down = macro.stack("m3", "m4", start, y0, buffer_vdd[3], y1, pads={"m3": False})
    # Widen the run down to 0.8 um from the buffer's own Metal4
    run = macro.wire("m4", start, y0 - 1.6, vdd_x + 2.0, y1)
    buffer_up = macro.stack("m4", "tm2", vdd_x - 2.0, y0 - 1.6, vdd_x + 2.0, y1 + 1.0)
    macro.feed("VDD pin to buffer", buffer_up, run, buffer_down)
    macro.feed("VDD pin to bias", line, bias_up)

    # Branch to the decap's VDD strip
    strip = decap["VDD"][0]
    branch = macro.wire("tm2", vdd_x - 2.0, strip[2] + 4.0, strip[1] + 2.0, strip[4] - 4.0)
    macro.feed("VDD line to decap", branch)

    # Core band logic VDD on Metal5, down into the gap and over to the bias's VDD track
    gap = BIAS[1] + 49.6 + 3.0
    track = [p for p in core["VDD"] if p[0] == "m3"][0]
    x = 9.5
    core_down = macro.stack("m3", "m5", x - 1.5, track[2], x + 1.5, track[4],
                            pads={"m4": (x - 1.5, track[2] - 0.5, x + 1.5, track[4] + 0.5),
                                  "m5": (x - 1.5, track[2] - 0.5, x + 1.5, track[4] + 0.5)})
    drop = macro.wire("m5", x - 1.5, gap - 1.0, x + 1.5, track[2])
    bias_track = [p for p in bias["VDD"] if p[0] == "m3"][0]
    landing = bias_track[1] + 2.5
    across = macro.wire("m5", -8.0, gap - 1.0, landing + 1.5, gap + 1.0)
    rise = macro.wire("m5", landing - 1.5, bias_track[2], landing + 1.5, gap - 1.0)
    bias_land = macro.stack("m3", "m5", landing - 1.5, bias_track[2], landing + 1.5, bias_track[4],
                            pads={"m4": (landing - 1.5, bias_track[2] - 0.5, landing + 1.5, bias_track[4] + 0.5),
                                  "m5": (landing - 1.5, bias_track[2] - 0.5, landing + 1.5, bias_track[4] + 0.5)})
    macro.feed("VDD bias to core logic", core_down, drop, rise, bias_land)

    # The input's bias resistor takes VDD from the same Metal5 net
    _, a, b, c, d = min(inputs["VDD"], key=lambda p: p[2])
    y = (b + d) / 2
    head = macro.stack("m1", "m3", a, b, c, d, pads={"m1": False})
    lead = macro.wire("m3", a, b, -8.0, d)
    column_up = macro.stack("m3", "m5", -10.0, y - 1.0, -6.0, y + 1.0)
    column = macro.wire("m5", -10.0, gap - 1.0, -6.0, y + 1.0)
    macro.feed("VDD gap to input resistor", head, lead, column_up, column, across)

    # VSS line on TopMetal1 at the right, from the bias's VSS track past the buffer to the top edge
    vss_x = 118.0
    track = max((p for p in bias["VSS"] if p[0] == "m3"), key=lambda p: p[3] - p[1])
    # The bias already joins its VSS track's Metal3 and Metal4 along their length, so the stack starts at Metal4
    bias_up = macro.stack("m4", "tm1", vss_x - 3.0, track[2], vss_x + 3.0, track[4], pads={"m4": False})
    line = macro.wire("tm1", vss_x - 3.0, track[2], vss_x + 3.0, TOP)
    macro.pin("VSS", "tm1", vss_x - 3.0, TOP - 2.0, vss_x + 3.0, TOP)
    macro.feed("VSS pin to bias", line, bias_up)

    # Buffer VSS on Metal4 beneath the buffer's own Metal4
    bar = max((p for p in buffer["VSS"] if p[0] == "m2"), key=lambda p: p[3] - p[1])
    y0, y1 = bar[2], bar[4]
    down = macro.stack("m2", "m4", AXIS + 6.0, y0, bar[3] - 0.2, y1, pads={"m2": False})
    # The buffer's Metal4 starts 3.6 um above the bar and the core's ends below 94 um, so the run widens downward
    run = macro.wire("m4", AXIS + 6.0, y0 - 6.0, vss_x + 3.0, y1)
    up = macro.stack("m4", "tm1", vss_x - 3.0, y0 - 6.0, vss_x + 3.0, y1)
    macro.feed("VSS pin to buffer", up, run, down)

    # Decap's top VSS strip reaches over to the TopMetal1 line
    strip = max(decap["VSS"], key=lambda p: p[2])
    reach = macro.wire("tm2", vss_x - 3.0, strip[2], strip[1] + 2.0, strip[4])
    drop = macro.stack("tm1", "tm2", vss_x - 3.0, strip[2], vss_x + 3.0, strip[4], pads={"tm2": False})
    macro.feed("VSS line to decap", reach, drop)

    # Core VSS strap down into the gap, then across on TopMetal1
    strap = max((p for p in core["VSS"] if p[0] == "m1"), key=lambda p: p[3] - p[1])
    x = 4.0
    extend = macro.wire("m2", x - 0.3, gap + 3.0, x + 0.3, strap[4])
    riser = macro.stack("m2", "tm1", 1.0, gap + 1.5, 7.0, gap + 5.5)
    across = macro.wire("tm1", 1.0, gap + 1.5, vss_x, gap + 5.5)
    macro.feed("VSS gap to core strap", riser, extend, across)

    # Input tap to the core's Metal2 strap
    _, a, b, c, d = inputs["VSS"][0]
    y = (b + d) / 2
    tap = macro.stack("m1", "m2", a, b, c, d, pads={"m1": False, "m2": (a, y - 0.4, c, y + 0.4)})
    lead = macro.wire("m2", a, y - 0.4, x + 0.2, y + 0.4)
    macro.feed("VSS input tap to core", tap, lead)


def inp(macro):
    _, a, b, c, d = macro.leaf_pin("sneld_input", "INP")
    macro.pin("INP", "tm1", LEFT, b, LEFT + 2.0, d)


def lef(macro, path):
    """Write the abstract: size, pins, and each used metal as one obstruction outside its pins."""
    x0, y0, x1, y1 = LEFT, BOTTOM, RIGHT, TOP
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO sneld_drawn",
             "  CLASS BLOCK ;", f"  ORIGIN {-x0:.3f} {-y0:.3f} ;", f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;",
             "  SYMMETRY X Y ;"]
    for net in dict.fromkeys(p[0] for p in macro.pins):
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        direction = {"OUTP": "OUTPUT", "OUTN": "OUTPUT", "TANKP": "INOUT", "TANKN": "INOUT",
                     "VDD": "INOUT", "VSS": "INOUT"}.get(net, "INPUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, layer, a, b, c, d in macro.pins:
            if name == net:
                lines += [f"      LAYER {LEF_NAMES[layer]} ;", f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;"]
        lines += ["    END", f"  END {net}"]

    # Cover every used metal outside that layer's pins
    flat = macro.top.copy("sneld_drawn_flat").flatten()
    lines.append("  OBS")
    for layer in LEF_NAMES:
        if not flat.get_polygons(layer=LAYER[layer][0], datatype=0):
            continue
        keep = [gdstk.rectangle((a, b), (c, d)) for _, level, a, b, c, d in macro.pins if level == layer]
        cover = [gdstk.rectangle((x0, y0), (x1, y1))]
        if keep:
            cover = gdstk.boolean(cover, keep, "not")
        lines.append(f"    LAYER {LEF_NAMES[layer]} ;")
        for a, b, c, d in rectangles(cover):
            lines.append(f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;")
    lines += ["  END", "END sneld_drawn", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
    print(f"sneld: wrote {path.relative_to(ROOT)}", flush=True)


def rectangles(polygons):
    """Cut Manhattan polygons into rectangles along vertical slices."""
    edges = sorted({round(x, 4) for polygon in polygons for x, _ in polygon.points})
    out = []
    for left, right in zip(edges, edges[1:]):
        pieces = gdstk.slice(polygons, [left, right], "x")
        if len(pieces) < 2:
            continue
        for piece in pieces[1]:
            (a, b), (c, d) = piece.bounding_box()
            out.append((a, b, c, d))
    return out


def main():
    macro = Macro()
    place(macro)
    tank(macro)
    gate(macro)
    tail(macro)
    vtune(macro)
    bias_lines(macro)
    bbias(macro)
    outputs(macro)
    supplies(macro)
    inp(macro)

    # Mark the cell's outline
    macro.top.add(gdstk.rectangle((LEFT, BOTTOM), (RIGHT, TOP), layer=189, datatype=4))

    BUILD.mkdir(parents=True, exist_ok=True)
    out = BUILD / "sneld_drawn.gds"
    macro.library.write_gds(str(out))
    (a, b), (c, d) = macro.top.bounding_box()
    print(f"sneld: wrote {out.relative_to(ROOT)}, {c - a:.1f} x {d - b:.1f} um", flush=True)
    lef(macro, BUILD / "sneld_drawn.lef")


if __name__ == "__main__":
    main()
