# Edge charge from summed currents in the array bench

The first array bench saved the current of the source that holds COL at VCM and summed it by the trapezoid rule
over the simulator's own time points. On the schematic array at tt (`signoff sim signoff/rows.toml array --corner
tt --schematic`) every row's unit read 7.527 fC except row 0, which read 7.489 fC, a spread of 0.5 % between
identical rows with nominal devices. With trapezoidal integration in place of Gear the same sum read 7.590 fC and
row 0 still 0.1 % low. The sum of the saved currents is not the charge that the simulator's integration formula
moved: each edge takes 1 to 3 ns and is resolved by a few time points, and their placement differs from edge to
edge (row 0's edge follows a long quiet stretch).

Fix: a charge meter. A current-controlled current source copies COL's current into a 1 F capacitor, so its voltage
is the charge, integrated by the same formula as every capacitor on the column line. The bench reads the meter's
step across each edge. All 16 units and the injection unit then read 7.584 fC at tt on the schematic, equal to
five digits, and the coupling of the rows holding zero fell from 3e-5 LSB to 5e-6 LSB, which is the meter's floor.
