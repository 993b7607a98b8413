import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import begin, boxes, hwire, label, place, rect, square, stack, via, vwire, well_tie, write

OUTPUT = "build/gds/core.gds"

begin("core")


# RISERS

def riser(x, ys, m4=None):
    """Metal3 at x through Metal2 tracks at ys, optionally up to a Metal4 line at m4."""
    points = list(ys) + ([m4] if m4 is not None else [])
    vwire("m3", x, min(points), max(points), 0.3)
    for y in ys:
        via("via2", x, y)
    if m4 is not None:
        via("via3", x, m4)


# TRANSISTORS
# A device is one PCell. Each source or drain strip goes up or down in Metal1 to a Metal2
# track of its net, or straight to a tap bar ("tap"). A gate group is joined by a poly bar
# beyond the channel ends, contacted over a strip that leaves the other way.


class Mos:
    def __init__(self, kind, x, y, w, l, ng, strips, routes, gates):
        cell = place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        metal = boxes(cell, "m1", x, y)
        self.strip_x = sorted({round((b[0] + b[2]) / 2, 3) for b in metal})
        self.m1_top = max(b[3] for b in metal)
        self.m1_bottom = min(b[1] for b in metal)
        poly = boxes(cell, "poly", x, y)
        fingers = []
        for b in poly:
            if not fingers or b[0] > fingers[-1][2] - 1e-6:
                fingers.append(b)
        assert len(self.strip_x) == ng + 1 and len(fingers) == ng, (kind, w, l, ng)
        self.x, self.y = x, y
        self.right = max(b[2] for b in boxes(cell, "activ", x, y))
        self.tracks = {}

        top_y = max(f[3] for f in fingers)
        bottom_y = min(f[1] for f in fingers)
        gate_top = gate_bottom = None
        for net, members, side, contacts, lift in gates:
            if side == "t":
                cy = max(top_y + 0.07, self.m1_top + 0.25) + 0.08 + lift
                gate_top = cy if gate_top is None else max(gate_top, cy)
            else:
                cy = min(bottom_y - 0.07, self.m1_bottom - 0.25) - 0.08 - lift
                gate_bottom = cy if gate_bottom is None else min(gate_bottom, cy)
            xs = [self.strip_x[i] for i in contacts]
            left = min([fingers[i][0] for i in members] + [sx - 0.15 for sx in xs])
            right = max([fingers[i][2] for i in members] + [sx + 0.15 for sx in xs])
            rect("poly", left, cy - 0.15, right, cy + 0.15)
            for i in members:
                finger = fingers[i]
                if side == "t":
                    rect("poly", finger[0], finger[3] - 0.01, finger[2], cy)
                else:
                    rect("poly", finger[0], cy, finger[2], finger[1] + 0.01)
            for sx in xs:
                square("cont", sx, cy, 0.16)
                rect("m1", sx - 0.15, cy - 0.15, sx + 0.15, cy + 0.17)
                via("via1", sx, cy)
            self.track(net, cy, xs, gate=True)

        up_base = (gate_top if gate_top is not None else self.m1_top + 0.33) + 0.55
        down_base = (gate_bottom if gate_bottom is not None else min(y, self.m1_bottom)) - 0.55
        for sx, net in zip(self.strip_x, strips):
            way, level = routes[net]
            if way == "tap":
                start = self.m1_top if level > self.m1_top else self.m1_bottom
                rect("m1", sx - 0.08, start, sx + 0.08, level)
                continue
            ty = up_base + 0.5 * level if way == "u" else down_base - 0.5 * level
            start = self.m1_top - 0.05 if way == "u" else self.m1_bottom + 0.05
            rect("m1", sx - 0.105, start, sx + 0.105, ty + (0.15 if way == "u" else -0.15))
            via("via1", sx, ty)
            self.track(net, ty, [sx])

    def track(self, net, y, xs, gate=False):
        key = ("gate:" if gate else "") + net
        if key in self.tracks:
            old_y, old_xs = self.tracks[key]
            assert abs(old_y - y) < 1e-6, net
            xs = old_xs + xs
        self.tracks[key] = (y, xs)
        left, right = min(xs), max(xs)
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        hwire("m2", y, left, right)

    def at(self, net):
        return self.tracks[net][0]

    def reach(self, net, x):
        """Stretch the net's Metal2 track to x and return the track's y."""
        y, xs = self.tracks[net]
        hwire("m2", y, min(xs + [x]), max(xs + [x]))
        return y


