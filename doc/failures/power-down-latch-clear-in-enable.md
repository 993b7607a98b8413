# Power-down latch with its clear folded into the enable

The power-down latch was first written as an `always_latch` with RST_N as an asynchronous clear and EVAL low as the enable. Yosys (read_slang front end, `make logic`) mapped it to sg13g2_dlhq_1, a latch without a clear, whose GATE came from a NAND of EVAL and RST_N and whose D came from an AND of RST_N and PD. read_slang lowers every latch to a plain enable and data, so the clear was lost as a clear. The latch was then open whenever RST_N was low, and RST_N rising during an evaluation closed the latch and raised its data on the same edge. That is the race that keeps PD out of the enable, with RST_N in PD's place: if the data wins, the column sleeps in the middle of the evaluation.

Fix: under `SYNTHESIS` the RTL places the kit's sg13g2_dllrq_1 by name (D from PD and not TEST, GATE_N on EVAL, RESET_B on RST_N), and simulation keeps the behavioural latch. The flow's synthesis keeps the same cell. The wrapper check (`make rtl-test`) compares the gate netlist with the RTL over 60,000 steps, 113 of which fall asleep (53 of them at EVAL's fall), with no difference.
