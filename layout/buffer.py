# Sneld buffer layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, OHMS, db, measure, snap, strip_weight, um  # noqa: E402

# Devices (um), from ip/sneld_buffer.sp
DEVICES = {
    "amp": ("nmos", {"w": 10, "l": 0.13, "ng": 4}),
    "dummy": ("nmos", {"w": 2.5, "l": 0.13, "ng": 1}),  # edge finger of the same width
    "tail": ("nmos", {"w": 54, "l": 0.13, "ng": 18}),
    "tail_dummy": ("nmos", {"w": 3, "l": 0.13, "ng": 1}),
    "neutral": ("cmim", {"w": 1.15, "l": 1.15}),
    "load": ("rppd", {"w": 4, "l": 4.0, "b": 0}),
}

OUT = "build/layout/sneld_buffer.gds"
AXIS = 28.0
TAIL_Y = 4.0
AMP_Y = 10.3
BAR = 0.8
SIDES = {"P": -1, "N": 1}

# Stubs, tank stack and BBIAS column
# The tank stack sits beside the core's tank line, so that the macro's stub to it stays short.
DRAIN_STUBS = 1
STUB_CUTS = 3
GATE_CUTS = 3
GATE_HALF = 0.25
DUMMY_GAP = 0.6
POLY_WIDEN = 0.09
STACK_X = 21.66
BBIAS_X = 39.3
EDGE = 13.3
PATHS = ["tank", "drain", "source", "tail", "supply", "neutral"]


# Make the kit's devices
def make_devices():
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = {}
    for name, (kind, values) in DEVICES.items():
        params = {key: (um(value) if key in ("w", "l") else str(value)) for key, value in values.items()}
        print(f"buffer: PCell {kind} {params}")
        pcell = layout.create_cell(kind, "SG13_dev", params)
        index = layout.convert_cell_to_static(pcell.cell_index())
        layout.rename_cell(index, "sneld_buffer_" + name)
        geometry[name] = measure(layout, layout.cell(index))
    for name in ("ptap", "ntap"):
        pcell = layout.create_cell(name + "1", "SG13_dev", {"w": "1u", "l": "1u"})
        index = layout.convert_cell_to_static(pcell.cell_index())
        layout.rename_cell(index, "sneld_buffer_" + name)
    library = layout.create_cell("buffer_devices")
    for name in list(DEVICES) + ["ptap", "ntap"]:
        library.insert(db.CellInstArray(layout.cell("sneld_buffer_" + name).cell_index(), db.Trans()))
    path = "build/layout/buffer_devices.gds"
    layout.write(path)
    return path, geometry


class Buffer(Drawing):
    def __init__(self, devices, geometry):
        self.library = gdstk.read_gds(devices)
        self.cells = {cell.name.replace("sneld_buffer_", "sneld_"): cell for cell in self.library.cells}
        self.geometry = geometry
        self.top = gdstk.Cell("sneld_buffer")
        self.tracks = {}
        self.vss_points = []
        self.paths = {name: {"ohms": {side: [0.0, 0.0] for side in SIDES}, "aF": {side: 0.0 for side in SIDES},
                             "parts": {side: [] for side in SIDES}} for name in PATHS}

    def mirror(self, side, x):
        return x if side == "P" else 2 * AXIS - x

    def hrect(self, side, layer, x0, y0, x1, y1):
        self.rect(layer, self.mirror(side, x0), y0, self.mirror(side, x1), y1)

    # Metal stack with cut arrays filling a rectangle at every level
    def column(self, x0, y0, x1, y1, lower, upper):
        order = ["m1", "m2", "m3", "m4", "m5"]
        counts = {}
        for level in order[order.index(lower):order.index(upper)]:
            above = order[order.index(level) + 1]
            cut = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}[level]
            self.rect(level, x0, y0, x1, y1)
            self.rect(above, x0, y0, x1, y1)
            counts[cut] = self.array(cut, x0, y0, x1, y1)
        return counts

    # Tie a dummy's gate down to its source bar
    def tie(self, ends, edge, side):
        post = edge + side * 1.2
        gate_y, bar_y = ends["ends"]["gate"][1], ends["bottom"] - 0.4 - BAR / 2
        middle = ends["ends"]["gate"][0]
        self.rect("m1", middle, gate_y - 0.15, post + side * 0.3, gate_y + 0.15)
        self.rect("m1", post, bar_y - 0.2, post + side * 0.3, gate_y + 0.15)
        self.rect("m1", middle, bar_y - 0.2, post, bar_y + 0.2)


