# Time step too small at the bias pin

With the supplies ramped over 0.2 us, ngspice stopped with "timestep too small" at node IBIAS in the column bench at fs_cold and the testmode bench at ss_cold (whole `signoff run`, schematic). The bench's current source drove the bias diode directly, so the node carried almost no capacitance. Ramping the current with the supplies moved the failure but did not cure it: the next whole run stopped at IBIAS on a clock edge at 11 us at fs_cold, and during the ramp at ff_hot in the testmode bench.

Fix: the top level carries the estimated wire load of the shared bias line, 50 fF for about 500 um, and the bench's bias current rises with the supplies as an on-chip reference would. Both failing cases then ran through (`signoff sim signoff/column.toml column --corner fs_cold` and `testmode --corner ff_hot`, schematic).

The whole CI run after that stopped once more at IBIAS, in the testmode bench at fs_cold at 184 us, where the tester's write inputs move. A 1 TOhm shunt from every node to ground (`.option rshunt=1e12`) let that deck through, but the next whole run stopped at VCM in the column bench at tt, 14 us in, again on a write, and at IBIAS in the testmode bench at fs_cold. Raising itl4 to 100 (testmode deck) or gmin to 1e-10 (column deck) left the failure where it was, and trapezoidal integration only moved the testmode failure to 214 us.

Fix: the three long transient benches set Newton's voltage tolerance to 10 uV (`.option vntol=1e-5`, default 1 uV). Both failing decks then ran through the failing instants (scratch reruns, schematic). The tolerance is far below the 2 mV settling limit and the 25 mV step that the benches judge. abstol = 1e-10 and chgtol = 1e-13 cured them too, but they loosen the current and charge control on nanoampere nodes, so they were not taken.

This fix is fragile. Moving the supply lines of the mismatch deck into a shared include, which only reorders the netlist, made one mismatch sample at ss_cold stop at IBIAS 64 ns into the ramp (whole CI run, schematic). Starting the bias current after the ramp did not help. A 1 TOhm shunt on every node let that sample through but moved its offset from 1.58 mV to 2.74 mV. 0.1 fF on every node (`.option cshunt=1e-16`) let it through too, but the next whole CI run then stopped during the ramp in the column bench at fs_cold (IBIAS, 48 ns) and the testmode bench at ff_hot (VCM, 36 ns). Both changes were taken back, and the decks stay as in the last whole run that passed. The start-up of the transient benches is an open item.

Cause and fix: the ideal current source has no compliance. While VDD is still near zero it drives IBIAS far above the supply, and VCM, held at 0.75 V from t = 0, forward-biases the PMOS junctions into unpowered n-wells. The transient benches now take IBIAS from a PMOS mirror (`benches/bias_source.sp`, sg13_lv_pmos 4 um by 4 um) and ramp VCM with VDD. The column bench then ran through at ff, 1.08 V and 70 C, the crossing where the earlier deck had stopped 46 ns into the ramp (`signoff sim signoff/column.toml column --corner ff_hot --at vdd=1.08 --at temp=70`, schematic core, with the reference current ramping with the supplies). Under mismatch at ss_cold and fs_cold, where 10 of 60 samples had needed ngspice's transient fallback to find the operating point at t = 0, all 60 converged directly (`signoff sim signoff/column.toml mismatch --corner ss_cold` and `--corner fs_cold`, schematic, no gmin or source stepping in any log). The mirror's reference leg draws from a supply of its own, so the column power still counts only the 250 nA of IBIAS (3.13 uW at tt).

With the extracted core the column bench at ss_cold stopped 74 ns into the ramp at the mirror's reference node, with the reference current either ramping with the supplies or held at zero until the ramp ended (`signoff sim signoff/column.toml column --corner ss_cold`, extracted core). A diode whose source ramps at zero current leaves its gate defined only by leakage. The reference leg now sits on a supply of its own that is up from t = 0 and carries its 250 nA from the start, so REF is defined at every instant. The remaining stops of the column bench with the extracted core are in "Time step too small at VCM with the extracted core".
