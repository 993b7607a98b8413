# ACT fed through under the row unit

For the macro each ACT line runs on from the end of its plate switch (x = 5.3 um) to the array's right edge
(x = 10.2 um) on the same Metal2 track. The plate's hop to its stack used that track, so it moved down to the
wordline's level. With the line bare the array bench read a zero row's coupling of 0.0023 LSB at tt and 0.0026 LSB
at ff_hot, against 0.0012 and 0.0013 LSB before (`signoff run signoff/rows.toml`, extracted array). Magic gave
14.5 aF from ACT7 to COL against 7.8 aF (`signoff extract signoff/rows.toml row_array`).

The line passes under its own unit's Metal5 bottom plate, which covers it wherever COL is above, so the added
charge is the extraction's fringe. Scratch extractions with the TopVia2 removed, so that the spine and each unit's
top plate come out as separate nets, put 3.1 aF on the spine and 6.4 aF on the unit's own MIM top plate (4.1 aF
before the change). A grounded Metal3 or Metal4 sheet under the whole unit left both unchanged, and a Metal3 strip
over the line took 1 aF off: Magic couples Metal2 to the MIM layer without counting the bottom plate between them.
Grounded Metal2 strips beside the line end the fringe from its edges to the spine.

Fix: a VSS strip on Metal2 on each side of the fed-through part, tied to the plate switch's source and to each
other at the right edge. Magic then gave 12.8 aF, and the array bench read 0.0020 LSB at tt, 0.0018 at ss_cold and
0.0022 at ff_hot, 23 times under the row's 0.05 LSB. The unit's charge on COL moved by 0.01% (6.550 fF at tt), so
the core's Cf trim stands.