def nmos(*args, **kwargs):
    return Mos("nmos", *args, **kwargs)


def pmos(*args, **kwargs):
    return Mos("pmos", *args, **kwargs)


# ROW A: LONG BOTTOM DEVICES OF THE NB MIRRORS
ROW_A = 0.0
TIE_VSS = ROW_A - 1.25
vss_route = ("tap", TIE_VSS)
mrsb = nmos(0.0, ROW_A, 1, 4, 1, ["VSS", "R1"], {"VSS": vss_route, "R1": ("u", 0)}, [("NB", [0], "t", [0], 0)])
mb1b = nmos(5.7, ROW_A, 1, 4, 1, ["VSS", "NB1"], {"VSS": vss_route, "NB1": ("u", 0)}, [("NB", [0], "t", [0], 0)])
mtb = nmos(11.4, ROW_A, 2, 4, 2, ["VSS", "T1", "VSS"], {"VSS": vss_route, "T1": ("u", 0)},
           [("NB", [0, 1], "t", [0, 2], 0)])
msb = nmos(21.5, ROW_A, 6, 4, 6, ["VSS", "S1"] * 3 + ["VSS"], {"VSS": vss_route, "S1": ("u", 0)},
           [("NB", list(range(6)), "t", [0, 2, 4, 6], 0)])
place("ptap1", -0.4, TIE_VSS - 0.25, w="48.9u", l="0.5u")
nb_a = mrsb.at("gate:NB")
hwire("m2", nb_a, 0.0, msb.right)

# ROW B: MIRROR TOPS, INPUT PAIR, RESET SWITCH NMOS
ROW_B = 3.7
mrst = nmos(0.0, ROW_B, 4, 1, 1, ["R1", "VRZ"], {"R1": ("d", 0), "VRZ": ("u", 0)}, [("NB", [0], "t", [0], 0)])
mb0 = nmos(2.5, ROW_B, 1, 0.5, 1, ["NB", "IB"], {"NB": ("d", 0), "IB": ("u", 0)}, [("IB", [0], "t", [0], 0)])
msnb = nmos(4.55, ROW_B, 0.3, 0.13, 1, ["NB", "VSS"], {"NB": ("d", 0), "VSS": vss_route},
            [("SLEEP", [0], "t", [0], 0)])
mb1t = nmos(5.9, ROW_B, 4, 1, 1, ["NB1", "NB"], {"NB1": ("d", 0), "NB": ("u", 0)}, [("NB", [0], "t", [0], 0)])
mtn = nmos(8.5, ROW_B, 0.3, 0.13, 1, ["VRZ", "VRZ2"], {"VRZ": ("d", 0), "VRZ2": ("u", 0)},
           [("TESTB", [0], "t", [0], 0)])
mtt = nmos(13.0, ROW_B, 8, 1, 2, ["T1", "TAIL", "T1"], {"T1": ("d", 0), "TAIL": ("u", 0)},
           [("NB", [0, 1], "t", [0, 2], 0)])
mst = nmos(22.0, ROW_B, 24, 1, 6, ["S1", "OUT"] * 3 + ["S1"], {"S1": ("d", 0), "OUT": ("u", 0)},
           [("NB", list(range(6)), "t", [0, 2, 4, 6], 0)])

# The input pair is one four-finger PCell in the order XM1P XM1N XM1N XM1P, so both
# devices share one centroid. The raised bar joins the inner gates (COL) above the
# channel, the lowered bar the outer gates (VCM) below it.
pair = nmos(32.5, ROW_B, 20, 2, 4, ["X", "TAIL", "D", "TAIL", "X"], {"X": ("u", 1), "D": ("u", 0), "TAIL": ("d", 0)},
            [("COL", [1, 2], "t", [1, 3], 0.2), ("VCM", [0, 3], "b", [2], 0.2)])
mn = nmos(44.0, ROW_B, 0.3, 0.13, 1, ["COL", "VOUT"], {"COL": ("d", 0), "VOUT": ("d", 1)}, [("RST", [0], "t", [0], 0)])
mnd = nmos(45.6, ROW_B, 0.15, 0.13, 1, ["COL", "COL"], {"COL": ("d", 0)}, [("RSTB", [0], "t", [0], 0)])
mparkn = nmos(47.9, ROW_B, 0.3, 0.13, 1, ["VOUT", "VCM"], {"VOUT": ("d", 1), "VCM": ("d", 0)},
              [("SLEEP", [0], "t", [0], 0)])
