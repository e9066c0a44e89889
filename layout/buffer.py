# Sneld buffer layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import OHMS, Core, db, measure, snap, strip_weight, um  # noqa: E402

# Devices (um), from ip/sneld_buffer.sp
DEVICES = {
    "amp": ("nmos", {"w": 18.6, "l": 0.13, "ng": 12}),  # 12 fingers shorten the gate and drain bars
    "dummy": ("nmos", {"w": 1.55, "l": 0.13, "ng": 1}),  # edge finger of the same width
    "coupling": ("cmim", {"w": 9.4, "l": 9.4}),
    "neutral": ("cmim", {"w": 2.2, "l": 2.2}),
    "gate_res": ("rppd", {"w": 0.5, "l": 7.5, "b": 0}),
    "load": ("rppd", {"w": 4, "l": 5.15, "b": 0}),
}

OUT = "build/layout/sneld_buffer.gds"
AXIS = 28.0
AMP_Y = 4.0
BAR = 0.8
SIDES = {"P": -1, "N": 1}

# Stubs and gate track
# One gate riser at each device's outer end keeps the gate stub and track out of the drain
# region. That cut the drawn gate-drain coupling from 3.3 to 2.2 fF.
DRAIN_STUBS = 3
STUB_CUTS = 2
GATE_CUTS = 3
GATE_HALF = 0.25
DUMMY_GAP = 0.6
PATHS = ["tank", "gate", "drain", "source", "supply", "neutral"]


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


