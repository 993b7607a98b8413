import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import begin, hwire, label, layout, rect, square, stack, via, vwire, write

OUTPUT = "build/gds/cim_column.gds"
LEF = "build/lef/cim_column.lef"
BLOCKS = {
    "core": "build/gds/core.gds",
    "row_array": "build/gds/row_array.gds",
    "write_driver": "build/gds/write_driver.gds",
    "test_mux": "build/gds/test_mux.gds",
    "column_ctrl": "build/logic/column_ctrl.gds",
}
METALS = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "tm1", 134: "tm2"}
LEF_LAYERS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1",
              "tm2": "TopMetal2"}

top = begin("cim_column")


class Block:
    """A drawn block copied into the macro, with its labelled ports in the macro's coordinates."""

    def __init__(self, name, x, y, mirror=False, origin=False):
        source = pya.Layout()
        source.read(BLOCKS[name])
        original = source.top_cell()
        cell = layout.create_cell(name)
        cell.copy_tree(original)
        box = original.dbbox()
        self.trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(0, 0))
        placed = pya.DBox(0, 0, 0, 0) if origin else self.trans * box
        self.trans = pya.DTrans(pya.DVector(x - placed.left, y - placed.bottom)) * self.trans
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * box
        self.ports = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 25 or info.layer not in METALS:
                continue
            metal = pya.Region(original.shapes(source.layer(info.layer, 0)))
            for shape in original.shapes(index).each():
                if not shape.is_text():
                    continue
                point = pya.Point(shape.text.x, shape.text.y)
                hits = [p for p in metal.each() if p.bbox().contains(point)]
                found = hits[0].bbox().to_dtype(source.dbu) if hits else pya.DBox(point.to_dtype(source.dbu),
                                                                                  point.to_dtype(source.dbu))
                self.ports.setdefault(shape.text.string, []).append((METALS[info.layer], self.trans * found))

    def port(self, net, index=0):
        return self.ports[net][index]

    def at(self, x, y):
        """A point given in the block's own drawing, in the macro."""
        return self.trans * pya.DPoint(x, y)


def tower(x, y, first, last, flat=True):
    """Vias stacked from the first cut to the last. Flat landings stay off the lines above and below, upright
    ones off the lines beside."""
    if not flat:
        stack(x, y, first, last)
        return
    order = ["via1", "via2", "via3", "via4"]
    cuts = order[order.index(first):order.index(last) + 1]
    for cut in cuts:
        via(cut, x, y)
    for cut in cuts[1:]:
        rect(draw.CUTS[cut][0], x - 0.3, y - 0.145, x + 0.3, y + 0.145)


def path(layer, points, width=0.29):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if abs(y1 - y2) < 1e-6:
            hwire(layer, y1, x1, x2, width)
        else:
            vwire(layer, x1, y1, y2, width)


# BLOCKS
# Bottom row, left to right: column_ctrl, the test mux (mirrored, so that its analog ports face the core) and the
# core; the row array above the core's feedback array, so that the column line drops straight onto the core's
# input strap, and the write driver on top of the bitlines. The bottom channel carries the supplies and the
# select lines, and the strip above the logic the upper supplies.
CHANNEL = 14.0  # bottom channel
LOGIC_GAP = 12.0  # column_ctrl to the mux
MUX_GAP = 9.0  # mux to the core
STRAPS = 6.0  # above column_ctrl, below the array
COL_IN_CORE = 55.0  # where the column line meets the core's input strap, in the core's drawing

logic = Block("column_ctrl", 0.0, CHANNEL)
mux = Block("test_mux", logic.box.right + LOGIC_GAP, CHANNEL, mirror=True)
core = Block("core", mux.box.right + MUX_GAP, CHANNEL + 0.5)
array_x = core.at(COL_IN_CORE, 0).x - 8.6
array = Block("row_array", array_x, logic.box.top + STRAPS, origin=True)
driver = Block("write_driver", array_x, array.box.top, origin=True)
WIDTH = round(max(core.box.right, array.box.right, driver.box.right) + 1.0, 1)
HEIGHT = round(driver.box.top + 1.0, 1)

