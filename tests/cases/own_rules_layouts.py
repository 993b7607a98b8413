import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}
TOP = "own_rules_case"


def kit_layers():
    """Layer and datatype of every layer the cases draw, from the kit's KLayout layer properties."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    properties = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    sources = {entry.findtext("name"): entry.findtext("source") or ""
               for entry in ElementTree.parse(properties).getroot().iter("properties")}
    layers = {}
    for key, name in LAYER_NAMES.items():
        found = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", sources.get(name, "").strip())
        if not found:
            raise RuntimeError(f"{properties} has no layer {name}")
        layers[key] = (int(found[1]), int(found[2]))
    return layers


# DRAWING HELPERS

def tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def tie_ring(size):
    """A contacted P+ ring of 1 um width around a square hole, lower left corner at the origin."""
    sides = [(0, 0, size, 1), (0, size - 1, size, size), (0, 1, 1, size - 1), (size - 1, 1, size, size - 1)]
    shapes = []
    for x1, y1, x2, y2 in sides:
        shapes += [("activ", x1, y1, x2, y2), ("psd", x1, y1, x2, y2)]
    return shapes + [("cont", 0.42, 0.42, 0.58, 0.58)]


def pair(layer, first_width, gap, second_width, run, x=0.0):
    """Two parallel vertical lines with a common run."""
    return [(layer, x, 0, x + first_width, run),
            (layer, x + first_width + gap, 0, x + first_width + gap + second_width, run)]


def on_metal2_to_5(shapes):
    return [(metal, *shape[1:]) for metal in ("metal2", "metal3", "metal4", "metal5") for shape in shapes]


# LATCH-UP CASES
# A tie is the unit square at the origin, so distances are counted from its right or upper edge at 1 um.

LATCHUP = {
    "lu_keep": tie(0, 0) + [("activ", 5, 0, 20.9, 1)],
    "lu_strip": tie(0, 0) + [("activ", 5, 0, 30, 1)],
    "lu_diagonal_keep": tie(0, 0) + [("activ", 13, 13, 14, 14)],
    "lu_diagonal_break": tie(0, 0) + [("activ", 15.2, 15.2, 16.2, 16.2)],
    "lu_no_tie": [("activ", 0, 0, 2, 2)],
    "lu_uncontacted": tie(0, 0) + [("activ", 30, 0, 31, 1), ("psd", 29.9, -0.1, 31.1, 1.1), ("activ", 32, 0, 33, 1)],
    "lu_tie_in_nwell": tie(0, 0) + tie(30, 0) + [("nwell", 29, -1, 32, 2), ("activ", 34, 0, 35, 1)],
    "lu_nwell": tie(0, 0) + [("activ", 40, 0, 41, 1), ("nwell", 38, -2, 43, 3)],
    "lu_pwell_block": tie(0, 0) + [("activ", 40, 0, 41, 1), ("pwell_block", 38, -2, 43, 3)],
    "lu_nsd_block": tie(0, 0) + [("activ", 40, 0, 41, 1), ("nsd_block", 39.9, -0.1, 41.1, 1.1)],
    "lu_ring_keep": tie_ring(32) + [("activ", 15.5, 15.5, 16.5, 16.5)],
    "lu_ring_break": tie_ring(62) + [("activ", 30.5, 30.5, 31.5, 31.5)],
    "lu_two_islands": tie(0, 0) + [("activ", 10, 0, 11, 1), ("activ", 25, 0, 26, 1)],
}

# WIDE-LINE SPACE CASES

WIDE_SPACE = {
    "m1_break": pair("metal1", 0.4, 0.219, 0.16, 5),
    "m1_keep": pair("metal1", 0.4, 0.22, 0.16, 5),
    "m1_width_limit": pair("metal1", 0.3, 0.2, 0.16, 5),
    "m1_width_over": pair("metal1", 0.31, 0.2, 0.16, 5),
    "m1_run_limit": [("metal1", 0, 0, 0.4, 5), ("metal1", 0.6, 2, 0.76, 3)],
    "m1_run_over": [("metal1", 0, 0, 0.4, 5), ("metal1", 0.6, 2, 0.76, 3.1)],
    "m1_wide_pair": pair("metal1", 0.4, 0.2, 0.4, 5),
    "m1_two_gaps": [("metal1", 0, 0, 0.16, 5), ("metal1", 0.35, 0, 0.75, 5), ("metal1", 0.96, 0, 1.12, 5)],
    "m1_wide10_break": pair("metal1", 10.5, 0.599, 10.5, 12),
    "m1_wide10_keep": pair("metal1", 10.5, 0.6, 10.5, 12),
    "m1_wide10_run_limit": pair("metal1", 10.5, 0.5, 10.5, 10),
    "mx_break": on_metal2_to_5(pair("metal", 0.45, 0.239, 0.2, 5)),
    "mx_keep": on_metal2_to_5(pair("metal", 0.45, 0.24, 0.2, 5)),
    "mx_width_limit": on_metal2_to_5(pair("metal", 0.39, 0.22, 0.2, 5)),
    "mx_wide10_break": on_metal2_to_5(pair("metal", 10.5, 0.599, 10.5, 12)),
    "mx_wide10_keep": on_metal2_to_5(pair("metal", 10.5, 0.6, 10.5, 12)),
    "tm2_break": pair("topmetal2", 6, 4.999, 2, 60),
    "tm2_keep": pair("topmetal2", 6, 5, 2, 60),
    "tm2_run_limit": pair("topmetal2", 6, 4, 2, 50),
    "tm2_width_limit": pair("topmetal2", 5, 4, 2, 60),
}

CASES = LATCHUP | WIDE_SPACE

# SHEETS
# Every case is drawn on one sheet, one case per grid square, so that each script runs once for all of them.
# The squares are far wider than the 20 um tie reach and the 60 um TopMetal2 lines, so no two cases interact.

PITCH = 200.0
COLUMNS = 8
MARGIN = 20.0


def origin(index):
    return (index % COLUMNS) * PITCH, (index // COLUMNS) * PITCH


def write_sheet(names, path, reverse=False):
    """Write the named cases as one GDS, shapes in drawn or reversed order: {case: its square in um}."""
    shapes, squares = [], {}
    for index, name in enumerate(names):
        x, y = origin(index)
        squares[name] = (x - MARGIN, y - MARGIN, x + PITCH - MARGIN, y + PITCH - MARGIN)
        shapes += [(layer, x1 + x, y1 + y, x2 + x, y2 + y) for layer, x1, y1, x2, y2 in CASES[name]]
    write_shapes(list(reversed(shapes)) if reverse else shapes, path)
    return squares


def write_shapes(shapes, path, top=TOP):
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *box in shapes:
        number, datatype = layers[layer]
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(*(round(value / layout.dbu) for value in box)))
    layout.write(str(path))
    return Path(path)


if __name__ == "__main__":
    if len(sys.argv) < 3 or not set(sys.argv[2:]) <= set(CASES):
        sys.exit(f"usage: {Path(sys.argv[0]).name} OUT.gds CASE... (cases: {' '.join(CASES)})")
    write_sheet(sys.argv[2:], sys.argv[1])
