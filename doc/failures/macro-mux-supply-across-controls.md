# The mux's supply shorted SLEEPB to VDD

LVS of the first macro drawing found SLEEPB on VDD: the three PMOS gates that SLEEPB drives in the core were on
the supply, and the schematic's SLEEPB had no net to match (`signoff run` of a trial configuration whose schematic
held the core, the array and the mux, with column_ctrl and the write driver drawn as pins alone). The mux's VDD
rose from its strip to the upper VDD strap on Metal5, and the core's control lines cross the mux on Metal5 on their
way to column_ctrl. The mux is 13 um high, so SLEEPB's line, the highest, ran over its top and through the riser.

Fix: both of the mux's supplies rise on Metal4, under the control lines.
