# The kit's MIM unit fails TopMetal1 width on its own

The cmim PCell draws its top plate's contact pad on TopMetal1 only 1.26 um wide, under TopMetal1's minimum width
of 1.64 um (TM1.a), and at 2.5 um of length the pad reaches 10 nm past the MIM. In the Cf array the row strips
cover the pads, so the rule never showed. In the row array each unit stands alone, and the kit's DRC deck flagged
every pad of the first drawing (`signoff run signoff/rows.toml --only drc`).

Fix: `layout/rows.py` covers each pad whole, a 1.9 um TopMetal1 square on the COL units, inside the MIM, under the
TopVia2 to the spine, and the TopMetal1 tab on the dummies. The array passes the kit's DRC deck with units of 2.0 um
(the CI run named in the README) and of 2.5 um length (the same check on a copy with the long unit).