# CORE PORTS
# Each port leaves the core westwards on Metal5, which the core uses only over its capacitors, on a level of its
# own between the core's Metal4 lines: (x, y) on the port's own wire, the first cut, and upright landings where
# another wire runs close beside.
CORE_PORTS = {
    "VCM": (38.0, 3.17, "via2", False),
    "NB": (4.7, 4.0, "via3", True),
    "SLEEP": (2.1, 4.6, "via3", True),
    "RST": (42.9, 5.8, "via3", True),
    "RSTB": (46.7, 6.4, "via3", True),
    "TESTB": (10.0, 7.0, "via3", True),
    "VOUT": (47.4, 7.6, "via3", True),
    "AMP": (23.5, 10.9, "via3", True),
    "IBIAS": (2.75, 11.85, "via2", False),
    "VRZ": (1.53, 12.4, "via3", True),
    "TEST": (7.8, 13.03, "via2", True),
}
core_exit = {}
for net, (x, y, first, flat) in CORE_PORTS.items():
    point = core.at(x, y)
    tower(point.x, point.y, first, "via4", flat)
    core_exit[net] = (point.x, point.y)

# SLEEPB's wire ends beside the feedback array's Metal5, so it steps west on Metal4 first, then climbs over
# TEST's level.
point = core.at(48.3, 13.3)
via("via3", point.x, point.y)
step = core.at(47.6, 13.3)
hwire("m4", point.y, point.x, step.x)
via("via4", step.x, step.y)
jog = core.at(12.0, 14.2)
path("m5", [(step.x, step.y), (jog.x, step.y), (jog.x, jog.y)])
core_exit["SLEEPB"] = (jog.x, jog.y)

# MUX AND CORE CHANNEL
# Metal4 verticals, one per net: TEST first, so that its track from the bottom channel crosses no other vertical,
# then the nets that also leave at the bottom edge.
gap = mux.box.right
DOWN = {"TEST": gap + 1.0, "VOUT": gap + 2.0, "VCM": gap + 3.0, "IBIAS": gap + 4.0, "VRZ": gap + 5.0,
        "NB": gap + 6.0}
STRAP_X = gap + 7.6  # AMP to VOUT

for net, x in DOWN.items():
    start, y = core_exit[net]
    hwire("m5", y, start, x)
    via("via4", x, y)
start, y = core_exit["AMP"]
hwire("m5", y, start, STRAP_X)
vwire("m5", STRAP_X, core_exit["VOUT"][1], y)

for net in ("VOUT", "VCM", "VRZ", "NB"):
    layer, box = mux.port(net)
    x = DOWN[net]
    y = box.center().y
    hwire("m3", y, box.right - 0.3, x)
    via("via3", x, y)
    vwire("m4", x, y, core_exit[net][1])

# BOTTOM CHANNEL
# Metal4 tracks for TEST and the mux selects under the supplies on Metal5; every pin that leaves at the bottom
# edge crosses them on another metal.
TRACK_TEST = 1.6
TRACK_PITCH = 0.8
LOW_VDD = (9.2, 10.4)
LOW_VSS = (11.2, 12.4)
HIGH_VDD = (logic.box.top + 1.0, logic.box.top + 2.2)
HIGH_VSS = (logic.box.top + 3.2, logic.box.top + 4.4)
for low, high in (LOW_VDD, LOW_VSS, HIGH_VDD, HIGH_VSS):
    rect("m5", 0.0, low, WIDTH, high)

pins = {}  # macro port: (layer, box of the wire at the edge)


def bottom_pin(net, layer, x, width=0.29):
    label(layer, net, x, 0.2)
    pins[net] = (layer, pya.DBox(x - width / 2, 0.0, x + width / 2, 1.0))


for net in ("VOUT", "VCM", "IBIAS"):
    vwire("m4", DOWN[net], 0.145, core_exit[net][1])
    bottom_pin(net, "m4", DOWN[net])

layer, box = mux.port("TPIN")
x = box.center().x
vwire("m3", x, 0.145, box.bottom + 0.3)
bottom_pin("TPIN", "m3", x)


def logic_name(net):
    """column_ctrl's port for a macro net: WL3 is wl[3]."""
    bus = re.match(r"(SELB|SEL|WL)(\d+)$", net)
    return f"{bus[1].lower()}[{bus[2]}]" if bus else net.lower()


def logic_pin(name):
    return logic.port(name)[1]


MACRO_NAMES = {"clk": "CLK", "rst_n": "RST_N", "eval": "EVAL", "test": "TEST", "we": "WE", "wdata": "WDATA",
               "pd": "PD", "tdone": "TDONE"}
