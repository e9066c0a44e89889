# Sneld core layout

import hashlib
import json
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import AREA_CAP, CUT_ABOVE, CUTS, LAYER, LEVELS, OHMS, Drawing, boxes, db, measure, snap, strip_weight, um  # noqa: E402,F401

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
BANK_BAR = 0.8
RISER = (2.4, 1.98)
# Space from a bank riser to the switch's end strip, which runs beside it over 1 um (M1.e asks 0.22 um)
RISER_SPACE = 0.25
BANK_LANDING = 10
BANK_TRACK = 2.0
SOURCE_STRAP = 1.4
LANDING = 6
PAIR_LIFT = 0.8
PAIR_TRACK = 0.7
PAIR_NECK = 0.25
PAIR_FLARE = 0.4
PAIR_FLARES = 2
VARACTOR_NECK = 0.45
VARACTOR_LIFT = -0.8
GATE_STRAP_X = {"g0": AXIS - 3.0, "g1": AXIS - 2.0}
BIAS_STRAP_OFFSET = {"bias0": 0.9, "bias1": 1.7}
OUT = "build/layout/sneld_core.gds"
SWITCH_BAR = 0.8
SWITCH_LANDING = 3
PATHS = ["switch", "pair_drain", "pair_gate", "pair_source", "bank", "varactor"]
TABLE = "build/layout/sneld_core_paths.json"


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


def gate_squares(length, rise, neck):
    """Poly squares from a finger's active edge to its contact, with a wider neck past 0.1 um."""
    return 0.1 / length + (rise - 0.1) / neck + 0.5


