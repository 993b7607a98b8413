import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import begin, drop, hwire, label, place, rect, square, via, well_tie, write

OUTPUT = "build/gds/write_driver.gds"

begin("write_driver")

# FLOORPLAN
# The cell sits on the row array's top edge at the array's origin. Its Metal3 stubs continue the array's straps
# and bitlines, which is how it gets its supply.
VSS_X, VDD_X = 0.5, 1.2
BL_X, BLB_X = 1.9, 4.54

# DEVICE COLUMNS
# Each bitline's pull-down stack is one diffusion, BL-WE-wbl-dinb-VSS and VSS-DIN-wblb-WE-BLB, with its bitline
# strip right under the array's bitline. The precharge devices sit above the bitline strips, the equaliser
# between them, and the DIN inverter at the right end.
WBL_X = BL_X + 0.51
VSS_LEFT_X = WBL_X + 0.51
VSS_RIGHT_X = BLB_X - 1.02
WBLB_X = BLB_X - 0.51
PRE_VDD_LEFT_X = BL_X - 0.51
PRE_VDD_RIGHT_X = BLB_X + 0.51
EQ_BL_X = 2.62
EQ_BLB_X = EQ_BL_X + 0.51
INVERTER_X = 5.9  # common gate of XNDIN and XPDIN
RAIL_RIGHT = 6.4  # both ties end here, so the well tie's contacts fall on the grid

# LEVELS
VSS_Y = 0.55
WE_Y = 1.05
NMOS_Y = 1.5
BITLINE_Y = NMOS_Y + 0.5
DINB_Y = 2.83
DIN_Y = 3.35
PMOS_Y = 3.8
HOP_Y = PMOS_Y + 0.15
PRE_Y = 4.6
VDD_Y = 5.2
TOP = VDD_Y + 0.56


def contact(x, y):
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    square("m1", x, y, 0.3)


def gate_x(device_x, width):
    """Centre of the gate of a one-finger PCell placed at device_x. The 0.15 um device has its strips further apart."""
    return device_x + (0.435 if width < 0.3 else 0.405)


# PULL-DOWNS
for x in (BL_X, WBL_X, VSS_RIGHT_X, WBLB_X):
    place("nmos", x - 0.15, NMOS_Y, w="1u", l="0.13u", ng=1)
we_gates = [gate_x(BL_X - 0.15, 1), gate_x(WBLB_X - 0.15, 1)]
dinb_gate = gate_x(WBL_X - 0.15, 1)
din_gate = gate_x(VSS_RIGHT_X - 0.15, 1)

# INVERTER
place("nmos", INVERTER_X - 0.435, NMOS_Y, w="0.15u", l="0.13u", ng=1)
place("pmos", INVERTER_X - 0.405, PMOS_Y, w="0.3u", l="0.13u", ng=1)
inverter_vss_x, inverter_nmos_out_x = INVERTER_X - 0.285, INVERTER_X + 0.285
inverter_vdd_x, inverter_pmos_out_x = INVERTER_X - 0.255, INVERTER_X + 0.255

# PRECHARGE AND EQUALISER
place("pmos", PRE_VDD_LEFT_X - 0.15, PMOS_Y, w="0.5u", l="0.13u", ng=1)
place("pmos", EQ_BL_X - 0.15, PMOS_Y, w="0.3u", l="0.13u", ng=1)
place("pmos", BLB_X - 0.15, PMOS_Y, w="0.5u", l="0.13u", ng=1)
pre_gates = [(gate_x(PRE_VDD_LEFT_X - 0.15, 1), PMOS_Y + 0.68), (gate_x(EQ_BL_X - 0.15, 1), PMOS_Y + 0.48),
             (gate_x(BLB_X - 0.15, 1), PMOS_Y + 0.68)]

# TIES AND RAILS
place("ptap1", VSS_X - 0.2, VSS_Y - 0.2, w=f"{RAIL_RIGHT - VSS_X + 0.2:g}u", l="0.4u")
rect("m1", VSS_X - 0.2, VSS_Y - 0.15, RAIL_RIGHT, VSS_Y + 0.15)
drop(VSS_X, VSS_Y)
for x in (VSS_LEFT_X, VSS_RIGHT_X, inverter_vss_x):
    rect("m1", x - 0.08, VSS_Y, x + 0.08, NMOS_Y + 0.1)