class Buffer(Core):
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
    amp, dummy = g["amp"], g["dummy"]

    # Amplifier row: dummy, ampp | axis | ampn, dummy
    print("buffer: amplifier pair")
    gap = 1.2
    xs = {"P": AXIS - gap / 2 - amp["right"], "N": AXIS + gap / 2}
    top = AMP_Y + amp["top"]
    gate_y = top + 1.6
    tracks = {"GATE": gate_y + 1.3, "OUTP": gate_y + 3.2, "OUTN": gate_y + 4.6}
    buf.track("pair", "GATEP", tracks["GATE"], 2 * GATE_HALF)
    buf.track("pair", "GATEN", tracks["GATE"], 2 * GATE_HALF)
    buf.track("pair", "OUTP", tracks["OUTP"], 0.6)
    buf.track("pair", "OUTN", tracks["OUTN"], 0.6)
    span = amp["right"] - amp["left"]
    pitch = span / DRAIN_STUBS
    # Shift the drain stubs inward by 0.1 um to make room for the three-cut gate riser
    drain_offsets = [snap(pitch * (k + 0.5) + 0.1) for k in range(DRAIN_STUBS)]
    gate_offsets = [0.0]
    ends, gates_at, riser_cuts = {}, {}, {}
    for side, x in xs.items():
        # Mirror the stubs so that both halves match
        drains = drain_offsets if side == "P" else [span - d for d in drain_offsets[::-1]]
        gates = gate_offsets if side == "P" else [span - d for d in gate_offsets[::-1]]
        gates_at[side] = gates[0]
        ends[side] = buf.mos("amp", x, AMP_Y, ("VSS", "OUT" + side, "GATE" + side), "pair", extend=(0.0, 0.0),
                             stubs={"top": drains}, lift=0.2, bar=BAR, cuts={"top": STUB_CUTS})

        # Gate riser, three cuts wide with rows up its whole height, since its cuts led the tank path
        riser_y = ends[side]["gate_y"]
        half = (GATE_CUTS * 0.19 + (GATE_CUTS - 1) * 0.22 + 0.1) / 2
        left, right = x + gates[0] - half, x + gates[0] + half
        buf.rect("m1", left, riser_y - 0.2, right, riser_y + 0.6)
        buf.rect("m2", left, riser_y - 0.2, right, tracks["GATE"] + GATE_HALF)
        buf.rect("m3", left, riser_y + 0.7, right, tracks["GATE"] + GATE_HALF)
        riser_cuts[side] = (buf.array("via1", left, riser_y - 0.2, right, riser_y + 0.6),
                            buf.array("via2", left, riser_y + 0.7, right, tracks["GATE"] + GATE_HALF))
        buf.reach("pair", "GATE" + side, left + 0.2)
        buf.reach("pair", "GATE" + side, right - 0.2)

        # Move the dummy out to clear the gate riser's Metal1 landing
        dx = x - DUMMY_GAP - dummy["right"] if side == "P" else x + amp["right"] + DUMMY_GAP
        dummy_ends = buf.mos("dummy", dx, AMP_Y, ("VSS", None, "VSS"), "pair", extend=(0.3, 0.0), stubs={},
                             dummy=True, lift=0.2, bar=BAR)
        buf.tie(dummy_ends, dx + (dummy["left"] if side == "P" else dummy["right"]), SIDES[side])
    gate_line = ends["P"]["gate_y"]

    # Source bar across both devices, doubled on Metal2 and tapped below
    bar = (xs["P"] - 2.0, AMP_Y + amp["bottom"] - 0.4 - BAR, 2 * AXIS - xs["P"] + 2.0, AMP_Y + amp["bottom"] - 0.4)
    buf.rect("m1", *bar)
    source_cuts = buf.column(bar[0], bar[1], bar[2], bar[3], "m1", "m2")["via1"]
    tap_y = bar[1] - 1.6
    buf.rect("m1", bar[0], tap_y - 0.2, bar[2], bar[1])
    for tx in range(int(bar[0]) + 1, int(bar[2]), 4):
        buf.place("ptap", tx, tap_y - 0.5)
    buf.label("m2", "VSS", AXIS, (bar[1] + bar[3]) / 2)

    # Upper zone: coupling MIM, gate resistor, load, neutralisation MIM per side
    print("buffer: MIMs and resistors")
    zone_y = tracks["OUTN"] + 2.5
    coupling, neutral, gate_res, load = (DEVICES[name][1] for name in ("coupling", "neutral", "gate_res", "load"))
    neutral_x = AXIS - 3.0 - neutral["w"]
    # Land the load's strap on the first two drain stubs, so that the metal merges without a notch
    load_x = xs["P"] + drain_offsets[0] - 0.555 + 0.1
    res_x = load_x - 2.0 - gate_res["w"]
    coupling_x = res_x - 3.4 - coupling["w"]
    left_edge = coupling_x - 2.2
    load_y = zone_y + 0.9
    # Hang the gate resistor just above the gate track, to keep the gate node's Metal2 short
    res_y = tracks["GATE"] + GATE_HALF + 0.9
    # Drop the coupling MIM so that its plate tab lands on the gate track, with no strap
    coupling_y = tracks["GATE"] - 1.8
    # Sit the neutralisation MIM just above the output tracks, to shorten its drop to the gate
    neutral_y = tracks["OUTN"] + 1.0
    vdd_y = load_y + load["l"] + 1.6
    bbias_y = res_y + gate_res["l"] + 1.5
    top_y = max(vdd_y, bbias_y) + 1.5
    buf.track("top", "BBIAS", bbias_y, 0.6)

    for side, sign in SIDES.items():
        other = "N" if side == "P" else "P"
        out, gate = "OUT" + side, "GATE" + side

        def mx(x, width=0.0):
            return x if side == "P" else 2 * AXIS - x - width

        # Coupling MIM, bottom plate on the gate side
        buf.place("coupling", mx(coupling_x, coupling["w"]), coupling_y)
        plate = (coupling_x + coupling["w"] + 0.6, tracks["GATE"] - 0.8, coupling_x + coupling["w"] + 3.0,
                 tracks["GATE"] + 0.8)
        buf.hrect(side, "m5", coupling_x + coupling["w"] - 0.2, plate[1], plate[2], plate[3])
        plate_cuts = buf.column(min(mx(plate[0]), mx(plate[2])), plate[1], max(mx(plate[0]), mx(plate[2])), plate[3],
                                "m3", "m5")
        track_cuts, plate_cuts = plate_cuts["via3"], plate_cuts["via4"]
        buf.reach("pair", gate, mx(plate[0]))
        buf.reach("pair", gate, mx(plate[2]))

        # Tank port on TopMetal2 over the top plate
        tank = "TANKN" if side == "P" else "TANKP"
        centre = (mx(coupling_x + coupling["w"] / 2), coupling_y + coupling["l"] / 2)
        pad = 3.86
        buf.rect("tm2", centre[0] - pad / 2, centre[1] - pad / 2, centre[0] + pad / 2, centre[1] + pad / 2)
        tank_cuts = buf.array("topvia2", centre[0] - pad / 2, centre[1] - pad / 2, centre[0] + pad / 2,
                              centre[1] + pad / 2)
        buf.label("tm2", tank, *centre)
        top_cuts = 49

        # Gate bias resistor from BBIAS down to the gate track
        rx = mx(res_x, gate_res["w"])
        buf.place("gate_res", rx, res_y)
        low = (rx, res_y - 0.43, rx + gate_res["w"], res_y - 0.13)
        buf.rect("m2", rx - 0.1, tracks["GATE"] - GATE_HALF, rx + gate_res["w"] + 0.1, low[3] + 0.05)
        gate_low = buf.array("via1", rx - 0.1, low[1] - 0.05, rx + gate_res["w"] + 0.1, low[3] + 0.05)
        buf.rect("m1", rx - 0.1, low[1] - 0.05, rx + gate_res["w"] + 0.1, low[3] + 0.05)
        gate_track = buf.array("via2", rx - 0.1, tracks["GATE"] - GATE_HALF, rx + gate_res["w"] + 0.1, tracks["GATE"] + GATE_HALF)
        buf.reach("pair", gate, rx - 0.1)
        buf.reach("pair", gate, rx + gate_res["w"] + 0.1)
        high_y = res_y + gate_res["l"] + 0.13
        buf.rect("m1", rx - 0.1, high_y - 0.05, rx + gate_res["w"] + 0.1, high_y + 0.35)
        buf.rect("m2", rx - 0.1, high_y - 0.05, rx + gate_res["w"] + 0.1, bbias_y + 0.3)
        buf.array("via1", rx - 0.1, high_y - 0.05, rx + gate_res["w"] + 0.1, high_y + 0.35)
        buf.array("via2", rx - 0.1, bbias_y - 0.3, rx + gate_res["w"] + 0.1, bbias_y + 0.3)
        buf.reach("top", "BBIAS", rx - 0.1)
        buf.reach("top", "BBIAS", rx + gate_res["w"] + 0.1)

        # Drain load from the output track up to the VDD rail
        lx = mx(load_x, load["w"])
        buf.place("load", lx, load_y)
        end = (lx - 0.1, load_y - 0.48, lx + load["w"] + 0.1, load_y - 0.08)
        buf.rect("m1", *end)
        buf.rect("m2", end[0], tracks[out] - 0.5, end[2], end[3])
        load_low = buf.array("via1", *end)
        half = (STUB_CUTS * 0.19 + (STUB_CUTS - 1) * 0.22 + 0.1) / 2
        clear = (mx(xs["P"] + drain_offsets[0] + half + 0.3), mx(xs["P"] + drain_offsets[1] - half - 0.3))
        load_track = buf.array("via2", min(clear), tracks[out] - 0.3, max(clear), tracks[out] + 0.3)
        buf.reach("pair", out, end[0])
        buf.reach("pair", out, end[2])
        head = (lx - 0.1, load_y + load["l"] + 0.08, lx + load["w"] + 0.1, load_y + load["l"] + 0.48)
        buf.rect("m1", *head)
        buf.rect("m2", head[0], head[1], head[2], vdd_y + 0.5)
        load_high = buf.array("via1", *head)
        load_rail = buf.array("via2", head[0], vdd_y - 0.5, head[2], vdd_y + 0.5)

        # Neutralisation MIM: top plate to its own gate, bottom plate across the axis
        nx = mx(neutral_x, neutral["w"])
        buf.place("neutral", nx, neutral_y)
        # Top plate: TopMetal1 out to a stack beside the plate, then Metal4 down to the gate track
        stack_x = neutral_x - 2.2
        buf.hrect(side, "tm1", stack_x, neutral_y + 0.155, neutral_x + neutral["w"] - 0.345,
                  neutral_y + neutral["l"] - 0.155)
        neutral_stack = buf.stack_array(mx(stack_x), neutral_y + 0.975, "m4", "tm1", 3)
        buf.hrect(side, "m4", stack_x - 0.555, tracks["GATE"] - GATE_HALF, stack_x + 0.555, neutral_y + 0.975)
        neutral_gate = buf.array("via3", mx(stack_x) - 0.555, tracks["GATE"] - GATE_HALF, mx(stack_x) + 0.555,
                                 tracks["GATE"] + GATE_HALF)
        buf.reach("pair", gate, mx(stack_x) - 0.555)
        buf.reach("pair", gate, mx(stack_x) + 0.555)
        # Bottom plate: Metal5 toward the axis, then Metal4 down to the far output track
        drop_x = AXIS - 0.9
        buf.hrect(side, "m5", neutral_x + neutral["w"], neutral_y + 0.2, drop_x + 0.55, neutral_y + 1.75)
        neutral_plate = buf.column(min(mx(drop_x - 0.55), mx(drop_x + 0.55)), neutral_y + 0.2,
                                   max(mx(drop_x - 0.55), mx(drop_x + 0.55)), neutral_y + 1.75, "m4", "m5")["via4"]
        far = tracks["OUT" + other]
        buf.hrect(side, "m4", drop_x - 0.55, far - 0.5, drop_x + 0.55, neutral_y + 1.75)
        neutral_out = buf.array("via3", min(mx(drop_x - 0.55), mx(drop_x + 0.55)), far - 0.3,
                                max(mx(drop_x - 0.55), mx(drop_x + 0.55)), far + 0.3)
        buf.reach("pair", "OUT" + other, mx(drop_x - 0.55))
        buf.reach("pair", "OUT" + other, mx(drop_x + 0.55))

        # Book this side's paths
        book(buf, side, ends[side], tracks, {
            "tank_cuts": tank_cuts, "top_cuts": top_cuts, "plate_cuts": plate_cuts, "track_cuts": track_cuts,
            "gate_reach": abs(mx(plate[2]) - (xs[side] + (gates_at[side]))),
            "load_low": load_low, "load_track": load_track, "load_high": load_high,
            "load_reach": abs(mx(load_x + load["w"] / 2) - (xs[side] + span / 2)),
            "supply_run": vdd_y - head[1], "load_rail": load_rail, "gate_line": gate_line, "neutral_stack": neutral_stack,
            "neutral_gate": neutral_gate, "neutral_plate": neutral_plate, "neutral_out": neutral_out,
            "source_cuts": source_cuts, "riser_cuts": riser_cuts[side], "pad": pad, "gate_low": gate_low, "gate_track": gate_track,
        })

    # VDD rail between the loads on Metal3, clear of the gate resistors' straps
    vdd = (load_x - 0.1, vdd_y - 0.5, 2 * AXIS - load_x + 0.1, vdd_y + 0.5)
    buf.rect("m3", *vdd)
    buf.label("m3", "VDD", AXIS, vdd_y)
    bbias = buf.tracks[("top", "BBIAS")]
    buf.reach("top", "BBIAS", AXIS)
    buf.label("m3", "BBIAS", AXIS, bbias["y"])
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
    return buf, top_y