class Core(Drawing):
    def __init__(self, devices, geometry):
        self.library = gdstk.read_gds(devices)
        self.cells = {cell.name: cell for cell in self.library.cells}
        self.geometry = geometry
        self.top = gdstk.Cell("sneld_core")
        self.tracks = {}
        self.paths = {name: {"ohms": {"TANKP": [0.0, 0.0], "TANKN": [0.0, 0.0]}, "aF": {"TANKP": 0.0, "TANKN": 0.0},
                             "parts": {"TANKP": [], "TANKN": []}} for name in PATHS}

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

    # Bank lanes: resistor, MIM, switch, MIM, resistor
    print("core: bank")
    cap_w, cap_l = SIZES["bank_cap"]["w"], SIZES["bank_cap"]["l"]
    cap_x1 = TANK_X["TANKP"] - 1.5
    plate_x0 = cap_x1 - cap_w - 0.6
    res_x = plate_x0 - 1.8
    sw = g["bank_switch"]
    sw_x = AXIS - (sw["right"] - sw["left"]) / 2
    lane_y = vtune_y + 3.0
    gate_points = {"g0": [], "g1": []}
    bias_points = {"bias0": [], "bias1": []}
    lanes = [("g0", "bias0", "0"), ("g1", "bias1", "1a"), ("g1", "bias1", "1b")]
    for lane, (band_net, bias_net, unit) in enumerate(lanes):
        row = f"lane{lane}"
        core.vss_bar(lane_y - 2.0)
        net_y = lane_y + sw["top"] + 2.0
        # Widen the plate tracks downward only, clear of the band gate's track above them
        core.track(row, "p", net_y + 0.5 - BANK_TRACK / 2, BANK_TRACK)
        core.track(row, "n", net_y + 0.5 - BANK_TRACK / 2, BANK_TRACK)
        core.track(row, band_net, net_y + 1.2)
        ends = core.mos("bank_switch", sw_x, lane_y, ("p", "n", band_net), row, extend=(0.9, 0.9),
                        stubs={"gate": [None]}, lift=0.4, bar=BANK_BAR)

        # Rise from each bar's end through full Via1 and Via2 arrays the switch's height, 0.25 um above the VSS bar
        # and RISER_SPACE from the first and last strips
        first, last = sw_x + sw["strips"][0][0], sw_x + sw["strips"][-1][2]
        low_top, high_bottom = ends["bottom"] - 0.4, ends["top"] + 0.4
        risers = {
            "p": (first - RISER_SPACE - RISER[0], low_top - 1.15, first - RISER_SPACE, high_bottom + BANK_BAR),
            "n": (last + RISER_SPACE, low_top - 1.15, last + RISER_SPACE + RISER[0], high_bottom + RISER[1]),
        }
        riser_cuts = {side: core.riser(row, side, *box) for side, box in risers.items()}
        gate_points[band_net].append(net_y + 1.2)
        strap_x = GATE_STRAP_X[band_net]
        core.reach(row, band_net, strap_x)
        core.via("m3", strap_x, net_y + 1.2)

        for side, sign, tank in (("p", -1, "TANKP"), ("n", 1, "TANKN")):
            # Bank MIM, top plate up to the tank line
            cap_left = cap_x1 - cap_w if sign < 0 else 2 * AXIS - cap_x1
            core.place("bank_cap", cap_left, net_y - cap_l / 2)
            # Tab over the whole top plate out to the line, under TopMetal2, for two rows of TopVia2
            inner = 0.44
            far = cap_left + inner if sign < 0 else cap_left + cap_w - inner
            tab = (far, net_y - cap_l / 2 + inner, TANK_X[tank] - sign * 1.0, net_y + cap_l / 2 - inner)
            tab = (min(tab[0], tab[2]), tab[1], max(tab[0], tab[2]), tab[3])
            core.rect("tm1", *tab)
            core.rect("tm2", *tab)
            tab_cuts = core.array("topvia2", *tab)

            # Bottom plate down to the lane track
            plate_edge = plate_x0 if sign < 0 else 2 * AXIS - plate_x0
            via_x = plate_edge + sign * 1.0
            core.rect("m5", plate_edge + sign * 1.6, net_y - 0.8, plate_edge - sign * 0.5, net_y + 0.8)
            core.stack_array(via_x, net_y, "m3", "m5")
            core.reach(row, side, via_x)

            # Drop the plate at its switch side too, with a larger array
            inner_edge = plate_edge - sign * (cap_w + 1.2)
            near_x = inner_edge - sign * 0.6
            core.rect("m5", inner_edge + sign * 0.5, net_y - 1.0, near_x - sign * 1.0, net_y + 1.0)
            plate_cuts = core.stack_array(near_x, net_y, "m3", "m5", path="bank", tank=tank, landing=BANK_LANDING)
            core.reach(row, side, near_x)
            core.label("m3", f"xtuning/{side}{unit}", via_x, net_y)

            # Bias resistor laid along x, its inner end on the track
            rx = res_x if sign < 0 else 2 * AXIS - res_x
            core.place("bias_res", rx, net_y + sign * 0.25, -sign * math.pi / 2)
            inner = rx - sign * 0.28
            far = rx + sign * (SIZES["bias_res"]["l"] + 0.28)
            core.stack(inner, net_y, "m1", "m3")
            core.reach(row, side, inner)
            core.stack(far, net_y, "m1", "m3")
            strap = far - sign * BIAS_STRAP_OFFSET[bias_net]
            core.rect("m3", far, net_y - 0.2, strap, net_y + 0.2)
            core.via("m3", strap, net_y)
            bias_points[bias_net].append((strap, net_y))

            # Book every unit's added area and one unit's path, from the top plate's tab to the switch's contacts
            box = risers[side]
            riser_w, riser_h = box[2] - box[0], box[3] - box[1]
            track_y = core.tracks[(row, side)]["y"]
            rise = max(0.0, abs(track_y - (box[1] + box[3]) / 2) - riser_h / 2 - 0.5)
            bar_y = ends["ends"]["bottom" if side == "p" else "top"][1]
            stub_m2 = abs(track_y - bar_y) + 0.4
            core.paths["bank"]["aF"][tank] += (riser_w * riser_h * (AREA_CAP["m1"] + AREA_CAP["m2"] + AREA_CAP["m3"])
                                               + riser_w * rise * AREA_CAP["m3"]
                                               - 1.11 * 0.4 * AREA_CAP["m1"] - 1.11 * stub_m2 * AREA_CAP["m2"])
            width = g["bank_switch"]["right"] - g["bank_switch"]["left"]
            core.area("bank", tank, "m1", 0, 0, width + 0.9, BANK_BAR - 0.4)
            core.area("bank", tank, "tm2", *tab)
            xs = core.tracks[(row, side)]["xs"]
            core.area("bank", tank, "m3", min(xs) - 0.2, 0, max(xs) + 0.2, BANK_TRACK - 1.0)
            if lane == 0:
                strips = [s for s in g["bank_switch"]["strips"]]
                loads = [1] + [2] * (len(strips[0::2]) - 2) + [1] if side == "p" else [2] * len(strips[1::2])
                contacts = g["bank_switch"]["contacts"][0 if side == "p" else 1]
                core.cuts("bank", tank, "topvia2", tab_cuts)
                core.squares("bank", tank, "tm1", abs(tab[2] - tab[0]) / 2 / (tab[3] - tab[1]))
                for cut, number in plate_cuts.items():
                    core.cuts("bank", tank, cut, number)
                run = abs(near_x - (box[0] + box[2]) / 2)
                core.squares("bank", tank, "m3", run / BANK_TRACK)
                core.squares("bank", tank, "m3", (rise + riser_h / 2) / riser_w)
                core.cuts("bank", tank, "via2", riser_cuts[side][1])
                core.cuts("bank", tank, "via1", riser_cuts[side][0])
                core.squares("bank", tank, "m1", (0.9 + width / 3) / BANK_BAR)
                core.squares("bank", tank, "m1", strip_weight(loads) * (2.0 / 0.16 / 3 + 0.6 / 0.16))
                core.cuts("bank", tank, "cont", contacts, strip_weight(loads))
        lane_y += max(net_y + 2.0 - lane_y, cap_l + 2.7)

    # Bias straps down to the band tracks
    for net, points in bias_points.items():
        for x, y in points:
            track_y = core.reach("band", net, x)
            core.rect("m4", x - 0.2, track_y, x + 0.2, y)
            core.via("m3", x, track_y)

    # Band gate straps up to the lanes
    for net, ys in gate_points.items():
        strap_x = GATE_STRAP_X[net]
        track_y = core.reach("band", net, strap_x)
        core.via("m3", strap_x, track_y)
        core.rect("m4", strap_x - 0.2, track_y, strap_x + 0.2, max(ys))

    # Varactors, mirrored about the axis
    print("core: varactors")
    var_y = lane_y + 0.5
    core.vss_bar(var_y - 2.0)
    var = g["varactor"]
    count = SIZES["varactor"]["count"]
    var_top = var_y + var["top"]
    core.track("var", "TANKP", var_top + 2.6, PAIR_TRACK)
    core.track("var", "TANKN", var_top + 2.6, PAIR_TRACK)
    width = var["right"] - var["left"]
    pitch = 1.3
    for sign, net in ((-1, "TANKP"), (1, "TANKN")):
        xs = [AXIS + sign * (2.0 + pitch * i) - (width if sign < 0 else 0) for i in range(count)]
        for vx in sorted(xs):
            ends = core.mos("varactor", vx, var_y, ("VTUNE", None, net), "var",
                            extend=(pitch + 0.1, 0), stubs={"gate": [None]}, dummy=True, lift=VARACTOR_LIFT,
                            cuts={"gate": (2, 2)}, neck=VARACTOR_NECK, heads=2)
        track_y = var_top + 2.6
        rise = ends["gate_y"] - 0.15 - var_top
        core.squares("varactor", net, "poly", gate_squares(SIZES["varactor"]["l"], rise, VARACTOR_NECK) / count)
        core.cuts("varactor", net, "pcont", 2 * count)
        core.cuts("varactor", net, "via1", count * ends["cuts"]["gate"])
        core.squares("varactor", net, "m2", (track_y - ends["gate_y"]) / 0.4 / count)
        core.cuts("varactor", net, "via2", count * ends["cuts"]["gate"])

        # Book the necks, the wider poly heads and the 2 by 2 stubs beyond the single-cut stub
        head = 0.64 * 0.4 - 0.45 * 0.4
        core.paths["varactor"]["aF"][net] += count * (
            ((rise - 0.1) * (VARACTOR_NECK - SIZES["varactor"]["l"]) + head) * AREA_CAP["poly"]
            + 0.33 * (AREA_CAP["m1"] + 2 * AREA_CAP["m2"] + AREA_CAP["m3"]))
        arms = [abs(TANK_X[net] - min(xs)) / PAIR_TRACK / 3, abs(max(xs) + width - TANK_X[net]) / PAIR_TRACK / 3]
        core.area("varactor", net, "m3", min(xs), 0, max(xs) + width, PAIR_TRACK - 0.6)
        core.squares("varactor", net, "m3", arms[0] * arms[1] / (arms[0] + arms[1]))

    # Join the two sides' VTUNE bars across the axis and drop to the decap
    bar_y = ends["bottom"] - 0.6
    core.rect("m1", AXIS - 3.0, bar_y - 0.2, AXIS + 3.0, bar_y + 0.2)
    core.stack(AXIS, bar_y, "m1", "m4")
    core.rect("m4", AXIS - 0.2, vtune_y, AXIS + 0.2, bar_y)
    core.label("m1", "VTUNE", AXIS - 1.0, bar_y)
    for net in ("TANKP", "TANKN"):
        landing = core.stack_array(TANK_X[net], core.reach("var", net, TANK_X[net]), "m3", "tm2", path="varactor", tank=net, landing=LANDING)
        for cut, number in landing.items():
            core.cuts("varactor", net, cut, number)

    # Injection switch on the axis
    print("core: injection switch")
    switch_y = var_top + 8.0
    core.vss_bar(switch_y - 2.0)
    s = g["switch"]
    s_x = AXIS - (s["right"] - s["left"]) / 2
    s_top = switch_y + s["top"]
    ends = core.mos("switch", s_x, switch_y, ("TANKN", "TANKP", "GATE"), "switch", extend=(0, 0), stubs={},
                    lift=0.8, bar=SWITCH_BAR)
    core.label("m1", "GATE", ends["ends"]["gate"][0], ends["ends"]["gate"][1])

    # Run each bar out under its own tank line
    low, high = ends["bottom"] - 0.4 - SWITCH_BAR, ends["top"] + 0.4 + SWITCH_BAR
    core.rect("m1", s_x + s["left"] + 0.5, low, TANK_X["TANKN"] + 1.0, ends["bottom"] - 0.4)
    core.rect("m1", TANK_X["TANKP"] - 1.0, ends["top"] + 0.4, s_x + s["right"] - 0.5, high)

    # Drop each tank line onto its own bar and book the path
    strips = s["strips"]
    width = s["right"] - s["left"]
    for bar_y, net, key in ((ends["bottom"] - 0.4 - SWITCH_BAR / 2, "TANKN", 0), (ends["top"] + 0.4 + SWITCH_BAR / 2,
                                                                                "TANKP", 1)):
        # Lift the bar to Metal3 through arrays of SWITCH_LANDING rows and its square in columns, beside the line
        toward = 1 if net == "TANKP" else -1
        rows, columns = SWITCH_LANDING, SWITCH_LANDING ** 2
        length, tall = 0.29 + (columns - 1) * 0.41, max(SWITCH_BAR, 0.29 + (rows - 1) * 0.41)
        near = TANK_X[net] - toward * (0.19 * 2 * SWITCH_LANDING + 0.22 * (2 * SWITCH_LANDING - 1) + 0.1) / 2
        # Grow the pad away from the VSS bar below the switch and the GATE bar above it
        inward = bar_y + toward * (SWITCH_BAR / 2 - tall)
        pad = (min(near, near + toward * length), min(inward, inward + toward * tall),
               max(near, near + toward * length), max(inward, inward + toward * tall))
        for level in ("m1", "m2", "m3"):
            core.rect(level, *pad)
        lifted = {"via1": core.array("via1", *pad), "via2": core.array("via2", *pad)}

        # Set the levels from Metal4 up 1.25 um toward the switch's middle, because the macro's GATE run on
        # Metal5 passes above the TANKP landing and Mn.e asks 0.24 um beside the landing's Metal5
        landing = core.stack_array(TANK_X[net], bar_y, "m3", "tm2", SWITCH_LANDING, "switch", net,
                                   landing=2 * SWITCH_LANDING, shift=toward * 1.25)
        landing.update(lifted)
        core.area("switch", net, "m1", pad[0], 0, pad[2], tall - SWITCH_BAR)
        core.area("switch", net, "m2", *pad)
        core.area("switch", net, "m3", *pad)
        pad_middle = (pad[0] + pad[2]) / 2
        if net == "TANKN":
            # Merge the TANKN pads of the switch and the varactor track, to avoid a TopMetal notch
            track = core.tracks[("var", net)]["y"]
            for level in ("tm1", "tm2"):
                core.rect(level, TANK_X[net] - 2.31, track, TANK_X[net] + 2.31, bar_y)
                core.area("switch", net, level, 0, track, 2 * 2.31 - 3.9, bar_y)
        loads = [1] + [2] * (len(strips[0::2]) - 2) + [1] if key == 0 else [2] * len(strips[1::2])
        core.cuts("switch", net, "cont", s["contacts"][key], strip_weight(loads))
        core.squares("switch", net, "m1", strip_weight(loads) * (2.0 / 0.16 / 3 + 0.6 / 0.16))
        run = abs(pad_middle - AXIS) - width / 2
        core.squares("switch", net, "m1", (run + width / 3) / SWITCH_BAR)
        core.squares("switch", net, "m3", abs(pad_middle - TANK_X[net]) / tall)
        for cut, number in landing.items():
            core.cuts("switch", net, cut, number)

    # Cross-coupled pair, common centroid with end dummies
    print("core: pair")
    pair_y = s_top + 6.5
    core.vss_bar(pair_y - 2.0)
    unit = g["pair_unit"]
    p_top = pair_y + unit["top"]
    core.track("pair", "TANKP", p_top + 3.2, PAIR_TRACK)
    core.track("pair", "TANKN", p_top + 6.2, PAIR_TRACK)
    groups = SIZES["pair"]["units"] // 2
    order = ["D"] + ["A", "B", "B", "A"] * groups + ["D"]
    unit_pitch = 2.2
    unit_w = unit["right"] - unit["left"]
    x0 = AXIS - (unit_pitch * (len(order) - 1) + unit_w) / 2
    nets = {"A": ("TAIL", "TANKP", "TANKN"), "B": ("TAIL", "TANKN", "TANKP"), "D": ("TAIL", None, "TAIL")}
    for i, kind in enumerate(order):
        ux = x0 + unit_pitch * i
        stubs = {} if kind == "D" else {"gate": [None], "top": [1.70]}
        ends = core.mos("pair_unit", ux, pair_y, nets[kind], "pair", extend=(unit_pitch, 1.35), stubs=stubs,
                        dummy=(kind == "D"), lift=PAIR_LIFT, cuts={"top": (2, 2), "gate": (2, 2)}, neck=PAIR_NECK,
                        flare=PAIR_FLARE, tiers=2, flares=PAIR_FLARES)
        if kind != "D":
            stub_cuts, gate_y = ends["cuts"], ends["gate_y"]

        # Tie each dummy's gate down to its source bar
        if kind == "D":
            side = -1 if i == 0 else 1
            edge = ux + (unit["left"] if side < 0 else unit["right"])
            post = edge + side * 1.2
            gate_y, bar_y = ends["ends"]["gate"][1], ends["bottom"] - 0.6
            middle = ends["ends"]["gate"][0]
            core.rect("m1", middle, gate_y - 0.15, post + side * 0.3, gate_y + 0.15)
            core.rect("m1", post, bar_y - 0.2, post + side * 0.3, gate_y + 0.15)
            core.rect("m1", middle, bar_y - 0.2, post, bar_y + 0.2)
    core.label("m1", "TAIL", AXIS, pair_y + unit["bottom"] - 0.6)

    # Strap the source bus on Metal2 down toward the VSS bar, with a row of Via1 cuts along it
    bus_y = pair_y + unit["bottom"] - 0.6
    core.rect("m2", x0 - unit_pitch, bus_y + 0.2 - SOURCE_STRAP, x0 + unit_pitch * (len(order) - 1) + unit_w, bus_y + 0.2)
    core.array("via1", x0 - unit_pitch, bus_y - 0.2, x0 + unit_pitch * (len(order) - 1) + unit_w, bus_y + 0.2)
    fingers = SIZES["pair"]["ng"]
    units = SIZES["pair"]["units"]
    span = (x0, x0 + unit_pitch * (len(order) - 1) + unit_w)
    for net in ("TANKP", "TANKN"):
        track_y = core.reach("pair", net, TANK_X[net])
        landing = core.stack_array(TANK_X[net], track_y, "m3", "tm2", path="pair_drain", tank=net, landing=LANDING)
        arms = [(TANK_X[net] - span[0]) / PAIR_TRACK / 3, (span[1] - TANK_X[net]) / PAIR_TRACK / 3]
        core.area("pair_drain", net, "m3", span[0], 0, span[1], PAIR_TRACK - 0.6)
        for path in ("pair_drain", "pair_gate"):
            for cut, number in landing.items():
                core.cuts(path, net, cut, number)
            core.squares(path, net, "m3", arms[0] * arms[1] / (arms[0] + arms[1]))
        core.cuts("pair_drain", net, "cont", unit["contacts"][1], 1 / units)
        core.squares("pair_drain", net, "m1", ((p_top - pair_y) / 0.16 / 3 + 0.6 / 0.16 + 1.0 / 0.4) / units)
        core.cuts("pair_drain", net, "via1", stub_cuts["top"], 1 / units)
        core.squares("pair_drain", net, "m2", (track_y - p_top - 0.6) / 0.4 / units)
        core.cuts("pair_drain", net, "via2", stub_cuts["top"], 1 / units)
        rise = gate_y - 0.15 - p_top
        outer = gate_squares(SIZES["pair"]["l"], rise, max(PAIR_NECK, PAIR_NECK / 2 + SIZES["pair"]["l"] / 2 + PAIR_FLARE))
        inner = outer if PAIR_FLARES > 1 else gate_squares(SIZES["pair"]["l"], rise, PAIR_NECK)
        core.squares("pair_gate", net, "poly", 2 / (1 / inner + 1 / outer) / fingers)
        core.paths["pair_gate"]["aF"][net] += fingers * (rise - 0.1) * (PAIR_NECK - SIZES["pair"]["l"]
                                                                        + PAIR_FLARE * PAIR_FLARES / 2) * AREA_CAP["poly"]
        core.paths["pair_gate"]["aF"][net] += units * 0.94 * 0.34 * (AREA_CAP["poly"] + AREA_CAP["m1"])
        core.cuts("pair_gate", net, "pcont", 2 * fingers)
        core.cuts("pair_gate", net, "via1", stub_cuts["gate"], 1 / units)
        core.squares("pair_gate", net, "m2", (track_y - gate_y) / 0.4 / units)
        core.cuts("pair_gate", net, "via2", stub_cuts["gate"], 1 / units)
        # Book the 2 by 2 stubs' area beyond the single-cut gate stub and the row of two drain cuts
        core.paths["pair_gate"]["aF"][net] += units * 0.33 * (AREA_CAP["m1"] + 2 * AREA_CAP["m2"] + AREA_CAP["m3"])
        core.paths["pair_drain"]["aF"][net] += units * (0.21 * (AREA_CAP["m1"] + 2 * AREA_CAP["m2"] + AREA_CAP["m3"])
                                                            - 0.3 * (track_y - p_top - 0.6) * AREA_CAP["m2"])
        core.cuts("pair_source", net, "cont", unit["contacts"][0], 1 / fingers)
        core.squares("pair_source", net, "m1", ((p_top - pair_y) / 0.16 / 3 + 0.6 / 0.16) / fingers)
        bus = (span[1] - span[0]) / 2 / 3
        core.series("pair_source", net, f"{bus / 0.4:.2f} sq m1 and {bus / SOURCE_STRAP:.2f} sq m2",
                    [1 / (0.4 / bus / m1 + SOURCE_STRAP / bus / m2) for m1, m2 in zip(OHMS["m1"], OHMS["m2"])])

    # Tank lines and coil pads on TopMetal2
    print("core: tank lines")
    pad_y = core.tracks[("pair", "TANKN")]["y"] + 6.0
    bottom_y = core.tracks[("lane0", "p")]["y"] - 1.0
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

    # Stamp the path table with the layout it was booked on, so a stale table is refused
    with open(TABLE) as handle:
        table = json.load(handle)
    with open(OUT, "rb") as handle:
        table["layout_sha256"] = hashlib.sha256(handle.read()).hexdigest()
    with open(TABLE, "w") as handle:
        json.dump(table, handle, indent=1)
    (x0, y0), (x1, y1) = core.top.bounding_box()
    print(f"core: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um from ({x0:.1f}, {y0:.1f})")


if __name__ == "__main__":
    main()
