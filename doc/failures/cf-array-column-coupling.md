# Column line coupled to VOUT in the Cf array

The first drawing of the Cf array put the units on a 3.6 um pitch in both directions over one Metal5 sheet, joined the row strips with a TopMetal2 spine that had a TopVia2 on every row, and tied the dummies' top plates through a TopMetal1 ring next to the strips. Magic extracted 26.9 fF between COL and VOUT (`signoff extract signoff/core.toml core`, extracted layout). That capacitance sits in parallel with Cf (48 units, about 300 fF), so it lowers the step per count by about 8%.

Most of it is TopMetal1 of COL over or beside VOUT metal: the strips crossing the Metal5 between units, and the strips' edges facing the dummy ring. Scratch extractions with the same tool gave 0.08 fF for a lone kit unit, whose own contact square couples to the Metal5 margin around it, and 1.97 fF against 1.13 fF for a row of eight units with a strip at 3.6 um and at 2.6 um pitch.

Fix: the units of a row sit at the MIM spacing (2.6 um pitch) on one bottom plate per row, the rows are joined only through the dummy columns, the strips meet one TopMetal1 comb with a single TopVia2, and the dummy ring grows outward from its contacts. The extracted coupling fell to 16.1 fF. An extraction of the array alone gave 14.6 fF, and 10.2 fF with the dummies' top plates left open, so about 4 fF is the strips against the ring and about 4 fF is the 48 units' own contact squares.

The remaining 16 fF is still about 5% of Cf. A copy of the column deck with this core read 23.75 mV per count at tt and missed 7 counts by more than 0.5 LSB, against 25.01 mV and no misses with the schematic core. About half of the coupling is the units' own contact squares and the dummy ring, so the layout alone can't remove it.

Fix: Cf is counted with its wiring. The first unit of rows 3 and 4 joins the dummy ring, so the array holds 46 units (about 293 fF) and the wiring adds about 16 fF, close to the 48 units of the schematic. Column 2 moved out by 0.35 um to keep the TopMetal1 space to the two new dummies' contacts. The extracted coupling is 16.2 fF, and the column bench at tt reads 24.72 mV per count with no count error (`signoff sim signoff/column.toml column --corner tt`, extracted core). The step is 1.1% under VDD/48 and inside the specification's 24.5 to 25.5 mV, and the row units' own wiring, once drawn, will add to Cu and lift it.

The 1.1% stays in the mismatch bench. In the CI run of 2026-12-25 after the VCM decoupling went into every transient bench (`.ci/run` on a clean clone, extracted core) the gain error under mismatch, mean and three sigma, spans -1.67 to -0.57% at tt, -1.26 to -0.15% at ss_cold and -2.17 to -1.08% at ff_hot, where the MIM sits at its bcs value and the wiring counts for more. ff_hot misses the project's 2% row by 0.17% (0.07% in the run before, with other mismatch draws), and the row is open in `signoff/pending`. One unit less (45) would move every band up by 2.2%, to about +2.0% at ss_cold, so the next step is a finer trim: a smaller trim unit in the array, or the dummy ring's top plates moved off VOUT, which the array-only extraction puts at about 4 fF.

Third attempt, the finer trim: the first unit of row 5 is drawn 1.4 um square, centred on its grid position, which takes about 3 fF (1%) off Cf. The core still passes the kit's DRC deck and LVS (`signoff run signoff/core.toml`). The column bench at tt reads 24.97 mV per count (`signoff sim signoff/column.toml column --corner tt`, extracted core), and the gain error under mismatch, mean and three sigma over 30 samples, spans -0.68 to +0.43% at tt, -0.25 to +0.87% at ss_cold, -1.19 to -0.09% at ff_hot, -0.70 to +0.41% at sf_hot and -0.66 to +0.45% at fs_cold (`signoff sim signoff/column.toml mismatch --corner C`, extracted core). The row is met at every corner.
