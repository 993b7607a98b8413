# Wordline racing the write registers

abc placed CLK three gates from the wordline (an inverter, a NAND4 and a NOR2), so at tt WL5 fell only 19 ps (scratch transient of column_ctrl.sp, kit transistors) before the address and DIN registers changed on the same rising edge. A slow wordline could then write the next row's data into the old row.

Fix: each row's final gate is its own module (a NOR3 with CLK as one input), kept through mapping and flattened after it, so CLK drives that gate directly. In the same transient the margin from wordline fall to register change is 140 ps at tt, 102 ps at ff_hot and 227 ps at ss_cold. Marking the decoded nets `keep` did not help, because abc rebuilt the wordlines from the register outputs anyway.
