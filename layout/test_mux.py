import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import begin, boxes, hwire, label, place, rect, square, stack, via, vwire, well_tie, write

OUTPUT = "build/gds/test_mux.gds"

begin("test_mux")

WIDTH = 11.0
HEIGHT = 13.0


def device(kind, x, y, w, l, ng=1):
    """A kit transistor; returns its strip centres, left to right, and its active box."""
    cell = place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    strips = sorted({round((b[0] + b[2]) / 2, 3) for b in boxes(cell, "m1", x, y)})
    active = boxes(cell, "activ", x, y)
    box = (min(b[0] for b in active), min(b[1] for b in active), max(b[2] for b in active), max(b[3] for b in active))
    assert len(strips) == ng + 1, (kind, w, l, ng)
    return strips, box


def gate_contact(x, y):
    square("poly", x, y, 0.3)
    square("cont", x, y, 0.16)
    rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via("via1", x, y)


def strip(x, y1, y2):
    rect("m1", x - 0.08, y1, x + 0.08, y2)


def pad(x, y):
    """Metal1 enough for the area rule where a via lands on a short strip."""
    rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


# TRANSMISSION GATES
# One lane a gate, VOUT nearest the left edge: the NMOS below, the PMOS above in the VDD well, their
# strips joined straight through the gap in Metal1. SEL rises in Metal2 to a contact under the NMOS,
# SELB beside the NMOS to a poly bar in the gap that joins the PMOS fingers.
N_TOP = 2.1
P_BOTTOM = 3.0
P_BAR = P_BOTTOM - 0.33
SELB_X = [0.40, 2.37, 3.97, 5.57]
SEL_X = [1.43, 3.17, 4.77, 6.37]

LANES = [  # input, NMOS width, PMOS width, fingers
    ("VOUT", 2.4, 4.8, 2),
    ("VCM", 1.0, 2.0, 1),
    ("FRZ", 0.5, 2.0, 1),
    ("FNB", 0.5, 2.0, 1),
]

# A lane's input strip, its TPIN strips and its PMOS active box
lanes = {}
for index, (net, n_width, p_width, fingers) in enumerate(LANES):
    # VOUT's two-finger gate has VOUT on the shared middle strip and its contact on the middle; a one-finger
    # gate has its input on the left strip.
    x = SEL_X[index] - (0.66 if fingers == 2 else 0.405)
    n_strips, n_box = device("nmos", x, N_TOP - n_width / fingers, n_width, 0.13, fingers)
    p_strips, p_box = device("pmos", x, P_BOTTOM, p_width, 0.13, fingers)
    assert n_strips == p_strips
    for sx in n_strips:
        strip(sx, N_TOP - 0.01, P_BOTTOM + 0.01)
    finger_left = [x + 0.34 + 0.51 * finger for finger in range(fingers)]

    n_gate = n_box[1] - 0.36
    gate_contact(SEL_X[index], n_gate)
    rect("poly", finger_left[0], n_gate - 0.15, finger_left[-1] + 0.13, n_gate + 0.15)
    for left in finger_left:
        rect("poly", left, n_gate, left + 0.13, n_box[1] - 0.17)
    rect("m2", SEL_X[index] - 0.145, 0.0, SEL_X[index] + 0.145, n_gate + 0.145)

    gate_contact(SELB_X[index], P_BAR)
    rect("poly", SELB_X[index] - 0.15, P_BAR - 0.15, finger_left[-1] + 0.13, P_BAR + 0.16)
    rect("m2", SELB_X[index] - 0.145, 0.0, SELB_X[index] + 0.145, P_BAR + 0.145)

    if fingers == 2:
        lanes[net] = (n_strips[1], [n_strips[0], n_strips[2]], p_box)
    else:
        lanes[net] = (n_strips[0], n_strips[1:], p_box)

for index in range(4):
    label("m2", f"SEL{index}", SEL_X[index], 0.1)
    label("m2", f"SELB{index}", SELB_X[index], 0.1)

# Every PMOS of the row and both loads share one implant.
LOAD_X = 7.2
LOAD_RIGHT = LOAD_X + 2.74
rect("psd", lanes["VOUT"][2][0] - 0.18, P_BOTTOM - 0.3, LOAD_RIGHT + 0.18, lanes["VOUT"][2][3] + 0.3)

# FOLLOWER LOADS
# Both loads sit in the VDD well right of the lanes, sources on TEST, gates on VSS.
FNB_Y = 3.2
FRZ_Y = 4.1
TEST_X = LOAD_X + 0.15
loads = {}
for net, y in (("FNB", FNB_Y), ("FRZ", FRZ_Y)):
    strips, box = device("pmos", LOAD_X, y - 0.15, 0.15, 2)
    for x in strips:
        pad(x, y)
    loads[net] = (strips, box)
load_gate_x = LOAD_X + 1.37
gate_low = loads["FNB"][1][1] - 0.245
gate_high = loads["FRZ"][1][3] + 0.245
gate_contact(load_gate_x, gate_low)
gate_contact(load_gate_x, gate_high)
rect("poly", load_gate_x - 0.15, gate_low, load_gate_x + 0.15, FNB_Y - 0.2)
rect("poly", load_gate_x - 0.15, FRZ_Y + 0.2, load_gate_x + 0.15, gate_high)

rect("m2", TEST_X - 0.145, 0.0, TEST_X + 0.145, FRZ_Y + 0.145)
for y in (FNB_Y, FRZ_Y):
    via("via1", TEST_X, y)