nb_b = mst.at("gate:NB")
hwire("m2", nb_b, 0.0, mst.right)

# PMOS ROW IN THE VDD WELL
ROW_P = 12.4
TIE_VDD = 15.35
vdd_route = ("tap", TIE_VDD)
msib = pmos(2.6, ROW_P, 1, 0.13, 1, ["IBIAS", "IB"], {"IBIAS": ("d", 0), "IB": ("d", 1)},
            [("SLEEP", [0], "t", [0], 0)])
mtp = pmos(8.0, ROW_P, 0.3, 0.13, 1, ["VRZ2", "VRZ"], {"VRZ2": ("d", 0), "VRZ": ("d", 1)}, [("TEST", [0], "t", [0], 0)])
moff = pmos(9.5, ROW_P, 0.3, 0.13, 1, ["VRZ2", "VDD"], {"VRZ2": ("d", 0), "VDD": vdd_route},
            [("TESTB", [0], "t", [0], 0)])
mr2 = pmos(20.3, ROW_P, 1, 1, 1, ["VDD", "A"], {"VDD": vdd_route, "A": ("d", 0)}, [("A", [0], "t", [1], 0)])
m2 = pmos(22.4, ROW_P, 6, 1, 6, ["VDD", "OUT"] * 3 + ["VDD"], {"VDD": vdd_route, "OUT": ("d", 0)},
          [("X", list(range(6)), "t", [1, 3, 5], 0)])

# The mirror is split into four 1 um fingers, XM3D XM3X XM3X XM3D, on one common centroid.
m3 = pmos(33.2, ROW_P, 4, 2, 4, ["D", "VDD", "X", "VDD", "D"], {"D": ("d", 0), "VDD": vdd_route, "X": ("d", 1)},
          [("D", [0, 1, 2, 3], "t", [0, 2, 4], 0)])
mpd = pmos(43.7, ROW_P, 0.3, 0.13, 1, ["COL", "COL"], {"COL": ("d", 0)}, [("RST", [0], "t", [0], 0)])
mp = pmos(45.2, ROW_P, 0.6, 0.13, 1, ["COL", "VOUT"], {"COL": ("d", 0), "VOUT": ("d", 1)}, [("RSTB", [0], "t", [0], 0)])
mparkp = pmos(47.9, ROW_P, 0.6, 0.13, 1, ["VOUT", "VCM"], {"VOUT": ("d", 1), "VCM": ("d", 0)},
              [("SLEEPB", [0], "t", [0], 0)])
rect("psd", mr2.right, ROW_P - 0.3, m2.x, ROW_P + 1.3)  # one implant over XMR2 and XM2
well_tie(7.6, 46.0, TIE_VDD)
rect("nwell", 2.29, ROW_P - 0.31, 49.02, TIE_VDD + 0.56)

# NULLING RESISTOR ROW
# MZ1 and MZ2 sit in a well of their own tied to X, XMRZ in one tied to A, all three
# drawn the same way round.
ROW_Z = 18.1
TIE_X = 20.25
TIE_A = 21.05
mz1 = pmos(30.0, ROW_Z, 0.8, 0.5, 1, ["Z", "X"], {"Z": ("d", 0), "X": ("tap", TIE_X)}, [("VRZ", [0], "t", [0], 0)])
mz2 = pmos(31.6, ROW_Z, 1.2, 0.5, 1, ["Z", "X"], {"Z": ("d", 0), "X": ("tap", TIE_X)}, [("VRZ2", [0], "t", [0], 0)])
mrz = pmos(35.6, ROW_Z, 2, 0.5, 1, ["VRZ", "A"], {"VRZ": ("d", 0), "A": ("tap", TIE_A)}, [("VRZ", [0], "t", [0], 0)])
rect("psd", mz1.right, ROW_Z - 0.3, mz2.x, ROW_Z + 1.1)
well_tie(29.7, 33.0, TIE_X)
rect("nwell", 29.39, ROW_Z - 0.31, 33.31, TIE_X + 0.56)
well_tie(35.45, 37.25, TIE_A)
rect("nwell", 35.14, ROW_Z - 0.31, 37.56, TIE_A + 0.56)

