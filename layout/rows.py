import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import begin, boxes, drop, hwire, label, layout, place, rect, snap, square, stack, via, well_tie, write

OUTPUT = "build/gds/row_array.gds"
STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

top = begin("row_array")

# FLOORPLAN
# Nineteen strips of one pitch, bottom to top: dummy, rows 0 to 15, injection unit, dummy.
ROWS = 16
PITCH = 4.4
UNIT_W = 2.0  # row units, across the column
UNIT_L = 2.0  # row units, along the column
EDGE_UNIT = 2.0  # dummies and the injection unit
HEIGHT = (ROWS + 3) * PITCH

UNIT_X = 7.6  # left edge of a 2 um MIM
COL_X = UNIT_X + 1.0
WIDTH = COL_X + UNIT_W / 2 + 0.6  # right edge, where the units' Metal5 ends
STACK_X = UNIT_X - 0.3  # plate stacks, under the Metal5 rim beside the spine

VSS_X, VDD_X = 0.5, 1.2  # Metal3 straps

# ROW COLUMNS
# Source and drain strips, then the gates between them. Access device and pull-down of each side share
# a diffusion, the pmos strips sit 30 nm off the nmos ones, and the plate switch repeats at 0.57 um.
BL_X = 1.9
Q_X = BL_X + 0.51
VSS_LEFT_X = Q_X + 0.51
VSS_RIGHT_X = VSS_LEFT_X + 0.6
QB_X = VSS_RIGHT_X + 0.51
BLB_X = QB_X + 0.51
ACT_X = BLB_X + 0.6
PLATE_X = ACT_X + 0.57
VSS_SWITCH_X = PLATE_X + 0.57

WL_LEFT_X = BL_X + 0.255
GATE_QB_X = Q_X + 0.255  # XPDQ and XPUQ
GATE_Q_X = VSS_RIGHT_X + 0.255  # XPDQB and XPUQB
WL_RIGHT_X = QB_X + 0.255
TG_GATE_X = ACT_X + 0.285  # XTGN below, XTGP above
GND_GATE_X = PLATE_X + 0.285

LOW_GUARD_X = BLB_X + 0.76  # clear of the bitline drop
HIGH_GUARD_X = VSS_SWITCH_X + 0.42  # past the end of the qb hop
GUARD_TIE_X = WIDTH - 0.3

# ROW LEVELS
# Heights above the strip's lower edge.
VSS_Y = 0.25
WL_Y = 0.75
NMOS_Y = 1.1
GUARD_Y = 1.25  # ACT's lower guard; the upper one shares the qb track
LOW_Y = 1.75  # q to XPDQB's gate in Metal1; ACT in Metal2, across the whole array
BAR_Y = 1.875  # poly from q's gate line to XTGN
HIGH_Y = 2.25  # qb to XPDQ's gate in Metal1, on to the plate switch in Metal2
PMOS_Y = 2.6
VDD_Y = 3.6