well_tie(VDD_X - 0.2, RAIL_RIGHT, VDD_Y)
drop(VDD_X, VDD_Y)
for x, bottom in ((PRE_VDD_LEFT_X, PMOS_Y + 0.5), (PRE_VDD_RIGHT_X, PMOS_Y + 0.5), (inverter_vdd_x, PMOS_Y + 0.3)):
    rect("m1", x - 0.08, bottom - 0.1, x + 0.08, VDD_Y)
rect("psd", PRE_VDD_LEFT_X - 0.33, PMOS_Y - 0.3, inverter_pmos_out_x + 0.33, PMOS_Y + 0.8)  # one implant, no pSD gaps
rect("nwell", VDD_X - 0.51, PMOS_Y - 0.31, RAIL_RIGHT + 0.31, TOP)

# WE
# Both WE gates reach a poly bar below the stacks, which passes under their VSS strips.
for x in we_gates:
    rect("poly", x - 0.065, WE_Y, x + 0.065, NMOS_Y - 0.1)
rect("poly", VDD_X - 0.05, WE_Y - 0.075, we_gates[1] + 0.065, WE_Y + 0.075)
contact(VDD_X + 0.1, WE_Y)
via("via1", VDD_X + 0.1, WE_Y)
hwire("m2", WE_Y, 0.145, VDD_X + 0.1)
label("m2", "WE", 0.1, WE_Y)

# DIN AND ITS INVERSE
rect("poly", dinb_gate - 0.065, NMOS_Y + 1.1, dinb_gate + 0.065, DINB_Y)
contact(dinb_gate, DINB_Y)
via("via1", dinb_gate, DINB_Y)
rect("m1", inverter_pmos_out_x - 0.08, NMOS_Y + 0.02, inverter_nmos_out_x + 0.08, PMOS_Y + 0.3)
via("via1", (inverter_nmos_out_x + inverter_pmos_out_x) / 2, DINB_Y)
hwire("m2", DINB_Y, dinb_gate, (inverter_nmos_out_x + inverter_pmos_out_x) / 2)

rect("poly", din_gate - 0.065, NMOS_Y + 1.1, din_gate + 0.065, DIN_Y)
contact(din_gate, DIN_Y)
via("via1", din_gate, DIN_Y)
rect("poly", INVERTER_X - 0.065, NMOS_Y + 0.3, INVERTER_X + 0.065, PMOS_Y)
rect("poly", INVERTER_X - 0.45, DIN_Y - 0.15, INVERTER_X + 0.065, DIN_Y + 0.15)
contact(INVERTER_X - 0.3, DIN_Y)
via("via1", INVERTER_X - 0.3, DIN_Y)
hwire("m2", DIN_Y, 0.145, INVERTER_X - 0.3)
label("m2", "DIN", 0.1, DIN_Y)

# PRE_N
for x, top in pre_gates:
    rect("poly", x - 0.065, top - 0.1, x + 0.065, PRE_Y)
rect("poly", VDD_X - 0.45, PRE_Y - 0.075, pre_gates[-1][0] + 0.065, PRE_Y + 0.075)
contact(VDD_X - 0.3, PRE_Y)
via("via1", VDD_X - 0.3, PRE_Y)
hwire("m2", PRE_Y, 0.145, VDD_X - 0.3)
label("m2", "PRE_N", 0.1, PRE_Y)

# BIT LINES
# The array's bitlines go on up in Metal3 to the stacks and the precharge devices, and the equaliser hangs off
# them in Metal2.
for x in (BL_X, BLB_X):
    drop(x, BITLINE_Y)
    drop(x, HOP_Y)
for x in (EQ_BL_X, EQ_BLB_X):
    via("via1", x, HOP_Y)
    rect("m1", x - 0.145, PMOS_Y - 0.05, x + 0.145, PMOS_Y + 0.35)  # the short strip and the pad fall short of M1.d
hwire("m2", HOP_Y, BL_X, EQ_BL_X)
hwire("m2", HOP_Y, EQ_BLB_X, BLB_X)

# STUBS AND PORTS
for x, net, top in ((VSS_X, "VSS", VSS_Y), (VDD_X, "VDD", VDD_Y), (BL_X, "BL", HOP_Y), (BLB_X, "BLB", HOP_Y)):
    rect("m3", x - 0.15, 0.0, x + 0.15, top + 0.145)
    label("m3", net, x, 0.1)

write(OUTPUT)
