#!/usr/bin/env python3
"""Sneld drawn part"""
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}
CUT = {"m1": 19, "m2": 29, "m3": 49, "m4": 66, "m5": 125, "tm1": 133}
STACK = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# Cut size, spacing and enclosure; ohm per cut and per square from the kit's typical table
CUT_RULE = {"m1": (0.19, 0.22, 0.05), "m2": (0.19, 0.22, 0.05), "m3": (0.19, 0.22, 0.05),
            "m4": (0.19, 0.22, 0.05), "m5": (0.42, 0.42, 0.42), "tm1": (0.9, 1.06, 0.5)}
CUT_OHM = {"m1": 9.0, "m2": 9.0, "m3": 9.0, "m4": 9.0, "m5": 2.2, "tm1": 1.1}
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
PIN = 2
TEXT = 25
TANK_WIDTH = 2.0
TOP = 150.0


class Macro:
    def __init__(self):
        self.library = gdstk.Library("sneld", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("sneld_drawn")
        self.pins = []
        self.paths = []

    def place(self, name, origin, mirror=False):
        source = gdstk.read_gds(str(BUILD / f"{name}.gds"))
        for cell in source.cells:
            if cell.name not in [c.name for c in self.library.cells]:
                self.library.add(cell)
        leaf = next(c for c in source.top_level())
        self.top.add(gdstk.Reference(leaf, origin, rotation=3.141592653589793 if mirror else 0,
                                     x_reflection=mirror))
        return leaf

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer]))

    def cuts(self, lower, x0, y0, x1, y1):
        """Fill a window with the densest legal array between lower and the layer above; return the count."""
        size, space, enclose = CUT_RULE[lower]
        pitch = size + space
        across = int((x1 - x0 - 2 * enclose + space) // pitch)
        up = int((y1 - y0 - 2 * enclose + space) // pitch)
        if across < 1 or up < 1:
            raise ValueError(f"no room for a {lower} cut in {x0, y0, x1, y1}")
        left = (x0 + x1 - across * pitch + space) / 2
        bottom = (y0 + y1 - up * pitch + space) / 2
        for i in range(across):
            for j in range(up):
                x, y = left + i * pitch, bottom + j * pitch
                self.top.add(gdstk.rectangle((x, y), (x + size, y + size), layer=CUT[lower]))
        return across * up

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Join lower to upper through one window; return the stack's resistance."""
        ohm = 0.0
        for level in STACK[STACK.index(lower):STACK.index(upper)]:
            self.rect(level, x0, y0, x1, y1)
            ohm += CUT_OHM[level] / self.cuts(level, x0, y0, x1, y1)
        self.rect(upper, x0, y0, x1, y1)
        return ohm

    def wire(self, layer, x0, y0, x1, y1, along):
        """Draw a track and return its resistance along x or y."""
        self.rect(layer, x0, y0, x1, y1)
        length, width = (abs(x1 - x0), abs(y1 - y0)) if along == "x" else (abs(y1 - y0), abs(x1 - x0))
        return SHEET[layer] * length / width

    def pin(self, net, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer], datatype=PIN))
        self.top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LAYER[layer], texttype=TEXT))
        self.pins.append((net, layer, x0, y0, x1, y1))

    def report(self, name, ohm):
        self.paths.append((name, ohm))
        print(f"{name:24s} {ohm:7.3f} ohm", flush=True)