def contact(x, y, width=0.3, height=0.3):
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    rect("m1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def substrate_rail(base, right):
    place("ptap1", VSS_X - 0.2, base + VSS_Y - 0.2, w=f"{right - VSS_X + 0.2:g}u", l="0.4u")
    rect("m1", VSS_X - 0.2, base + VSS_Y - 0.15, right, base + VSS_Y + 0.15)
    drop(VSS_X, base + VSS_Y)


def unit(base, width, length):
    """The kit's MIM centred on the column; returns its TopMetal1 box."""
    x, y = COL_X - width / 2, base + PITCH / 2 - length / 2
    cell = place("cmim", x, y, w=f"{width:g}u", l=f"{length:g}u")
    return boxes(cell, "tm1", x, y)[0]


def column_pad(base, kit_pad):
    # The kit's own TopMetal1 is 1.26 um wide, under TM1.a, and on a long unit it reaches 10 nm past
    # the MIM. The pad covers it whole.
    middle = base + PITCH / 2
    rect("tm1", min(COL_X - 0.95, kit_pad[0]), min(middle - 0.95, kit_pad[1]),
         max(COL_X + 0.95, kit_pad[2]), max(middle + 0.95, kit_pad[3]))
    square("tv2", COL_X, middle, 0.9)


# ROWS

def row(index, base):
    nmos, pmos = base + NMOS_Y, base + PMOS_Y
    n_mid, p_mid = nmos + 0.15, pmos + 0.15
    low, high, bar = base + LOW_Y, base + HIGH_Y, base + BAR_Y

    # DEVICES
    for x in (BL_X, Q_X, VSS_RIGHT_X, QB_X):
        place("nmos", x - 0.15, nmos, w="0.3u", l="0.13u", ng=1)
    for x in (ACT_X, PLATE_X):
        place("nmos", x - 0.15, nmos, w="0.15u", l="0.13u", ng=1)
    for x in (GATE_QB_X, GATE_Q_X):
        place("pmos", x - 0.435, pmos, w="0.15u", l="0.13u", ng=1)
    place("pmos", ACT_X - 0.15, pmos, w="0.15u", l="0.13u", ng=1)

    # TIES AND RAILS
    substrate_rail(base, VSS_SWITCH_X + 0.3)
    well_tie(VDD_X - 0.2, PLATE_X + 0.15, base + VDD_Y)
    drop(VDD_X, base + VDD_Y)
    rect("nwell", VDD_X - 0.44, pmos - 0.31, PLATE_X + 0.46, base + VDD_Y + 0.56)
    for x in (VSS_LEFT_X, VSS_RIGHT_X, VSS_SWITCH_X):
        rect("m1", x - 0.08, base + VSS_Y, x + 0.08, n_mid)
    for x in (GATE_QB_X + 0.285, GATE_Q_X - 0.285):
        rect("m1", x - 0.08, p_mid, x + 0.08, base + VDD_Y)

    # WORD LINE
    for x in (WL_LEFT_X, WL_RIGHT_X):
        rect("poly", x - 0.065, base + WL_Y, x + 0.065, nmos)
        contact(x, base + WL_Y, width=0.36, height=0.29)
        via("via1", x, base + WL_Y)
    hwire("m2", base + WL_Y, 0.145, WL_RIGHT_X)
    label("m2", f"WL{index}", 0.1, base + WL_Y)

    # BIT LINES
    for x in (BL_X, BLB_X):
        drop(x, n_mid)

    # CROSS-COUPLED PAIR
    # Each gate line is contacted over the other inverter's supply strips, which leave the middle free.
    for x in (GATE_QB_X, GATE_Q_X):
        rect("poly", x - 0.065, nmos + 0.4, x + 0.065, pmos - 0.1)
    rect("m1", Q_X - 0.11, n_mid, Q_X + 0.08, p_mid)
    rect("m1", QB_X - 0.08, n_mid, QB_X + 0.11, p_mid)
    rect("poly", GATE_QB_X - 0.065, high - 0.15, VSS_LEFT_X, high + 0.15)
    contact(VSS_LEFT_X, high)
    rect("poly", VSS_RIGHT_X, low - 0.15, GATE_Q_X + 0.065, low + 0.15)
    contact(VSS_RIGHT_X, low)
    hwire("m1", low, Q_X, VSS_RIGHT_X)
    hwire("m1", high, VSS_LEFT_X, QB_X)

    # PLATE SWITCH GATES
    # q reaches XTGN in poly, past the top of the right access gate; qb reaches XGND and XTGP through
    # one poly bar and a Metal2 hop over the ACT and plate strips.
    rect("poly", VSS_RIGHT_X, bar - 0.075, TG_GATE_X + 0.065, bar + 0.075)
    rect("poly", TG_GATE_X - 0.065, nmos + 0.3, TG_GATE_X + 0.065, bar + 0.075)
    rect("poly", TG_GATE_X - 0.065, high - 0.075, GND_GATE_X + 0.065, high + 0.075)
    rect("poly", TG_GATE_X - 0.065, high - 0.075, TG_GATE_X + 0.065, pmos)
    rect("poly", GND_GATE_X - 0.065, nmos + 0.3, GND_GATE_X + 0.065, high + 0.15)
    rect("poly", GND_GATE_X - 0.065, high - 0.15, VSS_SWITCH_X, high + 0.15)
    contact(VSS_SWITCH_X, high, width=0.36, height=0.29)
    via("via1", VSS_SWITCH_X, high)
    via("via1", QB_X, high)
    hwire("m2", high, QB_X, VSS_SWITCH_X)

    # ACT AND PLATE
    # ACT runs on to the right edge for the next column, and the plate's hop to its stack moves down to the
    # wordline's level to leave the track free.
    for x in (ACT_X, PLATE_X):
        rect("m1", x - 0.08, n_mid, x + 0.08, p_mid)
    via("via1", ACT_X, low)
    hwire("m2", low, 0.145, WIDTH - 0.145)
    label("m2", f"ACT{index}", 0.1, low)
    label("m2", f"ACT{index}", WIDTH - 0.1, low)
    plate = base + WL_Y
    rect("m1", PLATE_X - 0.08, plate, PLATE_X + 0.08, n_mid)
    via("via1", PLATE_X, plate)
    hwire("m2", plate, PLATE_X, STACK_X)
    stack(STACK_X, plate, "via2", "via4")

    # ACT GUARDS
    # A VSS strip on Metal2 on each side of the fed-through part, tied to the plate switch's source and, at the
    # right edge, to each other. The extraction's fringe from the line's edges to COL stops at them.
    guard = base + GUARD_Y
    hwire("m2", guard, LOW_GUARD_X + 0.145, WIDTH - 0.145)
    hwire("m2", high, HIGH_GUARD_X + 0.145, WIDTH - 0.145)
    via("via1", VSS_SWITCH_X, guard)
    via("via2", GUARD_TIE_X, guard)
    via("via2", GUARD_TIE_X, high)
    rect("m3", GUARD_TIE_X - 0.145, guard - 0.145, GUARD_TIE_X + 0.145, high + 0.145)

    column_pad(base, unit(base, UNIT_W, UNIT_L))


for index in range(ROWS):
    row(index, (index + 1) * PITCH)

# INJECTION UNIT
# The kit's buffer drives the unit's plate from its X strip; its rails meet the straps in Metal1.
kit = pya.Layout()
kit.read(STDCELLS)
buffer = layout.create_cell("sg13g2_buf_1")
buffer.copy_tree(kit.cell("sg13g2_buf_1"))
inject_base = (ROWS + 1) * PITCH
buffer_x, buffer_y = 4.6, inject_base + VSS_Y
top.insert(pya.DCellInstArray(buffer.cell_index(), pya.DTrans(snap(buffer_x), snap(buffer_y))))

rect("m1", VSS_X - 0.2, buffer_y - 0.15, buffer_x + 0.5, buffer_y + 0.15)
drop(VSS_X, buffer_y)
rect("m1", VDD_X - 0.2, buffer_y + 3.78 - 0.15, buffer_x + 0.5, buffer_y + 3.78 + 0.15)
drop(VDD_X, buffer_y + 3.78)

# Only the cut and Metal2 on the kit cell's pins: a Metal1 pad would crowd its inner net.
inject_y = buffer_y + 2.095
square("via1", buffer_x + 0.48, inject_y, 0.19)
hwire("m2", inject_y, 0.145, buffer_x + 0.48)
label("m2", "INJ", 0.1, inject_y)
drive_y = buffer_y + 2.5
square("via1", buffer_x + 1.45, drive_y, 0.19)
hwire("m2", drive_y, buffer_x + 1.45, STACK_X)
stack(STACK_X, drive_y, "via2", "via4")

column_pad(inject_base, unit(inject_base, EDGE_UNIT, EDGE_UNIT))

# END DUMMIES
# Both plates on VSS: a Metal2 arm from the strap to the bottom plate, and a TopMetal1 tab from the
# top plate down a TopVia1 1 um outside the MIM, where Metal5 is widened for it.
for base in (0.0, (ROWS + 2) * PITCH):
    middle = base + PITCH / 2
    unit(base, EDGE_UNIT, EDGE_UNIT)
    via("via2", VSS_X, base + LOW_Y)
    hwire("m2", base + LOW_Y, VSS_X, STACK_X)
    stack(STACK_X, base + LOW_Y, "via2", "via4")
    rect("tm1", UNIT_X - 1.63, middle - 0.82, UNIT_X + 1.63, middle + 0.82)
    rect("m5", UNIT_X - 1.31, middle - 0.31, UNIT_X - 0.5, middle + 0.31)
    square("tv1", UNIT_X - 1.0, middle, 0.42)

# COLUMN LINE AND VERTICALS
rect("tm2", COL_X - 1.0, 0.0, COL_X + 1.0, HEIGHT)
label("tm2", "COL", COL_X, 0.1)
for x, net in ((VSS_X, "VSS"), (VDD_X, "VDD")):
    rect("m3", x - 0.15, 0.0, x + 0.15, HEIGHT)
    label("m3", net, x, 0.1)
for x, net in ((BL_X, "BL"), (BLB_X, "BLB")):
    rect("m3", x - 0.15, PITCH + NMOS_Y, x + 0.15, HEIGHT)
    label("m3", net, x, HEIGHT - 0.1)

write(OUTPUT)
