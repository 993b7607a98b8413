# Loop bench operating point

The loop bench first closed the DC loop with 1 GOhm to 1 TOhm from OUT to COL. Picoampere leakage then moved OUT by up to 0.33 V, and the operating point did not converge at ss_cold (early versions of the loop bench, schematic). With the mux off, the 2 pF at TPIN also floated, and the operating point went to NaN at fs_cold.

Fix: a 1 GH bench inductor closes the DC loop, which it leaves open above about 10 Hz, and the tester's side of TPIN has 1 GOhm to ground.
