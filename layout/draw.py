import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "nwell": (31, 0),
}
TEXT_LAYERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
top = None


def begin(name):
    global top
    top = layout.create_cell(name)
    return top


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, net, x, y):
    number = TEXT_LAYERS[layer]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(snap(x) - 0.05, snap(y) - 0.05, snap(x) + 0.05, snap(y) + 0.05))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"no PCell {name}: KLAYOUT_PATH must name the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def boxes(cell, layer, x=0.0, y=0.0):
    found = set()
    shapes = cell.begin_shapes_rec(index[layer])
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        found.add((round(box.left + x, 3), round(box.bottom + y, 3), round(box.right + x, 3), round(box.top + y, 3)))
        shapes.next()
    return sorted(found)


# VIAS AND WIRES
# Every via gets 0.05 um of metal on each side, so no endcap rule needs a direction.

CUTS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}


def via(cut, x, y):
    lower, upper = CUTS[cut]
    square(cut, x, y, 0.19)
    square(lower, x, y, 0.29)
    square(upper, x, y, 0.29)


def stack(x, y, first, last):
    order = ["via1", "via2", "via3", "via4"]
    cuts = order[order.index(first):order.index(last) + 1]
    for cut in cuts:
        via(cut, x, y)
    for cut in cuts[1:]:
        rect(CUTS[cut][0], x - 0.145, y - 0.3, x + 0.145, y + 0.3)  # minimum area of the landing in between


def hwire(layer, y, x1, x2, width=0.29):
    rect(layer, min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)


def vwire(layer, x, y1, y2, width=0.29):
    rect(layer, x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)


def well_tie(x1, x2, y):
    """N+ bar in a well, with contacts every 0.34 um."""
    rect("activ", x1, y - 0.25, x2, y + 0.25)
    count = int((x2 - x1 - 0.3) / 0.34) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.17
    for i in range(count):
        square("cont", start + 0.34 * i, y, 0.16)
    rect("m1", x1 + 0.07, y - 0.15, x2 - 0.07, y + 0.15)


def drop(x, y):
    """Metal1 to Metal3 on flat landings, kept clear of the tracks above and below."""
    via("via1", x, y)
    via("via2", x, y)
    rect("m1", x - 0.18, y - 0.145, x + 0.18, y + 0.145)
    rect("m2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)
