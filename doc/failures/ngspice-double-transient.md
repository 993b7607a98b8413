# Transient run twice in batch mode

In batch mode ngspice ran the deck's `.tran` again after the control block's `run`. That doubled the CPU time, and a `.meas param` line failed on the second pass.

Fix: every deck with a control block ends it with `quit`.
