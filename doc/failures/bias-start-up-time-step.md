# Time step too small at the bias pin

With the supplies ramped over 0.2 us, ngspice stopped with "timestep too small" at node IBIAS in the column bench at fs_cold and the testmode bench at ss_cold (whole `signoff run`, schematic). The bench's current source drove the bias diode directly, so the node carried almost no capacitance. Ramping the current with the supplies moved the failure but did not cure it: the next whole run stopped at IBIAS on a clock edge at 11 us at fs_cold, and during the ramp at ff_hot in the testmode bench.

Fix: the top level carries the estimated wire load of the shared bias line, 50 fF for about 500 um, and the bench's bias current rises with the supplies as an on-chip reference would. Both failing cases then ran through (`signoff sim signoff/column.toml column --corner fs_cold` and `testmode --corner ff_hot`, schematic).

The whole CI run after that stopped once more at IBIAS, in the testmode bench at fs_cold at 184 us, where the tester's write inputs move. A 1 TOhm shunt from every node to ground (`.option rshunt=1e12`) let that deck through, but the next whole run stopped at VCM in the column bench at tt, 14 us in, again on a write, and at IBIAS in the testmode bench at fs_cold. Raising itl4 to 100 (testmode deck) or gmin to 1e-10 (column deck) left the failure where it was, and trapezoidal integration only moved the testmode failure to 214 us.

Fix: the three long transient benches set Newton's voltage tolerance to 10 uV (`.option vntol=1e-5`, default 1 uV). Both failing decks then ran through the failing instants (scratch reruns, schematic). The tolerance is far below the 2 mV settling limit and the 25 mV step that the benches judge. abstol = 1e-10 and chgtol = 1e-13 cured them too, but they loosen the current and charge control on nanoampere nodes, so they were not taken.

With the supplies moved into one include for the three benches, which reorders the mismatch deck, one mismatch sample at ss_cold stopped at IBIAS 64 ns into the ramp (whole CI run, schematic). Starting the bias current only after the ramp did not help, so the current source is not the cause. A 1 TOhm shunt on every node let it through but moved that sample's offset from 1.58 mV to 2.74 mV, so it was not taken. A 0.5 us ramp let it through too, but it brings back the risk of power-up charge leaking away at ff_hot.

Fix: the benches also put 0.1 fF from every node to ground (`.option cshunt=1e-16`), far below any real node's wiring. The failing sample then ran through with an offset of 1.58 mV, as with the 0.5 us ramp (scratch reruns, schematic).
