# Time step too small at the bias pin

With the supplies ramped over 0.2 us, ngspice stopped with "timestep too small" at node IBIAS in the column bench at fs_cold and the testmode bench at ss_cold (whole `signoff run`, schematic). The bench's current source drove the bias diode directly, so the node carried almost no capacitance. Ramping the current with the supplies moved the failure but did not cure it: the next whole run stopped at IBIAS on a clock edge at 11 us at fs_cold, and during the ramp at ff_hot in the testmode bench.

Fix: the top level carries the estimated wire load of the shared bias line, 50 fF for about 500 um, and the bench's bias current rises with the supplies as an on-chip reference would. Both failing cases then ran through (`signoff sim signoff/column.toml column --corner fs_cold` and `testmode --corner ff_hot`, schematic).

The whole CI run after that stopped once more at IBIAS, in the testmode bench at fs_cold at 184 us, where the tester's write inputs move. Raising itl4 to 100 did not help. A 1 TOhm shunt from every node to ground (`.option rshunt=1e12`) in the three long transient benches did, in a rerun of that deck to 190 us. The shunt draws 1 pA per volt, far below any leakage that the benches measure.
