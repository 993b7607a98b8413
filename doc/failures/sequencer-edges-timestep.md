# Time step too small at the logic's edges with the test sequencer

The test sequencer took column_ctrl from 47 cells (6 registers) to 141 cells (20 registers, 1292 transistors). With it, the column and testmode benches stopped with "timestep too small" far more often than before, at tt too. Every stop fell on an edge that the bench drives (a write input, CLK, EVAL falling in test mode) or in the supply ramp as VDD passed 0.25 to 0.4 V. ngspice names the node with the worst Newton update, which was VCM, IBIAS, the bias mirror's reference or a node of the sequencer's evaluation counter, so the named node says little.

The stop instants are fixed by the deck. The same deck stopped at the same instant with the Sparse and KLU solvers, with 10, 50, 100 or 200 Newton iterations a time point (itl4), with iteration-count step control (lvltim = 1), with gmin raised to 1e-10, and with the kit's 55 mOhm series resistor taken out of cap_cmim. Any change to the netlist, the stimulus or the step limit moved the stops to other corners and edges. Scratch runs, each of the ten column and testmode decks (`signoff sim signoff/column.toml column|testmode --corner C`, extracted core, or copies of their run.sp):

| change | stopped | ran through |
|---|---|---|
| as before (0.2 us ramp, steps of at most 50 ns) | column tt at 6.0003 us, testmode ss_cold at 74 ns | testmode tt (21 CPU-minutes) |
| 1 us ramp, 1 TOhm on every node (rshunt), 200 ns steps | six of ten in the ramp, testmode ff_hot at 189 us | column ff_hot and sf_hot, testmode sf_hot |
| start from the operating point, 200 ns steps | the operating point at ss_cold (both) and fs_cold (column), testmode ff_hot at 183.6 us and fs_cold at 177 us | column tt, ff_hot, sf_hot, testmode tt, sf_hot |
| the same with rshunt = 1e12 | testmode tt at 315.6 us | column tt and ss_cold, testmode ss_cold |
| the same with rshunt = 1e13 and reltol = 1e-3 | column tt, fs_cold, testmode at every corner, all at clock or input edges | column ss_cold, ff_hot, sf_hot |
| the same with 1 kOhm in series with every bench input | column fs_cold and sf_hot, testmode tt, ff_hot and sf_hot | |
| ramps of 0.3, 0.5, 1.5, 2, 2.5 and 3 us (first 5 us only) | two to six of ten in the ramp, fs_cold in every set | |
| 2 us ramp with the bias mirror's reference leg on VDD and its current rising with the supply | all ten in the ramp at 0.38 to 0.68 us | |
| operating point, 200 ns steps, rshunt = 1e12 in the column bench only | | column at all five corners |
| the same with rshunt = 1e12 in the testmode bench | testmode tt at 315.6 us, ff_hot at 176.6 us | |
| operating point, steps of at most 100 ns, testmode | tt at 227.6 us, ff_hot at 191.6 us, sf_hot at 235.6 us | |

We keep the start from the operating point and steps of at most 200 ns for both benches, and rshunt = 1e12 in the column bench, which lets its operating point converge at ss_cold. The testmode bench still stops at ss_cold (operating point), ff_hot and fs_cold; its rows there are open in `signoff/pending` with the figures of the other corners.

The drift of VOUT that we first put on the start from the operating point came from the bench's rshunt; see the
note "VOUT drift from a simulator leak on the column line".

Fix: the long benches no longer put the logic's transistors in the Newton system. The column and testmode benches
run column_ctrl's gate-level netlist in Icarus through ngspice's d_cosim (`benches/column_ctrl_cosim.sp`), with
adc_bridge inputs at half the supply and each output driven through a kit buffer. Both start from a 0.2 us supply
ramp with each cell powered up into a seeded state, with gmin at 1e-15 and no shunts, and the testmode bench writes
its weights through the write port. Both ran through at all five corners, in 5.5 to 6.4 minutes a corner in the
clean-clone CI run named in the README (extracted core), and no testmode row is open any more. The gates themselves stay in one short
transistor bench, logic_spice (two rows, the write driver, the core and the mux), which ran through from a supply
ramp at all five corners in the same run.
