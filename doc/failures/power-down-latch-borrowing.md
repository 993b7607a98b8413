# TEST borrowing through the power-down latch

The first flow run with the power-down latch (`sh flow/run.sh`, PD alone set as a false path) failed both checks: setup slack -17.08 ns and hold slack -4.10 ns at the slow corner (-15.97 and -4.07 ns fast). The hold path ran from TEST through the latch's data gate to the latch, which closes on EVAL's rising edge, so a TEST edge launched by clk was held against an EVAL edge that arrives up to 5 ns later. The setup path was the same TEST edge passing the open latch: STA started it at EVAL's fall, let it borrow 1,004 ns to reach the latch's D, and then required it at a wordline output before the next clk edge.

TEST moves only in the long reset phases, far from EVAL's edges, and PD has no clock at all, so neither is timed into the latch. Fix: `set_false_path -from [get_ports test] -through [get_pins pd_latch/D]` beside the false path from PD. The next run gave setup slack 489.03 ns and hold slack 0.127 ns with no routing violation. The latch's own paths stay timed: from EVAL's fall through Q to the outputs (982.9 ns of slack at the slow corner) and the recovery and removal of RST_N against EVAL (985.2 and 5.4 ns).
