# Registers left unknown at time zero in Icarus

With RST_N declared low from time 0 the asynchronous reset saw no falling edge, and every register stayed X in the RTL bench.

Fix: the bench starts RST_N high and then drops it. Its summary is printed from a `final` block, so that it stays the last line after any `$fatal`.
