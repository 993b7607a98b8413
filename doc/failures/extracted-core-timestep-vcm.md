# Time step too small at VCM with the extracted core

With the core's extracted netlist in place of its schematic, the column bench at tt stopped with "timestep too small" at node vcm, 0.3 ns after the bench's write inputs changed at 15 us (`signoff sim signoff/column.toml column --corner tt`, extracted core, gear integration). VOUT sat quietly at 0.7497 V. In the extraction VCM carries only the pair's gate and a few femtofarads of coupling to the switching nets of the core, and the bench fed it from an ideal source through 10 kOhm, so the node had almost no capacitance of its own.

Tried and not taken:
- 50 fF of wire load on VCM at the top level moved the stop to 18 us, the next write edge.
- Removing every extracted coupling capacitor let the run through, but that throws the extraction away. Removing only those on VCM did not help.
- Trapezoidal integration ran tt, sf_hot and fs_cold through, but stopped at ff_hot at 196 us (node eval) and at ss_cold during the ramp.

Fix: the benches model the chip's VCM reference as 10 kOhm with 1 pF of decoupling (a cap_cmim in the column fixture), as a shared reference line would have. With gear integration the column bench then ran through at tt, ff_hot, sf_hot and fs_cold (`signoff sim signoff/column.toml column --corner C`, extracted core). ss_cold still stopped at 74 ns, during the supply ramp, at the bias mirror's reference node, which is the subject of "Time step too small at the bias pin".