# LOCAL NETS BETWEEN ROWS A AND B
riser(0.5, [mrsb.reach("R1", 0.5), mrst.reach("R1", 0.5)])
riser(6.05, [mb1b.reach("NB1", 6.05), mb1t.at("NB1")])
riser(15.0, [mtb.reach("T1", 15.0), mtt.reach("T1", 15.0)])
riser(28.5, [msb.reach("S1", 28.5), mst.reach("S1", 28.5)])

# BIAS
riser(4.7, [nb_a, mb0.reach("NB", 4.7), nb_b, mb1t.reach("NB", 4.7)])
riser(3.3, [mb0.reach("gate:IB", 3.3), mb0.reach("IB", 3.3), msib.reach("IB", 3.3)])

# METAL4 CHANNELS
Y_COL = 4.6
Y_TAIL = 6.0
Y_VOUT = 6.0
Y_VRZ = 16.0
Y_A = 16.5
Y_VRZ2 = 17.0

# TAIL
riser(mtt.strip_x[1], [mtt.at("TAIL")], Y_TAIL)
riser(37.4, [pair.reach("TAIL", 37.4)], Y_TAIL)
hwire("m4", Y_TAIL, mtt.strip_x[1], 37.4)

# FIRST STAGE
# X stays on short risers between the pair, the mirror, XM2's gate and the MZ well.
riser(36.0, [pair.reach("D", 36.0), m3.at("D"), m3.at("gate:D")])
riser(32.6, [pair.reach("X", 32.45), m2.reach("gate:X", 32.75)])
vwire("m3", 32.6, pair.at("X"), TIE_X, 0.3)
riser(m3.strip_x[2], [pair.at("X"), m3.at("X")])  # straight down, not along the mirror's D track
stack(32.6, TIE_X, "via1", "via2")

# SECOND STAGE AND MILLER CAPACITOR
CC_X, CC_Y, CC_SIZE = 8.0, 18.8, 16.3
place("cmim", CC_X, CC_Y, w=f"{CC_SIZE}u", l=f"{CC_SIZE}u")
out_x, out_y = 23.5, 17.7
rect("m5", out_x - 0.4, out_y - 0.3, out_x + 0.4, CC_Y - 0.3)
stack(out_x, out_y, "via3", "via4")
riser(out_x, [mst.reach("OUT", out_x), m2.reach("OUT", out_x)])
vwire("m3", out_x, mst.at("OUT"), out_y, 0.3)
label("m3", "AMP", out_x, 10.0)

z_x, z_y = 27.5, 19.95
rect("tm1", CC_X + CC_SIZE, z_y - 0.95, z_x + 1.0, z_y + 0.95)
square("tv1", z_x, z_y, 0.42)
square("m5", z_x, z_y, 0.8)
stack(z_x, z_y, "via3", "via4")
mz1.reach("Z", mz2.strip_x[0])
riser(z_x, [mz1.reach("Z", z_x)])
vwire("m3", z_x, mz1.at("Z"), z_y, 0.3)

# REPLICA AND VRZ
riser(mr2.strip_x[1], [mr2.at("A"), mr2.at("gate:A")], Y_A)
riser(36.9, [], Y_A)
vwire("m3", 36.9, Y_A, TIE_A, 0.3)
stack(36.9, TIE_A, "via1", "via2")
hwire("m4", Y_A, mr2.strip_x[1], 36.9)

riser(mrst.strip_x[1], [mrst.at("VRZ")], Y_VRZ)
riser(mtp.strip_x[1], [mtn.at("VRZ"), mtp.at("VRZ")], Y_VRZ)
riser(mz1.strip_x[0], [mz1.at("gate:VRZ")], Y_VRZ)
riser(35.0, [mrz.reach("VRZ", 34.9), mrz.reach("gate:VRZ", 34.9)], Y_VRZ)
hwire("m4", Y_VRZ, mrst.strip_x[1], 35.0)
label("m3", "VRZ", mrst.strip_x[1], 12.0)

vrz2 = mtp.reach("VRZ2", moff.strip_x[0])
riser(9.4, [mtn.reach("VRZ2", 9.4), vrz2], Y_VRZ2)
riser(mz2.strip_x[0], [mz2.at("gate:VRZ2")], Y_VRZ2)
hwire("m4", Y_VRZ2, 9.4, mz2.strip_x[0])

# TEST CONTROLS
riser(10.0, [mtn.reach("gate:TESTB", 10.1), moff.reach("gate:TESTB", 10.1)])
label("m3", "TESTB", 10.0, 8.5)
test_y = mtp.reach("gate:TEST", 7.3)
label("m2", "TEST", 7.3, test_y)