def build(devices, geometry):
    buf = Buffer(devices, geometry)
    g = geometry
    amp, dummy, tail, tail_dummy = g["amp"], g["dummy"], g["tail"], g["tail_dummy"]

    # Tail row: dummy, tail, dummy, centred on the axis
    print("buffer: tail")
    xt = AXIS - tail["right"] / 2
    tail_ends = buf.mos("tail", xt, TAIL_Y, ("VSS", "SOURCE", "BBIAS"), "tail", extend=(0.0, 0.0), stubs={},
                        lift=0.2, bar=BAR)
    posts = {}
    for side, sign in SIDES.items():
        dx = xt - DUMMY_GAP - tail_dummy["right"] if side == "P" else xt + tail["right"] + DUMMY_GAP
        ends = buf.mos("tail_dummy", dx, TAIL_Y, ("VSS", None, "VSS"), "tail", extend=(0.3, 0.0), stubs={},
                       dummy=True, lift=0.2, bar=BAR)
        edge = dx + (tail_dummy["left"] if side == "P" else tail_dummy["right"])
        buf.tie(ends, edge, sign)
        posts[side] = edge + sign * 1.2

    # VSS bar under the tail, doubled on Metal2 and tapped below
    bar = (EDGE + 0.5, TAIL_Y + tail["bottom"] - 0.4 - BAR, 2 * AXIS - EDGE - 0.5, TAIL_Y + tail["bottom"] - 0.4)
    buf.rect("m1", *bar)
    vss_cuts = buf.column(bar[0], bar[1], bar[2], bar[3], "m1", "m2")["via1"]
    tap_y = bar[1] - 1.6
    buf.rect("m1", bar[0], tap_y - 0.2, bar[2], bar[1])
    for tx in range(int(bar[0]) + 1, int(bar[2]), 4):
        buf.place("ptap", tx, tap_y - 0.5)
    buf.label("m2", "VSS", AXIS, (bar[1] + bar[3]) / 2)

    # Tail drain up to the pair's source bar on a Metal2 plate over the tail's gate strap
    drain_bar = (xt + 0.5, TAIL_Y + tail["top"] + 0.4, xt + tail["right"] - 1.2, TAIL_Y + tail["top"] + 0.4 + BAR)
    tail_drain_cuts = buf.array("via1", *drain_bar)
    source_bar = (xt + 0.5, AMP_Y + amp["bottom"] - 0.4 - BAR, xt + tail["right"] - 1.2, AMP_Y + amp["bottom"] - 0.4)
    buf.rect("m2", drain_bar[0], drain_bar[1], drain_bar[2], source_bar[3])
    buf.label("m2", "SOURCE", AXIS, (drain_bar[3] + source_bar[1]) / 2)

    # Tail gate strap out to the BBIAS column at the N side's outer edge
    gate_y = tail_ends["gate_y"]
    gate_end = xt + tail["right"] - 0.45
    buf.rect("m1", gate_end - 0.25, gate_y - 0.15, gate_end + 0.25, gate_y + 0.15)
    bbias_cuts = {"via1": buf.array("via1", gate_end - 0.25, gate_y - 0.15, gate_end + 0.25, gate_y + 0.15)}
    buf.rect("m2", gate_end - 0.25, gate_y - 0.2, BBIAS_X + 0.5, gate_y + 0.2)
    bbias_cuts.update(buf.column(BBIAS_X - 0.5, gate_y - 0.2, BBIAS_X + 0.5, gate_y + 0.3, "m2", "m4"))

    # Pair row: dummy, ampp | axis | ampn, dummy
    print("buffer: pair")
    gap = 1.2
    xs = {"P": AXIS - gap / 2 - amp["right"], "N": AXIS + gap / 2}
    top = AMP_Y + amp["top"]
    riser_top = top + 1.6
    tracks = {"GATE": riser_top + 1.3, "OUTP": riser_top + 3.2, "OUTN": riser_top + 4.6}
    buf.track("pair", "TANKN", tracks["GATE"], 2 * GATE_HALF)
    buf.track("pair", "TANKP", tracks["GATE"], 2 * GATE_HALF)
    buf.track("pair", "OUTP", tracks["OUTP"], 0.6)
    buf.track("pair", "OUTN", tracks["OUTN"], 0.6)
    span = amp["right"] - amp["left"]
    # One three-cut drain stub, shifted inward to clear the gate riser
    drain_offsets = [snap(span / 2 + 0.25)]
    ends, riser_cuts, risers = {}, {}, {}
    gates = {"P": "TANKN", "N": "TANKP"}
    for side, x in xs.items():
        drains = drain_offsets if side == "P" else [span - d for d in drain_offsets[::-1]]
        riser_x = x if side == "P" else x + span
        ends[side] = buf.mos("amp", x, AMP_Y, ("SOURCE", "OUT" + side, gates[side]), "pair", extend=(0.0, 0.0),
                             stubs={"top": drains}, lift=0.2, bar=BAR, cuts={"top": STUB_CUTS})

        # Widen each finger's poly between the active and the gate strap, which leads the tank path
        riser_y = ends[side]["gate_y"]
        for finger in amp["fingers"]:
            buf.rect("poly", x + finger[0] - POLY_WIDEN, top + 0.2, x + finger[2] + POLY_WIDEN, riser_y - 0.15)

        # Gate riser at the device's outer end, three cuts wide with rows up its height
        half = (GATE_CUTS * 0.19 + (GATE_CUTS - 1) * 0.22 + 0.1) / 2
        left, right = riser_x - half, riser_x + half
        buf.rect("m1", left, riser_y - 0.2, right, riser_y + 0.6)
        buf.rect("m2", left, riser_y - 0.2, right, tracks["GATE"] + GATE_HALF)
        buf.rect("m3", left, riser_y + 0.7, right, tracks["GATE"] + GATE_HALF)
        riser_cuts[side] = (buf.array("via1", left, riser_y - 0.2, right, riser_y + 0.6),
                            buf.array("via2", left, riser_y + 0.7, right, tracks["GATE"] + GATE_HALF))
        risers[side] = riser_x
        buf.reach("pair", gates[side], left + 0.2)
        buf.reach("pair", gates[side], right - 0.2)

        # Dummy tied to the tail dummy's VSS post
        dx = x - DUMMY_GAP - dummy["right"] if side == "P" else x + amp["right"] + DUMMY_GAP
        dummy_ends = buf.mos("dummy", dx, AMP_Y, ("VSS", None, "VSS"), "pair", extend=(0.3, 0.0), stubs={},
                             dummy=True, lift=0.2, bar=BAR)
        edge = dx + (dummy["left"] if side == "P" else dummy["right"])
        buf.tie(dummy_ends, edge, SIDES[side])
        post, sign = posts[side], SIDES[side]
        dummy_bar_y = AMP_Y + dummy["bottom"] - 0.4 - BAR / 2
        buf.rect("m1", post, TAIL_Y + tail["top"], post + sign * 0.3, dummy_bar_y + 0.2)
        buf.rect("m1", post, dummy_bar_y - 0.2, edge + sign * 1.2, dummy_bar_y + 0.2)

    # Source bar across both devices, doubled on Metal2
    buf.rect("m1", xs["P"] + amp["strips"][0][0], source_bar[1], xs["N"] + amp["strips"][-1][2], source_bar[3])
    source_cuts = buf.array("via1", xs["P"] + amp["strips"][0][0], source_bar[1], xs["N"] + amp["strips"][-1][2],
                            source_bar[3])

    # Upper zone: load and neutralisation MIM per side
    print("buffer: tank stacks, loads and MIMs")
    zone_y = tracks["OUTN"] + 2.5
    neutral, load = DEVICES["neutral"][1], DEVICES["load"][1]
    neutral_x = AXIS - 3.0 - neutral["w"]
    load_x = AXIS - 1.0 - load["w"]
    load_y = zone_y + 0.9
    neutral_y = tracks["OUTN"] + 1.0
    vdd_y = load_y + load["l"] + 1.6
    bbias_y = vdd_y
    top_y = vdd_y + 2.0
    buf.track("top", "BBIAS", bbias_y, 0.6)

    for side, sign in SIDES.items():
        other = "N" if side == "P" else "P"
        out, gate = "OUT" + side, gates[side]

        def mx(x, width=0.0):
            return x if side == "P" else 2 * AXIS - x - width

        # Tank stack from the gate track up to a TopMetal2 pad
        sx = mx(STACK_X)
        tank_stack = buf.stack_array(sx, tracks["GATE"], "m3", "tm2", 3)
        buf.reach("pair", gate, sx - 0.555)
        buf.reach("pair", gate, sx + 0.555)
        pad = 3.86
        buf.label("tm2", gate, sx, tracks["GATE"])

        # Drain load from the output track up to the VDD rail
        lx = mx(load_x, load["w"])
        buf.place("load", lx, load_y)
        end = (lx - 0.1, load_y - 0.48, lx + load["w"] + 0.1, load_y - 0.08)
        buf.rect("m1", *end)
        buf.rect("m2", end[0], tracks[out] - 0.5, end[2], end[3])
        load_low = buf.array("via1", *end)
        stub_edge = xs["P"] + drain_offsets[0] - (STUB_CUTS * 0.19 + (STUB_CUTS - 1) * 0.22 + 0.1) / 2 - 0.3
        clear = (mx(load_x - 0.1), mx(stub_edge))
        load_track = buf.array("via2", min(clear), tracks[out] - 0.3, max(clear), tracks[out] + 0.3)
        buf.reach("pair", out, end[0])
        buf.reach("pair", out, end[2])
        head = (lx - 0.1, load_y + load["l"] + 0.08, lx + load["w"] + 0.1, load_y + load["l"] + 0.48)
        buf.rect("m1", *head)
        buf.rect("m2", head[0], head[1], head[2], vdd_y + 0.5)
        load_high = buf.array("via1", *head)
        load_rail = buf.array("via2", head[0], vdd_y - 0.5, head[2], vdd_y + 0.5)

        # Neutralisation MIM: top plate to its own tank stack, bottom plate across the axis
        nx = mx(neutral_x, neutral["w"])
        buf.place("neutral", nx, neutral_y)
        middle = neutral_y + neutral["l"] / 2
        # TopMetal1 needs 1.64 um, wider than the smallest MIM, so the strip covers the plate
        buf.hrect(side, "tm1", STACK_X, middle - 0.82, neutral_x + neutral["w"] + 0.25, middle + 0.82)
        neutral_stack = buf.stack_array(sx, middle, "m4", "tm1", 3)
        buf.hrect(side, "m4", STACK_X - 0.555, tracks["GATE"], STACK_X + 0.555, middle)
        # Bottom plate: Metal5 toward the axis, then Metal4 down to the far output track
        drop_x = AXIS - 0.9
        buf.hrect(side, "m5", neutral_x + neutral["w"], neutral_y - 0.4, drop_x + 0.55, neutral_y + 1.54)
        neutral_plate = buf.column(min(mx(drop_x - 0.55), mx(drop_x + 0.55)), neutral_y - 0.4,
                                   max(mx(drop_x - 0.55), mx(drop_x + 0.55)), neutral_y + 1.54, "m4", "m5")["via4"]
        far = tracks["OUT" + other]
        buf.hrect(side, "m4", drop_x - 0.55, far - 0.5, drop_x + 0.55, neutral_y - 0.4)
        neutral_out = buf.array("via3", min(mx(drop_x - 0.55), mx(drop_x + 0.55)), far - 0.3,
                                max(mx(drop_x - 0.55), mx(drop_x + 0.55)), far + 0.3)
        buf.reach("pair", "OUT" + other, mx(drop_x - 0.55))
        buf.reach("pair", "OUT" + other, mx(drop_x + 0.55))

        # Book this side's paths
        book(buf, side, ends[side], tracks, {
            "tank_stack": tank_stack, "gate_reach": abs(sx - risers[side]), "pad": pad,
            "load_low": load_low, "load_track": load_track, "load_high": load_high,
            "load_reach": abs(mx(load_x + load["w"] / 2) - (xs[side] + span / 2)),
            "supply_run": vdd_y - head[1], "load_rail": load_rail, "gate_line": ends[side]["gate_y"],
            "neutral_stack": neutral_stack, "neutral_plate": neutral_plate, "neutral_out": neutral_out,
            "source_cuts": source_cuts, "tail_drain_cuts": tail_drain_cuts, "vss_cuts": vss_cuts,
            "riser_cuts": riser_cuts[side],
        })

    # VDD rail between the loads on Metal3, BBIAS beside it at the N side's edge
    vdd = (load_x - 0.1, vdd_y - 0.5, 2 * AXIS - load_x + 0.1, vdd_y + 0.5)
    buf.rect("m3", *vdd)
    buf.label("m3", "VDD", AXIS, vdd_y)
    buf.reach("top", "BBIAS", BBIAS_X - 0.3)
    buf.reach("top", "BBIAS", 2 * AXIS - EDGE - 0.7)
    bbias_cuts["top"] = buf.column(BBIAS_X - 0.5, bbias_y - 0.3, BBIAS_X + 0.5, bbias_y + 0.3, "m3", "m4")["via3"]
    buf.rect("m4", BBIAS_X - 0.5, gate_y - 0.2, BBIAS_X + 0.5, bbias_y + 0.3)
    buf.label("m3", "BBIAS", BBIAS_X - 0.5, bbias_y)
    for side in SIDES:
        track = buf.tracks[("pair", "OUT" + side)]
        x = min(track["xs"]) if side == "P" else max(track["xs"])
        buf.label("m3", "OUT" + side, x, track["y"])
    buf.draw_tracks()

    # Book the output tracks' and drain stubs' area capacitance
    for side in SIDES:
        track = buf.tracks[("pair", "OUT" + side)]
        buf.area("drain", side, "m3", min(track["xs"]) - 0.2, 0, max(track["xs"]) + 0.2, track["width"])
        buf.area("drain", side, "m2", 0, 0, 1.11 * DRAIN_STUBS, track["y"] - top - 0.4)
    buf.bbias_cuts = bbias_cuts
    return buf, top_y


