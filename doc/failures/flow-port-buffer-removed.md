# Port buffer removed by global placement

PRE_N and WEN carry one signal. The flow's synthesis gives WEN a buffer, but global placement removed it (3_3_place_gp.log of flow/run.sh, "Removed 1 buffers"), and the final netlist held `assign wen = pre_n`. The two pins then share one net, which the logic's SPICE subcircuit can't express (rtl/netlist_spice.py refuses it) and which the column's LVS would see as a short between the write driver's PRE_N and WEN.

Fix: the floorplan step marks the nets on both sides of every buffer between two ports as do-not-touch (flow/io.tcl), so the buffer stays. Marking the buffer itself kept it too, but the flow's supply connection skips a do-not-touch instance (ODB-0383), which would have left the buffer's VDD and VSS pins off the grid.