label("m2", "TEST", TEST_X, 0.1)

# VDD WELL
TIE_VDD = 6.05
well_tie(0.8, LOAD_RIGHT + 0.06, TIE_VDD)
rect("nwell", lanes["VOUT"][2][0] - 0.31, P_BOTTOM - 0.31, LOAD_RIGHT + 0.31, TIE_VDD + 0.49)
vdd_x = loads["FRZ"][0][1]
via("via1", vdd_x, TIE_VDD)

# SUBSTRATE TIE
TIE_VSS = 7.45
place("ptap1", 0.4, TIE_VSS - 0.25, w="10.2u", l="0.5u")
vss_x = load_gate_x
via("via1", vss_x, TIE_VSS)

# SOURCE FOLLOWERS
# Each follower has a well of its own, tied to its source at the top; its drain drops to the
# substrate tie and its gate is contacted above the drain strip.
FOLLOWER_Y = 8.7
FOLLOWER_TIE = FOLLOWER_Y + 1.87
FOLLOWER_GATE = FOLLOWER_Y + 1.35


def follower(x, source_left):
    """Returns the source strip and the drain strip, over which the gate is contacted."""
    strips, box = device("pmos", x, FOLLOWER_Y, 1, 0.25)
    source, drain = strips if source_left else strips[::-1]
    strip(source, box[3] - 0.01, FOLLOWER_TIE)
    strip(drain, TIE_VSS, box[1] + 0.01)
    gate_contact(drain, FOLLOWER_GATE)
    finger = (x + 0.34, x + 0.59)
    left, right = min(drain - 0.15, finger[0]), max(drain + 0.15, finger[1])
    rect("poly", left, FOLLOWER_GATE - 0.15, right, FOLLOWER_GATE + 0.15)
    rect("poly", finger[0], box[3] + 0.17, finger[1], FOLLOWER_GATE)
    well_tie(box[0], box[2], FOLLOWER_TIE)
    rect("nwell", box[0] - 0.31, box[1] - 0.31, box[2] + 0.31, FOLLOWER_TIE + 0.49)
    via("via1", source, FOLLOWER_TIE)
    return source, drain


frz_source, frz_drain = follower(2.4, source_left=False)
fnb_source, fnb_drain = follower(lanes["FNB"][0] - 0.15, source_left=True)

# INPUT STUBS
# VOUT lands in the gap between its NMOS and PMOS, so its wire is little more than the stub. VRZ rises in
# Metal2 over the VRZ follower's drain to its gate contact, NB runs above that contact to its own.
VOUT_Y = 2.55
VCM_Y = 4.1
VRZ_Y = 7.0
NB_Y = FOLLOWER_GATE

stack(lanes["VOUT"][0], VOUT_Y, "via1", "via2")
stack(lanes["VCM"][0], VCM_Y, "via1", "via2")
stack(fnb_drain, NB_Y, "via1", "via2")
via("via2", frz_drain, VRZ_Y)
vwire("m2", frz_drain, VRZ_Y, NB_Y)

stubs = (("VOUT", lanes["VOUT"][0], VOUT_Y), ("VCM", lanes["VCM"][0], VCM_Y), ("VRZ", frz_drain, VRZ_Y),
         ("NB", fnb_drain, NB_Y))
for net, x, y in stubs:
    rect("m3", 0.0, y - 0.145, x + 0.145, y + 0.145)
    label("m3", net, 0.1, y)

# FOLLOWER OUTPUTS
# FRZ and FNB land on their lanes' input strips, run on to the loads' drains in Metal3, and rise in
# Metal2 to the followers' sources. FRZ steps left below the substrate tie, since its follower stands 2 um clear
# of the FNB well.
FRZ_STEP = 6.9
load_drain_x = loads["FRZ"][0][1]
for net, y in (("FRZ", FRZ_Y), ("FNB", FNB_Y)):
    stack(lanes[net][0], y, "via1", "via2")
    stack(load_drain_x, y, "via1", "via2")
    hwire("m3", y, lanes[net][0], load_drain_x)

vwire("m2", lanes["FRZ"][0], FRZ_Y, FRZ_STEP)
hwire("m2", FRZ_STEP, frz_source, lanes["FRZ"][0])
vwire("m2", frz_source, FRZ_STEP, FOLLOWER_TIE)
vwire("m2", fnb_source, FNB_Y, FOLLOWER_TIE)

# TPIN
TPIN_Y = 4.65
TPIN_X = 10.7
for _, outputs, _ in lanes.values():
    for x in outputs:
        stack(x, TPIN_Y, "via1", "via2")
hwire("m3", TPIN_Y, lanes["VOUT"][1][0], TPIN_X)
rect("m3", TPIN_X - 0.15, 0.0, TPIN_X + 0.15, TPIN_Y + 0.145)
label("m3", "TPIN", TPIN_X, 0.1)

# SUPPLY STRIPS
VSS_Y = HEIGHT - 1.9
VDD_Y = HEIGHT - 0.5
for net, y in (("VSS", VSS_Y), ("VDD", VDD_Y)):
    rect("m3", 0.0, y - 0.5, WIDTH, y + 0.5)
    label("m3", net, WIDTH / 2, y)

vwire("m2", vss_x, gate_low, VSS_Y)
via("via2", vss_x, VSS_Y)
vwire("m2", vdd_x, TIE_VDD, VDD_Y)
via("via2", vdd_x, VDD_Y)

write(OUTPUT)