def book(buf, side, ends, tracks, drawn):
    """Book each path's series resistance on one side, at typical and high values."""
    g = buf.geometry
    amp, tail = g["amp"], g["tail"]
    strips = amp["strips"]
    span = amp["right"] - amp["left"]
    fingers = len(amp["fingers"])
    source_loads = [1] + [2] * (len(strips[0::2]) - 2) + [1]
    drain_loads = [2] * len(strips[1::2])

    # Tank pad to the gates: stack, track, riser, bar and poly
    for cut, count in drawn["tank_stack"].items():
        buf.cuts("tank", side, cut, count)
    buf.area("tank", side, "tm2", 0, 0, drawn["pad"], drawn["pad"])
    buf.squares("tank", side, "m3", drawn["gate_reach"] / (2 * GATE_HALF))
    buf.cuts("tank", side, "via2", drawn["riser_cuts"][1])
    buf.squares("tank", side, "m2", 0.5)
    buf.cuts("tank", side, "via1", drawn["riser_cuts"][0])
    # The bar is fed from one end, so it counts a third of its length
    buf.squares("tank", side, "m1", span / 0.3 / 3)
    buf.cuts("tank", side, "pcont", fingers)
    widened = drawn["gate_line"] - 0.15 - (AMP_Y + amp["top"] + 0.2)
    buf.squares("tank", side, "poly", (0.2 / 0.13 + widened / (0.13 + 2 * POLY_WIDEN) + 0.5) / fingers)

    # Drain strips to the load's lower end
    buf.cuts("drain", side, "cont", amp["contacts"][1], strip_weight(drain_loads))
    buf.squares("drain", side, "m1", strip_weight(drain_loads) * (amp["top"] / 0.16 / 3 + 0.6 / 0.16))
    buf.squares("drain", side, "m1", span / 4 / BAR)
    buf.cuts("drain", side, "via1", DRAIN_STUBS * STUB_CUTS)
    buf.squares("drain", side, "m2", (tracks["OUT" + side] - ends["top"] - 0.8) / 1.11 / DRAIN_STUBS)
    buf.cuts("drain", side, "via2", DRAIN_STUBS * STUB_CUTS)
    buf.squares("drain", side, "m3", drawn["load_reach"] / 0.6)
    buf.cuts("drain", side, "via2", drawn["load_track"])
    buf.squares("drain", side, "m2", 2.0 / 4.2)
    buf.cuts("drain", side, "via1", drawn["load_low"])

    # Pair sources to the tail's drain through the shared bar and plate
    buf.cuts("source", side, "cont", amp["contacts"][0], strip_weight(source_loads))
    buf.squares("source", side, "m1", strip_weight(source_loads) * (amp["top"] / 0.16 / 3 + 0.6 / 0.16))
    buf.cuts("source", side, "via1", drawn["source_cuts"] // 2)
    buf.squares("source", side, "m2", 2.0 / (tail["right"] - 1.7))
    buf.cuts("source", side, "via1", drawn["tail_drain_cuts"] // 2)

    # Tail sources to the VSS label, each side's half of the tail
    tail_sources = len(tail["strips"][0::2])
    buf.cuts("tail", side, "cont", tail["contacts"][0] * tail_sources // 2)
    buf.cuts("tail", side, "via1", drawn["vss_cuts"] // 2)
    buf.squares("tail", side, "m2", (tail["right"] / 4) / BAR / 2)

    # Load's upper end to the VDD rail
    buf.cuts("supply", side, "via1", drawn["load_high"])
    buf.squares("supply", side, "m2", drawn["supply_run"] / 4.2)
    buf.cuts("supply", side, "via2", drawn["load_rail"])
    buf.squares("supply", side, "m3", 3.0 / 1.0 / 2)

    # Neutralisation: plate stack to the tank stack, plate column, drop to the far output
    for cut, count in drawn["neutral_stack"].items():
        buf.cuts("neutral", side, cut, count)
    buf.cuts("neutral", side, "via4", drawn["neutral_plate"])
    buf.cuts("neutral", side, "via3", drawn["neutral_out"])


def report(buf):
    print("buffer: path resistance per side (ohm, typical / high) and added area capacitance (fF)")
    print(f"buffer: {'path':<8} {'P side':>17} {'N side':>17} {'P fF':>6} {'N fF':>6}")
    for name, entry in buf.paths.items():
        ohms, farads = entry["ohms"], entry["aF"]
        print(f"buffer: {name:<8} {ohms['P'][0]:7.3f} / {ohms['P'][1]:7.3f} {ohms['N'][0]:7.3f} / {ohms['N'][1]:7.3f} "
              f"{farads['P'] / 1e3:6.3f} {farads['N'] / 1e3:6.3f}")


def main():
    os.makedirs("build/layout", exist_ok=True)
    devices, geometry = make_devices()
    buf, _ = build(devices, geometry)
    report(buf)
    library = gdstk.Library("sneld", unit=1e-6, precision=1e-9)
    library.add(buf.top, *buf.top.dependencies(True))
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = buf.top.bounding_box()
    print(f"buffer: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um from ({x0:.1f}, {y0:.1f})")


if __name__ == "__main__":
    main()