# BIAS PORTS
label("m2", "IBIAS", msib.strip_x[0], msib.at("IBIAS"))
label("m3", "NB", 4.7, 6.0)
label("m2", "VCM", pair.strip_x[2], pair.at("gate:VCM"))

# RESET SWITCH
riser(42.9, [mn.reach("gate:RST", 42.9), mpd.reach("gate:RST", 42.9)])  # kept 1.3 um from the COL riser
riser(46.7, [mnd.reach("gate:RSTB", 46.85), mp.reach("gate:RSTB", 46.85)])
label("m3", "RST", 42.9, 8.0)
label("m3", "RSTB", 46.7, 8.0)
col_x = 44.2
riser(col_x, [mn.reach("COL", mnd.strip_x[1]), pair.reach("gate:COL", 44.3), mpd.reach("COL", mp.strip_x[0])], Y_COL)
vout_x = 47.4
riser(vout_x, [mn.reach("VOUT", mparkn.strip_x[0]), mp.reach("VOUT", mparkp.strip_x[0])], Y_VOUT)
label("m3", "VOUT", vout_x, 8.0)

# SLEEP SWITCHES
# SLEEP crosses the core on Metal4 below the first-stage risers and SLEEPB above the mirror, so
# neither runs along X.
Y_SLEEP = 9.6
Y_SLEEPB = 14.5
sleep_x = 2.1
park_gate_x = 48.3
riser(sleep_x, [msnb.reach("gate:SLEEP", sleep_x), msib.reach("gate:SLEEP", sleep_x)], Y_SLEEP)
riser(park_gate_x, [mparkn.reach("gate:SLEEP", park_gate_x)], Y_SLEEP)
hwire("m4", Y_SLEEP, sleep_x, park_gate_x)
label("m3", "SLEEP", sleep_x, 7.0)

# D's pull-up lands on the mirror's gate contact below it.
msd = pmos(33.2, 14.2, 0.15, 0.13, 1, ["D", "VDD"], {"D": ("tap", m3.at("gate:D")), "VDD": vdd_route},
           [("SLEEPB", [0], "t", [0], 0)])
rect("psd", msd.x - 0.18, ROW_P + 1.2, msd.right + 0.18, msd.y)  # joins the mirror's implant
riser(msd.strip_x[0], [msd.at("gate:SLEEPB")], Y_SLEEPB)
riser(park_gate_x, [mparkp.reach("gate:SLEEPB", park_gate_x)], Y_SLEEPB)
hwire("m4", Y_SLEEPB, msd.strip_x[0], park_gate_x)
label("m3", "SLEEPB", park_gate_x, 14.0)

# X's pull-up has the minimum size, because its drain counts in C1. Its strip rises straight to
# XM2's gate track and its gate bar lies below it, so X gets no wire of its own.
msx = pmos(31.93, ROW_P, 0.15, 0.13, 1, ["VDD", "X"], {"VDD": vdd_route, "X": ("tap", m2.at("gate:X"))},
           [("SLEEPB", [0], "b", [0], 0.05)])
rect("psd", m2.right, ROW_P - 0.3, m3.x, ROW_P + 1.3)  # one implant from XM2 to the mirror
via("via1", msx.strip_x[1], m2.at("gate:X"))
riser(31.0, [msx.reach("gate:SLEEPB", 31.0)], Y_SLEEPB)
hwire("m4", Y_SLEEPB, 31.0, msd.strip_x[0])

# PARK SWITCH
Y_VCM = 2.25
vcm_x, park_vcm_x = 40.5, 49.1
riser(vcm_x, [pair.reach("gate:VCM", vcm_x)], Y_VCM)
riser(park_vcm_x, [mparkn.reach("VCM", park_vcm_x), mparkp.reach("VCM", park_vcm_x)], Y_VCM)
hwire("m4", Y_VCM, vcm_x, park_vcm_x)