def book(buf, side, ends, tracks, drawn):
    """Book each path's series resistance on one side, at typical and high values."""
    g = buf.geometry
    amp = g["amp"]
    strips = amp["strips"]
    span = amp["right"] - amp["left"]
    fingers = len(amp["fingers"])
    source_loads = [1] + [2] * (len(strips[0::2]) - 2) + [1]
    drain_loads = [2] * len(strips[1::2])

    # Tank port to the gate: TopVia2, the cap's own TopVia1, plate stack, track, riser, poly
    buf.cuts("tank", side, "topvia2", drawn["tank_cuts"])
    buf.cuts("tank", side, "topvia1", drawn["top_cuts"])
    buf.area("tank", side, "tm2", 0, 0, drawn["pad"], drawn["pad"])
    buf.cuts("tank", side, "via4", drawn["plate_cuts"])
    buf.cuts("tank", side, "via3", drawn["track_cuts"])
    buf.squares("tank", side, "m3", drawn["gate_reach"] / (2 * GATE_HALF))
    buf.cuts("tank", side, "via2", drawn["riser_cuts"][1])
    buf.squares("tank", side, "m2", 0.5)
    buf.cuts("tank", side, "via1", drawn["riser_cuts"][0])
    # The bar is fed from one end, so it counts a third of its length
    buf.squares("tank", side, "m1", span / 0.3 / 3)
    buf.cuts("tank", side, "pcont", fingers)
    buf.squares("tank", side, "poly", ((drawn["gate_line"] - 0.15 - (AMP_Y + amp["top"])) / 0.13 + 0.5) / fingers)

    # Gate track to the bias resistor's lower end
    buf.cuts("gate", side, "via2", drawn["gate_track"])
    buf.cuts("gate", side, "via1", drawn["gate_low"])
    buf.squares("gate", side, "m3", drawn["gate_reach"] / (2 * GATE_HALF))

    # Drain strips to the load's lower end
    buf.cuts("drain", side, "cont", amp["contacts"][1], strip_weight(drain_loads))
    buf.squares("drain", side, "m1", strip_weight(drain_loads) * (amp["top"] / 0.16 / 3 + 0.6 / 0.16))
    buf.squares("drain", side, "m1", span / DRAIN_STUBS / 4 / BAR)
    buf.cuts("drain", side, "via1", DRAIN_STUBS * STUB_CUTS)
    buf.squares("drain", side, "m2", (tracks["OUT" + side] - ends["top"] - 0.8) / 1.11 / DRAIN_STUBS)
    buf.cuts("drain", side, "via2", DRAIN_STUBS * STUB_CUTS)
    buf.squares("drain", side, "m3", drawn["load_reach"] / 1.0)
    buf.cuts("drain", side, "via2", drawn["load_track"])
    buf.squares("drain", side, "m2", 2.0 / 4.2)
    buf.cuts("drain", side, "via1", drawn["load_low"])

    # Source strips to the VSS label on the doubled bar
    buf.cuts("source", side, "cont", amp["contacts"][0], strip_weight(source_loads))
    buf.squares("source", side, "m1", strip_weight(source_loads) * (amp["top"] / 0.16 / 3 + 0.6 / 0.16))
    buf.cuts("source", side, "via1", drawn["source_cuts"] // 2)
    buf.squares("source", side, "m2", (span / 2 + 0.6) / BAR / 2)

    # Load's upper end to the VDD rail
    buf.cuts("supply", side, "via1", drawn["load_high"])
    buf.squares("supply", side, "m2", drawn["supply_run"] / 4.2)
    buf.cuts("supply", side, "via2", drawn["load_rail"])
    buf.squares("supply", side, "m3", (AXIS - 4.0) / 1.0 / 2)

    # Neutralisation: gate stack, Metal4 drop, plate stack, drop to the far output
    for cut, count in drawn["neutral_stack"].items():
        buf.cuts("neutral", side, cut, count)
    buf.cuts("neutral", side, "via3", drawn["neutral_gate"])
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