MACRO_NAMES.update({f"waddr[{i}]": f"WADDR{i}" for i in range(4)})
for name, net in MACRO_NAMES.items():
    box = logic_pin(name)
    x = box.center().x
    vwire("m2", x, 0.145, box.top - 0.145, box.width())
    bottom_pin(net, "m2", x, box.width())

x = logic_pin("test").center().x
tower(x, TRACK_TEST, "via2", "via3")
hwire("m4", TRACK_TEST, x, DOWN["TEST"])
vwire("m4", DOWN["TEST"], TRACK_TEST, core_exit["TEST"][1])
x = mux.port("TEST")[1].center().x
tower(x, TRACK_TEST, "via2", "via3")
vwire("m2", x, TRACK_TEST, mux.box.bottom + 0.3)

# LOGIC AND MUX CHANNEL
# The selects drop on Metal2 to their tracks; the core's controls arrive on Metal5 and drop on Metal4 to their
# pins.
SELECTS = [f"SEL{i}" for i in range(4)] + [f"SELB{i}" for i in range(4)]
CONTROLS = ["RST", "RSTB", "TESTB", "SLEEP", "SLEEPB"]
for index, net in enumerate(SELECTS + CONTROLS):
    x = logic.box.right + 1.0 + 0.8 * index
    pin = logic_pin(logic_name(net))
    y = pin.center().y
    hwire("m3", y, pin.right - 0.3, x - 0.2, pin.height())
    hwire("m3", y, x - 0.3, x)
    if net in SELECTS:
        track = TRACK_TEST + TRACK_PITCH * (1 + index)
        via("via2", x, y)
        vwire("m2", x, y, track)
        tower(x, track, "via2", "via3")
        stub = mux.port(net)[1].center().x
        hwire("m4", track, x, stub)
        tower(stub, track, "via2", "via3")
        vwire("m2", stub, track, mux.box.bottom + 0.3)
    else:
        start, level = core_exit[net]
        hwire("m5", level, start, x)
        via("via4", x, level)
        vwire("m4", x, level, y)
        via("via3", x, y)

# SUPPLIES
# Four Metal5 straps across the macro: a pair under the blocks and a pair between column_ctrl and the array.
# column_ctrl's Metal4 straps reach both pairs.


def strap_y(strap):
    return (strap[0] + strap[1]) / 2


for net, (low, high) in (("VDD", (LOW_VDD, HIGH_VDD)), ("VSS", (LOW_VSS, HIGH_VSS))):
    for layer, box in logic.ports[net]:
        x = box.center().x
        if layer != "m4":
            continue
        vwire("m4", x, strap_y(low), strap_y(high), box.width())
        for strap in (low, high):
            for offset in (-0.3, 0.3):
                if box.width() > 0.9 or offset < 0:
                    square("via4", x + (offset if box.width() > 0.9 else 0.0), strap_y(strap), 0.19)
    label("m5", net, 0.5, strap_y(low))
    label("m5", net, 0.5, strap_y(high))
    pins[net] = ("m5", pya.DBox(0.0, low[0], 1.0, low[1]))

for x in (5.0, 15.0, 25.0, 35.0, 45.0):
    point = core.at(x, -1.25)
    tower(point.x, point.y, "via1", "via4")
    vwire("m5", point.x, strap_y(LOW_VSS), point.y)
point = core.at(29.5, 15.35)
tower(point.x, point.y, "via1", "via4")
vwire("m5", point.x, point.y, strap_y(HIGH_VDD))

# The mux's supplies rise on Metal4 under the core's controls, which cross the mux on Metal5.
for net, strap, offset in (("VDD", HIGH_VDD, 1.0), ("VSS", HIGH_VSS, 2.5)):
    box = mux.port(net)[1]
    x, y = box.left + offset, box.center().y
    via("via3", x, y)
    vwire("m4", x, y, strap_y(strap))
    via("via4", x, strap_y(strap))

for net, strap in (("VSS", HIGH_VSS), ("VDD", HIGH_VDD)):
    box = array.port(net)[1]
    x = box.center().x
    vwire("m3", x, strap_y(strap), array.box.bottom)
    tower(x, strap_y(strap), "via3", "via4")