def lef(macro, path):
    """Write the abstract: size, pins, and every used metal's bounding area as obstruction."""
    (x0, y0), (x1, y1) = macro.top.bounding_box()
    names = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO sneld_drawn",
             "  CLASS BLOCK ;", f"  ORIGIN {-x0:.3f} {-y0:.3f} ;", f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;"]
    for net in dict.fromkeys(p[0] for p in macro.pins):
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for name, layer, a, b, c, d in macro.pins:
            if name == net:
                lines += [f"      LAYER {names[LAYER[layer]]} ;", f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;"]
        lines += ["    END", f"  END {net}"]

    # Cover each used metal but leave a pin's own spacing clear on its layer
    used = {p.layer for p in macro.top.get_polygons() if p.datatype == 0 and p.layer in names}
    lines.append("  OBS")
    for layer in sorted(used):
        lines.append(f"    LAYER {names[layer]} ;")
        keep = [gdstk.rectangle((a - 2, b - 2), (c + 2, d + 2)) for _, level, a, b, c, d in macro.pins
                if LAYER[level] == layer]
        cover = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), keep, "not") if keep else \
            [gdstk.rectangle((x0, y0), (x1, y1))]
        for a, b, c, d in rectangles(cover, x0, x1):
            lines.append(f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;")
    lines += ["  END", "END sneld_drawn", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
    print(f"wrote {path.relative_to(ROOT)}")


def rectangles(polygons, x0, x1):
    """Cut Manhattan polygons into rectangles along vertical slices."""
    edges = sorted({round(x, 4) for polygon in polygons for x, _ in polygon.points})
    out = []
    for left, right in zip(edges, edges[1:]):
        strips = gdstk.slice(polygons, [left, right], "x")
        if len(strips) < 2:
            continue
        for piece in strips[1]:
            (a, b), (c, d) = piece.bounding_box()
            out.append((a, b, c, d))
    return out


def main():
    macro = Macro()

    # Place the core with its tank pads up, the buffer mirrored above it so that TANKP stays left
    macro.place("sneld_core", (0, 0))
    macro.place("sneld_buffer", (88.0, 112.0), mirror=True)

    # Place the input network left of the GATE bar and the bias under the core
    macro.place("sneld_input", (-32.9, 68.0))
    macro.place("sneld_bias", (-20.0, -55.0))

    # Run the tank lines straight up from the core's pads to the coil pads, mirrored about x = 60
    for net, centre, tap in (("TANKP", 50.0, 35.585), ("TANKN", 70.0, 84.415)):
        half = TANK_WIDTH / 2
        line = macro.wire("tm2", centre - half, 106.45, centre + half, TOP - 8.0, "y")
        stub = macro.wire("tm2", min(tap, centre), 130.0, max(tap, centre), 132.0, "x")
        macro.pin(net, "tm2", centre - 4.0, TOP - 8.0, centre + 4.0, TOP)
        print(f"{net} line {TOP - 8.0 - 106.45:.2f} um long, {TANK_WIDTH:.1f} um wide, {line:.3f} ohm; "
              f"buffer stub {abs(centre - tap):.2f} um, {stub:.3f} ohm", flush=True)

    # Feed GATE on Metal5 from the input's stack to the core's switch gate bar
    ohm = macro.stack("m1", "m5", 54.6, 79.7, 65.4, 80.2)
    ohm += macro.wire("m5", -5.17, 79.6, 60.0, 80.4, "x")
    macro.report("GATE input to core", ohm)

    # Feed TAIL on TopMetal2 between the tank lines; the bias's TAIL bar is on Metal3
    ohm = macro.stack("m3", "tm2", 51.0, -29.2, 69.0, -27.2)
    ohm += macro.wire("tm2", 56.0, -29.2, 64.0, 84.65, "y")

    # Land on the 0.4 um TAIL bar with one Via1 row, then widen Metal2 for the upper cuts
    ohm += macro.stack("m1", "m2", 56.0, 83.45, 64.0, 83.85)
    ohm += macro.stack("m2", "tm2", 56.0, 82.65, 64.0, 84.65)
    macro.report("TAIL bias to core", ohm)

    BUILD.mkdir(parents=True, exist_ok=True)
    macro.library.write_gds(str(BUILD / "sneld_drawn.gds"))
    print(f"wrote {(BUILD / 'sneld_drawn.gds').relative_to(ROOT)}")
    lef(macro, BUILD / "sneld_drawn.lef")


if __name__ == "__main__":
    main()
