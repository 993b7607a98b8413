# Time step too small at VCM with the extracted core

With the core's extracted netlist in place of its schematic, the column bench at tt stopped with "timestep too small" at node vcm, 0.3 ns after the bench's write inputs changed at 15 us (`signoff sim signoff/column.toml column --corner tt`, extracted core, gear integration). VOUT sat quietly at 0.7497 V. In the extraction VCM carries only the pair's gate and a few femtofarads of coupling to the switching nets of the core, and the bench fed it from an ideal source through 10 kOhm, so the node had almost no capacitance of its own.

Tried and not taken:
- 50 fF of wire load on VCM at the top level moved the stop to 18 us, the next write edge.
- Removing every extracted coupling capacitor let the run through, but that throws the extraction away. Removing only those on VCM did not help.
- Trapezoidal integration ran tt, sf_hot and fs_cold through, but stopped at ff_hot at 196 us (node eval) and at ss_cold during the ramp.

Fix: the benches model the chip's VCM reference as 10 kOhm with 1 pF of decoupling (a cap_cmim in every transient bench), as a shared reference line would have. With gear integration the column bench then ran through at tt, ff_hot, sf_hot and fs_cold (`signoff sim signoff/column.toml column --corner C`, extracted core). ss_cold still stopped at 74 ns, during the supply ramp, at the bias mirror's reference node, which is the subject of "Time step too small at the bias pin".

The reference node then became the weak point. With its leg on a supply of its own and a constant 250 nA, the column bench still stopped at ss_cold 74 ns into the ramp (node xbias.ref) and at fs_cold at 16 us. From then on every change moved the stops to other corners, instants and nodes, always at an edge of the bench (the ramp, a write input, CLK or WE). ngspice names the first node that fails its convergence test, so the named node says little. Scratch runs of the column and testmode decks, extracted core (`signoff sim signoff/column.toml column|testmode --corner C` in copies of the project):

| change | stopped | ran through |
|---|---|---|
| abstol = 1e-10 | column ss_cold at 74 ns | column fs_cold |
| reltol = 1e-3 | column fs_cold at 44 ns | column ss_cold, but with 5 wrong weights |
| vntol = 1e-4 | column ss_cold at 74 ns, testmode fs_cold at 203 us | column fs_cold |
| steps of at most 20 ns | column fs_cold at 8 us | |
| steps of at most 5 ns | column ff_hot at 198.1 us, testmode tt at 254.25 us | the other eight runs |
| 5 ns steps and 1 pF on IBIAS | the same two, at the same instants | |
| 5 ns steps, backward Euler (maxord = 1) | testmode tt at 283 us | |
| 1 pF on IBIAS and on the mirror's gate line | column and testmode at ss_cold, 74 ns | the other eight runs |
| the same, breakpoints every 5 ns through the ramp | column ss_cold at 20 us | |

We keep gear integration with 1 pF on VCM, on IBIAS and on the mirror's gate line, as a chip's references would have, and no step limit, which keeps the column and testmode benches at about 5 minutes a corner. The stop at ss_cold, 74 ns into the ramp, is not cured: the column and testmode rows at ss_cold are open in `signoff/pending`. The last decks that ran through at ss_cold (5 ns steps, without the two bias capacitors) read no count or weight error, 22.34 mV per count and INL of 0.0002 LSB in the column bench, and 0.019 LSB test-mode error and 0.00004 LSB recovery in the testmode bench.

The test sequencer brought new stops at the logic's edges; the note "Time step too small at the logic's edges with the test sequencer" carries on from here.

Closed with the co-simulated logic: with column_ctrl in Icarus through d_cosim, the column and testmode benches run
from the same 0.2 us ramp through at ss_cold and at every other corner, and neither stops in the ramp (note "Time
step too small at the logic's edges with the test sequencer").