# WORDLINE CHANNEL
# column_ctrl's top pins rise on Metal3 and turn east on Metal2 at their row, crossing ACT on another metal.
# ACT0 also feeds column_ctrl's sequencer, from its own line.
RISERS = {f"WL{i}": (array, f"WL{i}") for i in range(16)}
RISERS.update({"INJ": (array, "INJ"), "PRE_N": (driver, "PRE_N"), "WEN": (driver, "WE"), "DIN": (driver, "DIN")})
for net, (block, port) in RISERS.items():
    pin = logic_pin(logic_name(net))
    x = pin.center().x
    target = block.port(port)[1]
    y = target.center().y
    via("via2", x, pin.top + 0.4)
    vwire("m2", x, pin.bottom + 0.1, pin.top + 0.2, pin.width())
    vwire("m3", x, pin.top + 0.4, y)
    via("via2", x, y)
    hwire("m2", y, x, target.left + 0.3)

pin = logic_pin("act0")
act0 = array.port("ACT0")[1].center().y
via("via2", pin.center().x, pin.top + 0.4)
vwire("m2", pin.center().x, pin.bottom + 0.1, pin.top + 0.2, pin.width())
vwire("m3", pin.center().x, pin.top + 0.4, act0)
via("via2", pin.center().x, act0)

# ACTIVATIONS
# Fed through on the array's own tracks, with a pin at both edges.
for i in range(16):
    net = f"ACT{i}"
    boxes = sorted((box for layer, box in array.ports[net]), key=lambda box: box.left)
    y = boxes[0].center().y
    hwire("m2", y, 0.145, boxes[0].left + 0.3)
    hwire("m2", y, boxes[-1].right - 0.3, WIDTH - 0.145)
    label("m2", net, 0.2, y)
    label("m2", net, WIDTH - 0.2, y)
    pins[net] = ("m2", pya.DBox(0.0, y - 0.145, 1.0, y + 0.145))
    pins[net + " right"] = ("m2", pya.DBox(WIDTH - 1.0, y - 0.145, WIDTH, y + 0.145))

# COLUMN LINE
# Straight down from the array onto the core's input strap, over the feedback array's top plates.
box = array.port("COL")[1]
bottom = core.at(COL_IN_CORE, 3.45).y
rect("tm2", box.left, bottom, box.right, array.box.bottom)

# BOUNDARY
top.shapes(layout.layer(189, 4)).insert(pya.DBox(0.0, 0.0, WIDTH, HEIGHT))
write(OUTPUT)

# ABSTRACT
# Every pin on its wire at the edge; every other piece of metal under an obstruction, with a clearance around
# the pins so that a router can reach them.
OUTPUTS = {"VOUT", "TPIN", "TDONE"}
ANALOG = {"VOUT", "TPIN", "IBIAS", "VCM"}
CLEARANCE = 0.4


def rectangles(region):
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        yield f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"


def unit(box):
    return pya.Region(box.to_itype(layout.dbu))


nets = {}
for key, (layer, box) in pins.items():
    nets.setdefault(key.split()[0], []).append((layer, box))
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO cim_column", "  CLASS BLOCK ;",
         "  ORIGIN 0 0 ;", "  FOREIGN cim_column 0 0 ;", f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;", "  SYMMETRY X Y ;"]
for net in sorted(nets):
    direction = "INOUT" if net in ("VDD", "VSS") else "OUTPUT" if net in OUTPUTS else "INPUT"
    use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "ANALOG" if net in ANALOG else "SIGNAL")
    lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    for layer, box in nets[net]:
        lines += ["    PORT", f"      LAYER {LEF_LAYERS[layer]} ;",
                  f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;", "    END"]
    lines.append(f"  END {net}")
lines.append("  OBS")
outline = unit(pya.DBox(0.0, 0.0, WIDTH, HEIGHT))
for number, name in METALS.items():
    metal = pya.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
    if metal.is_empty():
        continue
    pinned = pya.Region()
    for layer, box in pins.values():
        if layer == name:
            pinned += unit(box)
    keepout = pinned.sized(int(CLEARANCE / layout.dbu))
    cover = (outline - keepout) + ((metal - pinned) & keepout)
    lines.append(f"    LAYER {LEF_LAYERS[name]} ;")
    lines += ["      " + text for text in rectangles(cover.merged())]
lines += ["  END", "END cim_column", "", "END LIBRARY", ""]
os.makedirs(os.path.dirname(LEF), exist_ok=True)
with open(LEF, "w") as stream:
    stream.write("\n".join(lines))
