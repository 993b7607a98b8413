# Hold buffers from EVAL's latency range

The flow inserted 35 sg13g2_dlygate4sd3_1 hold buffers into column_ctrl (4_1_cts.log of flow/run.sh, 6 endpoints, worst -4.1 ns). The constraints gave EVAL its 1 to 5 ns delay after clk as a source latency range. OpenSTA took the early end for the launch and the late end for the capture of one and the same EVAL edge, and removes no pessimism from source latency, so the sequencer's counter failed hold against itself by 3.8 ns. RST_N and TEST, with 1 ns of minimum input delay, failed removal into the counter's clear and the power-down latch by 4 ns against EVAL's late end. The 35 cells leak about 14 nW at tt, which would have raised the sleep current by about 12 nA.

Fix: EVAL takes a single source latency of 1 ns, and the 4 ns spread is set as uncertainty between clk and EVAL only (setup from EVAL to clk, hold from clk to EVAL). RST_N and TEST are released in a reset phase with clk running, far from EVAL's edges, so their removal against EVAL is a false path for hold while recovery is still timed. The flow then inserts no hold buffer, and the worst hold slack is 0.13 ns at the fast corner.
