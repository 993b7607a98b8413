# Sixteen rows written at once in the array bench

The first array bench wrote every row in one step: BL low, BLB high and all 16 wordlines high together, each line
from a kit buffer. On the schematic array at tt (`signoff sim signoff/rows.toml array --corner tt --schematic`)
the wordlines rose but the bitlines did not hold. BL fell to
0.09 V as it should, and BLB, which had to stay high, fell to 0.43 V, because every cell storing a zero pulled it
down through its access device and the buffer's PMOS could not source 16 cells' read current. No cell was written
to one, every unit's charge read about 1e-19 C, and the injection unit, which needs no write, read 7.5 fC.

A column never writes more than one row a clock, so the bench was wrong, not the array. Fix: the array bench
writes one row at a time, 0.2 us of wordline every 0.3 us, as column_ctrl does, and every row then reads its
unit's charge.
