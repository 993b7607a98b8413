# Timestep too small in the logic check

The first transistor check of column_ctrl stopped with "timestep too small" at the clock driver's internal node, where four inputs switched at the same instant as the clock edge (Gear, reltol 1e-4, scratch transient of column_ctrl.sp at tt, kit transistors).

Fix: bench inputs never move on a clock edge. In the column benches they move 50 ns before the rising edge, as from a registered source on the chip.
