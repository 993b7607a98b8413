# Co-simulation hung with 34 outputs in one vector

With SLEEP and SLEEPB added, column_ctrl_cosim.sv put all 34 outputs in one vector, and a hand-run deck of column_ctrl_cosim.sp (tt, PD stepped against EVAL and TEST) hung at the first time step with ngspice spinning in the Icarus bridge's step. A wrapper of a single assignment behaved the same: 32 outputs in one vector ran, 33 hung. The bridge keeps one 32-bit word of each port, so a wider port never settles.

Fix: the wrapper gives the two power-down lines a second output vector, and the XSPICE port list runs through the first vector and then the second, so the SPICE port order is unchanged. The same deck then ran 32 us in 7.6 s, with SLEEP rising at once for PD with EVAL low, at EVAL's fall for PD during an evaluation, not at all with TEST high, and at once when TEST fell with PD high.
