# Time step too small at the bias pin

With the supplies ramped over 0.2 us, ngspice stopped with "timestep too small" at node IBIAS in the column bench at fs_cold and the testmode bench at ss_cold (whole `signoff run`, schematic). The bench's current source drove the bias diode directly, so the node carried almost no capacitance. Ramping the current with the supplies moved the failure but did not cure it: the next whole run stopped at IBIAS on a clock edge at 11 us at fs_cold, and during the ramp at ff_hot in the testmode bench.

Fix: the top level carries the estimated wire load of the shared bias line, 50 fF for about 500 um, and the bench's bias current rises with the supplies as an on-chip reference would. Both failing cases then ran through (`signoff sim signoff/column.toml column --corner fs_cold` and `testmode --corner ff_hot`, schematic).

The whole CI run after that stopped once more at IBIAS, in the testmode bench at fs_cold at 184 us, where the tester's write inputs move. A 1 TOhm shunt from every node to ground (`.option rshunt=1e12`) let that deck through, but the next whole run stopped at VCM in the column bench at tt, 14 us in, again on a write, and at IBIAS in the testmode bench at fs_cold. Raising itl4 to 100 (testmode deck) or gmin to 1e-10 (column deck) left the failure where it was, and trapezoidal integration only moved the testmode failure to 214 us.

Fix: the three long transient benches set Newton's voltage tolerance to 10 uV (`.option vntol=1e-5`, default 1 uV). Both failing decks then ran through the failing instants (scratch reruns, schematic). The tolerance is far below the 2 mV settling limit and the 25 mV step that the benches judge. abstol = 1e-10 and chgtol = 1e-13 cured them too, but they loosen the current and charge control on nanoampere nodes, so they were not taken.

This fix is fragile. Moving the supply lines of the mismatch deck into a shared include, which only reorders the netlist, made one mismatch sample at ss_cold stop at IBIAS 64 ns into the ramp (whole CI run, schematic). Starting the bias current after the ramp did not help. A 1 TOhm shunt on every node let that sample through but moved its offset from 1.58 mV to 2.74 mV. 0.1 fF on every node (`.option cshunt=1e-16`) let it through too, but the next whole CI run then stopped during the ramp in the column bench at fs_cold (IBIAS, 48 ns) and the testmode bench at ff_hot (VCM, 36 ns). Both changes were taken back, and the decks stay as in the last whole run that passed. The start-up of the transient benches is an open item.
