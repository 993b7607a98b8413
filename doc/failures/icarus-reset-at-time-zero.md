# Registers left unknown at time zero in Icarus

With RST_N declared low from time 0 the asynchronous reset saw no falling edge, and every register stayed X in the RTL bench.

Fix: the bench starts RST_N high and then drops it. Its summary is printed from a `final` block, so that it stays the last line after any `$fatal`.

The test sequencer's reset (RST_N AND TEST) met the same race in another form. Written as a continuous assignment, it went from unknown to low at time 0 before the registers' processes waited on its edge, so the sequencer's registers stayed X until TEST first fell. Written as `always_comb`, it is evaluated once every process has started, and the reset test sees no unknown output.
