import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import reports

# The kit's text layers
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

# The flow's layout names each supply once, in the middle of one strap. The column's top level finds a block's ports
# by their labels, so every strap is named at the die's bottom edge as well. routed (the DEF), source and output (the
# GDS before and after) are given with klayout's -rd.
with open(routed) as final_def:
    labels = reports.strap_labels(*reports.read_pins(final_def.read()))
if not labels:
    raise reports.ReportError(f"{routed} holds no supply strap from the bottom edge to the top")

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
for net, layer, x, y in labels:
    top.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(pya.DText(net, x, y))
layout.write(output)
