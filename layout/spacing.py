#!/usr/bin/env python3
"""Wide-line spacing check of the drawn cells

The kit's wide-line rules (M1.e, M1.f, Mn.e, Mn.f on Metal2 to Metal5, TM2.bR) ask more space beside a
line wider than a threshold, over a parallel run longer than a length. This check applies them to each
merged metal, spaces and notches alike, with the values read from the kit's rule table.
"""
import json
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from antenna import CELLS, LAYOUTS  # noqa: E402

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Rule name, key in the kit's table, metal (GDS layer, datatype)
RULES = [("M1.e", "M1_e", (8, 0)), ("M1.f", "M1_f", (8, 0))]
for level, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{level}.e", "Mn_e", (layer, 0)), (f"M{level}.f", "Mn_f", (layer, 0))]
RULES.append(("TM2.bR", "TM2_bR", (134, 0)))


def limits():
    """Read each rule's space, width and run from the kit's table, or stop."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("spacing: PDK_ROOT must be set")
    path = pathlib.Path(root) / TABLE
    if not path.is_file():
        raise SystemExit(f"spacing: {path} is missing")
    table = json.loads(path.read_text()).get("drc_rules", {})
    values = {}
    for _, key, _ in RULES:
        names = (key, f"{key}_w", f"{key}_cr")
        if not all(name in table for name in names):
            raise SystemExit(f"spacing: {', '.join(names)} are not all in {path}")
        values[key] = tuple(float(table[name]) for name in names)
    return values


def violations(region, space, width, run, dbu):
    """Edge pairs closer than space over more than run, where one edge bounds a part wider than width."""
    region = region.merged()
    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = region.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                               round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def check(cell, values):
    """Return (rule, count, places) for each rule broken in one cell, or stop on a missing layout."""
    layout_path = LAYOUTS / f"{cell}.gds"
    if not layout_path.is_file():
        raise SystemExit(f"spacing: {layout_path} is missing; run make layout-sneld")
    layout = db.Layout()
    layout.read(str(layout_path))
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"spacing: {layout_path} has no cell {cell}")
    broken = []
    for rule, key, (layer, datatype) in RULES:
        space, width, run = values[key]
        # A cell without this metal has nothing to break
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        pairs = violations(db.Region(top.begin_shapes_rec(index)), space, width, run, layout.dbu)
        if pairs:
            centres = sorted((pair.bbox().center().to_dtype(layout.dbu) for pair in pairs), key=lambda c: (c.x, c.y))
            places = [f"({round(centre.x, 3):g}, {round(centre.y, 3):g})" for centre in centres]
            broken.append((rule, len(pairs), places, space, width, run))
    return broken


def main():
    values = limits()
    failed = []
    for cell in CELLS:
        broken = check(cell, values)
        if not broken:
            print(f"spacing: {cell}: no violation of {len(RULES)} wide-line rules", flush=True)
        for rule, count, places, space, width, run in broken:
            print(f"spacing: {cell}: {rule}: {count} of 'space {space:g} um beside a line wider than {width:g} um "
                  f"over a run of more than {run:g} um' at {', '.join(places)}", flush=True)
        if broken:
            failed.append(cell)
    if failed:
        print(f"spacing: FAIL in {', '.join(failed)}")
        return 1
    print(f"spacing: every cell clean ({len(CELLS)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