# FEEDBACK CAPACITOR ARRAY
# Units of 2 x 2 um, rows 1 to 6 and columns 1 to 8, inside a ring of dummies. Every um of COL
# TopMetal1 over VOUT Metal5 adds to Cf, so the units of a row sit at the MIM spacing and share
# one bottom plate, the rows are joined only through the dummy columns, and the row strips meet
# one TopMetal1 comb with a single TopVia2 to the column line.
# The first unit of row 5 joins the dummy ring, so 47 units carry the feedback. The wiring between
# COL and VOUT adds about 2.5 units to Cf and the column line over each row unit's plate about 3.5 %
# to the row units, so 47 units give the step of 48 (column 2 sits 2.95 um from column 1 to keep
# the TopMetal1 space to that dummy's contact).
TRIMMED_ROWS = (5,)
ARRAY_X, ARRAY_Y = 50.5, 0.0
COLUMN_X = [0.0, 2.95, 5.9] + [5.9 + 2.6 * i for i in range(1, 7)] + [5.9 + 2.6 * 6 + 2.95]
ROW_Y = [3.45 * i for i in range(8)]
for row, y in enumerate(ROW_Y):
    for x in COLUMN_X:
        place("cmim", ARRAY_X + x, ARRAY_Y + y, w="2u", l="2u")
    rect("m5", ARRAY_X - 0.6, ARRAY_Y + y - 0.6, ARRAY_X + COLUMN_X[-1] + 2.6, ARRAY_Y + y + 2.6)
for y in ROW_Y[:-1]:
    for x in (COLUMN_X[0], COLUMN_X[-1]):
        rect("m5", ARRAY_X + x, ARRAY_Y + y + 2.5, ARRAY_X + x + 2.0, ARRAY_Y + y + 3.0)

centre_x = [ARRAY_X + x + 1.0 for x in COLUMN_X]
centre_y = [ARRAY_Y + y + 1.0 for y in ROW_Y]
for row in range(1, 7):
    first = 2 if row in TRIMMED_ROWS else 1
    rect("tm1", centre_x[first] - 0.63, centre_y[row] - 0.82, centre_x[8] + 0.63, centre_y[row] + 0.82)
comb_x = centre_x[3]
rect("tm1", comb_x - 0.82, centre_y[1], comb_x + 0.82, centre_y[6])
square("tm1", comb_x, centre_y[1], 1.9)
square("tv2", comb_x, centre_y[1], 0.9)

# DUMMY RING
# The dummies' top plates form a TopMetal1 ring that grows outward from their contacts, and it
# drops onto the bottom plates through one TopVia1 1 um outside the MIMs.
left, right, bottom, upper = centre_x[0], centre_x[9], centre_y[0], centre_y[7]
rect("tm1", left - 1.01, bottom - 1.01, right + 1.01, bottom + 0.63)
rect("tm1", left - 1.01, upper - 0.63, right + 1.01, upper + 1.01)
rect("tm1", left - 1.01, bottom - 1.01, left + 0.63, upper + 1.01)
rect("tm1", right - 0.63, bottom - 1.01, right + 1.01, upper + 1.01)
for row in TRIMMED_ROWS:
    rect("tm1", left + 0.63, centre_y[row] - 0.82, centre_x[1] + 0.63, centre_y[row] + 0.82)
ring_x, ring_y = ARRAY_X - 1.0, centre_y[3]
rect("tm1", ring_x - 0.82, ring_y - 0.82, left, ring_y + 0.82)
rect("m5", ring_x - 0.31, ring_y - 0.31, ARRAY_X, ring_y + 0.31)
square("tv1", ring_x, ring_y, 0.42)

# COLUMN LINE DOWN TO THE PAIR AND THE SWITCH
col_stack = 45.5
hwire("m4", Y_COL, col_x, col_stack)
via("via4", col_stack, Y_COL)
square("m5", col_stack, Y_COL, 0.62)
square("tv1", col_stack, Y_COL, 0.42)
square("tm1", col_stack, Y_COL, 1.9)
square("tv2", col_stack, Y_COL, 0.9)
rect("tm2", col_stack - 1.0, min(Y_COL, centre_y[1]) - 1.0, comb_x + 1.0, max(Y_COL, centre_y[1]) + 1.0)
label("tm2", "COL", comb_x, centre_y[1])

# VOUT TO THE BOTTOM PLATES
vout_tab = ARRAY_X - 1.7
hwire("m4", Y_VOUT, vout_x, vout_tab)
rect("m5", vout_tab - 0.3, Y_VOUT - 0.5, ARRAY_X, Y_VOUT + 0.5)
via("via4", vout_tab, Y_VOUT)

# SUPPLY PORTS
label("m1", "VDD", 20.0, TIE_VDD)
label("m1", "VSS", 20.0, TIE_VSS)

write(OUTPUT)
