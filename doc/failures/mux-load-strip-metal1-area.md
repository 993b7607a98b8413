# Metal1 area at the follower loads' strips

The follower loads are 0.15 um wide, so the kit's PCell gives each of their source and drain strips only 0.16 x 0.26 um of Metal1. A via landing of 0.29 um on such a strip left 0.087 um2 of Metal1, under M1.d (0.09 um2), and the kit's DRC deck flagged all four strips of the first drawing of the mux (`signoff run signoff/test_mux.toml --only drc,lvs,pex`).

Fix: `layout/test_mux.py` puts a 0.30 x 0.32 um Metal1 pad on each load strip under its via, as on the gate contacts. The same check then passed.
